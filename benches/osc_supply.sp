* Oscillator period across the core supply
.include ../spice/pg_osc_core.spice

.param vsup = 1.2

* supply ramp, trim code 16 through buffers
vdd vdd 0 pwl(0 0 20u {vsup})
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
compose supplies values 1.2 1.08 1.32
let periods = vector(3)
let index = 0

* Time four periods after 1.5 ms of settling at each supply. The 1.2 V run comes first and sets
* the stop time of the others. It pauses at 2.5 ms to take a first period from the second and third clock edges,
* then runs on to 1.5 ms plus six of those periods. Its 8 ms stop is only a bound.
let tstop = 8m
while index < 3
  let supply = supplies[index]
  alterparam vsup = $&supply
  reset
  if index = 0
    stop when time > 2.5m
  end
  tran 1u $&tstop
  if index = 0
    meas tran early_two when v(clk)=0.5 rise=2
    meas tran early_three when v(clk)=0.5 rise=3
    let first_end = 1.5m + 6 * (early_three - early_two)
    delete all
    stop when time > $&first_end
    resume
    delete all
  end
  meas tran start when v(clk)=0.5 rise=1 td=1.5m
  meas tran stop when v(clk)=0.5 rise=5 td=1.5m
  let periods[index] = (stop - start)/4
  let period_at_supply_us = periods[index]*1e6
  echo "period_$&supply V = $&period_at_supply_us us"
  let tstop = 1.5m + 5.5*periods[0]
  let index = index + 1
end

* Report the spread as a share of the 1.2 V period
let period_us = periods[0]*1e6
let period_change_pct = (vecmax(periods) - vecmin(periods))/periods[0]*100
print period_us period_change_pct
.endc
.end
