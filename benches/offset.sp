PaceGuard comparator offset

vsupply vdd 0 pwl(0 0 100u {vdd})

* reference with its ramp current held mid-swing, and the comparator on its threshold
xbias vdd 0 iramp vth pbias ready pg_bias
vramp iramp 0 0.15
xdut vdd 0 ramp vth cmp pbias pg_comparator

* Input: a sweep from 20 mV below the threshold to 20 mV above it and back at 30 mV/ms, riding on the threshold
* because mismatch in the reference moves it by up to 30 mV. The comparator's switching kicks the threshold node
* by several millivolts, so the sweep is fed through 10 kOhm to follow it, and the kick is not read as offset.
vsweep sweep 0 pwl(0 -20m 0.4m -20m 1.7333m 20m 3.0667m -20m)
einput input sweep vth 0 1
rinput input ramp 10k
cramp ramp 0 3.4p

* next stage on the comparator output, its ramp pin on a capacitor of its own
xnext vdd 0 spare_ramp cmp pbias clk pg_ramp
cspare spare_ramp 0 3.4p

* wire load estimates, as in the oscillator core
cwire_vth vth 0 10f
cwire_cmp cmp 0 5f

.control
save v(ramp) v(vth) v(cmp) v(vdd)
tran 1u 3.0667m

* The input difference where the output crosses half the supply, rising and falling. Their mean removes the
* comparator's delay at this slope.
let difference = v(ramp) - v(vth)
let cmp_sense = v(cmp) - 0.5 * v(vdd)
meas tran t_up when cmp_sense=0 rise=1 td=0.4m
meas tran t_down when cmp_sense=0 fall=1 td=1.7333m
meas tran difference_up find difference at=t_up
meas tran difference_down find difference at=t_down
let offset_mv = (difference_up + difference_down) / 2 * 1000
let window_mv = (difference_up - difference_down) * 1000
echo "offset_mv = $&offset_mv"
echo "window_mv = $&window_mv"
.endc

.end
