Vaskor demultiplexer clock-to-output against ck_hw at the 7.3 GHz ring ceiling
* ==============================================================================
* demux_timing.sp   Half-word launch times for the logic's SDC
* ==============================================================================
.include circuits/divider.sp
.include circuits/demux_2to8.sp

* ck_hw runs at a quarter of the 7.3 GHz ring, the ceiling that the logic is
* timed at. Each stream is a square wave of eight ci periods, so every output
* of the demultiplexer toggles after every ck_hw falling edge whatever phase
* the divider starts in.
.param period     = {1/7.3g}
.param edge       = 20p
.param start      = 100p
.param data_delay = 15p
.param logic_load = 2f
.param clock_load = 2f

* ------------------------------------------------------------------------------
* Supply and ring clock pair, 50 ohm a leg
* ------------------------------------------------------------------------------
vsupply vdd   0     {vdd}
vci     ci_s  0     pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vcib    cib_s 0     pulse({vdd} 0 {start} {edge} {edge} {period/2-edge} {period})
rci     ci_s  ci    50
rcib    cib_s cib   50

* ------------------------------------------------------------------------------
* Streams, launched 15 ps after the middle of a ci rising edge
* ------------------------------------------------------------------------------
vin0    in0_s 0     pulse(0 {vdd} {start+edge/2+data_delay} {edge} {edge} {4*period-edge} {8*period})
vin1    in1_s 0     pulse(0 {vdd} {start+edge/2+data_delay} {edge} {edge} {4*period-edge} {8*period})
rin0    in0_s in0   100
rin1    in1_s in1   100

* ------------------------------------------------------------------------------
* Divider, the data demultiplexer under test and the edge one as clock load
* ------------------------------------------------------------------------------
xdivider ci cib ck2 ck2b ck_hw ck_hwb vdd 0 divider
xdata    in0 in1 ci cib ck2 ck2b ck_hw ck_hwb
+        out0 out1 out2 out3 out4 out5 out6 out7 vdd 0 demux_2to8
xedge    0 0 ci cib ck2 ck2b ck_hw ck_hwb
+        edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 vdd 0 demux_2to8

* ------------------------------------------------------------------------------
* Loads of the logic's pins
* ------------------------------------------------------------------------------
* Each half-word input of the routed logic drives two gate inputs and its
* wire, 1.87 fF at most, and ck_hw drives 1.53 fF (layout, the flow bench run
* on the logic of commit 4c49b7f, slow Liberty pins with extracted wires).
cl_out0   out0   0 {logic_load}
cl_out1   out1   0 {logic_load}
cl_out2   out2   0 {logic_load}
cl_out3   out3   0 {logic_load}
cl_out4   out4   0 {logic_load}
cl_out5   out5   0 {logic_load}
cl_out6   out6   0 {logic_load}
cl_out7   out7   0 {logic_load}
cl_edge0  edge0  0 {logic_load}
cl_edge1  edge1  0 {logic_load}
cl_edge2  edge2  0 {logic_load}
cl_edge3  edge3  0 {logic_load}
cl_edge4  edge4  0 {logic_load}
cl_edge5  edge5  0 {logic_load}
cl_edge6  edge6  0 {logic_load}
cl_edge7  edge7  0 {logic_load}
cl_ck_hw  ck_hw  0 {clock_load}

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_ci     ci     0 {wire_cap}
cw_cib    cib    0 {wire_cap}
cw_ck2    ck2    0 {wire_cap}
cw_ck2b   ck2b   0 {wire_cap}
cw_ck_hw  ck_hw  0 {wire_cap}
cw_ck_hwb ck_hwb 0 {wire_cap}
cw_in0    in0    0 {wire_cap}
cw_in1    in1    0 {wire_cap}
cw_out0   out0   0 {wire_cap}
cw_out1   out1   0 {wire_cap}
cw_out2   out2   0 {wire_cap}
cw_out3   out3   0 {wire_cap}
cw_out4   out4   0 {wire_cap}
cw_out5   out5   0 {wire_cap}
cw_out6   out6   0 {wire_cap}
cw_out7   out7   0 {wire_cap}

* The divider's latches have no single operating point with ci held, and at
* the cold corners the solver found none. The run starts with uic from held
* divider outputs, and the first two ck_hw periods are not measured.
.ic v(ck2)=0 v(ck2b)={vdd} v(ck_hw)=0 v(ck_hwb)={vdd}

.tran 1p 4.5n 0 1p uic

* ------------------------------------------------------------------------------
* Clock to output over four ck_hw falling edges
* ------------------------------------------------------------------------------
* Every output must cross mid-supply once after each edge, before the next
* one. A measure that fails leaves its old value, so each is preset to -1 and
* the figures are printed only when all 32 succeeded.
.control
run
let supply = v(vdd)[length(time)-1]
let half = supply/2
let low = supply/10
let high = 9*supply/10
let delay_max = 0
let delay_min = 1
let slew_max = 0
let missed = 0
let fall = 3
while fall <= 6
  let next = fall + 1
  let edge_at = -1
  let next_at = -1
  meas tran edge_at when v(ck_hw)=$&half fall=$&fall
  meas tran next_at when v(ck_hw)=$&half fall=$&next
  if edge_at < 0 or next_at < 0
    let missed = missed + 8
  else
    foreach out out0 out1 out2 out3 out4 out5 out6 out7
      let cross_at = -1
      meas tran cross_at when v($out)=$&half td=$&edge_at cross=1
      if cross_at < 0 or cross_at > next_at
        let missed = missed + 1
      else
        let delay = cross_at - edge_at
        if delay > delay_max
          let delay_max = delay
        end
        if delay < delay_min
          let delay_min = delay
        end
        let rise_low = -1
        let rise_high = -1
        let fall_low = -1
        let fall_high = -1
        meas tran rise_low when v($out)=$&low td=$&edge_at rise=1
        meas tran rise_high when v($out)=$&high td=$&edge_at rise=1
        meas tran fall_high when v($out)=$&high td=$&edge_at fall=1
        meas tran fall_low when v($out)=$&low td=$&edge_at fall=1
        if rise_high > 0 and rise_high < next_at and rise_low > 0
          let slew = rise_high - rise_low
        else
          let slew = fall_low - fall_high
        end
        if slew > slew_max
          let slew_max = slew
        end
      end
    end
  end
  let fall = fall + 1
end

let clock_rise = -1
let clock_fall = -1
let clock_low = -1
let clock_high = -1
meas tran clock_high when v(ck_hw)=$&high fall=3
meas tran clock_low when v(ck_hw)=$&low fall=3
let clock_slew = clock_low - clock_high

if missed = 0 and clock_high > 0 and clock_low > clock_high
  let delay_max_ps = delay_max*1e12
  let delay_min_ps = delay_min*1e12
  let slew_max_ps = slew_max*1e12
  let clock_slew_ps = clock_slew*1e12
  echo "clock_to_out_max_ps = $&delay_max_ps"
  echo "clock_to_out_min_ps = $&delay_min_ps"
  echo "out_slew_max_ps = $&slew_max_ps"
  echo "ck_hw_slew_ps = $&clock_slew_ps"
else
  echo "demux_timing: $&missed output crossings were not found"
end
.endc
.end
