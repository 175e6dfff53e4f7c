* ==============================================================================
* demux_2to8.sp   Two half-rate streams to one 8-bit word
* ==============================================================================
.subckt demux_2to8 in0 in1 ci cib ck2 ck2b ck_hw ck_hwb
+ out0 out1 out2 out3 out4 out5 out6 out7 vdd vss

* ci and cib are not used. The first stage runs on ck2, which the divider
* moves just after ci falls.

* ------------------------------------------------------------------------------
* 1:2 on ck2
* ------------------------------------------------------------------------------
* Each stream is sampled as ck2 rises and as it falls, in the middle of its
* bits, and both halves leave latches that open with ck2 high.

* in0
xa0m    in0     ck2b    ck2     a0m     vdd  vss  cmos_latch
xa0s    a0m     ck2     ck2b    a0      vdd  vss  cmos_latch
xb0m    in0     ck2     ck2b    b0m     vdd  vss  cmos_latch
xb0s    b0m     ck2b    ck2     b0s     vdd  vss  cmos_latch
xb0r    b0s     ck2     ck2b    b0      vdd  vss  cmos_latch

* in1
xa1m    in1     ck2b    ck2     a1m     vdd  vss  cmos_latch
xa1s    a1m     ck2     ck2b    a1      vdd  vss  cmos_latch
xb1m    in1     ck2     ck2b    b1m     vdd  vss  cmos_latch
xb1s    b1m     ck2b    ck2     b1s     vdd  vss  cmos_latch
xb1r    b1s     ck2     ck2b    b1      vdd  vss  cmos_latch

* ------------------------------------------------------------------------------
* 1:2 on ck_hw
* ------------------------------------------------------------------------------
* The ck_hw edges fall in the middle of each ck2-rate bit. The half taken as
* ck_hw rises is held one more phase, so all eight outputs leave latches that
* open as ck_hw falls. Half-size latches are enough at 1.0625 GHz.

* b0 to out0 and out4
xb0om   b0      ck_hwb  ck_hw   b0om    vdd  vss  cmos_latch  size=0.5
xb0os   b0om    ck_hw   ck_hwb  b0os    vdd  vss  cmos_latch  size=0.5
xb0or   b0os    ck_hwb  ck_hw   out0    vdd  vss  cmos_latch  size=0.5
xb0nm   b0      ck_hw   ck_hwb  b0nm    vdd  vss  cmos_latch  size=0.5
xb0ns   b0nm    ck_hwb  ck_hw   out4    vdd  vss  cmos_latch  size=0.5

* b1 to out1 and out5
xb1om   b1      ck_hwb  ck_hw   b1om    vdd  vss  cmos_latch  size=0.5
xb1os   b1om    ck_hw   ck_hwb  b1os    vdd  vss  cmos_latch  size=0.5
xb1or   b1os    ck_hwb  ck_hw   out1    vdd  vss  cmos_latch  size=0.5
xb1nm   b1      ck_hw   ck_hwb  b1nm    vdd  vss  cmos_latch  size=0.5
xb1ns   b1nm    ck_hwb  ck_hw   out5    vdd  vss  cmos_latch  size=0.5

* a0 to out2 and out6
xa0om   a0      ck_hwb  ck_hw   a0om    vdd  vss  cmos_latch  size=0.5
xa0os   a0om    ck_hw   ck_hwb  a0os    vdd  vss  cmos_latch  size=0.5
xa0or   a0os    ck_hwb  ck_hw   out2    vdd  vss  cmos_latch  size=0.5
xa0nm   a0      ck_hw   ck_hwb  a0nm    vdd  vss  cmos_latch  size=0.5
xa0ns   a0nm    ck_hwb  ck_hw   out6    vdd  vss  cmos_latch  size=0.5

* a1 to out3 and out7
xa1om   a1      ck_hwb  ck_hw   a1om    vdd  vss  cmos_latch  size=0.5
xa1os   a1om    ck_hw   ck_hwb  a1os    vdd  vss  cmos_latch  size=0.5
xa1or   a1os    ck_hwb  ck_hw   out3    vdd  vss  cmos_latch  size=0.5
xa1nm   a1      ck_hw   ck_hwb  a1nm    vdd  vss  cmos_latch  size=0.5
xa1ns   a1nm    ck_hwb  ck_hw   out7    vdd  vss  cmos_latch  size=0.5

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_a0m  a0m   vss  {wire_cap}
cw_a1m  a1m   vss  {wire_cap}
cw_a0   a0    vss  {wire_cap}
cw_a1   a1    vss  {wire_cap}
cw_b0m  b0m   vss  {wire_cap}
cw_b1m  b1m   vss  {wire_cap}
cw_b0s  b0s   vss  {wire_cap}
cw_b1s  b1s   vss  {wire_cap}
cw_b0   b0    vss  {wire_cap}
cw_b1   b1    vss  {wire_cap}
cw_b0om b0om  vss  {wire_cap}
cw_b0os b0os  vss  {wire_cap}
cw_b0nm b0nm  vss  {wire_cap}
cw_b1om b1om  vss  {wire_cap}
cw_b1os b1os  vss  {wire_cap}
cw_b1nm b1nm  vss  {wire_cap}
cw_a0om a0om  vss  {wire_cap}
cw_a0os a0os  vss  {wire_cap}
cw_a0nm a0nm  vss  {wire_cap}
cw_a1om a1om  vss  {wire_cap}
cw_a1os a1os  vss  {wire_cap}
cw_a1nm a1nm  vss  {wire_cap}
.ends demux_2to8
