PaceGuard brown-out level and flip-flop retention

* reference supply: 100 us ramp, 0.7 ms to settle, then 2 ms down to 0.45 V and 2 ms back
vbias vdd_bias 0 pwl(0 0 100u {vdd} 0.8m {vdd} 2.8m 0.45 4.8m {vdd})

xdut vdd_bias 0 iramp vth pbias ready pg_bias

* ramp node held mid-swing, and the comparator and one pbias copy as loads
vramp iramp 0 0.15
cthreshold vth 0 100f
xcomparator 0 vth tail vdd_bias sg13_lv_pmos w=4u l=4u ng=1 m=1
vtail tail 0 0.7
xprobe probe pbias vdd_bias vdd_bias sg13_lv_pmos w=1u l=10u ng=1 m=1
vprobe probe 0 0.6

* logic reset input on READY
xinput ready_n ready vdd_bias 0 sg13g2_inv_1

* Logic supply: a dip every 200 us from 100 us, 50 us down, 50 us at its depth and 50 us back, from 0.5 V down
* to 0.1 V in 25 mV steps. Deeper dips are left out because the recovery from them stops the simulator on a NaN
* at slow_cold.
vlogic logic 0 pwl(0 {vdd}
+ 100u {vdd} 150u 0.500 200u 0.500 250u {vdd}
+ 300u {vdd} 350u 0.475 400u 0.475 450u {vdd}
+ 500u {vdd} 550u 0.450 600u 0.450 650u {vdd}
+ 700u {vdd} 750u 0.425 800u 0.425 850u {vdd}
+ 900u {vdd} 950u 0.400 1000u 0.400 1050u {vdd}
+ 1100u {vdd} 1150u 0.375 1200u 0.375 1250u {vdd}
+ 1300u {vdd} 1350u 0.350 1400u 0.350 1450u {vdd}
+ 1500u {vdd} 1550u 0.325 1600u 0.325 1650u {vdd}
+ 1700u {vdd} 1750u 0.300 1800u 0.300 1850u {vdd}
+ 1900u {vdd} 1950u 0.275 2000u 0.275 2050u {vdd}
+ 2100u {vdd} 2150u 0.250 2200u 0.250 2250u {vdd}
+ 2300u {vdd} 2350u 0.225 2400u 0.225 2450u {vdd}
+ 2500u {vdd} 2550u 0.200 2600u 0.200 2650u {vdd}
+ 2700u {vdd} 2750u 0.175 2800u 0.175 2850u {vdd}
+ 2900u {vdd} 2950u 0.150 3000u 0.150 3050u {vdd}
+ 3100u {vdd} 3150u 0.125 3200u 0.125 3250u {vdd}
+ 3300u {vdd} 3350u 0.100 3400u 0.100 3450u {vdd})
rlogic logic vdd_logic 1

* clock pulse at 20 us and data that turns over at 40 us, 1 ns edges through buffers
vclock clock_in 0 pwl(0 0 20u 0 20.001u {vdd} 30u {vdd} 30.001u 0)
vdata_one data_one_in 0 pwl(0 {vdd} 40u {vdd} 40.001u 0)
vdata_zero data_zero_in 0 pwl(0 0 40u 0 40.001u {vdd})
xclock clock clock_in vdd_logic 0 sg13g2_buf_1
xdata_one data_one data_one_in vdd_logic 0 sg13g2_buf_1
xdata_zero data_zero data_zero_in vdd_logic 0 sg13g2_buf_1

* One flip-flop takes a 1 and one a 0; afterwards each data input holds the opposite value, so only the slave
* latch keeps the state through a dip.
xhold_one q_one clock data_one vdd_logic vdd_logic 0 sg13g2_dfrbpq_1
xhold_zero q_zero clock data_zero vdd_logic vdd_logic 0 sg13g2_dfrbpq_1
xload_one load_one q_one vdd_logic 0 sg13g2_inv_1
xload_zero load_zero q_zero vdd_logic 0 sg13g2_inv_1

.control
save v(vdd_bias) v(ready) v(xdut.vdd_low) v(vdd_logic) v(q_one) v(q_zero)
* Pause just past the last state check (3.49 ms). If the flag has not cleared on the way up by then, run on until
* it is below 0.25 V, which is under half of any supply at which it can clear, and 20 us more.
stop when time > 3.5m
tran 1u 4.8m
let flag_now = v(xdut.vdd_low)[length(time) - 1]
let supply_end = v(vdd_bias)[length(time) - 1]
delete all
if flag_now gt (0.5 * supply_end)
  stop when v(xdut.vdd_low) < 0.25
  resume
  let t_cleared = time[length(time) - 1] + 20u
  delete all
  stop when time > $&t_cleared
  resume
end

* READY at half its supply on the way down; on the way up the comparator's output, since READY then waits for
* its delay capacitor
let ready_sense = v(ready) - 0.5 * v(vdd_bias)
let low_sense = v(xdut.vdd_low) - 0.5 * v(vdd_bias)
meas tran t_fall when ready_sense=0 fall=1 td=0.8m
meas tran t_trip when low_sense=0 fall=1 td=2.8m
meas tran level_down_v find v(vdd_bias) at=t_fall
meas tran level_up_v find v(vdd_bias) at=t_trip
let level_v = level_down_v
if level_up_v > level_v
  let level_v = level_up_v
end

* states 40 us after each dip
let depths = 0.5 - 0.025 * vector(17)
let count = length(depths)
let held = vector(count)
let k = 0
while k < count
  let t_check = 290u + 200u * k
  meas tran q_one_now find v(q_one) at=$&t_check
  meas tran q_zero_now find v(q_zero) at=$&t_check
  meas tran supply_now find v(vdd_logic) at=$&t_check
  let held[k] = (q_one_now gt 0.5 * supply_now) * (q_zero_now lt 0.5 * supply_now)
  let depth = depths[k]
  let held_now = held[k]
  echo "dip to $&depth V: held $&held_now"
  let k = k + 1
end

* lowest depth held by both flip-flops before the first loss
let retain_v = supply_now
let k = 0
while k < count
  if held[k] = 0
    break
  end
  let retain_v = depths[k]
  let k = k + 1
end
echo "level_down_v = $&level_down_v"
echo "level_up_v = $&level_up_v"
echo "level_v = $&level_v"
echo "retain_v = $&retain_v"
let margin_v = level_v - retain_v
echo "margin_v = $&margin_v"
.endc

.end
