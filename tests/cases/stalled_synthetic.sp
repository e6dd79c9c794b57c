Stalled-supply search on a synthetic pass current

* The pass current is 2 mA from PULSE's rise until a delay after PULSE falls. The driver ends it at plateaus
* from driver_level up, the detector at plateaus up to detector_level; with neither, it runs to the end. With the
* detector alone at plateaus from relapse_level up, the current returns at relapse_time.
.param plateau = 1.0
.param driver_level = 0.6234
.param detector_level = 0.8117
.param delay = 4u
.param slope = 0
.param pulse_high = 1.08
.param current_on = 2
.param relapse_level = 2
.param relapse_time = 1m

vdd vdd 0 pwl(0 0 100u {pulse_high} 300u {pulse_high} 301u {plateau})
vpulse pulse 0 pwl(0 0 200u 0 200.01u {pulse_high} 300u {pulse_high} 301u 0)

* path switch nodes, near 1 V while open and near 0 when the search closes them
vdetector_sense detector_sense 0 1
rdetector_sense detector_sense xlevelshift.detect 1meg
rdetector_off xlevelshift.detect 0 1e15
vdriver_sense driver_sense 0 1
rdriver_sense driver_sense xlevelshift.in_n 1meg
rdriver_off xlevelshift.in_n 0 1e15

* synthetic pass current and level-shifter supply current
bpass drive 0 v = {current_on} * (time > 200.01u) * max(max(min((
+ ((v(xlevelshift.in_n) > 0.5) * ({plateau} >= {driver_level}) + (v(xlevelshift.detect) > 0.5) * ({plateau} <= {detector_level})) > 0
+ ? 300.5u + {delay} + {slope} * ({plateau} - 0.5) - time : 1) / 10n, 1), 0),
+ (v(xlevelshift.in_n) < 0.5) * ({plateau} >= {relapse_level}) * min(max((time - {relapse_time}) / 10n, 0), 1))
rpass drive pass 1k
vpass_current pass 0 0
vlevel_stim stim 0 0
rlevel_stim stim 0 1

.control
let tran_stop = 2.301m
let pulse_end = 301u
let tran_max = 100n
.endc
.include ../../benches/stalled_search.inc
.end
