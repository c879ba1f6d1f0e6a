.subckt power_gate SLEEP PCHB WREN SAE SLP VDDP VDD VSS
* Every PMOS here stays on VDD in sleep, so none is shorter than 0.3 um: an off pfet_01v8 of
* L = 0.15 leaks about 50 nA a micron at ff and 85 C, one of L = 0.3 under 1 pA.

* SLEEP INPUT
XMN1 sleep_b SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum
XMP1 sleep_b SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ long: off for the whole sleep
XMN2 sleep_i sleep_b VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ opens the header, 60 um2 of gate, within a few ns
XMP2 sleep_i sleep_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ closes the header on entry within 10 ns, as SLP has already stopped the clock
XMN8 sleep_f sleep_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ a light copy of sleep_i for SLP, which must rise well before the next clock edge
XMP8 sleep_f sleep_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ long for leakage

* HEADER AND DISCHARGE
* The gated supply VDDP is pulled to VSS in sleep, so the gated blocks sit at a known state and
* never float at mid-rail against the always-on gates that they feed.
XMPhead VDDP sleep_i VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.3 as=58 ad=58 ps=400.58 pd=400.58  $ wide for little drop: clock to far word line at ss_cold is 1.98 ns behind it, 1.95 ns before the sleep mode
XMNdischarge VDDP sleep_i VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ empties the gated blocks within the 160 ns of sleep in sleep_function

* WAKE DELAY
* SLP rises with SLEEP and falls a delay after it, so the clamps let go and VWL is charged only
* once VDDP and the gated blocks have settled with the clock low.
XMN3 delay_1 sleep_f VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum
XMP3 delay_1 sleep_f VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ weak on purpose: sets the delay with the capacitor
XMNcap VSS delay_1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ 4 um2 of gate, about 35 fF
XMN4 delay_2 delay_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum
XMP4 delay_2 delay_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ long for leakage
XMN5 slp_b sleep_f VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ NOR of SLEEP and its delayed copy
XMN6 slp_b delay_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ as XMN5
XMP5 slp_b sleep_f slp_x VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ series pair, long for leakage
XMP6 slp_x delay_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ as XMP5
XMN7 SLP slp_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ holds the clamps and the droop stage's switches off while awake
XMP7 SLP slp_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ about 40 clamp and switch gates

* BOUNDARY CLAMPS
* PCHB low keeps the bitlines precharged, WREN low keeps the write drivers off, and SAE low keeps
* the sense amplifiers and the Q latches as they are.
XMNpchb PCHB SLP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ its driver is unpowered in sleep
XMNwren WREN SLP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ as XMNpchb
XMNsae SAE SLP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ as XMNpchb
.ends
