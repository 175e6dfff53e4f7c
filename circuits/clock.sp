* ==============================================================================
* clock.sp   Ring, DAC, clock buffers and divider
* ==============================================================================
.subckt clock nref dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 band0 band1 band2
+ up0 dn0 up1 dn1 ci cib cq cqb ck2 ck2b ck_hw ck_hwb vdd vss

* ------------------------------------------------------------------------------
* Ring and its supply
* ------------------------------------------------------------------------------
xdac   dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 nref vring vdd vss   ring_dac
xring  vring up0 dn0 up1 dn1 band0 band1 band2 ri rib rq rqb vdd vss
+      ring

* ------------------------------------------------------------------------------
* Clock buffers
* ------------------------------------------------------------------------------
* The buffers do not invert, so cq lags ci by a quarter period as rq lags ri.
xbi    ri   ci   vdd vss   clk_buf
xbib   rib  cib  vdd vss   clk_buf
xbq    rq   cq   vdd vss   clk_buf
xbqb   rqb  cqb  vdd vss   clk_buf

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
xdiv   ci cib ck2 ck2b ck_hw ck_hwb vdd vss   divider

* wire loads
cw_vring  vring  vss  {wire_cap}
.ends clock
