.subckt wl_droop VDD TRIM1 TRIM0 SLP VWL VSS
* The droop is a fixed fraction of the overdrive of a long PMOS whose gate is on VSS while awake.
* Saturated units set the current and triode units of the same size carry it, so mobility and
* threshold cancel to first order and the droop follows VDD - |Vtp|, which rises with temperature.

* TRIM DECODE
* TRIM is static, so every PMOS of the decode and the bypass logic is 0.3 um long to keep its
* leakage in sleep near zero.
XMNnor1 code00 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ static logic, minimum size
XMNnor0 code00 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ static logic, minimum size
XMPnor1 code00_x TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ series pair, long for leakage
XMPnor0 code00 TRIM0 code00_x VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ as XMPnor1

* SLEEP SWITCHES
* In sleep the bias and triode units see their gates at VDD, the bias node is held at VSS, so
* every sink is off, VWL is held at VSS, and the mirror and follower gates are held at VDD.
XMNslp_b slp_b SLP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum
XMPslp_b slp_b SLP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ long for leakage
XMNoff off slp_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ holds 80 um2 of unit gates at VSS while awake
XMPoff off slp_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ turns the units off within 50 ns
XMNbias_off bias off VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum: sinks only leakage in sleep
XMNvwl_off VWL off VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ empties the decoupling in about 100 ns
XMPmirror_off mirror slp_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ holds the pass devices off in sleep; a mirror node left floating turns them on
XMPgate_off gate slp_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ holds the followers off in sleep

* BIAS
XMPbias1 bias off VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ two units of 0.5/20: square law, about 0.4 uA at tt and 1.4 V
XMPbias2 bias off VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ unit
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
XMPtriode1 ref off VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ same unit as the bias device, so the ratio holds
XMPtriode2 ref off VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ unit
XMPtriode3 ref off VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ unit
XMPtriode4 ref off VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ unit
XMPtriode5 ref off VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ unit
XMPtriode6 ref off VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ unit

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
XMPfollow1 mirror gate VWL VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 m=7 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ 2.0 um fingers like the replica, at its current density: VWL within 2 mV of ref
XMPfollow2 mirror gate VWL VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 m=7 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ unit
XMPgate_cap VDD gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ 0.5 pF to VDD: the followers' gate capacitance kicks the replica's gate when a load lets go, and it rang back at ss and -20 C
XMPmirror mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ small: little load on the mirror node
XMPpass1 VWL mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ eight mirror units: a loop gain of eight overshoots once at every corner
XMPpass2 VWL mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMPpass3 VWL mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMPpass4 VWL mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMPpass5 VWL mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMPpass6 VWL mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMPpass7 VWL mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMPpass8 VWL mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit

* BIAS READY AND BYPASS
* VWL is held at VDD through the bypass after wake-up and at power-up until the bias is up, since
* VWL has only its capacitor until then and back-to-back reads would pull it down. The bias is
* taken as up once two sink units carry more than the one source unit, at half the settled
* current. Code 00 keeps the bypass on.
XMPready ready_n VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ a bias unit, on in sleep too, so ready_n is never floating
XMPready_off ready_n slp_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ clears the flag within a few ns of sleep: the unit alone took over 150 ns at ss and -20 C, so a short sleep woke with the flag still up and the bypass off
XMNready1 ready_n bias VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ two sink units against the source unit
XMNready2 ready_n bias VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ unit
XMNkeep1 keep code00 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ NOR of code 00 and ready_n: the droop may act
XMNkeep2 keep ready_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ as XMNkeep1
XMPkeep1 keep_x code00 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ series pair, long for leakage
XMPkeep2 keep ready_n keep_x VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ as XMPkeep1
XMNon1 bypass_on keep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ NOR of keep and sleep: the bypass conducts
XMNon2 bypass_on off VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ as XMNon1
XMPon1 bypass_on_x keep VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ series pair, long for leakage
XMPon2 bypass_on off bypass_on_x VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ as XMPon1
XMNbypass_gate bypass_gate bypass_on VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ 24 um2 of bypass gate in a few ns
XMPbypass_gate bypass_gate bypass_on VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ long for leakage
XMPbypass VWL bypass_gate VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.3 as=23.2 ad=23.2 ps=160.58 pd=160.58  $ charges the decoupling from VSS within 20 ns at ss and -20 C, and holds VWL a few mV below VDD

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
