PaceGuard whole circuit in test mode

.include ../spice/paceguard.spice
.include ../spice/pg_osc_core.spice

* supplies
vcore core 0 pwl(0 0 100u {vdd})
rcore core vdd 1
vstimulus stimulus 0 pwl(0 0 100u {vstim})
rstimulus stimulus vstim 1

* no request; static pins: trim 16, terminal count 8
vdrive drive 0 {vdd}
vrequest request 0 0
xdrive stim request drive 0 sg13g2_buf_1
xhigh high drive 0 sg13g2_tiehi
xlow low drive 0 sg13g2_tielo
xdut vdd 0 vstim stim low low low low high low low low high low low low low low low test electrode balance paceguard

* TEST rises at 150 us through a core buffer, once the supply is up and before the first clock edge. A tie cell
* would carry it across the logic's input threshold with the 100 us supply ramp, where ngspice's rejected steps
* take the Icarus logic back in time.
vtest test_level 0 pwl(0 0 150u 0 150.1u {vdd})
xtest test test_level drive 0 sg13g2_buf_1

* electrode load, as in the system bench
ccouple electrode tissue 10u
rtissue tissue return 500
creturn return 0 10u
* Give the series capacitors a DC path so that the operating point is defined.
rrest tissue 0 1T
cpin balance 0 1p
* pad, ESD and lead capacitance of the ELECTRODE pin, an estimate until the pad ring is drawn
cpad electrode 0 5p

.control
save v(xdut.clk) v(balance) v(xdut.bal_en) v(xdut.gate) v(vdd) v(vstim)

* Power-up is followed by 80 balance periods, so BAL_EN is high and steady from its rise on. Time four clock
* periods from the second clock edge after that rise.
tran 5u 11m
let half_core = vecmax(v(vdd)) / 2
meas tran enable_rise when v(xdut.bal_en)=$&half_core rise=1
meas tran clock_start when v(xdut.clk)=$&half_core rise=2 td=$&enable_rise
meas tran clock_end when v(xdut.clk)=$&half_core rise=6 td=$&enable_rise
meas tran pin_first when v(balance)=$&half_core rise=1 td=$&clock_start
meas tran pin_fifth when v(balance)=$&half_core rise=5 td=$&clock_start
let clock_period = (clock_end - clock_start) / 4
let pin_period = (pin_fifth - pin_first) / 4
let period_error_pct = abs(pin_period / clock_period - 1) * 100

* edges of the balance switch's enable and of the pass gate in the same window
let count = length(time)
let inside = (time ge clock_start) * (time le clock_end)
let enable_high = v(xdut.bal_en) gt half_core
let stimulus_level = vecmax(v(vstim))
let pass_on = v(xdut.gate) lt (stimulus_level / 2)
let enable_changes = abs(enable_high[1,count-1] - enable_high[0,count-2]) * inside[1,count-1]
let pass_changes = abs(pass_on[1,count-1] - pass_on[0,count-2]) * inside[1,count-1]
let balance_edges = mean(enable_changes) * length(enable_changes)
let pass_edges = mean(pass_changes) * length(pass_changes)
let enable_level = enable_high[count-1]
let clock_period_us = clock_period * 1e6
print clock_period_us period_error_pct balance_edges pass_edges enable_level
.endc

.end
