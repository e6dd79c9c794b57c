* Oscillator step pacing for the solver

* Keep the steps short through each clock edge, on a node of its own that loads nothing. A large step across a
* switching edge can throw ngspice's undamped Newton iterates far enough to turn the whole solution into NaN, so a
* sine drives this capacitor while the ramp is within 10 mV of the threshold and while the clock buffer's slow node
* is below 80 % of the supply, and its truncation error shortens the steps. The bench names its core xcore.
bpace_clock pace_clock 0 v = max(min((v(xcore.ramp) - v(xcore.vth) + 0.01)*250, 1), max(min((0.8 - v(xcore.xramp.slow)/max(v(vdd), 0.1))*20, 1), 0)) * sin(6.2832e6*time)
cpace_clock pace_clock 0 1p
