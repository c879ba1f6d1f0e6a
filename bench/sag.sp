sag: reads through a host supply sag of 0.4 V in 10 ns, VWL decoupled to VDD

.param rsource = 200
.param code1 = 1  code0 = 0  $ chosen code 10
.param high = {vdd + 0.4}

* HOST SUPPLY
* The host steps from vdd + 0.4 V down to vdd in 10 ns from 20 ns, through its own 2 ohm.
Vhost host 0 PWL(0 {high} 20n {high} 30n {vdd})
Rhost host vdd 2

* STATIC INPUTS
Vtrim1 trim1_source 0 {code1*vdd}
Rtrim1 trim1_source trim1 {rsource}
Vtrim0 trim0_source 0 {code0*vdd}
Rtrim0 trim0_source trim0 {rsource}

* READ TIMING
* Reads start 0, 10, 20 and 40 ns after the start of the sag. Each holds the word line for 1.5 ns
* after the precharge has been released for 0.5 ns.
Vrow row_source 0 PWL(0 {high} 19.9n {high} 20n 0 21.5n 0 21.6n {high} 29.9n {high} 30n 0 31.5n 0
+ 31.6n {vdd} 39.9n {vdd} 40n 0 41.5n 0 41.6n {vdd} 59.9n {vdd} 60n 0 61.5n 0 61.6n {vdd})
Rrow row_source rowb {rsource}
Vpchb pchb_source 0 PWL(0 0 19.4n 0 19.5n {high} 23.5n {high} 23.6n 0 29.4n 0 29.5n {high} 33.5n {high}
+ 33.6n 0 39.4n 0 39.5n {vdd} 43.5n {vdd} 43.6n 0 59.4n 0 59.5n {vdd} 63.5n {vdd} 63.6n 0)
Rpchb pchb_source pchb {rsource}

* WORD LINES
* A data row and the dummy row, each on a driver of the row decoder's sizes and 55 fF of load, above
* the 43.5 fF and 49.1 fF that the drawn WL15 and DWL take from a 1.58 V step at tt.
Xdroop vdd trim1 trim0 0 vwl 0 wl_droop
XMNdriver wl rowb 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMPdriver wl rowb vwl vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMNdummy dwl rowb 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMPdummy dwl rowb vwl vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
Cwl wl 0 55f
Cdwl dwl 0 55f

* CELL AND COLUMN
* The cell holds 0, so BL falls in every read. Each bitline carries 40 fF of wire and cells.
Xcell bl blb wl vdd 0 sram_cell
Xprecharge bl blb pchb vdd precharge
Cbl bl 0 40f
Cblb blb 0 40f
.ic v(xcell.q)=0 v(xcell.qb)={high} v(bl)={high} v(blb)={high}

.control
set num_threads=1
tran 0.02n 80n
let headroom = v(vdd) - v(vwl)
meas tran headroom_min min headroom from=15n to=80n
let headroom_min_mv = 1000*headroom_min
echo "headroom_min_mv = $&headroom_min_mv"

* READ CHECK
* A read fails when BLB - BL is under 100 mV as the word line falls, or when the cell has flipped
* 2 ns later.
let split = v(blb) - v(bl)
let held = v(xcell.qb) - v(xcell.q)
let read_errors = 0
foreach start 20 30 40 60
  let sense = ($start + 1.5)*1e-9
  let after = ($start + 3.5)*1e-9
  meas tran differential find split at=$&sense
  meas tran stored find held at=$&after
  if differential < 0.1
    let read_errors = read_errors + 1
  else
    if stored < 0
      let read_errors = read_errors + 1
    end
  end
end
echo "read_errors = $&read_errors"
.endc
.end
