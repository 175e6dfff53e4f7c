* ==============================================================================
* clock.sp   Behavioural four-phase clock for lane bring-up
* ==============================================================================
* Ideal sources at exactly 4.25 GHz with 20 ps edges stand in for the ring, DAC
* and clock buffers. They ignore the codes and the UP and DN inputs, so a lane
* run with this clock is never a signed-off run.
.subckt clock nref dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 band0 band1 band2
+ up0 dn0 up1 dn1 ci cib cq cqb ck2 ck2b ck_hw ck_hwb vdd vss
.param period = {1/4.25g}
.param phase0 = 200p
vci   si   vss PULSE(0 {vdd} {phase0}              20p 20p {period/2-20p} {period})
vcib  sib  vss PULSE({vdd} 0 {phase0}              20p 20p {period/2-20p} {period})
vcq   sq   vss PULSE(0 {vdd} {phase0+period/4}     20p 20p {period/2-20p} {period})
vcqb  sqb  vss PULSE({vdd} 0 {phase0+period/4}     20p 20p {period/2-20p} {period})
rci   si   ci   100
rcib  sib  cib  100
rcq   sq   cq   100
rcqb  sqb  cqb  100
xdiv  ci cib ck2 ck2b ck_hw ck_hwb vdd vss divider
.ends clock
