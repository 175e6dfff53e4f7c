* ==============================================================================
* alexander_pd.sp   Half-rate Alexander phase detector and 1:2 demux
* ==============================================================================
* Time in UI from the ci edge that samples d0[k]. Every latch is transparent
* while its clk pin is high. Each opens 0.5 UI after the edge that launches its
* input and closes 0.5 UI before the next launch, so no path rests on a hold
* race. The two inputs of an XOR change together only while the sampler
* resolves within 0.5 UI.
*
*   output  carries              changes after   later sample   latency
*   up0     d0[k]  xor e0[k]     cib at 1.0      e0 at 0.5      0.5 UI + latch + XOR
*   dn0     e0[k]  xor d1[k]     cqb at 1.5      d1 at 1.0      0.5 UI + latch + XOR
*   up1     d1[k]  xor e1[k]     ci  at 2.0      e1 at 1.5      0.5 UI + latch + XOR
*   dn1     e1[k]  xor d0[k+1]   cq  at 2.5      d0 at 2.0      0.5 UI + latch + XOR
*   d0 e0 d1 e1   d0[k] e0[k] d1[k] e1[k]   ci at 2.0, held to 4.0
*
* In the aligned word e0 lies between d0 and d1, and e1 between d1 and the
* d0 of the next word.
.subckt alexander_pd inp inn ci cib cq cqb prop_en d0 e0 d1 e1
+ up0 dn0 up1 dn1 vdd vss

* ------------------------------------------------------------------------------
* Samplers
* ------------------------------------------------------------------------------
xsd0  inp inn ci   d0_raw d0_rawb vdd vss sampler
xse0  inp inn cq   e0_raw e0_rawb vdd vss sampler
xsd1  inp inn cib  d1_raw d1_rawb vdd vss sampler
xse1  inp inn cqb  e1_raw e1_rawb vdd vss sampler

* ------------------------------------------------------------------------------
* Retiming
* ------------------------------------------------------------------------------
xld0q   d0_raw  cq   cqb  d0_q    vdd vss cmos_latch
xld0ib  d0_q    cib  ci   d0_ib   vdd vss cmos_latch
xld0qb  d0_ib   cqb  cq   d0_qb   vdd vss cmos_latch
xld0i   d0_qb   ci   cib  d0      vdd vss cmos_latch

xle0ib  e0_raw  cib  ci   e0_ib   vdd vss cmos_latch
xle0qb  e0_ib   cqb  cq   e0_qb   vdd vss cmos_latch
xle0i   e0_qb   ci   cib  e0      vdd vss cmos_latch

xld1qb  d1_raw  cqb  cq   d1_qb   vdd vss cmos_latch
xld1i   d1_qb   ci   cib  d1      vdd vss cmos_latch

xle1i   e1_raw  ci   cib  e1      vdd vss cmos_latch
xle1q   e1      cq   cqb  e1_q    vdd vss cmos_latch

* ------------------------------------------------------------------------------
* Alexander votes
* ------------------------------------------------------------------------------
xup0  d0_ib  e0_ib  prop_en  up0  vdd vss pd_xor
xdn0  e0_qb  d1_qb  prop_en  dn0  vdd vss pd_xor
xup1  d1     e1     prop_en  up1  vdd vss pd_xor
xdn1  e1_q   d0_q   prop_en  dn1  vdd vss pd_xor

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_d0_raw   d0_raw   vss {wire_cap}
cw_e0_raw   e0_raw   vss {wire_cap}
cw_d1_raw   d1_raw   vss {wire_cap}
cw_e1_raw   e1_raw   vss {wire_cap}
cw_d0_rawb  d0_rawb  vss {wire_cap}
cw_e0_rawb  e0_rawb  vss {wire_cap}
cw_d1_rawb  d1_rawb  vss {wire_cap}
cw_e1_rawb  e1_rawb  vss {wire_cap}
cw_d0_q     d0_q     vss {wire_cap}
cw_d0_ib    d0_ib    vss {wire_cap}
cw_d0_qb    d0_qb    vss {wire_cap}
cw_e0_ib    e0_ib    vss {wire_cap}
cw_e0_qb    e0_qb    vss {wire_cap}
cw_d1_qb    d1_qb    vss {wire_cap}
cw_e1_q     e1_q     vss {wire_cap}
.ends alexander_pd
