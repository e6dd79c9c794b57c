* Oscillator trim range and step
.include ../spice/pg_osc_core.spice

.param code = 16
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16)}

* supply ramp and trim code through buffers
vdd vdd 0 pwl(0 0 20u {vdd})
vcode0 code0 0 {bit0*vdd}
vcode1 code1 0 {bit1*vdd}
vcode2 code2 0 {bit2*vdd}
vcode3 code3 0 {bit3*vdd}
vcode4 code4 0 {bit4*vdd}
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

.control
save v(clk)
let periods = vector(32)
let code = 0

* Run every code from power-up and time one period after the reference has settled. Each run
* stops 2.3 of the previous code's periods after the settling time, since a step is under 3%.
let tstop = 4m
while code < 32
  alterparam code = $&code
  reset
  tran 1u $&tstop
  meas tran start when v(clk)=0.5 rise=1 td=1m
  meas tran stop when v(clk)=0.5 rise=2 td=1m
  let periods[code] = stop - start
  let period_us = periods[code]*1e6
  echo "period_code_$&code = $&period_us"
  let tstop = 1m + 2.3*periods[code]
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
