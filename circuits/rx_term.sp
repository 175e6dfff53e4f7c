* ==============================================================================
* rx_term.sp   Receiver termination with pad and ESD load
* ==============================================================================
.subckt rx_term padp padn vtt vss
rtermp  padp  vtt  {50*res_scale}
rtermn  padn  vtt  {50*res_scale}
cpadp   padp  vss  {150f*cap_scale}
cpadn   padn  vss  {150f*cap_scale}
.ends
