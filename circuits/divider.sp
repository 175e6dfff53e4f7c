* ==============================================================================
* divider.sp   Divide-by-2 and divide-by-4 clock generator
* ==============================================================================
* Non-inverting latches alone cannot divide from every power-up state, because
* the all-low state of any loop of them is stable. One pd_xor, wired as an
* inverter, closes each toggle loop.
.subckt divider ci cib ck2 ck2b ck_hw ck_hwb vdd vss

* ------------------------------------------------------------------------------
* Divide by 2 on ci
* ------------------------------------------------------------------------------
* ck2b is ck2 delayed by one ci period, so both leave latches that open as ci
* falls and stay matched without a second inverter.
xinv2   ck2     vdd   vdd   ck2n    vdd  vss  pd_xor
xm2     ck2n    ci    cib   m2      vdd  vss  cmos_latch
xs2     m2      cib   ci    ck2     vdd  vss  cmos_latch  size=4  $ 24 latch clock pins
xm2b    ck2     ci    cib   m2b     vdd  vss  cmos_latch
xs2b    m2b     cib   ci    ck2b    vdd  vss  cmos_latch  size=4

* ------------------------------------------------------------------------------
* Divide by 2 on ck2
* ------------------------------------------------------------------------------
* ck_hw moves as ck2 falls, in the middle of each bit of the demux first stage.
xinv4   ck_hw   vdd   vdd   ck_hwn  vdd  vss  pd_xor
xm4     ck_hwn  ck2   ck2b  m4      vdd  vss  cmos_latch
xs4     m4      ck2b  ck2   ck_hw   vdd  vss  cmos_latch  size=4  $ 40 small latch clock pins
xm4b    ck_hw   ck2   ck2b  m4b     vdd  vss  cmos_latch
xs4b    m4b     ck2b  ck2   ck_hwb  vdd  vss  cmos_latch  size=4

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_ck2n    ck2n    vss  {wire_cap}
cw_m2      m2      vss  {wire_cap}
cw_m2b     m2b     vss  {wire_cap}
cw_ck_hwn  ck_hwn  vss  {wire_cap}
cw_m4      m4      vss  {wire_cap}
cw_m4b     m4b     vss  {wire_cap}
.ends divider
