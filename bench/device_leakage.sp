device_leakage: off current a micron of width of the devices that stay on VDD in sleep
.param width=1

* SUPPLY
Vdd vdd 0 {vdd}

* OFF DEVICES, FULL SUPPLY ACROSS, GATE AT THE SOURCE
XP15 0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w={width} l=0.15 as={0.29*width} ad={0.29*width} ps={2*width+0.58} pd={2*width+0.58}
XP18 0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w={width} l=0.18 as={0.29*width} ad={0.29*width} ps={2*width+0.58} pd={2*width+0.58}
XP30 0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w={width} l=0.3 as={0.29*width} ad={0.29*width} ps={2*width+0.58} pd={2*width+0.58}
XN15 vdd 0 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15 as={0.29*width} ad={0.29*width} ps={2*width+0.58} pd={2*width+0.58}

* TWO OFF PMOS IN SERIES, AS IN THE SENSE AMPLIFIER'S SET AND RESET GATES
XPtop stack vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XPbottom 0 vdd stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* A BIAS UNIT OF THE DROOP STAGE WITH ITS GATE ON VSS
XPunit 0 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58

.control
set num_threads=1
op
let pfet15_na_um = abs(@m.xp15.msky130_fd_pr__pfet_01v8[id]) * 1e9
let pfet18_na_um = abs(@m.xp18.msky130_fd_pr__pfet_01v8[id]) * 1e9
let pfet30_pa_um = abs(@m.xp30.msky130_fd_pr__pfet_01v8[id]) * 1e12
let nfet15_pa_um = abs(@m.xn15.msky130_fd_pr__nfet_01v8[id]) * 1e12
let stack_na = abs(@m.xpbottom.msky130_fd_pr__pfet_01v8[id]) * 1e9
let single_na = pfet15_na_um * 0.84
let stack_factor = single_na / stack_na
let bias_unit_ua = abs(@m.xpunit.msky130_fd_pr__pfet_01v8[id]) * 1e6
print pfet15_na_um pfet18_na_um pfet30_pa_um nfet15_pa_um stack_na stack_factor bias_unit_ua
.endc
.end
