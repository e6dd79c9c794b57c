* Oscillator step pacing for the trim benches

* The same windows as pace_clock.inc, on two nodes of their own that load nothing, at the rate that each part of
* the period needs. While the ramp is within 10 mV of the threshold and the comparator decides, a 250 kHz sine is
* enough: the comparator delay stays within 2 ns of the 1 MHz pacing. While the slow node of pg_ramp is below 80 %
* of the supply, through the reset and the recharge that times it, the steps must stay short: with 250 kHz there
* the reset lasted up to 0.35 us less in some periods, so this window keeps a 500 kHz sine. The bench names its
* core xcore.
bpace_ramp pace_ramp 0 v = max(min((v(xcore.ramp) - v(xcore.vth) + 0.01)*250, 1), 0) * sin(1.5708e6*time)
cpace_ramp pace_ramp 0 1p
bpace_reset pace_reset 0 v = max(min((0.8 - v(xcore.xramp.slow)/max(v(vdd), 0.1))*20, 1), 0) * sin(3.1416e6*time)
cpace_reset pace_reset 0 1p
