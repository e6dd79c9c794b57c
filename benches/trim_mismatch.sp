PaceGuard trim step and range with mismatch

.include ../spice/pg_osc_core.spice

* supply ramp
vdd vdd 0 pwl(0 0 20u {vdd})

* Trim code: levels that the control section sets, each through a 100 ns time constant and a core buffer. The
* run starts at code 16.
vcode0 level0 0 0
vcode1 level1 0 0
vcode2 level2 0 0
vcode3 level3 0 0
vcode4 level4 0 {vdd}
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

* A second sentinel paces the steps for 5 us from the time held by vmark, which the control section sets at the
* clock edge before each code change. Keep its sine at 10 MHz, because the window starts on a clock edge. At
* 2.5 MHz sample 3 stopped on a NaN 1 us after the edge that ends code 0 (design notes, "Trim bench slow").
vmark mark 0 -1
bpace_event pace_event 0 v = max(min(min((time - v(mark))*1e6, (v(mark) + 5e-6 - time)*1e6), 1), 0) * sin(6.2832e7*time)
cpace_event pace_event 0 1p

.control
save v(clk) v(vdd)

* Settle for 0.6 ms at code 16, then stop at the next clock edge. The 2 us output step is also the maximum step,
* as in the trim bench.
stop when time > 0.6m
tran 2u 6m
let supply = v(vdd)[length(time) - 1]
let clock_high = 0.5 * supply
let clock_low = 0.2 * supply
delete all
stop when v(clk) < $&clock_low
resume
delete all
stop when v(clk) > $&clock_high
resume

* Time one period at each code from 16, 15, 0 and 31. The code changes 1 us after a clock edge, while the ramp
* reset still holds the ramp at VSS. The first period after a change is up to 0.1% off while the switched plates
* settle, so the second one is timed.
compose codes values 16 15 0 31
let starts = vector(4)
let ends = vector(4)
let complete = 1
let k = 0
while k < 4
  let code = codes[k]
  if k > 0
    let t_edge = time[length(time) - 1]
    let t_change = t_edge + 1u
    alter vmark dc = $&t_edge
    let bit0 = (code - 2 * floor(code / 2)) * supply
    let bit1 = (floor(code / 2) - 2 * floor(code / 4)) * supply
    let bit2 = (floor(code / 4) - 2 * floor(code / 8)) * supply
    let bit3 = (floor(code / 8) - 2 * floor(code / 16)) * supply
    let bit4 = floor(code / 16) * supply
    delete all
    stop when time > $&t_change
    resume
    alter vcode0 dc = $&bit0
    alter vcode1 dc = $&bit1
    alter vcode2 dc = $&bit2
    alter vcode3 dc = $&bit3
    alter vcode4 dc = $&bit4
    delete all
    stop when v(clk) < $&clock_low
    resume
    delete all
    stop when v(clk) > $&clock_high
    resume
  end
  let starts[k] = time[length(time) - 1]
  delete all
  stop when v(clk) < $&clock_low
  resume
  delete all
  stop when v(clk) > $&clock_high
  resume
  let ends[k] = time[length(time) - 1]
  if v(clk)[length(time) - 1] < clock_high
    let complete = 0
  end
  let k = k + 1
end

* Interpolate each edge that a stop landed on
let periods = vector(4)
let k = 0
while k < 4
  let code = codes[k]
  let t_before = starts[k] - 1u
  meas tran edge_start when v(clk)=$&clock_high rise=1 td=$&t_before
  let t_before = ends[k] - 1u
  meas tran edge_end when v(clk)=$&clock_high rise=1 td=$&t_before
  let periods[k] = edge_end - edge_start
  let period_us = periods[k] * 1e6
  echo "code $&code: period $&period_us us"
  let k = k + 1
end

* Summarise against the code-16 period
let middle = periods[0]
let period_16_us = middle * 1e6
let step_15_16_pct = (middle - periods[1]) / middle * 100
let range_low_pct = (periods[2] - middle) / middle * 100
let range_high_pct = (periods[3] - middle) / middle * 100
if complete
  echo "period_16_us = $&period_16_us"
  echo "step_15_16_pct = $&step_15_16_pct"
  echo "range_low_pct = $&range_low_pct"
  echo "range_high_pct = $&range_high_pct"
else
  echo "trim_mismatch: the run ended before the last clock edge, so no figure is given"
end
.endc
.end
