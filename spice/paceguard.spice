* PaceGuard
.subckt paceguard vdd vss vstim stim trim0 trim1 trim2 trim3 trim4 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 test
+ electrode balance

* oscillator core
xcore vdd vss trim0 trim1 trim2 trim3 trim4 clk ready pg_osc_core

* interval logic
xlogic vdd vss clk ready stim test tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 pulse bal_en balance pg_logic

* stimulus switches
xshift vdd vstim vss pulse gate pg_levelshift
xpass vstim gate electrode pg_pass
xbalance bal_en electrode vss pg_balance

* wire load estimates, removed once drawn
cw_clk clk vss 20f
cw_ready ready vss 10f
cw_pulse pulse vss 20f
cw_bal_en bal_en vss 20f
cw_gate gate vss 50f
.ends
