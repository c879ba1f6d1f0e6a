.subckt sram_cell BL BLB WL VDD VSS
* Junctions as extracted from an interior cell of the drawn array: each bitline contact's island
* is shared with the mirrored neighbour and counts half, the storage island is split between the
* access device and the driver. Edge rows carry more (0.4736 um2 on the bitline side).
* ACCESS
XMA1 BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ 0.64 wide: sigma(Vt) 33 mV keeps the write spread inside the window
XMA2 BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.3936 pd=1.87 as=0.184 ps=1.605  $ as XMA1
* DRIVERS
XMD1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.184 pd=1.605 as=0.1792 ps=1.56  $ cell ratio 2 against the access device
XMD2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.184 pd=1.605 as=0.1792 ps=1.56  $ as XMD1
* PULL-UPS
XMP1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1134 pd=1.38 as=0.0588 ps=0.7  $ long and narrow: pull-up ratio 0.33 for write
XMP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1134 pd=1.38 as=0.0588 ps=0.7  $ as XMP1
.ends
