write_margin_dip: write margin with VWL held at the lowest level that back-to-back reads reach

.param rsource = 1k
.param code1 = 1  code0 = 0  $ chosen code 10
.param qstart = 1  $ 1: q starts high and BL falls; 0: qb starts high and BLB falls

* SUPPLY AND STATIC INPUTS
Vdd vdd 0 {vdd}
Vtrim1 trim1_source 0 {code1*vdd}
Rtrim1 trim1_source trim1 {rsource}
Vtrim0 trim0_source 0 {code0*vdd}
Rtrim0 trim0_source trim0 {rsource}
Vselect select_source 0 0
Rselect select_source wlb {rsource}

* WORD LINE
* One word-line driver of the row decoder, at its sizes, with its row gate output held low. The
* driver runs from Vcopy, which takes the lowest level of VWL in the transient before the write
* sweeps, and the droop stage is then put to sleep (see SOLVER). A word line draws no DC current,
* so the copied level holds as it would on VWL. Through the transient the copy sits at VSS and the
* cell's word line stays low; the two row loads below carry the reads.
Vsleep slp 0 0
Xdroop vdd trim1 trim0 slp vwl 0 wl_droop
Vcopy vwl_copy 0 0
XMNdriver wl0 wlb 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMPdriver wl0 wlb vwl_copy vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58

* ROW LOADS
* Two rows, a data row and the dummy row, are charged from VWL every 20 ns as in back-to-back reads.
* Each row is 55 fF, above the 43.5 fF (WL15) and 49.1 fF (DWL) that the drawn array takes
* from a 1.58 V step at tt.
Vrow row_source 0 PULSE({vdd} 0 20n 0.1n 0.1n 9.8n 20n)
Rrow row_source rowb 200
XMNrow1 row1 rowb 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMProw1 row1 rowb vwl vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMNrow2 row2 rowb 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMProw2 row2 rowb vwl vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
Crow1 row1 0 55f
Crow2 row2 0 55f

* CELL AND BITLINES
* The swept bitline is the level a write driver would pull to. The other bitline stays at VDD.
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Xcell bl blb wl0 vdd 0 sram_cell

* START STATE
.nodeset v(xcell.q)={qstart*vdd} v(xcell.qb)={(1-qstart)*vdd}

* SOLVER
* With the droop stage's sleep logic in the matrix, Newton failed at every point of a sweep at 1 to
* 3% of the mismatch draws, and each point fell back on dynamic gmin stepping, which could leave
* the cell at its saddle point or on the wrong side. The write sweeps therefore solve the cell and
* its driver alone: VWL's lowest level is copied and the stage is put to sleep, where its clamps
* hold every node of it (a cut supply left them to leakage, see write_margin.sp). itl1 = 500
* leaves room for the operating points with the stage awake, which took up to about 100 Newton
* iterations at some draws.
.options itl1=500

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set top = "$&supply"
* The word line is at VSS until the copy is set, and in DC it takes VWL's level
let wl_dc_mv = 1000*v(vwl)
echo "wl_dc_mv = $&wl_dc_mv"

* LOWEST VWL UNDER BACK-TO-BACK READS
tran 0.05n 120n
meas tran vwl_lowest min v(vwl) from=20n to=120n
let dip_mv = 1000*(v(vwl)[0] - vwl_lowest)
echo "dip_mv = $&dip_mv"
set vwl_copy = "$&vwl_lowest"

* WORD LINE AT THAT LEVEL
* A sweep of a sink current on VWL once found the level here, with the stage solved at each of its
* 200 points, and at some draws every point fell back on gmin stepping. The copy takes the level
* itself.
alter Vcopy dc = $vwl_copy
alter Vsleep dc = {vdd}
op
let wl_mv = 1000*v(wl0)
echo "wl_mv = $&wl_mv"

* Q SIDE
dc Vbl $top 0 -0.01
let bl = v(bl)
let q = v(xcell.q)
let qb = v(xcell.qb)
setscale bl
wrdata write_q.dat q qb

* QB SIDE
* reset drops what alter set, so the copy is set again at the lowest level
alterparam qstart = 0
reset
alter Vcopy dc = $vwl_copy
alter Vsleep dc = {vdd}
dc Vblb $top 0 -0.01
let blb = v(blb)
let q = v(xcell.q)
let qb = v(xcell.qb)
setscale blb
wrdata write_qb.dat qb q
.endc
.end
