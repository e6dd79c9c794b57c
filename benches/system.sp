PaceGuard whole circuit, terminal count 8

.include ../spice/paceguard.spice
.include ../spice/pg_osc_core.spice

* request timeline in oscillator periods, placed after the first run
.param period=500u first_edge=1m
.param t_first={first_edge + 13.5*period} w_first={0.25*period}
.param t_early={first_edge + 21.5*period} t_early_end={first_edge + 28.5*period}
.param t_late={first_edge + 30.5*period} t_late_end={first_edge + 35*period}

* supplies
vcore core 0 pwl(0 0 100u {vdd})
rcore core vdd 1
vstimulus stimulus 0 pwl(0 0 100u {vstim})
rstimulus stimulus vstim 1

* request from the digital core
vrequest request 0 pwl(0 0 {t_first} 0 {t_first+100n} {vdd} {t_first+w_first} {vdd} {t_first+w_first+100n} 0
+ {t_early} 0 {t_early+100n} {vdd} {t_early_end} {vdd} {t_early_end+100n} 0
+ {t_late} 0 {t_late+100n} {vdd} {t_late_end} {vdd} {t_late_end+100n} 0)
vdrive drive 0 {vdd}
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
save v(xdut.clk) v(electrode) v(xdut.gate) v(xdut.bal_en) v(vdd) v(vstim)

* measure the period after power-up
tran 5u 4.5m
let half_core = vecmax(v(vdd)) / 2
meas tran edge_one when v(xdut.clk)=$&half_core rise=1
meas tran edge_two when v(xdut.clk)=$&half_core rise=2
meas tran edge_four when v(xdut.clk)=$&half_core rise=4
let measured_period = (edge_four - edge_two) / 2
let stop = edge_one + 45 * measured_period
set stop = "$&stop"
set edge = "$&edge_one"
set period = "$&measured_period"
alterparam period = $period
alterparam first_edge = $edge
reset

* run the timeline
tran 5u $stop
let period_us = $period * 1e6
print period_us

* count electrode pulses in each window
let core_level = vecmax(v(vdd))
let stimulus_level = vecmax(v(vstim))
let count = length(time)
let later = time[1,count-1]
let step = later - time[0,count-2]
let high = v(electrode) gt (stimulus_level / 2)
let high_later = high[1,count-1]
let rises = (high_later - high[0,count-2]) gt 0.5
let t_first = $edge + 13.5 * $period
let t_early = $edge + 21.5 * $period
let t_late = $edge + 30.5 * $period
let powerup_pulses = mean(rises * (later lt t_first)) * length(rises)
let first_pulses = mean(rises * (later ge t_first) * (later lt t_early)) * length(rises)
let early_pulses = mean(rises * (later ge t_early) * (later lt t_late)) * length(rises)
let late_pulses = mean(rises * (later ge t_late)) * length(rises)
print powerup_pulses first_pulses early_pulses late_pulses

* pulse width and switch overlap
let pulses = powerup_pulses + first_pulses + early_pulses + late_pulses
let on_time = mean(high_later * step) * length(step)
let pulse_us = on_time / (pulses + (pulses eq 0)) * 1e6
let both = (v(xdut.gate) lt (stimulus_level / 2)) * (v(xdut.bal_en) gt (core_level / 2))
let both_later = both[1,count-1]
let overlap_ns = mean(both_later * step) * length(step) * 1e9
print pulse_us overlap_ns
.endc

.end
