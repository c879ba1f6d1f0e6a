write_margin: bitline level that flips one cell, word line at VWL from wl_droop through a driver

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
* driver runs from Vcopy, which takes VWL at the droop stage's operating point before the write
* sweeps, and the stage is then put to sleep (see SOLVER). A word line draws no DC current, so the
* copy is exact.
Vsleep slp 0 0
Xdroop vdd trim1 trim0 slp vwl 0 wl_droop
Vcopy vwl_copy 0 0
XMNdriver wl0 wlb 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMPdriver wl0 wlb vwl_copy vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58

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
* its driver alone: VWL is copied and the stage is put to sleep, where its clamps hold every node
* of it. Cutting the stage's supply instead left its nodes to leakage alone, and at one draw of
* 500 (sf_hot, -20 C) every point of a sweep then fell back on gmin stepping and the cell started
* at 0.27 V between its nodes. itl1 = 500 leaves room for the operating points with the stage
* awake, which took up to about 100 Newton iterations at some draws.
.options itl1=500

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vwl_level = v(vwl)
set vwl_copy = "$&vwl_level"
alter Vcopy dc = $vwl_copy
alter Vsleep dc = {vdd}
op
let wl_mv = 1000*v(wl0)
echo "wl_mv = $&wl_mv"
let supply = v(vdd)
set top = "$&supply"

* Q SIDE
dc Vbl $top 0 -0.01
let bl = v(bl)
let q = v(xcell.q)
let qb = v(xcell.qb)
setscale bl
wrdata write_q.dat q qb

* QB SIDE
* reset drops what alter set, so the copy is set again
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
