* ==============================================================================
* cmos_latch.sp   Static C2MOS latch with sizing parameter
* ==============================================================================
* q follows d while clk is high (clkb low) and holds while clk is low.
.subckt cmos_latch d clk clkb q vdd vss size=1

* clocked input stage
Npd   pin  d     vdd  vdd  pmos_lvt  nfin={2*size}  l=20n      $ 2 fins a unit of size, stacked
Npc   xb   clkb  pin  vdd  pmos_lvt  nfin={2*size}  l=20n
Nnc   xb   clk   nin  vss  nmos_lvt  nfin={2*size}  l=20n
Nnd   nin  d     vss  vss  nmos_lvt  nfin={2*size}  l=20n

* output inverter
Npo   q    xb    vdd  vdd  pmos_lvt  nfin={2*size}  l=20n      $ fan-out of two to four latches
Nno   q    xb    vss  vss  nmos_lvt  nfin={2*size}  l=20n

* clocked keeper
Npk   pkp  q     vdd  vdd  pmos_lvt  nfin=1         l=20n      $ minimum, off while transparent
Npkc  xb   clk   pkp  vdd  pmos_lvt  nfin=1         l=20n
Nnkc  xb   clkb  nkp  vss  nmos_lvt  nfin=1         l=20n
Nnk   nkp  q     vss  vss  nmos_lvt  nfin=1         l=20n

* wire loads
cw_xb   xb   vss  {wire_cap}
cw_pin  pin  vss  {wire_cap}
cw_nin  nin  vss  {wire_cap}
cw_pkp  pkp  vss  {wire_cap}
cw_nkp  nkp  vss  {wire_cap}
.ends cmos_latch
