droop step: extracted wl_droop alone at code 10, awake, a 10 uA load step on VWL and its release

.param rsource = 1k
.param code1 = 1  code0 = 0  $ chosen code 10
.param step = 10u  $ a little above the 7 uA of two 55 fF word lines every 20 ns
.param onset = 20n  hold = 1.5u  $ the step lasts until VWL has settled at ss_cold

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vtrim1 trim1_source 0 {code1*vdd}
Rtrim1 trim1_source trim1 {rsource}
Vtrim0 trim0_source 0 {code0*vdd}
Rtrim0 trim0_source trim0 {rsource}
Vsleep sleep_source 0 0
Rsleep sleep_source sleep {rsource}

* DROOP STAGE
Xdroop vdd trim1 trim0 sleep vwl 0 wl_droop

* LOAD
* Ihold carries the step only in the operating point that gives the loaded level.
Iload vwl 0 PULSE(0 {step} {onset} 1n 1n {hold} 1)
Ihold vwl 0 dc {step}

.control
set num_threads=1

* SETTLED LEVELS
op
let level = v(vwl)
set loaded_level = "$&level"
alter Ihold dc=0

* Ringing is counted as the sign changes of VWL with 1 mV of hysteresis, about the loaded level
* from the step to its release and about the unloaded level after the release. Both levels are
* operating points, since the slow cold corner is still moving a microsecond after an edge. One
* overshoot is one change.
tran 0.5n 3.6u
linearize v(vwl) v(vdd)
let settled = v(vwl)[0]
let loaded = $loaded_level
* samples every 0.5 ns: the step, the start and the end of its release
let onset_index = 40
let hold_index = 3040
let release_index = 3044
meas tran lowest min v(vwl) from=20n to=1.52u
meas tran highest max v(vwl) from=1.52u to=3.6u
let step_dip_mv = 1000*(loaded - lowest)
let load_regulation_mv = 1000*(settled - loaded)
let release_overshoot_mv = 1000*(highest - settled)

let error = v(vwl) - loaded
let state = 0
let ring_step = 0
let index = onset_index
while index < hold_index
  if error[index] > 1m
    if state < 0
      let ring_step = ring_step + 1
    end
    let state = 1
  end
  if error[index] < -1m
    if state > 0
      let ring_step = ring_step + 1
    end
    let state = -1
  end
  let index = index + 1
end

let error = v(vwl) - settled
let state = 0
let ring_release = 0
let index = release_index
while index < length(error)
  if error[index] > 1m
    if state < 0
      let ring_release = ring_release + 1
    end
    let state = 1
  end
  if error[index] < -1m
    if state > 0
      let ring_release = ring_release + 1
    end
    let state = -1
  end
  let index = index + 1
end

let ring_count = ring_step
if ring_release > ring_step
  let ring_count = ring_release
end
let droop_mv = 1000*(v(vdd)[0] - settled)
echo "droop_mv = $&droop_mv"
echo "load_regulation_mv = $&load_regulation_mv"
echo "step_dip_mv = $&step_dip_mv"
echo "release_overshoot_mv = $&release_overshoot_mv"
echo "ring_step = $&ring_step"
echo "ring_release = $&ring_release"
echo "ring_count = $&ring_count"
.endc
.end
