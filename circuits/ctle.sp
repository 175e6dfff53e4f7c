* ==============================================================================
* ctle.sp   Two-stage continuous-time linear equaliser
* ==============================================================================
.subckt ctle inp inn outp outn long nbias vdd vss
xstage1 inp  inn  midp midn long nbias vdd vss ctle_stage
xstage2 midp midn outp outn long nbias vdd vss ctle_stage

* wire loads
cw_midp midp vss {wire_cap}
cw_midn midn vss {wire_cap}
.ends
