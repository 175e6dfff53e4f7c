* ==============================================================================
* ring_stage.sp   Starved pseudo-differential ring stage with bands
* ==============================================================================
.subckt ring_stage inp inn outp outn vring up0 dn0 up1 dn1 band0 band1 band2 vdd vss

* ------------------------------------------------------------------------------
* Inverter pair
* ------------------------------------------------------------------------------
Npa    outn   inp    vring  vring  pmos_lvt  nfin=64   l=20n   $ vring near 0.41 V at 0.78 mA
Nna    outn   inp    vss    vss    nmos_lvt  nfin=64   l=20n
Npb    outp   inn    vring  vring  pmos_lvt  nfin=64   l=20n
Nnb    outp   inn    vss    vss    nmos_lvt  nfin=64   l=20n

* ------------------------------------------------------------------------------
* Cross-coupled keepers
* ------------------------------------------------------------------------------
* At 0.62 of the inverters the keepers make the latched common-mode state
* (both outputs of successive stages at 1, 0, 1, 0) unstable. At 0.38 that
* state holds and the ring never starts, and 0.5 still starts.
Nkpa   outn   outp   vring  vring  pmos_lvt  nfin=40   l=20n
Nkna   outn   outp   vss    vss    nmos_lvt  nfin=40   l=20n
Nkpb   outp   outn   vring  vring  pmos_lvt  nfin=40   l=20n
Nknb   outp   outn   vss    vss    nmos_lvt  nfin=40   l=20n

* ------------------------------------------------------------------------------
* Proportional legs
* ------------------------------------------------------------------------------
* Each leg copies 1/32 of an inverter side, so the step is a fixed fraction
* of the stage current. Both sides of a stage share one switch.

* up legs add pull-down while asserted
Nua0   outn   inp    u0     vss    nmos_lvt  nfin=2    l=20n   $ 0.5 to 0.8% step
Nub0   outp   inn    u0     vss    nmos_lvt  nfin=2    l=20n
Nsu0   u0     up0    vss    vss    nmos_lvt  nfin=4    l=20n   $ carries one side at a time
Nua1   outn   inp    u1     vss    nmos_lvt  nfin=2    l=20n
Nub1   outp   inn    u1     vss    nmos_lvt  nfin=2    l=20n
Nsu1   u1     up1    vss    vss    nmos_lvt  nfin=4    l=20n

* dn legs are part of the pull-up until asserted
Nda0   outn   inp    d0     vring  pmos_lvt  nfin=2    l=20n   $ 0.5 to 0.8% step
Ndb0   outp   inn    d0     vring  pmos_lvt  nfin=2    l=20n
Nsd0   d0     dn0    vring  vring  pmos_lvt  nfin=4    l=20n
Nda1   outn   inp    d1     vring  pmos_lvt  nfin=2    l=20n
Ndb1   outp   inn    d1     vring  pmos_lvt  nfin=2    l=20n
Nsd1   d1     dn1    vring  vring  pmos_lvt  nfin=4    l=20n

* ------------------------------------------------------------------------------
* Fixed load
* ------------------------------------------------------------------------------
* Dummy inverters set most of the stage delay. Their gate load does not follow
* cap_scale, which keeps the spread over corners near 10% at a given current.
* MOS capacitors with source and drain tied make the operating point singular
* in ngspice, so each load is a whole inverter driving only its own drain.
Nlpa   la     outn   vring  vring  pmos_lvt  nfin=250  l=20n
Nlna   la     outn   vss    vss    nmos_lvt  nfin=250  l=20n
Nlpb   lb     outp   vring  vring  pmos_lvt  nfin=250  l=20n
Nlnb   lb     outp   vss    vss    nmos_lvt  nfin=250  l=20n

* ------------------------------------------------------------------------------
* Band capacitors
* ------------------------------------------------------------------------------
* A band moves the frequency by 3.5 to 4.2% at tt against a DAC span near 8%.
* The unit is set by the slow corners, where cap_scale widens the band step
* and adjacent bands still overlap by 30% of a span.
c0p    outp   bp0    {1.9f*cap_scale}
c0n    outn   bn0    {1.9f*cap_scale}
c1p    outp   bp1    {3.8f*cap_scale}
c1n    outn   bn1    {3.8f*cap_scale}
c2p    outp   bp2    {7.6f*cap_scale}
c2n    outn   bn2    {7.6f*cap_scale}
Nbp0   bp0    band0  vss    vss    nmos_lvt  nfin=2    l=20n   $ 3 ps with the unit capacitor
Nbn0   bn0    band0  vss    vss    nmos_lvt  nfin=2    l=20n
Nbp1   bp1    band1  vss    vss    nmos_lvt  nfin=4    l=20n
Nbn1   bn1    band1  vss    vss    nmos_lvt  nfin=4    l=20n
Nbp2   bp2    band2  vss    vss    nmos_lvt  nfin=8    l=20n
Nbn2   bn2    band2  vss    vss    nmos_lvt  nfin=8    l=20n

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_u0   u0    vss  {wire_cap}
cw_u1   u1    vss  {wire_cap}
cw_d0   d0    vss  {wire_cap}
cw_d1   d1    vss  {wire_cap}
cw_la   la    vss  {wire_cap}
cw_lb   lb    vss  {wire_cap}
cw_bp0  bp0   vss  {wire_cap}
cw_bn0  bn0   vss  {wire_cap}
cw_bp1  bp1   vss  {wire_cap}
cw_bn1  bn1   vss  {wire_cap}
cw_bp2  bp2   vss  {wire_cap}
cw_bn2  bn2   vss  {wire_cap}
.ends ring_stage
