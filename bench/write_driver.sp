write_driver: the low-going bitline against a cell holding the opposite value, on the drawn array
.param rsource=200  $ host driver impedance
.param edge=0.2n
.param t_write=0.9n  $ the WREN driver's input falls
.param t_row=1.0n  $ row gate falls, so that word line 15 reaches half its level about 0.1 ns ahead of WREN
.param pattern=0  $ 0: D high on even columns and low on odd ones, 1: the inverse
.csparam supply={vdd}

* SUPPLIES
* droop is the corner's code-10 droop of wl_droop, from the droop bench
Vdd vdd 0 {vdd}
Vwl vwl 0 {vdd - droop}

* WORD LINE 15 ON A DRIVER OF THE ROW DECODER'S SIZE
Vrow row_src 0 PWL(0 {vdd} {t_row} {vdd} {t_row+edge} 0)
Rrow row_src rowb {rsource}
XMNdriver wl15 rowb 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ the decoder's driver, which holds the row low
XMPdriver wl15 rowb vwl vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58  $ the decoder's driver, sized for 16 gates and the wire

* OTHER WORD LINES LOW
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
Rdwl low_src dwl {rsource}

* WREN ON A DRIVER OF THE CONTROL BLOCK'S SIZE
Vwren wren_src 0 PWL(0 {vdd} {t_write} {vdd} {t_write+edge} 0)
Rwren wren_src wrenb {rsource}
XMNwren wren wrenb 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ control_buf, which drives WREN
XMPwren wren wrenb vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ control_buf
Cwren wren 0 24f  $ WREN from the control block to the strip, 120 um at 0.2 fF a micron

* DATA, SETTLED LONG BEFORE WREN
Vd0 d0_src 0 {vdd*(1-pattern)}
Rd0 d0_src d0 {rsource}
Vd1 d1_src 0 {vdd*pattern}
Rd1 d1_src d1 {rsource}
Vd2 d2_src 0 {vdd*(1-pattern)}
Rd2 d2_src d2 {rsource}
Vd3 d3_src 0 {vdd*pattern}
Rd3 d3_src d3 {rsource}
Vd4 d4_src 0 {vdd*(1-pattern)}
Rd4 d4_src d4 {rsource}
Vd5 d5_src 0 {vdd*pattern}
Rd5 d5_src d5 {rsource}
Vd6 d6_src 0 {vdd*(1-pattern)}
Rd6 d6_src d6 {rsource}
Vd7 d7_src 0 {vdd*pattern}
Rd7 d7_src d7 {rsource}
Vd8 d8_src 0 {vdd*(1-pattern)}
Rd8 d8_src d8 {rsource}
Vd9 d9_src 0 {vdd*pattern}
Rd9 d9_src d9 {rsource}
Vd10 d10_src 0 {vdd*(1-pattern)}
Rd10 d10_src d10 {rsource}
Vd11 d11_src 0 {vdd*pattern}
Rd11 d11_src d11 {rsource}
Vd12 d12_src 0 {vdd*(1-pattern)}
Rd12 d12_src d12 {rsource}
Vd13 d13_src 0 {vdd*pattern}
Rd13 d13_src d13 {rsource}
Vd14 d14_src 0 {vdd*(1-pattern)}
Rd14 d14_src d14 {rsource}
Vd15 d15_src 0 {vdd*pattern}
Rd15 d15_src d15 {rsource}

* ARRAY AND ITS WRITE DRIVERS
Xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl rbl vdd 0 sram_array
Xwrite0 d0 wren bl0 blb0 vdd 0 write_driver
Xwrite1 d1 wren bl1 blb1 vdd 0 write_driver
Xwrite2 d2 wren bl2 blb2 vdd 0 write_driver
Xwrite3 d3 wren bl3 blb3 vdd 0 write_driver
Xwrite4 d4 wren bl4 blb4 vdd 0 write_driver
Xwrite5 d5 wren bl5 blb5 vdd 0 write_driver
Xwrite6 d6 wren bl6 blb6 vdd 0 write_driver
Xwrite7 d7 wren bl7 blb7 vdd 0 write_driver
Xwrite8 d8 wren bl8 blb8 vdd 0 write_driver
Xwrite9 d9 wren bl9 blb9 vdd 0 write_driver
Xwrite10 d10 wren bl10 blb10 vdd 0 write_driver
Xwrite11 d11 wren bl11 blb11 vdd 0 write_driver
Xwrite12 d12 wren bl12 blb12 vdd 0 write_driver
Xwrite13 d13 wren bl13 blb13 vdd 0 write_driver
Xwrite14 d14 wren bl14 blb14 vdd 0 write_driver
Xwrite15 d15 wren bl15 blb15 vdd 0 write_driver

* STORED STATES
* Every bitline floats from its precharge level. The cell of each column on word line 15 holds
* the opposite of its D, the other rows a checkerboard.
.ic v(bl0)={vdd} v(blb0)={vdd}
.ic v(bl1)={vdd} v(blb1)={vdd}
.ic v(bl2)={vdd} v(blb2)={vdd}
.ic v(bl3)={vdd} v(blb3)={vdd}
.ic v(bl4)={vdd} v(blb4)={vdd}
.ic v(bl5)={vdd} v(blb5)={vdd}
.ic v(bl6)={vdd} v(blb6)={vdd}
.ic v(bl7)={vdd} v(blb7)={vdd}
.ic v(bl8)={vdd} v(blb8)={vdd}
.ic v(bl9)={vdd} v(blb9)={vdd}
.ic v(bl10)={vdd} v(blb10)={vdd}
.ic v(bl11)={vdd} v(blb11)={vdd}
.ic v(bl12)={vdd} v(blb12)={vdd}
.ic v(bl13)={vdd} v(blb13)={vdd}
.ic v(bl14)={vdd} v(blb14)={vdd}
.ic v(bl15)={vdd} v(blb15)={vdd}
.ic v(rbl)={vdd}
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

.tran 5p 3n

.control
set num_threads=1
save v(wren) v(wl15) v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3) v(bl4) v(blb4) v(bl5) v(blb5) v(bl6) v(blb6) v(bl7) v(blb7) v(bl8) v(blb8) v(bl9) v(blb9) v(bl10) v(blb10) v(bl11) v(blb11) v(bl12) v(blb12) v(bl13) v(blb13) v(bl14) v(blb14) v(bl15) v(blb15) v(xarray.xcell_15_0.q) v(xarray.xcell_15_1.q) v(xarray.xcell_15_2.q) v(xarray.xcell_15_3.q) v(xarray.xcell_15_4.q) v(xarray.xcell_15_5.q) v(xarray.xcell_15_6.q) v(xarray.xcell_15_7.q) v(xarray.xcell_15_8.q) v(xarray.xcell_15_9.q) v(xarray.xcell_15_10.q) v(xarray.xcell_15_11.q) v(xarray.xcell_15_12.q) v(xarray.xcell_15_13.q) v(xarray.xcell_15_14.q) v(xarray.xcell_15_15.q)
foreach value 0 1
  alterparam pattern = $value
  reset
  run
  let half = supply / 2
  let low = 0.1 * supply
  meas tran t_wren when v(wren)=half rise=1
  meas tran t_row when v(wl15)=half rise=1
  if $value eq 0
    set low_lines = ( blb0 bl1 blb2 bl3 blb4 bl5 blb6 bl7 blb8 bl9 blb10 bl11 blb12 bl13 blb14 bl15 )
  else
    set low_lines = ( bl0 blb1 bl2 blb3 bl4 blb5 bl6 blb7 bl8 blb9 bl10 blb11 bl12 blb13 bl14 blb15 )
  end
  let fall_max = 0
  foreach line $low_lines
    meas tran t_low when v($line)=low fall=1
    if t_low - t_wren gt fall_max
      let fall_max = t_low - t_wren
    end
  end

  * cells that hold their D at the end
  let written = 0
  meas tran q_end find v(xarray.xcell_15_0.q) at=2.95n
  if abs(q_end - (1 - $value) * supply) lt half
    let written = written + 1
  end
  meas tran q_end find v(xarray.xcell_15_1.q) at=2.95n
  if abs(q_end - $value * supply) lt half
    let written = written + 1
  end
  meas tran q_end find v(xarray.xcell_15_2.q) at=2.95n
  if abs(q_end - (1 - $value) * supply) lt half
    let written = written + 1
  end
  meas tran q_end find v(xarray.xcell_15_3.q) at=2.95n
  if abs(q_end - $value * supply) lt half
    let written = written + 1
  end
  meas tran q_end find v(xarray.xcell_15_4.q) at=2.95n
  if abs(q_end - (1 - $value) * supply) lt half
    let written = written + 1
  end
  meas tran q_end find v(xarray.xcell_15_5.q) at=2.95n
  if abs(q_end - $value * supply) lt half
    let written = written + 1
  end
  meas tran q_end find v(xarray.xcell_15_6.q) at=2.95n
  if abs(q_end - (1 - $value) * supply) lt half
    let written = written + 1
  end
  meas tran q_end find v(xarray.xcell_15_7.q) at=2.95n
  if abs(q_end - $value * supply) lt half
    let written = written + 1
  end
  meas tran q_end find v(xarray.xcell_15_8.q) at=2.95n
  if abs(q_end - (1 - $value) * supply) lt half
    let written = written + 1
  end
  meas tran q_end find v(xarray.xcell_15_9.q) at=2.95n
  if abs(q_end - $value * supply) lt half
    let written = written + 1
  end
  meas tran q_end find v(xarray.xcell_15_10.q) at=2.95n
  if abs(q_end - (1 - $value) * supply) lt half
    let written = written + 1
  end
  meas tran q_end find v(xarray.xcell_15_11.q) at=2.95n
  if abs(q_end - $value * supply) lt half
    let written = written + 1
  end
  meas tran q_end find v(xarray.xcell_15_12.q) at=2.95n
  if abs(q_end - (1 - $value) * supply) lt half
    let written = written + 1
  end
  meas tran q_end find v(xarray.xcell_15_13.q) at=2.95n
  if abs(q_end - $value * supply) lt half
    let written = written + 1
  end
  meas tran q_end find v(xarray.xcell_15_14.q) at=2.95n
  if abs(q_end - (1 - $value) * supply) lt half
    let written = written + 1
  end
  meas tran q_end find v(xarray.xcell_15_15.q) at=2.95n
  if abs(q_end - $value * supply) lt half
    let written = written + 1
  end
  set fall_$value = "$&fall_max"
  set written_$value = "$&written"
  let lead = t_wren - t_row
  set lead_$value = "$&lead"
  destroy
end

* FIGURES
let fall0_ns = 1e9 * $fall_0
let fall1_ns = 1e9 * $fall_1
let fall_ns = fall0_ns
if fall1_ns gt fall0_ns
  let fall_ns = fall1_ns
end
let written_cells = $written_0 + $written_1
let lead_ns = 1e9 * $lead_0
print fall0_ns fall1_ns fall_ns written_cells lead_ns
.endc
.end
