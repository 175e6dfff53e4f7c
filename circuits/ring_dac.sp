* ==============================================================================
* ring_dac.sp   Binary-weighted PMOS current DAC feeding the ring
* ==============================================================================
.subckt ring_dac d0 d1 d2 d3 d4 d5 d6 d7 nref vring vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
Nmir   pbias  nref   vss    vss    nmos_lvt  nfin=4     l=20n   $ 40 uA, copy of the reference
Npd    pbias  pbias  vdd    vdd    pmos_lvt  nfin=91    l=20n   $ 0.44 uA a fin, the LSB

* ------------------------------------------------------------------------------
* Floor current
* ------------------------------------------------------------------------------
* The floor is 1700 unit fins, so one LSB is 0.059% of the current at code 0
* and moves the frequency by 1.3 to 1.8 counts. The floor switch is always on
* and scaled like the bit switches, so every branch sees the same drop.
Npf    sf     pbias  vdd    vdd    pmos_lvt  nfin=1700  l=20n
Nsf    vring  vss    sf     vdd    pmos_lvt  nfin=1700  l=20n

* ------------------------------------------------------------------------------
* Binary-weighted bits
* ------------------------------------------------------------------------------
Np0    s0     pbias  vdd    vdd    pmos_lvt  nfin=1     l=20n
Ns0    vring  d0b    s0     vdd    pmos_lvt  nfin=1     l=20n
Np1    s1     pbias  vdd    vdd    pmos_lvt  nfin=2     l=20n
Ns1    vring  d1b    s1     vdd    pmos_lvt  nfin=2     l=20n
Np2    s2     pbias  vdd    vdd    pmos_lvt  nfin=4     l=20n
Ns2    vring  d2b    s2     vdd    pmos_lvt  nfin=4     l=20n
Np3    s3     pbias  vdd    vdd    pmos_lvt  nfin=8     l=20n
Ns3    vring  d3b    s3     vdd    pmos_lvt  nfin=8     l=20n
Np4    s4     pbias  vdd    vdd    pmos_lvt  nfin=16    l=20n
Ns4    vring  d4b    s4     vdd    pmos_lvt  nfin=16    l=20n
Np5    s5     pbias  vdd    vdd    pmos_lvt  nfin=32    l=20n
Ns5    vring  d5b    s5     vdd    pmos_lvt  nfin=32    l=20n
Np6    s6     pbias  vdd    vdd    pmos_lvt  nfin=64    l=20n
Ns6    vring  d6b    s6     vdd    pmos_lvt  nfin=64    l=20n
Np7    s7     pbias  vdd    vdd    pmos_lvt  nfin=128   l=20n
Ns7    vring  d7b    s7     vdd    pmos_lvt  nfin=128   l=20n

* ------------------------------------------------------------------------------
* Bit inverters
* ------------------------------------------------------------------------------
Nip0   d0b    d0     vdd    vdd    pmos_lvt  nfin=1     l=20n
Nin0   d0b    d0     vss    vss    nmos_lvt  nfin=1     l=20n
Nip1   d1b    d1     vdd    vdd    pmos_lvt  nfin=1     l=20n
Nin1   d1b    d1     vss    vss    nmos_lvt  nfin=1     l=20n
Nip2   d2b    d2     vdd    vdd    pmos_lvt  nfin=1     l=20n
Nin2   d2b    d2     vss    vss    nmos_lvt  nfin=1     l=20n
Nip3   d3b    d3     vdd    vdd    pmos_lvt  nfin=1     l=20n
Nin3   d3b    d3     vss    vss    nmos_lvt  nfin=1     l=20n
Nip4   d4b    d4     vdd    vdd    pmos_lvt  nfin=1     l=20n
Nin4   d4b    d4     vss    vss    nmos_lvt  nfin=1     l=20n
Nip5   d5b    d5     vdd    vdd    pmos_lvt  nfin=1     l=20n
Nin5   d5b    d5     vss    vss    nmos_lvt  nfin=1     l=20n
Nip6   d6b    d6     vdd    vdd    pmos_lvt  nfin=1     l=20n
Nin6   d6b    d6     vss    vss    nmos_lvt  nfin=1     l=20n
Nip7   d7b    d7     vdd    vdd    pmos_lvt  nfin=1     l=20n
Nin7   d7b    d7     vss    vss    nmos_lvt  nfin=1     l=20n

* ------------------------------------------------------------------------------
* Supply decoupling
* ------------------------------------------------------------------------------
* Kept small because vring carries the proportional step. The step settles
* within one half period of the ring.
cdec   vring  vss    {150f*cap_scale}

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_pbias  pbias  vss  {wire_cap}
cw_sf     sf     vss  {wire_cap}
cw_s0     s0     vss  {wire_cap}
cw_s1     s1     vss  {wire_cap}
cw_s2     s2     vss  {wire_cap}
cw_s3     s3     vss  {wire_cap}
cw_s4     s4     vss  {wire_cap}
cw_s5     s5     vss  {wire_cap}
cw_s6     s6     vss  {wire_cap}
cw_s7     s7     vss  {wire_cap}
cw_d0b    d0b    vss  {wire_cap}
cw_d1b    d1b    vss  {wire_cap}
cw_d2b    d2b    vss  {wire_cap}
cw_d3b    d3b    vss  {wire_cap}
cw_d4b    d4b    vss  {wire_cap}
cw_d5b    d5b    vss  {wire_cap}
cw_d6b    d6b    vss  {wire_cap}
cw_d7b    d7b    vss  {wire_cap}
.ends ring_dac
