.subckt control CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ A_L0 A_L1 A_L2 A_L3 D_L0 D_L1 D_L2 D_L3 D_L4 D_L5 D_L6 D_L7 D_L8 D_L9 D_L10 D_L11 D_L12 D_L13 D_L14 D_L15
+ PCHB WLEN WREN RDEN SAE SLP VDD VSS
* CLOCK
* SLP holds the inner clock low from SLEEP's rise, while this block still has its supply, until
* the wake delay has passed, so no edge in sleep starts an access.
Xslp SLP awake VDD VSS control_inv
Xclk1 CLK awake clock_b VDD VSS control_nand2
Xclk2 clock_b clock VDD VSS control_inv

* INPUT BUFFERS
* Each pin meets only gates. A pin taken straight to a latch's pass gate would feed the gated
* supply in sleep through the pass device and its drain junction.
Xin_cen CEN cen_in VDD VSS control_input
Xin_wen WEN wen_in VDD VSS control_input
Xin_a0 A0 a0_in VDD VSS control_input
Xin_a1 A1 a1_in VDD VSS control_input
Xin_a2 A2 a2_in VDD VSS control_input
Xin_a3 A3 a3_in VDD VSS control_input
Xin_d0 D0 d0_in VDD VSS control_input
Xin_d1 D1 d1_in VDD VSS control_input
Xin_d2 D2 d2_in VDD VSS control_input
Xin_d3 D3 d3_in VDD VSS control_input
Xin_d4 D4 d4_in VDD VSS control_input
Xin_d5 D5 d5_in VDD VSS control_input
Xin_d6 D6 d6_in VDD VSS control_input
Xin_d7 D7 d7_in VDD VSS control_input
Xin_d8 D8 d8_in VDD VSS control_input
Xin_d9 D9 d9_in VDD VSS control_input
Xin_d10 D10 d10_in VDD VSS control_input
Xin_d11 D11 d11_in VDD VSS control_input
Xin_d12 D12 d12_in VDD VSS control_input
Xin_d13 D13 d13_in VDD VSS control_input
Xin_d14 D14 d14_in VDD VSS control_input
Xin_d15 D15 d15_in VDD VSS control_input

* INPUT LATCHES
* Transparent only while CLK is low and precharge is on. Precharge starts after a copy of the
* decoder path has seen WLEN fall, so the latches never change an address or data word while a
* word line or the write drivers are still on.
Xopen clock PCHB lopen VDD VSS control_nor2
Xopenb lopen lopenb VDD VSS control_inv
Xlcen cen_in lopen lopenb cen_l VDD VSS control_latch
Xlwen wen_in lopen lopenb wen_l VDD VSS control_latch
Xla0 a0_in lopen lopenb A_L0 VDD VSS control_latch
Xla1 a1_in lopen lopenb A_L1 VDD VSS control_latch
Xla2 a2_in lopen lopenb A_L2 VDD VSS control_latch
Xla3 a3_in lopen lopenb A_L3 VDD VSS control_latch
Xld0 d0_in lopen lopenb D_L0 VDD VSS control_latch
Xld1 d1_in lopen lopenb D_L1 VDD VSS control_latch
Xld2 d2_in lopen lopenb D_L2 VDD VSS control_latch
Xld3 d3_in lopen lopenb D_L3 VDD VSS control_latch
Xld4 d4_in lopen lopenb D_L4 VDD VSS control_latch
Xld5 d5_in lopen lopenb D_L5 VDD VSS control_latch
Xld6 d6_in lopen lopenb D_L6 VDD VSS control_latch
Xld7 d7_in lopen lopenb D_L7 VDD VSS control_latch
Xld8 d8_in lopen lopenb D_L8 VDD VSS control_latch
Xld9 d9_in lopen lopenb D_L9 VDD VSS control_latch
Xld10 d10_in lopen lopenb D_L10 VDD VSS control_latch
Xld11 d11_in lopen lopenb D_L11 VDD VSS control_latch
Xld12 d12_in lopen lopenb D_L12 VDD VSS control_latch
Xld13 d13_in lopen lopenb D_L13 VDD VSS control_latch
Xld14 d14_in lopen lopenb D_L14 VDD VSS control_latch
Xld15 d15_in lopen lopenb D_L15 VDD VSS control_latch

* ACCESS PHASE
Xacc clock_b cen_l acc VDD VSS control_nor2
Xwenb wen_l wen_lb VDD VSS control_inv

* PRECHARGE RELEASE
* The falling edge of acc_late trails acc through the same gates as the decoder path
* (NAND3, inverter, NAND2, inverter), four inverters for the far end of the word line and four
* more as margin, so precharge never overlaps a word line that is still falling.
Xdel1 acc VDD VDD del1 VDD VSS control_nand3
Xdel2 del1 del2 VDD VSS control_inv
Xdel3 del2 VDD del3 VDD VSS control_nand2
Xdel4 del3 del4 VDD VSS control_inv
Xdel5 del4 del5 VDD VSS control_inv
Xdel6 del5 del6 VDD VSS control_inv
Xdel7 del6 del7 VDD VSS control_inv
Xdel8 del7 del8 VDD VSS control_inv
Xdel9 del8 del9 VDD VSS control_inv
Xdel10 del9 del10 VDD VSS control_inv
Xdel11 del10 del11 VDD VSS control_inv
Xdel12 del11 acc_late VDD VSS control_inv
Xpch1 acc acc_late pchn VDD VSS control_nor2
Xpch2 pchn PCHB VDD VSS control_buf
Xpchd1 PCHB pchd1 VDD VSS control_inv
Xpchd2 pchd1 pch_off VDD VSS control_inv

* WORD-LINE ENABLE WITH SELF-TIMED READ RESET
Xsaeb SAE saeb VDD VSS control_inv
Xwl1 acc pch_off saeb wlenb VDD VSS control_nand3
Xwl2 wlenb WLEN VDD VSS control_buf

* WRITE AND READ ENABLES
Xwr1 acc pch_off wen_lb wrenb VDD VSS control_nand3
Xwr2 wrenb WREN VDD VSS control_buf
Xrd1 acc wen_l rdenb VDD VSS control_nand2
Xrd2 rdenb RDEN VDD VSS control_inv
.ends

.subckt control_inv A Y VDD VSS
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum: one or two gates of the control logic
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ twice the NMOS for even edges
.ends

.subckt control_input A Y VDD VSS
XMN1 x A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum: the pin's only load
XMP1 x A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ twice the NMOS for even edges
XMN2 Y x VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ drives a latch's pass gate and storage node
XMP2 Y x VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94  $ twice the NMOS for even edges
.ends

.subckt control_buf A Y VDD VSS
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ 17 precharge stages or 32 write-driver gates, near 100 fF
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ twice the NMOS for even edges
.ends

.subckt control_nand2 A B Y VDD VSS
XMN1 Y A x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ stack of 2 at twice the inverter width
XMN2 x B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ as XMN1
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ one PMOS pulls up alone: the inverter's width
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ as XMP1
.ends

.subckt control_nand3 A B C Y VDD VSS
XMN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ same sizes as the decoder's NAND3, so the copy tracks it
XMN2 n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ as XMN1
XMN3 n2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ as XMN1
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ one PMOS pulls up alone: the inverter's width
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ as XMP1
XMP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ as XMP1
.ends

.subckt control_nor2 A B Y VDD VSS
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ one NMOS pulls down alone: the inverter's width
XMN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ as XMN1
XMP1 Y A x VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94  $ stack of 2 PMOS, four times the NMOS width
XMP2 x B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94  $ as XMP1
.ends

.subckt control_latch D EN ENB Q VDD VSS
XMN1 D EN x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum: it drives one inverter gate
XMP1 D ENB x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ pass gate, minimum, beside XMN1
XMN2 xb x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ storage inverter, minimum
XMP2 xb x VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ twice the NMOS for even edges
XMN3 Q xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ an address bit drives its complement and two NAND3 gates
XMP3 Q xb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94  $ twice the NMOS for even edges
XMN4 Q ENB x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ feedback closes when the latch holds
XMP4 Q EN x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ feedback gate, minimum, beside XMN4
.ends
