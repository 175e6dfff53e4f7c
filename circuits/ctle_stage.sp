* ==============================================================================
* ctle_stage.sp   Source-degenerated CML equaliser stage
* ==============================================================================
.subckt ctle_stage inp inn outp outn long nbias vdd vss

* ------------------------------------------------------------------------------
* Loads and input pair
* ------------------------------------------------------------------------------
rloadp   vdd    outn   {150*res_scale}                  $ 0.13 V common-mode drop
rloadn   vdd    outp   {150*res_scale}                  $ 0.13 V common-mode drop
Ninp     outn   inp    srcp   vss  nmos_slvt nfin=384 l=20n $ 2.2 uA a fin, near weak inversion
Ninn     outp   inn    srcn   vss  nmos_slvt nfin=384 l=20n $ 2.2 uA a fin, near weak inversion

* ------------------------------------------------------------------------------
* Tails
* ------------------------------------------------------------------------------
Ntailp   srcp   nbias  vss    vss  nmos_lvt  nfin=84  l=20n $ 84x the 10 uA bias diode
Ntailn   srcn   nbias  vss    vss  nmos_lvt  nfin=84  l=20n $ 84x the 10 uA bias diode

* ------------------------------------------------------------------------------
* Degeneration
* ------------------------------------------------------------------------------
rdegen   srcp   srcn   {285*res_scale}                  $ about 10 dB of DC gain reduction
cdegen   srcp   srcn   {370f*cap_scale}                 $ zero near 1.5 GHz

* Short mode shorts the degeneration, so the stage is flat at its full gain.
Nshort   srcp   longb  srcn   vss  nmos_slvt nfin=256 l=20n $ on-resistance well below 2/gm
Nplongb  longb  long   vdd    vdd  pmos_lvt  nfin=2   l=20n $ static inverter
Nlongb   longb  long   vss    vss  nmos_lvt  nfin=2   l=20n $ static inverter

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_srcp  srcp   vss    {wire_cap}
cw_srcn  srcn   vss    {wire_cap}
cw_longb longb  vss    {wire_cap}
.ends
