precharge: bitlines restored after a full-swing read of each value, on the drawn array
.param rsource=200  $ host driver impedance
.param edge=0.2n
.param t_release=0.3n  $ the PCHB driver's input rises
.param settle=2n  $ restore window, from PCHB at half its swing
.param pattern=0  $ 0: BL low on even columns and BLB on odd ones, 1: the inverse
.csparam settle={settle} supply={vdd}

* SUPPLY
Vdd vdd 0 {vdd}

* PCHB ON A DRIVER OF THE CONTROL BLOCK'S SIZE
Vpch pch_src 0 PWL(0 0 {t_release} 0 {t_release+edge} {vdd})
Rpch pch_src pchn {rsource}
XMNpch pchb pchn 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ control_buf, which drives PCHB
XMPpch pchb pchn vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ control_buf
Cpch pchb 0 24f  $ PCHB from the control block to the strip, 120 um at 0.2 fF a micron

* WORD LINES LOW
Vlow low_src 0 0
Rwl0 low_src wl0 {rsource}
Rwl1 low_src wl1 {rsource}
Rwl2 low_src wl2 {rsource}
Rwl3 low_src wl3 {rsource}
Rwl4 low_src wl4 {rsource}
Rwl5 low_src wl5 {rsource}
Rwl6 low_src wl6 {rsource}
Rwl7 low_src wl7 {rsource}
Rwl8 low_src wl8 {rsource}
Rwl9 low_src wl9 {rsource}
Rwl10 low_src wl10 {rsource}
Rwl11 low_src wl11 {rsource}
Rwl12 low_src wl12 {rsource}
Rwl13 low_src wl13 {rsource}
Rwl14 low_src wl14 {rsource}
Rwl15 low_src wl15 {rsource}
Rdwl low_src dwl {rsource}

* ARRAY AND ITS PRECHARGE ROW
Xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl rbl vdd 0 sram_array
Xprecharge0 bl0 blb0 pchb vdd precharge
Xprecharge1 bl1 blb1 pchb vdd precharge
Xprecharge2 bl2 blb2 pchb vdd precharge
Xprecharge3 bl3 blb3 pchb vdd precharge
Xprecharge4 bl4 blb4 pchb vdd precharge
Xprecharge5 bl5 blb5 pchb vdd precharge
Xprecharge6 bl6 blb6 pchb vdd precharge
Xprecharge7 bl7 blb7 pchb vdd precharge
Xprecharge8 bl8 blb8 pchb vdd precharge
Xprecharge9 bl9 blb9 pchb vdd precharge
Xprecharge10 bl10 blb10 pchb vdd precharge
Xprecharge11 bl11 blb11 pchb vdd precharge
Xprecharge12 bl12 blb12 pchb vdd precharge
Xprecharge13 bl13 blb13 pchb vdd precharge
Xprecharge14 bl14 blb14 pchb vdd precharge
Xprecharge15 bl15 blb15 pchb vdd precharge
Xprecharge_rbl rbl rbl pchb vdd precharge

* STORED STATES
* The read has taken one line of every column and RBL to VSS. Row 15 holds the word just read,
* the other rows a checkerboard.
.ic v(bl0)={vdd*pattern} v(blb0)={vdd*(1-pattern)}
.ic v(bl1)={vdd*(1-pattern)} v(blb1)={vdd*pattern}
.ic v(bl2)={vdd*pattern} v(blb2)={vdd*(1-pattern)}
.ic v(bl3)={vdd*(1-pattern)} v(blb3)={vdd*pattern}
.ic v(bl4)={vdd*pattern} v(blb4)={vdd*(1-pattern)}
.ic v(bl5)={vdd*(1-pattern)} v(blb5)={vdd*pattern}
.ic v(bl6)={vdd*pattern} v(blb6)={vdd*(1-pattern)}
.ic v(bl7)={vdd*(1-pattern)} v(blb7)={vdd*pattern}
.ic v(bl8)={vdd*pattern} v(blb8)={vdd*(1-pattern)}
.ic v(bl9)={vdd*(1-pattern)} v(blb9)={vdd*pattern}
.ic v(bl10)={vdd*pattern} v(blb10)={vdd*(1-pattern)}
.ic v(bl11)={vdd*(1-pattern)} v(blb11)={vdd*pattern}
.ic v(bl12)={vdd*pattern} v(blb12)={vdd*(1-pattern)}
.ic v(bl13)={vdd*(1-pattern)} v(blb13)={vdd*pattern}
.ic v(bl14)={vdd*pattern} v(blb14)={vdd*(1-pattern)}
.ic v(bl15)={vdd*(1-pattern)} v(blb15)={vdd*pattern}
.ic v(rbl)=0
.ic v(xarray.xcell_0_0.q)={vdd*0} v(xarray.xcell_0_0.qb)={vdd*1}
.ic v(xarray.xcell_0_1.q)={vdd*1} v(xarray.xcell_0_1.qb)={vdd*0}
.ic v(xarray.xcell_0_2.q)={vdd*0} v(xarray.xcell_0_2.qb)={vdd*1}
.ic v(xarray.xcell_0_3.q)={vdd*1} v(xarray.xcell_0_3.qb)={vdd*0}
.ic v(xarray.xcell_0_4.q)={vdd*0} v(xarray.xcell_0_4.qb)={vdd*1}
.ic v(xarray.xcell_0_5.q)={vdd*1} v(xarray.xcell_0_5.qb)={vdd*0}
.ic v(xarray.xcell_0_6.q)={vdd*0} v(xarray.xcell_0_6.qb)={vdd*1}
.ic v(xarray.xcell_0_7.q)={vdd*1} v(xarray.xcell_0_7.qb)={vdd*0}
.ic v(xarray.xcell_0_8.q)={vdd*0} v(xarray.xcell_0_8.qb)={vdd*1}
.ic v(xarray.xcell_0_9.q)={vdd*1} v(xarray.xcell_0_9.qb)={vdd*0}
.ic v(xarray.xcell_0_10.q)={vdd*0} v(xarray.xcell_0_10.qb)={vdd*1}
.ic v(xarray.xcell_0_11.q)={vdd*1} v(xarray.xcell_0_11.qb)={vdd*0}
.ic v(xarray.xcell_0_12.q)={vdd*0} v(xarray.xcell_0_12.qb)={vdd*1}
.ic v(xarray.xcell_0_13.q)={vdd*1} v(xarray.xcell_0_13.qb)={vdd*0}
.ic v(xarray.xcell_0_14.q)={vdd*0} v(xarray.xcell_0_14.qb)={vdd*1}
.ic v(xarray.xcell_0_15.q)={vdd*1} v(xarray.xcell_0_15.qb)={vdd*0}
.ic v(xarray.xcell_1_0.q)={vdd*1} v(xarray.xcell_1_0.qb)={vdd*0}
.ic v(xarray.xcell_1_1.q)={vdd*0} v(xarray.xcell_1_1.qb)={vdd*1}
.ic v(xarray.xcell_1_2.q)={vdd*1} v(xarray.xcell_1_2.qb)={vdd*0}
.ic v(xarray.xcell_1_3.q)={vdd*0} v(xarray.xcell_1_3.qb)={vdd*1}
.ic v(xarray.xcell_1_4.q)={vdd*1} v(xarray.xcell_1_4.qb)={vdd*0}
.ic v(xarray.xcell_1_5.q)={vdd*0} v(xarray.xcell_1_5.qb)={vdd*1}
.ic v(xarray.xcell_1_6.q)={vdd*1} v(xarray.xcell_1_6.qb)={vdd*0}
.ic v(xarray.xcell_1_7.q)={vdd*0} v(xarray.xcell_1_7.qb)={vdd*1}
.ic v(xarray.xcell_1_8.q)={vdd*1} v(xarray.xcell_1_8.qb)={vdd*0}
.ic v(xarray.xcell_1_9.q)={vdd*0} v(xarray.xcell_1_9.qb)={vdd*1}
.ic v(xarray.xcell_1_10.q)={vdd*1} v(xarray.xcell_1_10.qb)={vdd*0}
.ic v(xarray.xcell_1_11.q)={vdd*0} v(xarray.xcell_1_11.qb)={vdd*1}
.ic v(xarray.xcell_1_12.q)={vdd*1} v(xarray.xcell_1_12.qb)={vdd*0}
.ic v(xarray.xcell_1_13.q)={vdd*0} v(xarray.xcell_1_13.qb)={vdd*1}
.ic v(xarray.xcell_1_14.q)={vdd*1} v(xarray.xcell_1_14.qb)={vdd*0}
.ic v(xarray.xcell_1_15.q)={vdd*0} v(xarray.xcell_1_15.qb)={vdd*1}
.ic v(xarray.xcell_2_0.q)={vdd*0} v(xarray.xcell_2_0.qb)={vdd*1}
.ic v(xarray.xcell_2_1.q)={vdd*1} v(xarray.xcell_2_1.qb)={vdd*0}
.ic v(xarray.xcell_2_2.q)={vdd*0} v(xarray.xcell_2_2.qb)={vdd*1}
.ic v(xarray.xcell_2_3.q)={vdd*1} v(xarray.xcell_2_3.qb)={vdd*0}
.ic v(xarray.xcell_2_4.q)={vdd*0} v(xarray.xcell_2_4.qb)={vdd*1}
.ic v(xarray.xcell_2_5.q)={vdd*1} v(xarray.xcell_2_5.qb)={vdd*0}
.ic v(xarray.xcell_2_6.q)={vdd*0} v(xarray.xcell_2_6.qb)={vdd*1}
.ic v(xarray.xcell_2_7.q)={vdd*1} v(xarray.xcell_2_7.qb)={vdd*0}
.ic v(xarray.xcell_2_8.q)={vdd*0} v(xarray.xcell_2_8.qb)={vdd*1}
.ic v(xarray.xcell_2_9.q)={vdd*1} v(xarray.xcell_2_9.qb)={vdd*0}
.ic v(xarray.xcell_2_10.q)={vdd*0} v(xarray.xcell_2_10.qb)={vdd*1}
.ic v(xarray.xcell_2_11.q)={vdd*1} v(xarray.xcell_2_11.qb)={vdd*0}
.ic v(xarray.xcell_2_12.q)={vdd*0} v(xarray.xcell_2_12.qb)={vdd*1}
.ic v(xarray.xcell_2_13.q)={vdd*1} v(xarray.xcell_2_13.qb)={vdd*0}
.ic v(xarray.xcell_2_14.q)={vdd*0} v(xarray.xcell_2_14.qb)={vdd*1}
.ic v(xarray.xcell_2_15.q)={vdd*1} v(xarray.xcell_2_15.qb)={vdd*0}
.ic v(xarray.xcell_3_0.q)={vdd*1} v(xarray.xcell_3_0.qb)={vdd*0}
.ic v(xarray.xcell_3_1.q)={vdd*0} v(xarray.xcell_3_1.qb)={vdd*1}
.ic v(xarray.xcell_3_2.q)={vdd*1} v(xarray.xcell_3_2.qb)={vdd*0}
.ic v(xarray.xcell_3_3.q)={vdd*0} v(xarray.xcell_3_3.qb)={vdd*1}
.ic v(xarray.xcell_3_4.q)={vdd*1} v(xarray.xcell_3_4.qb)={vdd*0}
.ic v(xarray.xcell_3_5.q)={vdd*0} v(xarray.xcell_3_5.qb)={vdd*1}
.ic v(xarray.xcell_3_6.q)={vdd*1} v(xarray.xcell_3_6.qb)={vdd*0}
.ic v(xarray.xcell_3_7.q)={vdd*0} v(xarray.xcell_3_7.qb)={vdd*1}
.ic v(xarray.xcell_3_8.q)={vdd*1} v(xarray.xcell_3_8.qb)={vdd*0}
.ic v(xarray.xcell_3_9.q)={vdd*0} v(xarray.xcell_3_9.qb)={vdd*1}
.ic v(xarray.xcell_3_10.q)={vdd*1} v(xarray.xcell_3_10.qb)={vdd*0}
.ic v(xarray.xcell_3_11.q)={vdd*0} v(xarray.xcell_3_11.qb)={vdd*1}
.ic v(xarray.xcell_3_12.q)={vdd*1} v(xarray.xcell_3_12.qb)={vdd*0}
.ic v(xarray.xcell_3_13.q)={vdd*0} v(xarray.xcell_3_13.qb)={vdd*1}
.ic v(xarray.xcell_3_14.q)={vdd*1} v(xarray.xcell_3_14.qb)={vdd*0}
.ic v(xarray.xcell_3_15.q)={vdd*0} v(xarray.xcell_3_15.qb)={vdd*1}
.ic v(xarray.xcell_4_0.q)={vdd*0} v(xarray.xcell_4_0.qb)={vdd*1}
.ic v(xarray.xcell_4_1.q)={vdd*1} v(xarray.xcell_4_1.qb)={vdd*0}
.ic v(xarray.xcell_4_2.q)={vdd*0} v(xarray.xcell_4_2.qb)={vdd*1}
.ic v(xarray.xcell_4_3.q)={vdd*1} v(xarray.xcell_4_3.qb)={vdd*0}
.ic v(xarray.xcell_4_4.q)={vdd*0} v(xarray.xcell_4_4.qb)={vdd*1}
.ic v(xarray.xcell_4_5.q)={vdd*1} v(xarray.xcell_4_5.qb)={vdd*0}
.ic v(xarray.xcell_4_6.q)={vdd*0} v(xarray.xcell_4_6.qb)={vdd*1}
.ic v(xarray.xcell_4_7.q)={vdd*1} v(xarray.xcell_4_7.qb)={vdd*0}
.ic v(xarray.xcell_4_8.q)={vdd*0} v(xarray.xcell_4_8.qb)={vdd*1}
.ic v(xarray.xcell_4_9.q)={vdd*1} v(xarray.xcell_4_9.qb)={vdd*0}
.ic v(xarray.xcell_4_10.q)={vdd*0} v(xarray.xcell_4_10.qb)={vdd*1}
.ic v(xarray.xcell_4_11.q)={vdd*1} v(xarray.xcell_4_11.qb)={vdd*0}
.ic v(xarray.xcell_4_12.q)={vdd*0} v(xarray.xcell_4_12.qb)={vdd*1}
.ic v(xarray.xcell_4_13.q)={vdd*1} v(xarray.xcell_4_13.qb)={vdd*0}
.ic v(xarray.xcell_4_14.q)={vdd*0} v(xarray.xcell_4_14.qb)={vdd*1}
.ic v(xarray.xcell_4_15.q)={vdd*1} v(xarray.xcell_4_15.qb)={vdd*0}
.ic v(xarray.xcell_5_0.q)={vdd*1} v(xarray.xcell_5_0.qb)={vdd*0}
.ic v(xarray.xcell_5_1.q)={vdd*0} v(xarray.xcell_5_1.qb)={vdd*1}
.ic v(xarray.xcell_5_2.q)={vdd*1} v(xarray.xcell_5_2.qb)={vdd*0}
.ic v(xarray.xcell_5_3.q)={vdd*0} v(xarray.xcell_5_3.qb)={vdd*1}
.ic v(xarray.xcell_5_4.q)={vdd*1} v(xarray.xcell_5_4.qb)={vdd*0}
.ic v(xarray.xcell_5_5.q)={vdd*0} v(xarray.xcell_5_5.qb)={vdd*1}
.ic v(xarray.xcell_5_6.q)={vdd*1} v(xarray.xcell_5_6.qb)={vdd*0}
.ic v(xarray.xcell_5_7.q)={vdd*0} v(xarray.xcell_5_7.qb)={vdd*1}
.ic v(xarray.xcell_5_8.q)={vdd*1} v(xarray.xcell_5_8.qb)={vdd*0}
.ic v(xarray.xcell_5_9.q)={vdd*0} v(xarray.xcell_5_9.qb)={vdd*1}
.ic v(xarray.xcell_5_10.q)={vdd*1} v(xarray.xcell_5_10.qb)={vdd*0}
.ic v(xarray.xcell_5_11.q)={vdd*0} v(xarray.xcell_5_11.qb)={vdd*1}
.ic v(xarray.xcell_5_12.q)={vdd*1} v(xarray.xcell_5_12.qb)={vdd*0}
.ic v(xarray.xcell_5_13.q)={vdd*0} v(xarray.xcell_5_13.qb)={vdd*1}
.ic v(xarray.xcell_5_14.q)={vdd*1} v(xarray.xcell_5_14.qb)={vdd*0}
.ic v(xarray.xcell_5_15.q)={vdd*0} v(xarray.xcell_5_15.qb)={vdd*1}
.ic v(xarray.xcell_6_0.q)={vdd*0} v(xarray.xcell_6_0.qb)={vdd*1}
.ic v(xarray.xcell_6_1.q)={vdd*1} v(xarray.xcell_6_1.qb)={vdd*0}
.ic v(xarray.xcell_6_2.q)={vdd*0} v(xarray.xcell_6_2.qb)={vdd*1}
.ic v(xarray.xcell_6_3.q)={vdd*1} v(xarray.xcell_6_3.qb)={vdd*0}
.ic v(xarray.xcell_6_4.q)={vdd*0} v(xarray.xcell_6_4.qb)={vdd*1}
.ic v(xarray.xcell_6_5.q)={vdd*1} v(xarray.xcell_6_5.qb)={vdd*0}
.ic v(xarray.xcell_6_6.q)={vdd*0} v(xarray.xcell_6_6.qb)={vdd*1}
.ic v(xarray.xcell_6_7.q)={vdd*1} v(xarray.xcell_6_7.qb)={vdd*0}
.ic v(xarray.xcell_6_8.q)={vdd*0} v(xarray.xcell_6_8.qb)={vdd*1}
.ic v(xarray.xcell_6_9.q)={vdd*1} v(xarray.xcell_6_9.qb)={vdd*0}
.ic v(xarray.xcell_6_10.q)={vdd*0} v(xarray.xcell_6_10.qb)={vdd*1}
.ic v(xarray.xcell_6_11.q)={vdd*1} v(xarray.xcell_6_11.qb)={vdd*0}
.ic v(xarray.xcell_6_12.q)={vdd*0} v(xarray.xcell_6_12.qb)={vdd*1}
.ic v(xarray.xcell_6_13.q)={vdd*1} v(xarray.xcell_6_13.qb)={vdd*0}
.ic v(xarray.xcell_6_14.q)={vdd*0} v(xarray.xcell_6_14.qb)={vdd*1}
.ic v(xarray.xcell_6_15.q)={vdd*1} v(xarray.xcell_6_15.qb)={vdd*0}
.ic v(xarray.xcell_7_0.q)={vdd*1} v(xarray.xcell_7_0.qb)={vdd*0}
.ic v(xarray.xcell_7_1.q)={vdd*0} v(xarray.xcell_7_1.qb)={vdd*1}
.ic v(xarray.xcell_7_2.q)={vdd*1} v(xarray.xcell_7_2.qb)={vdd*0}
.ic v(xarray.xcell_7_3.q)={vdd*0} v(xarray.xcell_7_3.qb)={vdd*1}
.ic v(xarray.xcell_7_4.q)={vdd*1} v(xarray.xcell_7_4.qb)={vdd*0}
.ic v(xarray.xcell_7_5.q)={vdd*0} v(xarray.xcell_7_5.qb)={vdd*1}
.ic v(xarray.xcell_7_6.q)={vdd*1} v(xarray.xcell_7_6.qb)={vdd*0}
.ic v(xarray.xcell_7_7.q)={vdd*0} v(xarray.xcell_7_7.qb)={vdd*1}
.ic v(xarray.xcell_7_8.q)={vdd*1} v(xarray.xcell_7_8.qb)={vdd*0}
.ic v(xarray.xcell_7_9.q)={vdd*0} v(xarray.xcell_7_9.qb)={vdd*1}
.ic v(xarray.xcell_7_10.q)={vdd*1} v(xarray.xcell_7_10.qb)={vdd*0}
.ic v(xarray.xcell_7_11.q)={vdd*0} v(xarray.xcell_7_11.qb)={vdd*1}
.ic v(xarray.xcell_7_12.q)={vdd*1} v(xarray.xcell_7_12.qb)={vdd*0}
.ic v(xarray.xcell_7_13.q)={vdd*0} v(xarray.xcell_7_13.qb)={vdd*1}
.ic v(xarray.xcell_7_14.q)={vdd*1} v(xarray.xcell_7_14.qb)={vdd*0}
.ic v(xarray.xcell_7_15.q)={vdd*0} v(xarray.xcell_7_15.qb)={vdd*1}
.ic v(xarray.xcell_8_0.q)={vdd*0} v(xarray.xcell_8_0.qb)={vdd*1}
.ic v(xarray.xcell_8_1.q)={vdd*1} v(xarray.xcell_8_1.qb)={vdd*0}
.ic v(xarray.xcell_8_2.q)={vdd*0} v(xarray.xcell_8_2.qb)={vdd*1}
.ic v(xarray.xcell_8_3.q)={vdd*1} v(xarray.xcell_8_3.qb)={vdd*0}
.ic v(xarray.xcell_8_4.q)={vdd*0} v(xarray.xcell_8_4.qb)={vdd*1}
.ic v(xarray.xcell_8_5.q)={vdd*1} v(xarray.xcell_8_5.qb)={vdd*0}
.ic v(xarray.xcell_8_6.q)={vdd*0} v(xarray.xcell_8_6.qb)={vdd*1}
.ic v(xarray.xcell_8_7.q)={vdd*1} v(xarray.xcell_8_7.qb)={vdd*0}
.ic v(xarray.xcell_8_8.q)={vdd*0} v(xarray.xcell_8_8.qb)={vdd*1}
.ic v(xarray.xcell_8_9.q)={vdd*1} v(xarray.xcell_8_9.qb)={vdd*0}
.ic v(xarray.xcell_8_10.q)={vdd*0} v(xarray.xcell_8_10.qb)={vdd*1}
.ic v(xarray.xcell_8_11.q)={vdd*1} v(xarray.xcell_8_11.qb)={vdd*0}
.ic v(xarray.xcell_8_12.q)={vdd*0} v(xarray.xcell_8_12.qb)={vdd*1}
.ic v(xarray.xcell_8_13.q)={vdd*1} v(xarray.xcell_8_13.qb)={vdd*0}
.ic v(xarray.xcell_8_14.q)={vdd*0} v(xarray.xcell_8_14.qb)={vdd*1}
.ic v(xarray.xcell_8_15.q)={vdd*1} v(xarray.xcell_8_15.qb)={vdd*0}
.ic v(xarray.xcell_9_0.q)={vdd*1} v(xarray.xcell_9_0.qb)={vdd*0}
.ic v(xarray.xcell_9_1.q)={vdd*0} v(xarray.xcell_9_1.qb)={vdd*1}
.ic v(xarray.xcell_9_2.q)={vdd*1} v(xarray.xcell_9_2.qb)={vdd*0}
.ic v(xarray.xcell_9_3.q)={vdd*0} v(xarray.xcell_9_3.qb)={vdd*1}
.ic v(xarray.xcell_9_4.q)={vdd*1} v(xarray.xcell_9_4.qb)={vdd*0}
.ic v(xarray.xcell_9_5.q)={vdd*0} v(xarray.xcell_9_5.qb)={vdd*1}
.ic v(xarray.xcell_9_6.q)={vdd*1} v(xarray.xcell_9_6.qb)={vdd*0}
.ic v(xarray.xcell_9_7.q)={vdd*0} v(xarray.xcell_9_7.qb)={vdd*1}
.ic v(xarray.xcell_9_8.q)={vdd*1} v(xarray.xcell_9_8.qb)={vdd*0}
.ic v(xarray.xcell_9_9.q)={vdd*0} v(xarray.xcell_9_9.qb)={vdd*1}
.ic v(xarray.xcell_9_10.q)={vdd*1} v(xarray.xcell_9_10.qb)={vdd*0}
.ic v(xarray.xcell_9_11.q)={vdd*0} v(xarray.xcell_9_11.qb)={vdd*1}
.ic v(xarray.xcell_9_12.q)={vdd*1} v(xarray.xcell_9_12.qb)={vdd*0}
.ic v(xarray.xcell_9_13.q)={vdd*0} v(xarray.xcell_9_13.qb)={vdd*1}
.ic v(xarray.xcell_9_14.q)={vdd*1} v(xarray.xcell_9_14.qb)={vdd*0}
.ic v(xarray.xcell_9_15.q)={vdd*0} v(xarray.xcell_9_15.qb)={vdd*1}
.ic v(xarray.xcell_10_0.q)={vdd*0} v(xarray.xcell_10_0.qb)={vdd*1}
.ic v(xarray.xcell_10_1.q)={vdd*1} v(xarray.xcell_10_1.qb)={vdd*0}
.ic v(xarray.xcell_10_2.q)={vdd*0} v(xarray.xcell_10_2.qb)={vdd*1}
.ic v(xarray.xcell_10_3.q)={vdd*1} v(xarray.xcell_10_3.qb)={vdd*0}
.ic v(xarray.xcell_10_4.q)={vdd*0} v(xarray.xcell_10_4.qb)={vdd*1}
.ic v(xarray.xcell_10_5.q)={vdd*1} v(xarray.xcell_10_5.qb)={vdd*0}
.ic v(xarray.xcell_10_6.q)={vdd*0} v(xarray.xcell_10_6.qb)={vdd*1}
.ic v(xarray.xcell_10_7.q)={vdd*1} v(xarray.xcell_10_7.qb)={vdd*0}
.ic v(xarray.xcell_10_8.q)={vdd*0} v(xarray.xcell_10_8.qb)={vdd*1}
.ic v(xarray.xcell_10_9.q)={vdd*1} v(xarray.xcell_10_9.qb)={vdd*0}
.ic v(xarray.xcell_10_10.q)={vdd*0} v(xarray.xcell_10_10.qb)={vdd*1}
.ic v(xarray.xcell_10_11.q)={vdd*1} v(xarray.xcell_10_11.qb)={vdd*0}
.ic v(xarray.xcell_10_12.q)={vdd*0} v(xarray.xcell_10_12.qb)={vdd*1}
.ic v(xarray.xcell_10_13.q)={vdd*1} v(xarray.xcell_10_13.qb)={vdd*0}
.ic v(xarray.xcell_10_14.q)={vdd*0} v(xarray.xcell_10_14.qb)={vdd*1}
.ic v(xarray.xcell_10_15.q)={vdd*1} v(xarray.xcell_10_15.qb)={vdd*0}
.ic v(xarray.xcell_11_0.q)={vdd*1} v(xarray.xcell_11_0.qb)={vdd*0}
.ic v(xarray.xcell_11_1.q)={vdd*0} v(xarray.xcell_11_1.qb)={vdd*1}
.ic v(xarray.xcell_11_2.q)={vdd*1} v(xarray.xcell_11_2.qb)={vdd*0}
.ic v(xarray.xcell_11_3.q)={vdd*0} v(xarray.xcell_11_3.qb)={vdd*1}
.ic v(xarray.xcell_11_4.q)={vdd*1} v(xarray.xcell_11_4.qb)={vdd*0}
.ic v(xarray.xcell_11_5.q)={vdd*0} v(xarray.xcell_11_5.qb)={vdd*1}
.ic v(xarray.xcell_11_6.q)={vdd*1} v(xarray.xcell_11_6.qb)={vdd*0}
.ic v(xarray.xcell_11_7.q)={vdd*0} v(xarray.xcell_11_7.qb)={vdd*1}
.ic v(xarray.xcell_11_8.q)={vdd*1} v(xarray.xcell_11_8.qb)={vdd*0}
.ic v(xarray.xcell_11_9.q)={vdd*0} v(xarray.xcell_11_9.qb)={vdd*1}
.ic v(xarray.xcell_11_10.q)={vdd*1} v(xarray.xcell_11_10.qb)={vdd*0}
.ic v(xarray.xcell_11_11.q)={vdd*0} v(xarray.xcell_11_11.qb)={vdd*1}
.ic v(xarray.xcell_11_12.q)={vdd*1} v(xarray.xcell_11_12.qb)={vdd*0}
.ic v(xarray.xcell_11_13.q)={vdd*0} v(xarray.xcell_11_13.qb)={vdd*1}
.ic v(xarray.xcell_11_14.q)={vdd*1} v(xarray.xcell_11_14.qb)={vdd*0}
.ic v(xarray.xcell_11_15.q)={vdd*0} v(xarray.xcell_11_15.qb)={vdd*1}
.ic v(xarray.xcell_12_0.q)={vdd*0} v(xarray.xcell_12_0.qb)={vdd*1}
.ic v(xarray.xcell_12_1.q)={vdd*1} v(xarray.xcell_12_1.qb)={vdd*0}
.ic v(xarray.xcell_12_2.q)={vdd*0} v(xarray.xcell_12_2.qb)={vdd*1}
.ic v(xarray.xcell_12_3.q)={vdd*1} v(xarray.xcell_12_3.qb)={vdd*0}
.ic v(xarray.xcell_12_4.q)={vdd*0} v(xarray.xcell_12_4.qb)={vdd*1}
.ic v(xarray.xcell_12_5.q)={vdd*1} v(xarray.xcell_12_5.qb)={vdd*0}
.ic v(xarray.xcell_12_6.q)={vdd*0} v(xarray.xcell_12_6.qb)={vdd*1}
.ic v(xarray.xcell_12_7.q)={vdd*1} v(xarray.xcell_12_7.qb)={vdd*0}
.ic v(xarray.xcell_12_8.q)={vdd*0} v(xarray.xcell_12_8.qb)={vdd*1}
.ic v(xarray.xcell_12_9.q)={vdd*1} v(xarray.xcell_12_9.qb)={vdd*0}
.ic v(xarray.xcell_12_10.q)={vdd*0} v(xarray.xcell_12_10.qb)={vdd*1}
.ic v(xarray.xcell_12_11.q)={vdd*1} v(xarray.xcell_12_11.qb)={vdd*0}
.ic v(xarray.xcell_12_12.q)={vdd*0} v(xarray.xcell_12_12.qb)={vdd*1}
.ic v(xarray.xcell_12_13.q)={vdd*1} v(xarray.xcell_12_13.qb)={vdd*0}
.ic v(xarray.xcell_12_14.q)={vdd*0} v(xarray.xcell_12_14.qb)={vdd*1}
.ic v(xarray.xcell_12_15.q)={vdd*1} v(xarray.xcell_12_15.qb)={vdd*0}
.ic v(xarray.xcell_13_0.q)={vdd*1} v(xarray.xcell_13_0.qb)={vdd*0}
.ic v(xarray.xcell_13_1.q)={vdd*0} v(xarray.xcell_13_1.qb)={vdd*1}
.ic v(xarray.xcell_13_2.q)={vdd*1} v(xarray.xcell_13_2.qb)={vdd*0}
.ic v(xarray.xcell_13_3.q)={vdd*0} v(xarray.xcell_13_3.qb)={vdd*1}
.ic v(xarray.xcell_13_4.q)={vdd*1} v(xarray.xcell_13_4.qb)={vdd*0}
.ic v(xarray.xcell_13_5.q)={vdd*0} v(xarray.xcell_13_5.qb)={vdd*1}
.ic v(xarray.xcell_13_6.q)={vdd*1} v(xarray.xcell_13_6.qb)={vdd*0}
.ic v(xarray.xcell_13_7.q)={vdd*0} v(xarray.xcell_13_7.qb)={vdd*1}
.ic v(xarray.xcell_13_8.q)={vdd*1} v(xarray.xcell_13_8.qb)={vdd*0}
.ic v(xarray.xcell_13_9.q)={vdd*0} v(xarray.xcell_13_9.qb)={vdd*1}
.ic v(xarray.xcell_13_10.q)={vdd*1} v(xarray.xcell_13_10.qb)={vdd*0}
.ic v(xarray.xcell_13_11.q)={vdd*0} v(xarray.xcell_13_11.qb)={vdd*1}
.ic v(xarray.xcell_13_12.q)={vdd*1} v(xarray.xcell_13_12.qb)={vdd*0}
.ic v(xarray.xcell_13_13.q)={vdd*0} v(xarray.xcell_13_13.qb)={vdd*1}
.ic v(xarray.xcell_13_14.q)={vdd*1} v(xarray.xcell_13_14.qb)={vdd*0}
.ic v(xarray.xcell_13_15.q)={vdd*0} v(xarray.xcell_13_15.qb)={vdd*1}
.ic v(xarray.xcell_14_0.q)={vdd*0} v(xarray.xcell_14_0.qb)={vdd*1}
.ic v(xarray.xcell_14_1.q)={vdd*1} v(xarray.xcell_14_1.qb)={vdd*0}
.ic v(xarray.xcell_14_2.q)={vdd*0} v(xarray.xcell_14_2.qb)={vdd*1}
.ic v(xarray.xcell_14_3.q)={vdd*1} v(xarray.xcell_14_3.qb)={vdd*0}
.ic v(xarray.xcell_14_4.q)={vdd*0} v(xarray.xcell_14_4.qb)={vdd*1}
.ic v(xarray.xcell_14_5.q)={vdd*1} v(xarray.xcell_14_5.qb)={vdd*0}
.ic v(xarray.xcell_14_6.q)={vdd*0} v(xarray.xcell_14_6.qb)={vdd*1}
.ic v(xarray.xcell_14_7.q)={vdd*1} v(xarray.xcell_14_7.qb)={vdd*0}
.ic v(xarray.xcell_14_8.q)={vdd*0} v(xarray.xcell_14_8.qb)={vdd*1}
.ic v(xarray.xcell_14_9.q)={vdd*1} v(xarray.xcell_14_9.qb)={vdd*0}
.ic v(xarray.xcell_14_10.q)={vdd*0} v(xarray.xcell_14_10.qb)={vdd*1}
.ic v(xarray.xcell_14_11.q)={vdd*1} v(xarray.xcell_14_11.qb)={vdd*0}
.ic v(xarray.xcell_14_12.q)={vdd*0} v(xarray.xcell_14_12.qb)={vdd*1}
.ic v(xarray.xcell_14_13.q)={vdd*1} v(xarray.xcell_14_13.qb)={vdd*0}
.ic v(xarray.xcell_14_14.q)={vdd*0} v(xarray.xcell_14_14.qb)={vdd*1}
.ic v(xarray.xcell_14_15.q)={vdd*1} v(xarray.xcell_14_15.qb)={vdd*0}
.ic v(xarray.xcell_15_0.q)={vdd*pattern} v(xarray.xcell_15_0.qb)={vdd*(1-pattern)}
.ic v(xarray.xcell_15_1.q)={vdd*(1-pattern)} v(xarray.xcell_15_1.qb)={vdd*pattern}
.ic v(xarray.xcell_15_2.q)={vdd*pattern} v(xarray.xcell_15_2.qb)={vdd*(1-pattern)}
.ic v(xarray.xcell_15_3.q)={vdd*(1-pattern)} v(xarray.xcell_15_3.qb)={vdd*pattern}
.ic v(xarray.xcell_15_4.q)={vdd*pattern} v(xarray.xcell_15_4.qb)={vdd*(1-pattern)}
.ic v(xarray.xcell_15_5.q)={vdd*(1-pattern)} v(xarray.xcell_15_5.qb)={vdd*pattern}
.ic v(xarray.xcell_15_6.q)={vdd*pattern} v(xarray.xcell_15_6.qb)={vdd*(1-pattern)}
.ic v(xarray.xcell_15_7.q)={vdd*(1-pattern)} v(xarray.xcell_15_7.qb)={vdd*pattern}
.ic v(xarray.xcell_15_8.q)={vdd*pattern} v(xarray.xcell_15_8.qb)={vdd*(1-pattern)}
.ic v(xarray.xcell_15_9.q)={vdd*(1-pattern)} v(xarray.xcell_15_9.qb)={vdd*pattern}
.ic v(xarray.xcell_15_10.q)={vdd*pattern} v(xarray.xcell_15_10.qb)={vdd*(1-pattern)}
.ic v(xarray.xcell_15_11.q)={vdd*(1-pattern)} v(xarray.xcell_15_11.qb)={vdd*pattern}
.ic v(xarray.xcell_15_12.q)={vdd*pattern} v(xarray.xcell_15_12.qb)={vdd*(1-pattern)}
.ic v(xarray.xcell_15_13.q)={vdd*(1-pattern)} v(xarray.xcell_15_13.qb)={vdd*pattern}
.ic v(xarray.xcell_15_14.q)={vdd*pattern} v(xarray.xcell_15_14.qb)={vdd*(1-pattern)}
.ic v(xarray.xcell_15_15.q)={vdd*(1-pattern)} v(xarray.xcell_15_15.qb)={vdd*pattern}
.ic v(xarray.xdummy_0.q)=0 v(xarray.xdummy_0.qb)={vdd}
.ic v(xarray.xdummy_1.q)=0 v(xarray.xdummy_1.qb)={vdd}
.ic v(xarray.xdummy_2.q)=0 v(xarray.xdummy_2.qb)={vdd}
.ic v(xarray.xdummy_3.q)=0 v(xarray.xdummy_3.qb)={vdd}
.ic v(xarray.xdummy_4.q)=0 v(xarray.xdummy_4.qb)={vdd}
.ic v(xarray.xdummy_5.q)=0 v(xarray.xdummy_5.qb)={vdd}
.ic v(xarray.xdummy_6.q)=0 v(xarray.xdummy_6.qb)={vdd}
.ic v(xarray.xdummy_7.q)=0 v(xarray.xdummy_7.qb)={vdd}
.ic v(xarray.xdummy_8.q)=0 v(xarray.xdummy_8.qb)={vdd}
.ic v(xarray.xdummy_9.q)=0 v(xarray.xdummy_9.qb)={vdd}
.ic v(xarray.xdummy_10.q)=0 v(xarray.xdummy_10.qb)={vdd}
.ic v(xarray.xdummy_11.q)=0 v(xarray.xdummy_11.qb)={vdd}
.ic v(xarray.xdummy_12.q)=0 v(xarray.xdummy_12.qb)={vdd}
.ic v(xarray.xdummy_13.q)=0 v(xarray.xdummy_13.qb)={vdd}
.ic v(xarray.xdummy_14.q)=0 v(xarray.xdummy_14.qb)={vdd}
.ic v(xarray.xdummy_15.q)=0 v(xarray.xdummy_15.qb)={vdd}

.tran 5p 2.6n

.control
set num_threads=1
save v(pchb) v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3) v(bl4) v(blb4) v(bl5) v(blb5) v(bl6) v(blb6) v(bl7) v(blb7) v(bl8) v(blb8) v(bl9) v(blb9) v(bl10) v(blb10) v(bl11) v(blb11) v(bl12) v(blb12) v(bl13) v(blb13) v(bl14) v(blb14) v(bl15) v(blb15)
foreach value 0 1
  alterparam pattern = $value
  reset
  run
  let half = supply / 2
  meas tran t_pchb when v(pchb)=half fall=1
  let t_check = t_pchb + settle
  let restored = supply - 0.01
  let diff_max = 0
  let shortfall_max = 0
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran bl_now find v(bl$column) at=$&t_check
    meas tran blb_now find v(blb$column) at=$&t_check
    let diff = abs(bl_now - blb_now)
    if diff gt diff_max
      let diff_max = diff
    end
    let lower = bl_now
    if blb_now lt bl_now
      let lower = blb_now
    end
    let shortfall = supply - lower
    if shortfall gt shortfall_max
      let shortfall_max = shortfall
    end
  end
  let restore_max = 0
  if $value eq 0
    set low_lines = ( bl0 blb1 bl2 blb3 bl4 blb5 bl6 blb7 bl8 blb9 bl10 blb11 bl12 blb13 bl14 blb15 )
  else
    set low_lines = ( blb0 bl1 blb2 bl3 blb4 bl5 blb6 bl7 blb8 bl9 blb10 bl11 blb12 bl13 blb14 bl15 )
  end
  foreach line $low_lines
    meas tran t_restored when v($line)=restored rise=1
    if t_restored - t_pchb gt restore_max
      let restore_max = t_restored - t_pchb
    end
  end
  set diff_$value = "$&diff_max"
  set restore_$value = "$&restore_max"
  set shortfall_$value = "$&shortfall_max"
  destroy
end

* FIGURES
let diff_mv = 1000 * $diff_0
if $diff_1 gt $diff_0
  let diff_mv = 1000 * $diff_1
end
let shortfall_mv = 1000 * $shortfall_0
if $shortfall_1 gt $shortfall_0
  let shortfall_mv = 1000 * $shortfall_1
end
let restore_ns = 1e9 * $restore_0
if $restore_1 gt $restore_0
  let restore_ns = 1e9 * $restore_1
end
let diff0_mv = 1000 * $diff_0
let diff1_mv = 1000 * $diff_1
let shortfall0_mv = 1000 * $shortfall_0
let shortfall1_mv = 1000 * $shortfall_1
print diff0_mv diff1_mv diff_mv shortfall0_mv shortfall1_mv shortfall_mv restore_ns
.endc
.end
