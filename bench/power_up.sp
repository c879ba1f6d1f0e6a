power_up: VWL held at VDD from a supply ramp until the droop stage's bias is up

* The supply rises from 0 in 1 us with SLEEP low and the trim code at 10. Until the bias-ready
* detector of wl_droop trips, VWL has only its capacitor, so the stage holds it at VDD through its
* bypass, the state of code 00. The deck prints the largest VDD - VWL from the end of the ramp to
* 10 ns before the detector's flag falls through 0.7 V, and when that happens. A flag that never
* falls fails the run.

.param rsource = 1k

* SUPPLY AND STATIC INPUTS
Vdd vdd 0 PWL(0 0 1u {vdd})
Vsleep sleep 0 0
Rtrim1 vdd trim1 {rsource}
Rtrim0 trim0 0 {rsource}

* GATE AND DROOP STAGE
* No control block drives PCHB, WREN and SAE here, so their clamps sit on VSS. VWL carries the
* drivers' junctions and the idle word lines' share as a lumped 100 fF.
Xgate sleep 0 0 0 slp vddp vdd 0 power_gate
Xdroop vdd trim1 trim0 slp vwl 0 wl_droop
Cwl vwl 0 100f

.tran 1n 4u 0 2n uic

.control
set num_threads=1
run
let gap = v(vdd) - v(vwl)
meas tran t_ready when v(xdroop.ready_n)=0.7 fall=1
let held_to = t_ready - 10n
meas tran gap_held max gap from=1u to=$&held_to
meas tran vwl_end find v(vwl) at=4u
let gap_mv = gap_held * 1000
let ready_us = t_ready * 1e6
let droop_end_mv = (v(vdd)[length(v(vdd)) - 1] - vwl_end) * 1000
print gap_mv ready_us droop_end_mv
.endc
.end
