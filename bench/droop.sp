droop: wl_droop alone, VWL at each trim code, over temperature, and a load step

.param rsource = 1k
.param code1 = 1  code0 = 0  $ chosen code 10

* SUPPLY AND TRIM PINS
Vdd vdd 0 {vdd}
Vtrim1 trim1_source 0 {code1*vdd}
Rtrim1 trim1_source trim1 {rsource}
Vtrim0 trim0_source 0 {code0*vdd}
Rtrim0 trim0_source trim0 {rsource}

* DROOP STAGE
Xdroop vdd trim1 trim0 0 vwl 0 wl_droop

* LOAD
* Two word lines of 55 fF charged every 20 ns draw about 7 uA on average. The step is 10 uA, held
* long enough to settle, then released.
Iload vwl 0 PULSE(0 10u 20n 1n 1n 200n 1)

.control
set num_threads=1

* CODES
alter Vtrim1 dc=0
alter Vtrim0 dc=0
op
let supply = v(vdd)
set top = "$&supply"
let droop00_mv = 1000*(v(vdd) - v(vwl))
echo "droop00_mv = $&droop00_mv"
alter Vtrim0 dc=$top
op
let droop01_mv = 1000*(v(vdd) - v(vwl))
echo "droop01_mv = $&droop01_mv"
alter Vtrim1 dc=$top
alter Vtrim0 dc=0
op
let droop10_mv = 1000*(v(vdd) - v(vwl))
let droop_mv = droop10_mv
let rest = v(vwl)
set rest_level = "$&rest"
let supply_ua = -1e6*i(Vdd)
echo "droop10_mv = $&droop10_mv"
echo "droop_mv = $&droop_mv"
echo "supply_ua = $&supply_ua"
alter Vtrim0 dc=$top
op
let droop11_mv = 1000*(v(vdd) - v(vwl))
echo "droop11_mv = $&droop11_mv"
alter Vtrim0 dc=0

* LOAD STEP AT THE CHOSEN CODE
* Ringing is counted as the sign changes of the error about the settled level, with 1 mV of
* hysteresis, from the release of the load. One overshoot is one change. The settled level is the
* operating point: at ss and -20 C VWL still moves 400 ns after the release.
tran 0.1n 600n
linearize v(vwl)
let settled = $rest_level
meas tran loaded find v(vwl) at=220n
meas tran lowest min v(vwl) from=20n to=220n
meas tran highest max v(vwl) from=221n to=600n
let step_dip_mv = 1000*(settled - lowest)
let step_overshoot_mv = 1000*(highest - settled)
let load_regulation_mv = 1000*(settled - loaded)
let error = v(vwl) - settled
let state = 0
let ring_count = 0
let index = 2210
while index < length(error)
  if error[index] > 1m
    if state < 0
      let ring_count = ring_count + 1
    end
    let state = 1
  end
  if error[index] < -1m
    if state > 0
      let ring_count = ring_count + 1
    end
    let state = -1
  end
  let index = index + 1
end
echo "step_dip_mv = $&step_dip_mv"
echo "step_overshoot_mv = $&step_overshoot_mv"
echo "load_regulation_mv = $&load_regulation_mv"
echo "ring_count = $&ring_count"

* TEMPERATURE AT THE CHOSEN CODE
dc temp -20 85 105
let droop = 1000*(v(vdd) - v(vwl))
let droop_cold_mv = droop[0]
let droop_hot_mv = droop[1]
let hot_excess_mv = droop_hot_mv - droop_cold_mv
echo "droop_cold_mv = $&droop_cold_mv"
echo "droop_hot_mv = $&droop_hot_mv"
echo "hot_excess_mv = $&hot_excess_mv"
.endc
.end
