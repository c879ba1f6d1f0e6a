stage sleep: extracted wl_droop alone with SLP high, its supply current at the operating point

.param rsource = 1k
.param code1 = 1  code0 = 0  $ chosen code 10

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vtrim1 trim1_source 0 {code1*vdd}
Rtrim1 trim1_source trim1 {rsource}
Vtrim0 trim0_source 0 {code0*vdd}
Rtrim0 trim0_source trim0 {rsource}
Vsleep sleep_source 0 {vdd}
Rsleep sleep_source sleep {rsource}

* DROOP STAGE
* In sleep every node of the stage is driven by a clamp or a rail, so its operating point is the
* settled state; the word-line drivers on VWL are off in sleep and draw nothing from it.
Xdroop vdd trim1 trim0 sleep vwl 0 wl_droop

.control
set num_threads=1
op
* The pins draw no DC current through their gates, so the supply carries all of it.
let supply_na = -i(vdd) * 1e9
let vwl_mv = 1000 * v(vwl)
print supply_na vwl_mv
.endc
.end
