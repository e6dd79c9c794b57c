PaceGuard reference start-up

* core supply ramp
vsupply vdd 0 pwl(0 0 100u {vdd})

xdut vdd 0 iramp vth pbias ready pg_bias

* ramp node held mid-swing by the bench
vramp iramp 0 0.15

* comparator gate and wire on the threshold
cthreshold vth 0 100f
xcomparator 0 vth tail vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
vtail tail 0 0.7

* one pbias unit, as a consumer copies it
xprobe probe pbias vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=1
vprobe probe 0 0.6

* logic input on READY
xinput ready_n ready vdd 0 sg13g2_inv_1

.save i(vramp) i(vprobe) v(ready) v(vdd)

.control
tran 0.2u 5000u 0 1u

* Take the final values from the last 0.5 ms of a 5 ms run, so that a late start cannot pass as settled
meas tran iramp_final avg i(vramp) from=4500u to=5000u
meas tran iprobe_final avg i(vprobe) from=4500u to=5000u

* settle at the last sample outside 90% to 110% of the final ramp current
let outside = abs(i(vramp) / iramp_final - 1) gt 0.1
let settle_us = vecmax(time * outside) * 1e6

* A reference that never starts also settles, to zero: below 0.25 nA, a fifth of the smallest ramp current of
* any corner and four decades above an unstarted loop's leakage, it has not settled within the run.
if iramp_final < 0.25e-9
  echo "the reference did not start"
  let settle_us = 5000
end

* READY at the last sample below half the supply
let low = v(ready) lt 0.5 * v(vdd)
let ready_us = vecmax(time * low) * 1e6

let ibias_na = iprobe_final * 1e9
let iramp_na = iramp_final * 1e9
echo "settle_us = $&settle_us"
echo "ready_us = $&ready_us"
echo "ibias_na = $&ibias_na"
echo "iramp_na = $&iramp_na"
.endc

.end
