read_snm: butterfly curves of one cell, word line at VWL from wl_droop through the row decoder

.param rsource = 1k
.param code1 = 1  code0 = 0  $ chosen code 10

* SUPPLY AND STATIC INPUTS
Vdd vdd 0 {vdd}
Vtrim1 trim1_source 0 {code1*vdd}
Rtrim1 trim1_source trim1 {rsource}
Vtrim0 trim0_source 0 {code0*vdd}
Rtrim0 trim0_source trim0 {rsource}
Vselect select_source 0 0
Rselect select_source wlb {rsource}

* WORD LINE
Xdroop vdd trim1 trim0 0 vwl 0 wl_droop
* One word-line driver of the row decoder, at its sizes, with its row gate output held low. The whole
* decoder would multiply the time of each sweep point by five.
XMNdriver wl0 wlb 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMPdriver wl0 wlb vwl vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58

* CELL WITH BOTH BITLINES CLAMPED AT VDD
Xcell vdd vdd wl0 vdd 0 sram_cell

* STORAGE NODE FORCING
* A source on an inner node cannot be taken out between sweeps, so each one reaches its node through
* a resistor that is 1 milliohm while it forces and 1 teraohm while the node is free.
Vforce_q force_q 0 0
Rforce_q force_q xcell.q 1m
Vforce_qb force_qb 0 0
Rforce_qb force_qb xcell.qb 1T

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let wl_mv = 1000*v(wl0)
let droop_mv = 1000*(v(vdd) - v(vwl))
echo "wl_mv = $&wl_mv"
echo "droop_mv = $&droop_mv"

* The sweeps run 50 mV past both rails. The stable points of a read lie on the rails, and the
* measurement finds a crossing of the two curves only inside the range that both cover.
let low = -0.05
let high = v(vdd) + 0.05
set low = "$&low"
set high = "$&high"

* CURVE A, Q FORCED
dc Vforce_q $low $high 0.01
let q = v(xcell.q)
let qb = v(xcell.qb)
setscale q
wrdata butterfly_a.dat qb

* CURVE B, QB FORCED
alter Rforce_q 1T
alter Rforce_qb 1m
dc Vforce_qb $low $high 0.01
let q = v(xcell.q)
let qb = v(xcell.qb)
setscale qb
wrdata butterfly_b.dat q
.endc
.end
