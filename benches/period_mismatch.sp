PaceGuard oscillator period with mismatch

.include ../spice/pg_osc_core.spice

* supply ramp, trim code 16 through buffers
vdd vdd 0 pwl(0 0 20u {vdd})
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
save v(clk) v(vdd)

* Settle for 0.6 ms, then stop at the next clock edge and time two periods from it.
stop when time > 0.6m
tran 1u 3m
let supply = v(vdd)[length(time) - 1]
let clock_high = 0.5 * supply
let clock_low = 0.2 * supply
let k = 0
while k < 3
  delete all
  stop when v(clk) < $&clock_low
  resume
  delete all
  stop when v(clk) > $&clock_high
  resume
  if k = 0
    let t_first = time[length(time) - 1] - 1u
  end
  let k = k + 1
end

* Interpolate the first and third edges; a run that ends at 3 ms fails these measures
meas tran edge_first when v(clk)=$&clock_high rise=1 td=$&t_first
meas tran edge_third when v(clk)=$&clock_high rise=3 td=$&t_first
let period_us = (edge_third - edge_first) / 2 * 1e6
echo "period_us = $&period_us"
.endc
.end
