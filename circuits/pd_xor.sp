* ==============================================================================
* pd_xor.sp   Gated XOR driving the proportional legs
* ==============================================================================
.subckt pd_xor a b en y vdd vss

* ------------------------------------------------------------------------------
* Input inverters
* ------------------------------------------------------------------------------
Nabp   abar   a      vdd    vdd  pmos_lvt  nfin=2  l=20n
Nabn   abar   a      vss    vss  nmos_lvt  nfin=2  l=20n
Nbbp   bbar   b      vdd    vdd  pmos_lvt  nfin=2  l=20n
Nbbn   bbar   b      vss    vss  nmos_lvt  nfin=2  l=20n
Nenp   enbar  en     vdd    vdd  pmos_lvt  nfin=1  l=20n  $ static, off the signal path
Nenn   enbar  en     vss    vss  nmos_lvt  nfin=1  l=20n

* ------------------------------------------------------------------------------
* XNOR as AOI22, not(a.bbar + abar.b)
* ------------------------------------------------------------------------------
Nx1p   pmid   a      vdd    vdd  pmos_lvt  nfin=3  l=20n  $ two in series, matched to the nmos stacks
Nx2p   pmid   bbar   vdd    vdd  pmos_lvt  nfin=3  l=20n
Nx3p   xnor   abar   pmid   vdd  pmos_lvt  nfin=3  l=20n
Nx4p   xnor   b      pmid   vdd  pmos_lvt  nfin=3  l=20n
Nx1n   xnor   a      nleft  vss  nmos_lvt  nfin=3  l=20n
Nx2n   nleft  bbar   vss    vss  nmos_lvt  nfin=3  l=20n
Nx3n   xnor   abar   nright vss  nmos_lvt  nfin=3  l=20n
Nx4n   nright b      vss    vss  nmos_lvt  nfin=3  l=20n

* ------------------------------------------------------------------------------
* Output NOR with the enable
* ------------------------------------------------------------------------------
* y = not(xnor + enbar), so en = 0 holds y low whatever a and b do.
Nyp1   ymid   enbar  vdd    vdd  pmos_lvt  nfin=8  l=20n  $ series pair, 10-90% within 20 ps into four legs
Nyp2   y      xnor   ymid   vdd  pmos_lvt  nfin=8  l=20n
Nyn1   y      xnor   vss    vss  nmos_lvt  nfin=3  l=20n
Nyn2   y      enbar  vss    vss  nmos_lvt  nfin=2  l=20n

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_abar   abar   vss  {wire_cap}
cw_bbar   bbar   vss  {wire_cap}
cw_enbar  enbar  vss  {wire_cap}
cw_pmid   pmid   vss  {wire_cap}
cw_nleft  nleft  vss  {wire_cap}
cw_nright nright vss  {wire_cap}
cw_xnor   xnor   vss  {wire_cap}
cw_ymid   ymid   vss  {wire_cap}
.ends pd_xor
