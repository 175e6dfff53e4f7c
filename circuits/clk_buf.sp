* ==============================================================================
* clk_buf.sp   AC-coupled clock restorer from ring swing to rails
* ==============================================================================
.subckt clk_buf in out vdd vss

* ------------------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------------------
* The ring swings between vss and vring, whose level moves with band, code
* and corner. The input is AC-coupled and centred on the trip point of a
* replica inverter, so the first stage cuts the ring waveform at its mean and
* the duty cycle does not depend on vring. The time constant is 320 ps.
cin    in     g1     {8f*cap_scale}
rbias  g1     vtrip  {40k*res_scale}
Nrp    vtrip  vtrip  vdd    vdd    pmos_lvt  nfin=1   l=20n   $ half of the first stage
Nrn    vtrip  vtrip  vss    vss    nmos_lvt  nfin=1   l=20n

* ------------------------------------------------------------------------------
* Inverter chain
* ------------------------------------------------------------------------------
Np1    x1     g1     vdd    vdd    pmos_lvt  nfin=2   l=20n
Nn1    x1     g1     vss    vss    nmos_lvt  nfin=2   l=20n
Np2    x2     x1     vdd    vdd    pmos_lvt  nfin=4   l=20n
Nn2    x2     x1     vss    vss    nmos_lvt  nfin=4   l=20n
Np3    x3     x2     vdd    vdd    pmos_lvt  nfin=8   l=20n
Nn3    x3     x2     vss    vss    nmos_lvt  nfin=8   l=20n
Np4    out    x3     vdd    vdd    pmos_lvt  nfin=16  l=20n   $ 5 ps edges into the lane's clock load
Nn4    out    x3     vss    vss    nmos_lvt  nfin=16  l=20n

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_g1     g1     vss  {wire_cap}
cw_vtrip  vtrip  vss  {wire_cap}
cw_x1     x1     vss  {wire_cap}
cw_x2     x2     vss  {wire_cap}
cw_x3     x3     vss  {wire_cap}
.ends clk_buf
