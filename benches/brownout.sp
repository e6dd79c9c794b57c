PaceGuard core supply dips, terminal count 8

.include ../spice/paceguard.spice
.include ../spice/pg_osc_core.spice

* timeline in oscillator periods, placed after the first run
.param period=500u first_edge=1m
.param t_request={first_edge + 13.5*period}
.param t_dip_pulse={first_edge + 17.5*period}
.param t_dip_balance={t_dip_pulse + 6*period}
.param t_dip_idle={t_dip_balance + 6*period}
.param dip=2u edge=200n

* core supply with three 2 us dips to 0
vcore core 0 pwl(0 0 100u {vdd}
+ {t_dip_pulse} {vdd} {t_dip_pulse+edge} 0 {t_dip_pulse+dip} 0 {t_dip_pulse+dip+edge} {vdd}
+ {t_dip_balance} {vdd} {t_dip_balance+edge} 0 {t_dip_balance+dip} 0 {t_dip_balance+dip+edge} {vdd}
+ {t_dip_idle} {vdd} {t_dip_idle+edge} 0 {t_dip_idle+dip} 0 {t_dip_idle+dip+edge} {vdd})
rcore core vdd 1
vstimulus stimulus 0 pwl(0 0 100u {vstim})
rstimulus stimulus vstim 1

* one request, served before the dips
vdrive drive 0 {vdd}
vrequest request 0 pwl(0 0 {t_request} 0 {t_request+100n} {vdd} {t_request+100u} {vdd} {t_request+100u+100n} 0)
xdrive stim request drive 0 sg13g2_buf_1

* static pins: trim 16, terminal count 8, test off
xhigh high drive 0 sg13g2_tiehi
xlow low drive 0 sg13g2_tielo
xdut vdd 0 vstim stim low low low low high low low low high low low low low low low low electrode balance paceguard

* electrode load
ccouple electrode tissue 10u
rtissue tissue return 500
creturn return 0 10u
* Give the series capacitors a DC path so that the operating point is defined.
rrest tissue 0 1T
cpin balance 0 1p

.control
save v(xdut.clk) v(electrode) v(xdut.gate) v(xdut.bal_en) v(xdut.xlogic.reset_n) v(vdd) v(vstim)

* measure the period after power-up
tran 5u 4.5m
let half_core = vecmax(v(vdd)) / 2
meas tran edge_one when v(xdut.clk)=$&half_core rise=1
meas tran edge_two when v(xdut.clk)=$&half_core rise=2
meas tran edge_four when v(xdut.clk)=$&half_core rise=4
let measured_period = (edge_four - edge_two) / 2
let stop = edge_one + 38 * measured_period
set stop = "$&stop"
set edge = "$&edge_one"
set period = "$&measured_period"
alterparam period = $period
alterparam first_edge = $edge
reset

* run the timeline
tran 5u $stop
let core_level = vecmax(v(vdd))
let stimulus_level = vecmax(v(vstim))
let dip_pulse = $edge + 17.5 * $period
let dip_balance = dip_pulse + 6 * $period
let dip_idle = dip_balance + 6 * $period

* pulses that start after the first dip
let count = length(time)
let later = time[1,count-1]
let step = later - time[0,count-2]
let high = v(electrode) gt (stimulus_level / 2)
let rises = (high[1,count-1] - high[0,count-2]) gt 0.5
let dip_pulses = mean(rises * (later gt dip_pulse)) * length(rises)
let pulse_before = mean(rises * (later le dip_pulse)) * length(rises)
print pulse_before dip_pulses

* reset held low after each dip, once the supply is back
let after_pulse = dip_pulse + 5u
let after_balance = dip_balance + 5u
let after_idle = dip_idle + 5u
meas tran reset_pulse find v(xdut.xlogic.reset_n) at=$&after_pulse
meas tran reset_balance find v(xdut.xlogic.reset_n) at=$&after_balance
meas tran reset_idle find v(xdut.xlogic.reset_n) at=$&after_idle
let reset_seen = (reset_pulse lt (core_level / 2)) * (reset_balance lt (core_level / 2)) * (reset_idle lt (core_level / 2))
print reset_seen

* time with both switches on
let both = (v(xdut.gate) lt (stimulus_level / 2)) * (v(xdut.bal_en) gt (core_level / 2))
let overlap_ns = mean(both[1,count-1] * step) * length(step) * 1e9
print overlap_ns
.endc

.end
