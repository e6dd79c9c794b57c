PaceGuard reference loop gain

vsupply vdd 0 {vdd}

xdut vdd 0 iramp vth pbias ready pg_bias

* bench loads, as in the start-up bench
vramp iramp 0 0.15
cthreshold vth 0 100f
xcomparator 0 vth tail vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
vtail tail 0 0.7
xprobe probe pbias vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=1
vprobe probe 0 0.6
xinput ready_n ready vdd 0 sg13g2_inv_1

* Drive each side of the loop (pbias to nbias, nbias back to pbias) in turn through 1 F. This
* leaves the operating point alone and forces the node at every analysed frequency, so each stage
* sees its real load, and the product of the two stage gains is the return ratio.
cdrive_p pbias drive_p 1
vdrive_p drive_p 0 dc 0 ac 1
cdrive_n xdut.nbias drive_n 1
vdrive_n drive_n 0 dc 0 ac 1

* start from the running state, not the zero-current one
.nodeset v(xdut.nbias)=0.15 v(pbias)={vdd - 0.3}

.save v(pbias) v(xdut.nbias) i(vprobe)

.control
op
let ibias_na = i(vprobe) * 1e9
echo "ibias_na = $&ibias_na"

* stage pbias -> nbias
alter cdrive_n = 1e-18
alter cdrive_p = 1
ac dec 20 0.1 1e9
let forward = v(xdut.nbias) / v(pbias)

* stage nbias -> pbias
alter cdrive_p = 1e-18
alter cdrive_n = 1
ac dec 20 0.1 1e9
let back = v(pbias) / v(xdut.nbias)

let loop = ac1.forward * back
let magnitude = abs(loop)
let gain_peak = vecmax(magnitude)
let gain_low = magnitude[0]
let phase_low = cph(loop)[0] * 180 / pi
echo "gain_peak = $&gain_peak"
echo "gain_low = $&gain_low"
echo "phase_low_deg = $&phase_low"
.endc

.end
