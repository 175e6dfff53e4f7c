* ==============================================================================
* ring.sp   Four-stage differential ring with I and Q taps
* ==============================================================================
* The crossing between stage 4 and stage 1 makes the loop inverting. Each stage
* is 45 degrees, so rq (stage 3) lags ri (stage 1) by a quarter period.
.subckt ring vring up0 dn0 up1 dn1 band0 band1 band2 ri rib rq rqb vdd vss

x1  s4n  s4p  ri   rib  vring up0 dn0 up1 dn1 band0 band1 band2 vdd vss ring_stage
x2  ri   rib  s2p  s2n  vring up0 dn0 up1 dn1 band0 band1 band2 vdd vss ring_stage
x3  s2p  s2n  rq   rqb  vring up0 dn0 up1 dn1 band0 band1 band2 vdd vss ring_stage
x4  rq   rqb  s4p  s4n  vring up0 dn0 up1 dn1 band0 band1 band2 vdd vss ring_stage

* wire loads
cw_ri   ri   vss  {wire_cap}
cw_rib  rib  vss  {wire_cap}
cw_rq   rq   vss  {wire_cap}
cw_rqb  rqb  vss  {wire_cap}
cw_s2p  s2p  vss  {wire_cap}
cw_s2n  s2n  vss  {wire_cap}
cw_s4p  s4p  vss  {wire_cap}
cw_s4n  s4n  vss  {wire_cap}
.ends ring
