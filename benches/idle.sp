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

* The logic above runs as gates in Icarus and draws nothing from VDD, so a copy of its transistor netlist sits
* here on a core supply of its own, held in reset (READY low) with the clock low and the pins as above, and its
* leakage is added to the core current. It is the leakage of the reset state, not an average over the counter's
* states, and the logic's switching current (about C V^2 f, some 0.3 nA at 2 kHz) is not in it.
vlogic logic_vdd 0 {vdd}
xlogic logic_vdd 0 0 0 0 0 0 0 0 logic_vdd 0 0 0 0 0 0 logic_pulse logic_bal_en logic_balance pg_logic_cmos

.control
save v(xdut.clk) v(vdd) i(vcore) i(vstimulus) i(vlogic)
tran 5u 9m
let half_core = vecmax(v(vdd)) / 2
meas tran edge_start when v(xdut.clk)=$&half_core rise=4
meas tran edge_end when v(xdut.clk)=$&half_core rise=8
meas tran core_average avg i(vcore) from=$&edge_start to=$&edge_end
meas tran stimulus_average avg i(vstimulus) from=$&edge_start to=$&edge_end
meas tran logic_average avg i(vlogic) from=$&edge_start to=$&edge_end
let analog_na = -core_average * 1e9
let logic_leak_na = -logic_average * 1e9
let core_na = analog_na + logic_leak_na
let stim_na = -stimulus_average * 1e9
print analog_na logic_leak_na core_na stim_na
.endc

.end
