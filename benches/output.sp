PaceGuard output stage into the electrode load

* ramp VSTIM first, VDD at 1 ms, and drop VDD during the last pulse
vstim vstim 0 pwl(0 0 10u 0 60u {vstim})
vdd vdd 0 pwl(0 0 1m 0 1.05m {vdd} 111.1m {vdd} 111.103m 0)

* drive PULSE and BAL_EN through kit buffers
vpulse pulse_source 0 pwl(0 0 2m 0 2.00001m {vdd} 2.5m {vdd} 2.50001m 0
+ 43.5m 0 43.50001m {vdd} 44m {vdd} 44.00001m 0
+ 111m 0 111.00001m {vdd})
vbalance balance_source 0 pwl(0 0 3m 0 3.00001m {vdd} 43m {vdd} 43.00001m 0
+ 44.5m 0 44.50001m {vdd} 110m {vdd} 110.00001m 0)
xpulse_buffer pulse pulse_source vdd 0 sg13g2_buf_1
xbalance_buffer balance_enable balance_source vdd 0 sg13g2_buf_1

* connect the output stage
xlevelshift vdd vstim 0 pulse gate pg_levelshift
xpass vstim gate pass_drain pg_pass
vpass_current pass_drain electrode 0
xbalance balance_enable electrode 0 pg_balance

* load the electrode
cblocking electrode tissue 10u
rtissue tissue tissue_store 500
cstore tissue_store 0 10u
* Give the series capacitors a DC path so that the operating point is defined.
rrest tissue 0 1T
* pad, ESD and lead capacitance of the ELECTRODE pin, an estimate until the pad ring is drawn
cpad electrode 0 5p

.control
save v(electrode) v(gate) v(vstim) v(balance_enable) i(vpass_current)
tran 10u 111.3m

* count pulses with VSTIM up and VDD at 0
meas tran case1_peak max v(electrode) from=0 to=1.9m
meas tran vstim_level find v(vstim) at=1.9m
let half = 0.5 * vstim_level
let case1_pulses = case1_peak gt half

* measure the first pulse
meas tran on1 when v(gate)=$&half fall=1 td=1.9m
let sample1 = on1 + 2u
meas tran lead1 find v(electrode) at=$&sample1
meas tran current1 find i(vpass_current) at=$&sample1

* measure the pulse after a full balance
meas tran on2 when v(gate)=$&half fall=1 td=43.4m
let sample2 = on2 + 2u
meas tran lead2 find v(electrode) at=$&sample2

let lead_pct = 100 * min(lead1, lead2) / vstim_level
let ron_pass_ohm = (vstim_level - lead1) / current1

* measure leakage before each pulse
meas tran leak1 avg i(vpass_current) from=1.5m to=1.95m
meas tran leak2 avg i(vpass_current) from=43.2m to=43.45m
let leak_na = 1e9 * max(leak1, leak2)

* time the balance after the second pulse
* The second balance phase is held for 65 ms, longer than the logic holds it, so that the electrode reaches 1% of its start.
meas tran balance_on when v(balance_enable)=0.5 rise=1 td=44.4m
let before = balance_on - 1u
meas tran balance_start find v(electrode) at=$&before
let balance_target = 0.01 * balance_start
meas tran balance_end when v(electrode)=$&balance_target fall=1 td=44.4m
let balance_ms = 1e3 * (balance_end - balance_on)

* check the pass switch 20 us after VDD is lost
meas tran case3_electrode find v(electrode) at=111.123m
let case3_pulses = case3_electrode gt half

* print the figures
let unpowered_pulses = case1_pulses + case3_pulses
echo "lead_pct = $&lead_pct"
echo "leak_na = $&leak_na"
echo "unpowered_pulses = $&unpowered_pulses"
echo "balance_ms = $&balance_ms"
echo "ron_pass_ohm = $&ron_pass_ohm"
.endc
