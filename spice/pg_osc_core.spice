* PaceGuard oscillator core

.subckt pg_osc_core vdd vss trim0 trim1 trim2 trim3 trim4 clk ready

* reference, ramp current and threshold
xbias vdd vss ramp vth pbias ready pg_bias

* ramp capacitor and comparator
xtrim ramp vdd vss trim0 trim1 trim2 trim3 trim4 pg_trimcap
xcomparator vdd vss ramp vth cmp pbias pg_comparator

* reset and clock buffer
xramp vdd vss ramp cmp pbias clk pg_ramp

* wire load estimate, removed once drawn
cwire_ramp ramp vss 20f
* wire load estimate, removed once drawn
cwire_vth vth vss 10f
* wire load estimate, removed once drawn
cwire_cmp cmp vss 5f

.ends
