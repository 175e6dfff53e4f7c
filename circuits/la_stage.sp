* ==============================================================================
* la_stage.sp   Resistor-loaded CML limiting gain stage
* ==============================================================================
.subckt la_stage inp inn outp outn nbias vdd vss

* ------------------------------------------------------------------------------
* Loads and input pair
* ------------------------------------------------------------------------------
rloadp   vdd    outn   {255*res_scale}                  $ 0.37 V limited swing a side
rloadn   vdd    outp   {255*res_scale}                  $ 0.37 V limited swing a side
Ninp     outn   inp    tail   vss  nmos_slvt nfin=384 l=20n $ 1.9 uA a fin, near weak inversion
Ninn     outp   inn    tail   vss  nmos_slvt nfin=384 l=20n $ 1.9 uA a fin, near weak inversion

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------
Ntail    tail   nbias  vss    vss  nmos_lvt  nfin=144 l=20n $ 144x the 10 uA bias diode

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_tail  tail   vss    {wire_cap}
.ends
