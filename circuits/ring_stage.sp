* ==============================================================================
* ring_stage.sp   Starved pseudo-differential ring stage with bands
* ==============================================================================
.subckt ring_stage inp inn outp outn vring up0 dn0 up1 dn1 band0 band1 band2 vdd vss

* ------------------------------------------------------------------------------
* Inverter pair
* ------------------------------------------------------------------------------
Npa    outn  inp   vring  vring  pmos_lvt  nfin=64   l=20n   $ 0.42 V supply at 0.8 mA
Nna    outn  inp   vss    vss    nmos_lvt  nfin=64   l=20n
Npb    outp  inn   vring  vring  pmos_lvt  nfin=64   l=20n
Nnb    outp  inn   vss    vss    nmos_lvt  nfin=64   l=20n

* ------------------------------------------------------------------------------
* Cross-coupled keepers
* ------------------------------------------------------------------------------
* The keepers are 0.62 of the inverters so that the latched common-mode state
* (successive stages at 1,0,1,0 on both sides) is unstable. Below about 0.45
* it holds.
Nkpa   outn  outp  vring  vring  pmos_lvt  nfin=40   l=20n
Nkna   outn  outp  vss    vss    nmos_lvt  nfin=40   l=20n
Nkpb   outp  outn  vring  vring  pmos_lvt  nfin=40   l=20n
Nknb   outp  outn  vss    vss    nmos_lvt  nfin=40   l=20n

* ------------------------------------------------------------------------------
* Proportional legs
* ------------------------------------------------------------------------------
* up legs add pull-down when asserted
Nua0   outn  inp   ua0    vss    nmos_lvt  nfin=2    l=20n   $ 0.5% step against 64 fins
Nsa0   ua0   up0   vss    vss    nmos_lvt  nfin=2    l=20n
Nua1   outn  inp   ua1    vss    nmos_lvt  nfin=2    l=20n
Nsa1   ua1   up1   vss    vss    nmos_lvt  nfin=2    l=20n
Nub0   outp  inn   ub0    vss    nmos_lvt  nfin=2    l=20n
Nsb0   ub0   up0   vss    vss    nmos_lvt  nfin=2    l=20n
Nub1   outp  inn   ub1    vss    nmos_lvt  nfin=2    l=20n
Nsb1   ub1   up1   vss    vss    nmos_lvt  nfin=2    l=20n

* dn legs are part of the pull-up until asserted
Nda0   outn  inp   da0    vring  pmos_lvt  nfin=2    l=20n   $ 0.5% step against 64 fins
Nta0   da0   dn0   vring  vring  pmos_lvt  nfin=2    l=20n
Nda1   outn  inp   da1    vring  pmos_lvt  nfin=2    l=20n
Nta1   da1   dn1   vring  vring  pmos_lvt  nfin=2    l=20n
Ndb0   outp  inn   db0    vring  pmos_lvt  nfin=2    l=20n
Ntb0   db0   dn0   vring  vring  pmos_lvt  nfin=2    l=20n
Ndb1   outp  inn   db1    vring  pmos_lvt  nfin=2    l=20n
Ntb1   db1   dn1   vring  vring  pmos_lvt  nfin=2    l=20n

* ------------------------------------------------------------------------------
* Fixed load
* ------------------------------------------------------------------------------
* Gate capacitance sets most of the stage delay. MOS load is used in place of
* fixed capacitors because it does not follow cap_scale, which keeps the
* frequency spread over corners near 5% at a given current.
Ncna   vss   outn  vss    vss    nmos_lvt  nfin=300  l=20n
Ncpa   vring outn  vring  vring  pmos_lvt  nfin=300  l=20n
Ncnb   vss   outp  vss    vss    nmos_lvt  nfin=300  l=20n
Ncpb   vring outp  vring  vring  pmos_lvt  nfin=300  l=20n

* ------------------------------------------------------------------------------
* Band capacitors
* ------------------------------------------------------------------------------
ca0    outn  ba0   {1.7f*cap_scale}
ca1    outn  ba1   {3.4f*cap_scale}
ca2    outn  ba2   {6.8f*cap_scale}
cb0    outp  bb0   {1.7f*cap_scale}
cb1    outp  bb1   {3.4f*cap_scale}
cb2    outp  bb2   {6.8f*cap_scale}
Nba0   ba0   band0 vss    vss    nmos_lvt  nfin=2    l=20n   $ 5 ps against the unit capacitor
Nba1   ba1   band1 vss    vss    nmos_lvt  nfin=4    l=20n
Nba2   ba2   band2 vss    vss    nmos_lvt  nfin=8    l=20n
Nbb0   bb0   band0 vss    vss    nmos_lvt  nfin=2    l=20n
Nbb1   bb1   band1 vss    vss    nmos_lvt  nfin=4    l=20n
Nbb2   bb2   band2 vss    vss    nmos_lvt  nfin=8    l=20n

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_ua0  ua0  vss  {wire_cap}
cw_ua1  ua1  vss  {wire_cap}
cw_ub0  ub0  vss  {wire_cap}
cw_ub1  ub1  vss  {wire_cap}
cw_da0  da0  vss  {wire_cap}
cw_da1  da1  vss  {wire_cap}
cw_db0  db0  vss  {wire_cap}
cw_db1  db1  vss  {wire_cap}
cw_ba0  ba0  vss  {wire_cap}
cw_ba1  ba1  vss  {wire_cap}
cw_ba2  ba2  vss  {wire_cap}
cw_bb0  bb0  vss  {wire_cap}
cw_bb1  bb1  vss  {wire_cap}
cw_bb2  bb2  vss  {wire_cap}
.ends ring_stage
