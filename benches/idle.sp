PaceGuard idle current

.include ../spice/paceguard.spice
.include ../spice/pg_osc_core.spice

* supplies, the macro's alone
vcore core 0 pwl(0 0 100u {vdd})
rcore core vdd 1
vstimulus stimulus 0 pwl(0 0 100u {vstim})
rstimulus stimulus vstim 1

* no request; static pins from their own supply
vdrive drive 0 {vdd}
vrequest request 0 0
xdrive stim request drive 0 sg13g2_buf_1
xhigh high drive 0 sg13g2_tiehi
xlow low drive 0 sg13g2_tielo
xdut vdd 0 vstim stim low low low low high low low low high low low low low low low low electrode balance paceguard

* electrode load
ccouple electrode tissue 10u
rtissue tissue return 500
creturn return 0 10u
* Give the series capacitors a DC path so that the operating point is defined.
rrest tissue 0 1T
cpin balance 0 1p
* pad, ESD and lead capacitance of the ELECTRODE pin, an estimate until the pad ring is drawn
cpad electrode 0 5p

.control
save v(xdut.clk) v(vdd) i(vcore) i(vstimulus)
tran 5u 9m
let half_core = vecmax(v(vdd)) / 2
meas tran edge_start when v(xdut.clk)=$&half_core rise=4
meas tran edge_end when v(xdut.clk)=$&half_core rise=8
meas tran core_average avg i(vcore) from=$&edge_start to=$&edge_end
meas tran stimulus_average avg i(vstimulus) from=$&edge_start to=$&edge_end
let core_na = -core_average * 1e9
let stim_na = -stimulus_average * 1e9
print core_na stim_na
.endc

.end
