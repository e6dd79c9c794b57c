* Oscillator trim range and step
.include ../spice/pg_osc_core.spice

* supply ramp
vdd vdd 0 pwl(0 0 20u {vdd})

* trim code: levels that the control section sets, 100 ns edges, through buffers
vcode0 level0 0 0
vcode1 level1 0 0
vcode2 level2 0 0
vcode3 level3 0 0
vcode4 level4 0 0
rcode0 level0 code0 1k
rcode1 level1 code1 1k
rcode2 level2 code2 1k
rcode3 level3 code3 1k
rcode4 level4 code4 1k
ccode0 code0 0 100p
ccode1 code1 0 100p
ccode2 code2 0 100p
ccode3 code3 0 100p
ccode4 code4 0 100p
xdrive0 trim0 code0 vdd 0 sg13g2_buf_1
xdrive1 trim1 code1 vdd 0 sg13g2_buf_1
xdrive2 trim2 code2 vdd 0 sg13g2_buf_1
xdrive3 trim3 code3 vdd 0 sg13g2_buf_1
xdrive4 trim4 code4 vdd 0 sg13g2_buf_1
xcore vdd 0 trim0 trim1 trim2 trim3 trim4 clk ready pg_osc_core

* clock pins of the period counter and sequencer
xclock_pin1 pin1 clk vdd 0 sg13g2_inv_1
xclock_pin2 pin2 clk vdd 0 sg13g2_inv_1
xclock_pin3 pin3 clk vdd 0 sg13g2_inv_1
xclock_pin4 pin4 clk vdd 0 sg13g2_inv_1
xclock_pin5 pin5 clk vdd 0 sg13g2_inv_1
xclock_pin6 pin6 clk vdd 0 sg13g2_inv_1
xclock_pin7 pin7 clk vdd 0 sg13g2_inv_1
xclock_pin8 pin8 clk vdd 0 sg13g2_inv_1
xclock_pin9 pin9 clk vdd 0 sg13g2_inv_1
xclock_pin10 pin10 clk vdd 0 sg13g2_inv_1
xclock_pin11 pin11 clk vdd 0 sg13g2_inv_1
xclock_pin12 pin12 clk vdd 0 sg13g2_inv_1
xclock_pin13 pin13 clk vdd 0 sg13g2_inv_1
xclock_pin14 pin14 clk vdd 0 sg13g2_inv_1
xclock_pin15 pin15 clk vdd 0 sg13g2_inv_1
* wire load estimate, removed once drawn
cwire_clk clk 0 20f

* step pacing at the clock edges
.include pace_trim.inc

* Pace the steps at 2.5 MHz for 5 us from the time held by vmark, which the control section sets 1 us before
* each code change. This window lies on the ramp, away from every edge, so a faster sine only costs run time.
vmark mark 0 -1
bpace_event pace_event 0 v = max(min(min((time - v(mark))*1e6, (v(mark) + 5e-6 - time)*1e6), 1), 0) * sin(1.5708e7*time)
cpace_event pace_event 0 1p

.control
save v(clk) v(vdd)
let periods = vector(32)
let starts = vector(32)
let code = 0

* Run the codes in one transient. Each code is timed from the first to the second clock edge after its change,
* and the next code follows a quarter period after that second edge. The reference settles for 1 ms at code 0.
* The 2 us output step is also the maximum step, which is enough on the linear ramp between the pace windows.
* rerun.py scales it after a stop.
let tstop = 1m + 32 * 4 * 1.5m
stop when time > 0.99m
tran 2u $&tstop
let half = vecmax(v(vdd)) / 2
while code < 32
  let bits = code
  let k = 0
  while k < 5
    let level = (bits - 2 * floor(bits / 2)) * 2 * half
    alter vcode$&k dc = $&level
    let bits = floor(bits / 2)
    let k = k + 1
  end
  let starts[code] = time[length(time) - 1]
  let k = 0
  while k < 2
    delete all
    stop when v(clk) < $&half
    resume
    delete all
    stop when v(clk) > $&half
    resume
    let k = k + 1
  end
  let t_from = starts[code]
  meas tran start when v(clk)=$&half rise=1 td=$&t_from
  meas tran stop when v(clk)=$&half rise=2 td=$&t_from
  let periods[code] = stop - start
  let period_us = periods[code] * 1e6
  echo "period_code_$&code = $&period_us"
  let t_mark = stop + 0.25 * periods[code] - 1u
  let t_change = stop + 0.25 * periods[code]
  delete all
  stop when time > $&t_mark
  resume
  alter vmark dc = $&t_mark
  delete all
  stop when time > $&t_change
  resume
  let code = code + 1
end

* Summarise against the code-16 period
let middle = periods[16]
let range_low_pct = (periods[0] - middle)/middle*100
let range_high_pct = (periods[31] - middle)/middle*100
let steps = periods[1,31] - periods[0,30]
let step_pct = vecmax(abs(steps))/middle*100
let monotonic = 1
if vecmin(steps) <= 0
  let monotonic = 0
end
let period_us = middle*1e6
print period_us range_low_pct range_high_pct step_pct monotonic
.endc
.end
