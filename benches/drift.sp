* Oscillator period over temperature at the corner's process
.include ../spice/pg_osc_core.spice

* supply ramp to 1.2 V, trim code 16 through buffers
vdd vdd 0 pwl(0 0 20u 1.2)
xdrive_high trim_high vdd vdd 0 sg13g2_buf_1
xdrive_low trim_low 0 vdd 0 sg13g2_buf_1
xcore vdd 0 trim_low trim_low trim_low trim_low trim_high clk ready pg_osc_core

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
.include pace_clock.inc

.control
save v(clk)
compose temperatures values 37 0 70
let periods = vector(3)
let index = 0

* Time three periods after 1.5 ms of settling at each temperature. The 37 C run comes first and sets the
* stop time of the others, with room for a 12 % longer period at 0 C.
let tstop = 5.5m
while index < 3
  let temperature = temperatures[index]
  option temp = $&temperature
  tran 1u $&tstop
  meas tran start when v(clk)=0.6 rise=1 td=1.5m
  meas tran stop when v(clk)=0.6 rise=4 td=1.5m
  let periods[index] = (stop - start)/3
  let period_at_temperature_us = periods[index]*1e6
  echo "period_$&temperature C = $&period_at_temperature_us us"
  let tstop = 1.5m + 4.6*periods[0]
  let index = index + 1
end

* Report each end against 37 C
let period_us = periods[0]*1e6
let cold_ratio = periods[1]/periods[0]
let hot_ratio = periods[2]/periods[0]
print period_us cold_ratio hot_ratio
.endc
.end
