* ==============================================================================
* clock.sp   Ring, DAC, clock buffers and divider
* ==============================================================================
.subckt clock nref lsb0n lsb1n lsb2n lsb3n
+ unit0n unit1n unit2n unit3n unit4n unit5n unit6n unit7n
+ unit8n unit9n unit10n unit11n unit12n unit13n unit14n
+ lsb0 lsb1 lsb2 lsb3
+ unit0 unit1 unit2 unit3 unit4 unit5 unit6 unit7
+ unit8 unit9 unit10 unit11 unit12 unit13 unit14 band0 band1 band2
+ up0 dn0 up1 dn1 ci cib cq cqb ck2 ck2b ck_hw ck_hwb vdd vss

* ------------------------------------------------------------------------------
* Ring and its supply
* ------------------------------------------------------------------------------
xdac   lsb0n lsb1n lsb2n lsb3n
+      unit0n unit1n unit2n unit3n unit4n unit5n unit6n unit7n
+      unit8n unit9n unit10n unit11n unit12n unit13n unit14n
+      lsb0 lsb1 lsb2 lsb3
+      unit0 unit1 unit2 unit3 unit4 unit5 unit6 unit7
+      unit8 unit9 unit10 unit11 unit12 unit13 unit14
+      nref vring vdd vss   ring_dac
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
