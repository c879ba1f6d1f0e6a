.subckt sram_replica_cell RBL WL VDD VSS
* Junctions of the data cell as drawn (netlist/sram_cell.spice); the drawn replica cell is the same
* cell with its BLB contact and QB on VDD.
* ACCESS
XMA1 RBL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ the data cell's access device, so RBL falls as a bitline does
XMA2 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ kept so the WL sees a data cell's gate load
* DRIVERS
XMD1 Q VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.184 pd=1.605 as=0.1792 ps=1.56  $ QB strapped to VDD, so Q always reads 0
XMD2 VDD Q VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.184 pd=1.605 as=0.1792 ps=1.56  $ the data cell's driver, kept for the same layout and loads
* PULL-UPS
XMP1 Q VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1134 pd=1.38 as=0.0588 ps=0.7  $ the data cell's pull-up, kept for the same layout and loads
XMP2 VDD Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1134 pd=1.38 as=0.0588 ps=0.7  $ as XMP1
.ends
