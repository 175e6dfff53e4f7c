Vaskor CTLE boost at 4.25 GHz over DC in short and long mode
* ==============================================================================
* ctle_ac.sp   CTLE boost in both modes
* ==============================================================================
.include circuits/ctle.sp
.include circuits/la.sp

* ------------------------------------------------------------------------------
* Supplies, bias and mode
* ------------------------------------------------------------------------------
vsupply vdd   0 {vdd}
vtermin vtt   0 {vdd}
venable en    0 {vdd}
vlong   long  0 {vdd}
ibias   vdd   ibias_node dc 50u

* ------------------------------------------------------------------------------
* Differential source, 50 ohm a leg
* ------------------------------------------------------------------------------
vdrivep drivep 0 dc {vdd} ac 0.5
vdriven driven 0 dc {vdd} ac 0.5 180
rdrivep drivep padp 50
rdriven driven padn 50

* ------------------------------------------------------------------------------
* Receiver front end, loaded by the whole LA
* ------------------------------------------------------------------------------
xterm   padp padn vtt 0 rx_term
xbias   ibias_node en nbias_ctle nbias_la nref vdd 0 bias
xctle   padp padn ctlep ctlen long nbias_ctle vdd 0 ctle
xla     ctlep ctlen lap lan nbias_la vdd 0 la

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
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
cw_long       long       0 {wire_cap}
cw_en         en         0 {wire_cap}

* ------------------------------------------------------------------------------
* Gain at DC and at 4.25 GHz in each mode
* ------------------------------------------------------------------------------
* One-point sweeps read by vector arithmetic, with no .meas, so no measure can
* fail and nothing else is printed in the figure format.
.control
ac lin 1 1meg 1meg
let gain = db(v(ctlep) - v(ctlen))
set long_dc = "$&gain"
ac lin 1 4.25g 4.25g
let gain = db(v(ctlep) - v(ctlen))
set long_nyquist = "$&gain"

alter vlong dc = 0
ac lin 1 1meg 1meg
let gain = db(v(ctlep) - v(ctlen))
set short_dc = "$&gain"
ac lin 1 4.25g 4.25g
let gain = db(v(ctlep) - v(ctlen))
set short_nyquist = "$&gain"

let boost_short = ($short_nyquist) - ($short_dc)
let boost_long = ($long_nyquist) - ($long_dc)
echo "boost_short_db = $&boost_short"
echo "boost_long_db = $&boost_long"
.endc
.end
