.subckt wl_droop VDD TRIM1 TRIM0 SLP VWL VSS
* SLP has no load yet: the stage stays biased in sleep. Its sleep switches stalled the DC sweeps
* of the write-margin benches at some mismatch draws and wait for that to be solved.
* The droop is a fixed fraction of the overdrive of a long PMOS with its gate on VSS. Saturated units
* set the current and triode units of the same size carry it, so mobility and threshold cancel to
* first order and the droop follows VDD - |Vtp|, which rises with temperature.

* TRIM DECODE
XMNnor1 bypass TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ static logic, minimum size
XMNnor0 bypass TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ static logic, minimum size
XMPnor1 bypass_x TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ series pair, twice the nfet
XMPnor0 bypass TRIM0 bypass_x VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ series pair, twice the nfet
XMNbypass_gate bypass_gate bypass VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ static logic, minimum size
XMPbypass_gate bypass_gate bypass VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ static logic

* BIAS
XMPbias1 bias VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ two units of 0.5/20: square law, about 0.4 uA at tt and 1.4 V
XMPbias2 bias VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ unit
XMNbias1 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ 8 um2 a unit: mirror error near 2 %
XMNbias2 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit

* TRIM CURRENT
* The triode units carry the replica current, plus one unit on TRIM0 and two on TRIM1.
XMNtrim0_1 trim0_x bias VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ one unit on TRIM0
XMNswitch0 ref TRIM0 trim0_x VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ switch, a few mV at one unit
XMNtrim1_1 trim1_x bias VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ two units on TRIM1
XMNtrim1_2 trim1_x bias VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMNswitch1 ref TRIM1 trim1_x VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ switch, a few mV at two units

* TRIM IMPEDANCE
* Six triode units give a droop near 0.18, 0.29 and 0.42 of the bias overdrive at codes 01, 10 and 11.
XMPtriode1 ref VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ same unit as the bias device, so the ratio holds
XMPtriode2 ref VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ unit
XMPtriode3 ref VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ unit
XMPtriode4 ref VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ unit
XMPtriode5 ref VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ unit
XMPtriode6 ref VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ unit

* REPLICA
XMNreplica1 gate bias VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ one unit
XMPreplica gate gate ref VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ wide: near threshold, headroom for the sink at ss and -20 C

* FOLLOWER LOOP
* The followers copy ref onto VWL. What the sinks draw beyond the follower current comes from the
* mirror diode, and the pass devices hand eight times that to VWL, so a dip of VWL turns the followers
* down and the pass devices up.
XMNfollow1 mirror bias VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ 16 units: the pass devices can source eight times this
XMNfollow2 mirror bias VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMNfollow3 mirror bias VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMNfollow4 mirror bias VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMNfollow5 mirror bias VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMNfollow6 mirror bias VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMNfollow7 mirror bias VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMNfollow8 mirror bias VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMNfollow9 mirror bias VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMNfollow10 mirror bias VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMNfollow11 mirror bias VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMNfollow12 mirror bias VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMNfollow13 mirror bias VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMNfollow14 mirror bias VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMNfollow15 mirror bias VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMNfollow16 mirror bias VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMPfollow1 mirror gate VWL VDD sky130_fd_pr__pfet_01v8 w=26 l=0.5 as=7.54 ad=7.54 ps=52.58 pd=52.58  $ 52 um against the 2 um replica: VWL within a few mV of ref
XMPfollow2 mirror gate VWL VDD sky130_fd_pr__pfet_01v8 w=26 l=0.5 as=7.54 ad=7.54 ps=52.58 pd=52.58  $ unit
XMPmirror mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ small: little load on the mirror node
XMPpass1 VWL mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ eight mirror units: a loop gain of eight overshoots once at every corner
XMPpass2 VWL mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMPpass3 VWL mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMPpass4 VWL mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMPpass5 VWL mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMPpass6 VWL mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMPpass7 VWL mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMPpass8 VWL mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMPbypass VWL bypass_gate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58  $ code 00: a few mV below VDD at the pull-down current

* PULL-DOWN
XMNpull1 VWL bias VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ one unit, about 1 uA at 1.95 V

* DECOUPLING
* The capacitor sits between VWL and VDD so that a supply sag carries VWL down with VDD. Each device
* has its gate on VDD and its well, source and drain on VWL, so the droop biases the n-well into
* accumulation. With the well on VDD the same area gives about half the capacitance.
XMPdecouple1 VWL VDD VWL VWL sky130_fd_pr__pfet_01v8 w=20 l=8 as=5.8 ad=5.8 ps=40.58 pd=40.58  $ nine of 160 um2: 4 pF at ff and 85 C, 9 pF at ss and -20 C
XMPdecouple2 VWL VDD VWL VWL sky130_fd_pr__pfet_01v8 w=20 l=8 as=5.8 ad=5.8 ps=40.58 pd=40.58  $ unit
XMPdecouple3 VWL VDD VWL VWL sky130_fd_pr__pfet_01v8 w=20 l=8 as=5.8 ad=5.8 ps=40.58 pd=40.58  $ unit
XMPdecouple4 VWL VDD VWL VWL sky130_fd_pr__pfet_01v8 w=20 l=8 as=5.8 ad=5.8 ps=40.58 pd=40.58  $ unit
XMPdecouple5 VWL VDD VWL VWL sky130_fd_pr__pfet_01v8 w=20 l=8 as=5.8 ad=5.8 ps=40.58 pd=40.58  $ unit
XMPdecouple6 VWL VDD VWL VWL sky130_fd_pr__pfet_01v8 w=20 l=8 as=5.8 ad=5.8 ps=40.58 pd=40.58  $ unit
XMPdecouple7 VWL VDD VWL VWL sky130_fd_pr__pfet_01v8 w=20 l=8 as=5.8 ad=5.8 ps=40.58 pd=40.58  $ unit
XMPdecouple8 VWL VDD VWL VWL sky130_fd_pr__pfet_01v8 w=20 l=8 as=5.8 ad=5.8 ps=40.58 pd=40.58  $ unit
XMPdecouple9 VWL VDD VWL VWL sky130_fd_pr__pfet_01v8 w=20 l=8 as=5.8 ad=5.8 ps=40.58 pd=40.58  $ unit
.ends
