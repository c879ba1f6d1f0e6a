.subckt sense_amp BL BLB SAE Q VDD VSS
* ISOLATION
XMP1 s SAE BL VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ opens as SAE rises, so the latch sees only its own nodes
XMP2 sb SAE BLB VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ as XMP1
* LATCH
XMN1 s sb tail VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ 1 um2 keeps the pair's offset near the 15 mV sigma budget
XMN2 sb s tail VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ as XMN1
XMP3 s sb VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ long, since it only restores the high side
XMP4 sb s VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ as XMP3
XMN3 tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ tail switch as wide as one latch NMOS, so it doesn't slow the decision
* SET AND RESET, GATED BY SAE
XMN4 saeb SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ SAE complement, minimum: it drives four gates
XMP5 saeb SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ twice the NMOS for even edges
XMN5 set saeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ set gate (NOR of saeb and sb), minimum: it drives one latch input
XMN6 set sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ as XMN5; its gate is a small load on sb
XMP6 set saeb x1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94  $ series pair at four times the NMOS: the drawn set node carries 1.4 fF of wire
XMP7 x1 sb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94  $ as XMP6
XMN7 reset saeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ reset gate, as the set gate
XMN8 reset s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ as XMN7; its gate is a small load on s
XMP8 reset saeb x2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94  $ as XMP6
XMP9 x2 s VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94  $ as XMP6
* OUTPUT LATCH
* The latch and the buffer hold Q through sleep on VDD, so their PMOS are 0.18 um long: an off
* device leaks about 2.4 nA a micron at ff and 85 C there, against 49 nA at 0.15 um, and drives
* 0.68 times the current at ss and -20 C.
XMN9 qi reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ output latch of two NOR gates, minimum: it drives only the buffer
XMN10 qi qn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ as XMN9
XMP10 x3 reset VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 as=0.7308 ad=0.7308 ps=5.62 pd=5.62  $ series pair; 0.18 um long, so it leaks little in sleep, and wide enough for qn's 1.8 fF of drawn wire. On VDD, so x3 sits at VDD while the latch holds
XMP11 qi qn x3 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 as=0.7308 ad=0.7308 ps=5.62 pd=5.62  $ as XMP10; nearest the output, since qn comes last
XMN11 qn set VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ as XMN9
XMN12 qn qi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ as XMN9
XMP12 x4 set VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 as=0.7308 ad=0.7308 ps=5.62 pd=5.62  $ as XMP10
XMP13 qn qi x4 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 as=0.7308 ad=0.7308 ps=5.62 pd=5.62  $ as XMP11
* OUTPUT BUFFER
XMN13 Q qn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ 10 fF pin load in 0.3 ns at ss, -20 C
XMP14 Q qn VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 as=0.7308 ad=0.7308 ps=5.62 pd=5.62  $ 0.18 um long like the latch, and wider for the same drive
.ends
