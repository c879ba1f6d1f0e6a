sense amplifier input offset, one mismatch sample, bisected for each data value
.param rsource=200  $ drive impedance of the SAE buffer's input stage
.param edge=0.2n
.param t_sae=0.2n  $ the SAE buffer's input starts to fall
.param t_stop=1.5n  $ 1 ns after SAE; deciding at 3 ns gave the same threshold at ss_cold
.param cload=10f  $ next stage on Q
.csparam t_stop={t_stop}

* SUPPLY
Vdd vdd 0 {vdd}

* SAE, FROM THE LAST STAGE OF THE REPLICA TIMING BUFFER
* It rises in 0.23 ns (10 to 90%) at ss_cold, against 0.25 ns in the macro's sense deck.
Vsae sae_src 0 PWL(0 {vdd} {t_sae} {vdd} {t_sae+edge} 0)
Rsae sae_src sae_in {rsource}
Xsae_n sae sae_in 0 0 sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58  $ as XMN8 of replica_timing
Xsae_p sae sae_in vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58  $ as XMP7 of replica_timing
Csae_load sae 0 72f  $ the other 15 amplifiers' gate charge to half swing, as in bench/sense.sp

* PRECHARGED BITLINES OF THE DRAWN ARRAY
* Column 15 as extracted: 4.80 fF of wire on BL and 4.88 fF on BLB, and the sixteen access
* devices of each line with their word lines low. Their bitline junctions are the extracted ones,
* larger on BLB in rows 0, 7, 8 and 15 beside the tap rows. Each storage node is tied to the value
* that its row holds, alternating, so the off-state leakage favours neither line.
Cbl bl 0 4.80f
Cblb blb 0 4.88f
Xbl_0 bl 0 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ the cell's access device
Xbl_1 bl 0 vdd 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ as Xbl_0
Xbl_2 bl 0 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ as Xbl_0
Xbl_3 bl 0 vdd 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ as Xbl_0
Xbl_4 bl 0 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ as Xbl_0
Xbl_5 bl 0 vdd 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ as Xbl_0
Xbl_6 bl 0 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ as Xbl_0
Xbl_7 bl 0 vdd 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ as Xbl_0
Xbl_8 bl 0 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ as Xbl_0
Xbl_9 bl 0 vdd 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ as Xbl_0
Xbl_10 bl 0 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ as Xbl_0
Xbl_11 bl 0 vdd 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ as Xbl_0
Xbl_12 bl 0 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ as Xbl_0
Xbl_13 bl 0 vdd 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ as Xbl_0
Xbl_14 bl 0 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ as Xbl_0
Xbl_15 bl 0 vdd 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ as Xbl_0
Xblb_0 blb 0 vdd 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.4736 pd=2.76 as=0.184 ps=1.605  $ edge row beside a tap row
Xblb_1 blb 0 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ as Xbl_0
Xblb_2 blb 0 vdd 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ as Xbl_0
Xblb_3 blb 0 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ as Xbl_0
Xblb_4 blb 0 vdd 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ as Xbl_0
Xblb_5 blb 0 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ as Xbl_0
Xblb_6 blb 0 vdd 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ as Xbl_0
Xblb_7 blb 0 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.4736 pd=2.76 as=0.184 ps=1.605  $ edge row beside a tap row
Xblb_8 blb 0 vdd 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.4736 pd=2.76 as=0.184 ps=1.605  $ edge row beside a tap row
Xblb_9 blb 0 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ as Xbl_0
Xblb_10 blb 0 vdd 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ as Xbl_0
Xblb_11 blb 0 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ as Xbl_0
Xblb_12 blb 0 vdd 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ as Xbl_0
Xblb_13 blb 0 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ as Xbl_0
Xblb_14 blb 0 vdd 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ as Xbl_0
Xblb_15 blb 0 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.4736 pd=2.76 as=0.184 ps=1.605  $ edge row beside a tap row

* AMPLIFIER UNDER TEST BEHIND THE SKEW SOURCES
* A source lowers one input below its floating bitline, as a discharged line would be.
Vskew_bl sa_bl bl 0
Vskew_blb sa_blb blb 0
Xsense sa_bl sa_blb sae q vdd 0 sense_amp
Cq q 0 {cload}

* STARTING STATES
.ic v(bl)={vdd} v(blb)={vdd} v(xsense.qi)={vdd} v(xsense.qn)=0
.options klu
.tran 10p {t_stop}

.control
set num_threads=1
save v(xsense.s) v(xsense.sb)
set stop = "$&t_stop"

* READ OF A 1
* BL stays at its precharge level and BLB is lowered by the trial differential; a negative trial
* raises BLB instead. Seven halvings of +-64 mV leave a 1 mV step.
set lo = -0.064
set hi = 0.064
repeat 7
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  let lower = -$mid
  alter @vskew_bl[dc] = 0
  alter @vskew_blb[dc] = $&lower
  tran 10p $stop
  let s_end = v(xsense.s)[length(v(xsense.s)) - 1]
  let sb_end = v(xsense.sb)[length(v(xsense.sb)) - 1]
  if s_end gt sb_end
    set hi = $mid
  else
    set lo = $mid
  end
  destroy
end
let read1_mv = ($lo + $hi) / 2 * 1000

* READ OF A 0
* The mirror image: BLB stays at its precharge level and BL is lowered.
set lo = -0.064
set hi = 0.064
repeat 7
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  let lower = -$mid
  alter @vskew_bl[dc] = $&lower
  alter @vskew_blb[dc] = 0
  tran 10p $stop
  let s_end = v(xsense.s)[length(v(xsense.s)) - 1]
  let sb_end = v(xsense.sb)[length(v(xsense.sb)) - 1]
  if s_end lt sb_end
    set hi = $mid
  else
    set lo = $mid
  end
  destroy
end
let read0_mv = ($lo + $hi) / 2 * 1000

* FIGURES
print read1_mv read0_mv
.endc
.end
