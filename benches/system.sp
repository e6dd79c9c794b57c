PaceGuard whole circuit, terminal count 8

.include ../spice/paceguard.spice
.include ../spice/pg_osc_core.spice

* supplies
vcore core 0 pwl(0 0 100u {vdd})
rcore core vdd 1
vstimulus stimulus 0 pwl(0 0 100u {vstim})
rstimulus stimulus vstim 1

* request from the digital core: a level that the control section sets at times counted in oscillator periods,
* with a 100 ns edge, through a core buffer
vrequest request_level 0 0
rrequest request_level request 1k
crequest request 0 100p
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
* pad, ESD and lead capacitance of the ELECTRODE pin, an estimate until the pad ring is drawn
cpad electrode 0 5p

.control
save v(xdut.clk) v(electrode) v(tissue) v(xdut.gate) v(xdut.bal_en) v(vdd) v(vstim) v(request)

* Run past the fourth clock edge, then place the requests in periods measured in this run (the oscillator's own
* clock, edges 2 to 4). 45 periods take 23 ms at the typical corner; 36 ms covers them at the slowest corner too.
stop when time > 3m
tran 5u 36m
let half_core = vecmax(v(vdd)) / 2
meas tran edge_one when v(xdut.clk)=$&half_core rise=1
meas tran edge_two when v(xdut.clk)=$&half_core rise=2
meas tran edge_four when v(xdut.clk)=$&half_core rise=4
let period = (edge_four - edge_two) / 2
let period_us = period * 1e6
print period_us
let core_high = vecmax(v(vdd))

* Requests in periods after the first edge: the first from 13.5 to 13.75 (a quarter period wide); the early one
* from 21.5 to 28.5, rising inside the interval that the first pulse starts and staying high until after the
* interval flag sets; the late one from 30.5 to 35. At each time the run stops and the request level is set.
compose event_periods values 13.5 13.75 21.5 28.5 30.5 35
compose event_levels values 1 0 1 0 1 0
let k = 0
while k < length(event_periods)
  let t_event = edge_one + event_periods[k] * period
  let level = event_levels[k] * core_high
  delete all
  stop when time > $&t_event
  resume
  alter vrequest dc = $&level
  let k = k + 1
end
delete all
resume

* waveforms for the datasheet's pulse plot
wrdata system_waveforms.txt v(electrode) v(tissue) v(xdut.gate) v(xdut.bal_en) v(request)

* The late window ends 45 periods after the first edge; a run that does not reach it gives no late figure.
let window_end = edge_one + 45 * period
let reached = (time[length(time)-1] ge window_end)

* count electrode pulses in each window
let core_level = vecmax(v(vdd))
let stimulus_level = vecmax(v(vstim))
let count = length(time)
let later = time[1,count-1]
let step = later - time[0,count-2]
let high = v(electrode) gt (stimulus_level / 2)
let high_later = high[1,count-1]
let rises = (high_later - high[0,count-2]) gt 0.5
let t_first = edge_one + 13.5 * period
let t_early = edge_one + 21.5 * period
let t_late = edge_one + 30.5 * period
let powerup_pulses = mean(rises * (later lt t_first)) * length(rises)
let first_pulses = mean(rises * (later ge t_first) * (later lt t_early)) * length(rises)
let early_pulses = mean(rises * (later ge t_early) * (later lt t_late)) * length(rises)
let late_pulses = mean(rises * (later ge t_late) * (later lt window_end)) * length(rises)
if reached = 0
  echo "system: the run ended before 45 periods; the late window is incomplete"
  let late_pulses = -1
end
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
