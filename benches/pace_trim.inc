* Oscillator step pacing for the trim benches

* Pace the windows of pace_clock.inc on two nodes of their own that load nothing, each at the rate that its part of
* the period needs. The bench names its core xcore.

* ramp within 10 mV of the threshold, 250 kHz
* This holds the comparator delay within 2 ns of the 1 MHz pacing (design notes, "Trim bench slow").
bpace_ramp pace_ramp 0 v = max(min((v(xcore.ramp) - v(xcore.vth) + 0.01)*250, 1), 0) * sin(1.5708e6*time)
cpace_ramp pace_ramp 0 1p

* slow node of pg_ramp below 80 % of the supply, 500 kHz
* Keep the steps short through the reset and the recharge that times it. At 250 kHz the reset lasted up to
* 0.35 us less in some periods.
bpace_reset pace_reset 0 v = max(min((0.8 - v(xcore.xramp.slow)/max(v(vdd), 0.1))*20, 1), 0) * sin(3.1416e6*time)
cpace_reset pace_reset 0 1p
