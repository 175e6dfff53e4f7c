* ==============================================================================
* la.sp   Two-stage limiting amplifier
* ==============================================================================
.subckt la inp inn outp outn nbias vdd vss
xstage1 inp  inn  midp midn nbias vdd vss la_stage
xstage2 midp midn outp outn nbias vdd vss la_stage

* wire loads
cw_midp midp vss {wire_cap}
cw_midn midn vss {wire_cap}
.ends
