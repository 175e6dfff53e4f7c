Vaskor sampler resolution time for 20 mVppd at the LA output common mode
* ==============================================================================
* sampler.sp   Sampler resolution time at the LA's common mode
* ==============================================================================
.include circuits/ctle.sp
.include circuits/la.sp

.param per      = 235.3p
.param rsource  = {230*res_scale}     $ LA output resistance at rest, tt
.param step     = 20m
.param tswitch  = {60p+0.75*per+40p}     $ middle of the reset phase at the sampler

* The deck is read twice. The first pass holds the front end alone for its
* operating point, and the control section then sets vcm to the LA's output
* common mode and reloads the deck with the sampler bench in its place.
.param front_end = 1
.param vcm       = 0

vsupply vdd 0 {vdd}

.if (front_end == 1)

* ------------------------------------------------------------------------------
* Front end at rest, long mode
* ------------------------------------------------------------------------------
* With no driver the pads sit at vtt, as behind the lane's coupling capacitors.
vtermin vtt   0 {vdd}
venable en    0 {vdd}
vlong   long  0 {vdd}
ibias   vdd   ibias_node dc 50u

xterm   padp padn vtt 0 rx_term
xbias   ibias_node en nbias_ctle nbias_la nref vdd 0 bias
xctle   padp padn ctlep ctlen long nbias_ctle vdd 0 ctle
xla     ctlep ctlen lap lan nbias_la vdd 0 la

* Alexander detector's samplers, two in reset and two evaluating
xsd0    lap lan 0   sd0p sd0n vdd 0 sampler
xse0    lap lan 0   se0p se0n vdd 0 sampler
xsd1    lap lan vdd sd1p sd1n vdd 0 sampler
xse1    lap lan vdd se1p se1n vdd 0 sampler

cw_padp       padp       0 {wire_cap}
cw_padn       padn       0 {wire_cap}
cw_ctlep      ctlep      0 {wire_cap}
cw_ctlen      ctlen      0 {wire_cap}
cw_lap        lap        0 {wire_cap}
cw_lan        lan        0 {wire_cap}
cw_ibias_node ibias_node 0 {wire_cap}
cw_nbias_ctle nbias_ctle 0 {wire_cap}
cw_nbias_la   nbias_la   0 {wire_cap}
cw_nref       nref       0 {wire_cap}

.else

* ------------------------------------------------------------------------------
* Clock pair at ring swing, each through its own clk_buf
* ------------------------------------------------------------------------------
* The 0.45 V swing and 500 ohm source stand for a ring stage output.
vring   ringi  0 pulse(0 0.45 50p 20p 20p {per/2-20p} {per})
vringb  ringib 0 pulse(0.45 0 50p 20p 20p {per/2-20p} {per})
rring   ringi  ringr  500
rringb  ringib ringbr 500
xbuf    ringr  clk  vdd 0 clk_buf
xbufb   ringbr clkb vdd 0 clk_buf

* At its operating point the AC-coupled clk_buf sits at its trip point, where
* Newton does not converge. The clock pins are held apart for the operating
* point only and are free from the first time step.
.ic v(clk)=0 v(clkb)={vdd}

* ------------------------------------------------------------------------------
* Differential input at the LA's common mode and output resistance
* ------------------------------------------------------------------------------
* Polarity alternates every clock so that each edge flips the decision.
vdiff   diff 0 pulse({step/2} {-step/2} {tswitch} 10p 10p {per-10p} {2*per})
bsrcp   srcp 0 v = {vcm} + v(diff)/2
bsrcn   srcn 0 v = {vcm} - v(diff)/2
rsrcp   srcp inp {rsource}
rsrcn   srcn inn {rsource}

* ------------------------------------------------------------------------------
* Sampler under test and its retiming latch
* ------------------------------------------------------------------------------
xdut    inp inn clk outp outn vdd 0 sampler
xretime outp clkb clk retimed vdd 0 cmos_latch

* ------------------------------------------------------------------------------
* Clock loads of the ci and cib pair
* ------------------------------------------------------------------------------
* ci carries the heaviest load in the lane: six retiming latch pins (four as
* clk, two as clkb, one of them xretime) and the first divide-by-2 stage. The
* spare samplers stand for the route along the sampler row.
xpd1    0 clk  clkb pd1   vdd 0 cmos_latch
xpd2    0 clk  clkb pd2   vdd 0 cmos_latch
xpd3    0 clk  clkb pd3   vdd 0 cmos_latch
xpd4    0 clk  clkb pd4   vdd 0 cmos_latch
xpd5    0 clkb clk  pd5   vdd 0 cmos_latch
xdiv1   0 clk  clkb div1  vdd 0 cmos_latch
xdiv2   0 clk  clkb div2  vdd 0 cmos_latch
xdiv3   0 clkb clk  div3  vdd 0 cmos_latch size=4
xdiv4   0 clkb clk  div4  vdd 0 cmos_latch size=4
xspare  inp inn clk  sparep  sparen  vdd 0 sampler
xspareb inp inn clkb sparebp sparebn vdd 0 sampler

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_ringr   ringr   0 {wire_cap}
cw_ringbr  ringbr  0 {wire_cap}
cw_clk     clk     0 {wire_cap}
cw_clkb    clkb    0 {wire_cap}
cw_inp     inp     0 {wire_cap}
cw_inn     inn     0 {wire_cap}
cw_outp    outp    0 {wire_cap}
cw_outn    outn    0 {wire_cap}
cw_retimed retimed 0 {wire_cap}

.endif

* ------------------------------------------------------------------------------
* LA common mode, then resolution time at edge 8 (positive) and 9 (negative)
* ------------------------------------------------------------------------------
* The clk_buf coupling settles over the first eight edges. A wrong decision
* leaves outp unchanged until a later edge, so it reads as a resolution time
* near a whole clock period and fails the row.
.csparam supply = {vdd}
.csparam period = {per}
.tran 0.5p {60p+10*per} 0 0.5p
.control
op
let la_common = (v(lap) + v(lan))/2
let la_split = (v(lap) - v(lan))*1e3
let la_drop = supply - la_common
echo "LA outputs $&la_split mV apart at rest, common mode $&la_drop V below vdd"
echo "la_common_mode_v = $&la_common"
set la_level = "$&la_common"
alterparam vcm = $la_level
alterparam front_end = 0
reset

run
let half = supply/2
let index = vector(length(time))

* A source left at the placeholder vcm would still give a figure, so one
* that misses the measured level prints an error, which voids the run.
let applied = (v(srcp)[0] + v(srcn)[0])/2
let moved = abs(applied - $la_level)*1e3
if moved gt 0.1
  echo "Error: the input common mode is $&applied V, not the LA's $la_level V"
end

* first crossing after each window opens, linearly interpolated
let opened = time gt (60p + 8*period - 20p)
let after = index*0 + length(time) - index
let k = length(time) - vecmax(opened*(v(clk) gt half)*after)
let clk_pos = time[k-1] + (half - v(clk)[k-1])*(time[k] - time[k-1])/(v(clk)[k] - v(clk)[k-1])
let k = length(time) - vecmax(opened*(v(outp) gt half)*after)
let out_pos = time[k-1] + (half - v(outp)[k-1])*(time[k] - time[k-1])/(v(outp)[k] - v(outp)[k-1])

let opened = time gt (60p + 9*period - 20p)
let k = length(time) - vecmax(opened*(v(clk) gt half)*after)
let clk_neg = time[k-1] + (half - v(clk)[k-1])*(time[k] - time[k-1])/(v(clk)[k] - v(clk)[k-1])
let k = length(time) - vecmax(opened*(v(outp) lt half)*after)
let out_neg = time[k-1] + (half - v(outp)[k-1])*(time[k] - time[k-1])/(v(outp)[k] - v(outp)[k-1])

let resolve_pos = (out_pos - clk_pos)*1e12
let resolve_neg = (out_neg - clk_neg)*1e12
let worst = (resolve_pos gt resolve_neg)*resolve_pos + (resolve_pos le resolve_neg)*resolve_neg
echo "positive input resolves in $&resolve_pos ps, negative in $&resolve_neg ps"
echo "t_resolve_ps = $&worst"
.endc
.end
