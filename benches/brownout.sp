PaceGuard core supply dips, terminal count 8

.include ../spice/paceguard.spice
.include ../spice/pg_osc_core.spice

* Core supply: a 100 us ramp, times a dip level that the control section sets at times counted in oscillator
* periods. The dip level's 100 ns time constant gives the supply edges of about 200 ns, and each dip holds the
* supply at 0 V for 2 us.
vramp core_ramp 0 pwl(0 0 100u {vdd})
vdip dip_level 0 0
rdip dip_level dip 1k
cdip dip 0 100p
bcore core 0 v = v(core_ramp) * (1 - v(dip))
rcore core vdd 1
vstimulus stimulus 0 pwl(0 0 100u {vstim})
rstimulus stimulus vstim 1

* request from the digital core, set by the control section, 100 ns edge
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
save v(xdut.clk) v(electrode) v(xdut.gate) v(xdut.bal_en) v(xdut.xlogic.reset_n) v(vdd) v(vstim)

* Run past the fourth clock edge, then place the request and the dips in periods measured in this run: a request
* at 13.5 periods after the first clock edge starts a pulse, and the dips fall during that pulse (17.5 periods),
* during the balance phase after it (23.5) and while idle (29.5). 38 periods fit in 30 ms at every corner.
* Keep the output step, which is also the largest step, at 1 us. With 5 us, steps of about 2.5 us along the ramp
* failed Newton after many iterations and were retried at an eighth, which tripled the iterations of the first
* 3.6 ms at typ (design notes, "Brown-out bench slow at typ").
stop when time > 3m
tran 1u 30m
let half_core = vecmax(v(vdd)) / 2
meas tran edge_one when v(xdut.clk)=$&half_core rise=1
meas tran edge_two when v(xdut.clk)=$&half_core rise=2
meas tran edge_four when v(xdut.clk)=$&half_core rise=4
let period = (edge_four - edge_two) / 2
let core_high = vecmax(v(vdd))

* Events in periods after the first edge: the request from 13.5 periods for 100 us, and a 2 us dip at 17.5 (during
* the pulse), 23.5 (during balance) and 29.5 (idle). At each time the run stops and sets both levels.
let t_request = edge_one + 13.5 * period
let dip_pulse = edge_one + 17.5 * period
let dip_balance = edge_one + 23.5 * period
let dip_idle = edge_one + 29.5 * period
compose event_times values $&t_request $&t_request $&dip_pulse $&dip_pulse $&dip_balance $&dip_balance $&dip_idle $&dip_idle
let event_times[1] = t_request + 100u
let event_times[3] = dip_pulse + 2u
let event_times[5] = dip_balance + 2u
let event_times[7] = dip_idle + 2u
compose request_levels values 1 0 0 0 0 0 0 0
compose dip_levels values 0 0 1 0 1 0 1 0
let k = 0
while k < length(event_times)
  let t_event = event_times[k]
  let request_level = request_levels[k] * core_high
  let dip_level = dip_levels[k]
  delete all
  stop when time > $&t_event
  resume
  alter vrequest dc = $&request_level
  alter vdip dc = $&dip_level
  let k = k + 1
end

* Stop at the end of the 38-period window, which holds the terminal count of 8 after the idle dip. The 30 ms of
* the transient is only a bound, and typ and fast_hot would idle 20 and 55 periods past the window.
let window_end = edge_one + 38 * period
delete all
stop when time > $&window_end
resume
let reached = (time[length(time)-1] ge window_end)
let core_level = vecmax(v(vdd))
let stimulus_level = vecmax(v(vstim))
let count = length(time)
let later = time[1,count-1]
let step = later - time[0,count-2]
let high = v(electrode) gt (stimulus_level / 2)
let rises = (high[1,count-1] - high[0,count-2]) gt 0.5
let dip_pulses = mean(rises * (later gt dip_pulse)) * length(rises)
let pulse_before = mean(rises * (later le dip_pulse)) * length(rises)
if reached = 0
  echo "brownout: the run ended before 38 periods; the dip window is incomplete"
  let dip_pulses = -1
end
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
