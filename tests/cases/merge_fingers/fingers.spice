* stage, extracted by Magic
.subckt stage VDD IN OUT VSS
X0 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.6 ps=5.2 w=1 l=0.5
X1 VDD IN OUT VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.15 ps=1.3 w=1 l=0.5
X2 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.15 pd=1.3 as=0.3 ps=2.6 w=1 l=0.5
X3 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.2 ps=1.8 w=0.5 l=0.15
X4 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.2 ps=1.8 w=1 l=0.15
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.4 ps=3 w=1 l=8
X6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=8
Cw0 IN VDD 1.5e-16
Cw1 OUT VSS 2.5e-16
.ends stage
