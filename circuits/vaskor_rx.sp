* ==============================================================================
* vaskor_rx.sp   Vaskor receiver lane top level
* ==============================================================================
.subckt vaskor_rx padp padn vtt ibias long prop_en rx_en band0 band1 band2
+ lsb0n lsb1n lsb2n lsb3n
+ unit0n unit1n unit2n unit3n unit4n unit5n unit6n unit7n
+ unit8n unit9n unit10n unit11n unit12n unit13n unit14n
+ lsb0 lsb1 lsb2 lsb3
+ unit0 unit1 unit2 unit3 unit4 unit5 unit6 unit7
+ unit8 unit9 unit10 unit11 unit12 unit13 unit14
+ data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 ck_hw vdd vss

* ------------------------------------------------------------------------------
* Data path
* ------------------------------------------------------------------------------
xterm  padp padn vtt vss                                   rx_term
xbias  ibias rx_en nbias_ctle nbias_la nref vdd vss        bias
xctle  padp padn ctlep ctlen long nbias_ctle vdd vss       ctle
xla    ctlep ctlen lap lan nbias_la vdd vss                la

* ------------------------------------------------------------------------------
* Phase detector, retiming and 1:2 demux
* ------------------------------------------------------------------------------
xpd    lap lan ci cib cq cqb prop_en d0 e0 d1 e1 up0 dn0 up1 dn1 vdd vss
+      alexander_pd

* ------------------------------------------------------------------------------
* Clock: ring, DAC, bands, buffers and divider
* ------------------------------------------------------------------------------
xclock nref lsb0n lsb1n lsb2n lsb3n
+      unit0n unit1n unit2n unit3n unit4n unit5n unit6n unit7n
+      unit8n unit9n unit10n unit11n unit12n unit13n unit14n
+      lsb0 lsb1 lsb2 lsb3
+      unit0 unit1 unit2 unit3 unit4 unit5 unit6 unit7
+      unit8 unit9 unit10 unit11 unit12 unit13 unit14 band0 band1 band2
+      up0 dn0 up1 dn1 ci cib cq cqb ck2 ck2b ck_hw ck_hwb vdd vss clock

* ------------------------------------------------------------------------------
* 2:8 demultiplexers
* ------------------------------------------------------------------------------
xdata  d0 d1 ci cib ck2 ck2b ck_hw ck_hwb
+      data0 data1 data2 data3 data4 data5 data6 data7 vdd vss demux_2to8
xedge  e0 e1 ci cib ck2 ck2b ck_hw ck_hwb
+      edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 vdd vss demux_2to8

* ------------------------------------------------------------------------------
* Wire loads of nets between blocks
* ------------------------------------------------------------------------------
cw_nbias_ctle nbias_ctle vss {wire_cap}
cw_nbias_la   nbias_la   vss {wire_cap}
cw_nref       nref       vss {wire_cap}
cw_ctlep      ctlep      vss {wire_cap}
cw_ctlen      ctlen      vss {wire_cap}
cw_lap        lap        vss {wire_cap}
cw_lan        lan        vss {wire_cap}
cw_d0         d0         vss {wire_cap}
cw_e0         e0         vss {wire_cap}
cw_d1         d1         vss {wire_cap}
cw_e1         e1         vss {wire_cap}
cw_up0        up0        vss {wire_cap}
cw_dn0        dn0        vss {wire_cap}
cw_up1        up1        vss {wire_cap}
cw_dn1        dn1        vss {wire_cap}
cw_ci         ci         vss {wire_cap}
cw_cib        cib        vss {wire_cap}
cw_cq         cq         vss {wire_cap}
cw_cqb        cqb        vss {wire_cap}
cw_ck2        ck2        vss {wire_cap}
cw_ck2b       ck2b       vss {wire_cap}
cw_ck_hwb     ck_hwb     vss {wire_cap}
.ends vaskor_rx
