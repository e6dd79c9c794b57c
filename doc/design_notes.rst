Design notes
============

Each entry is a failure met while building the first transistor cut, with its cause and the fix. Figures come from
``signoff sim`` runs of the named bench at the typical corner unless another corner is named, on the schematic.

Devices
-------

Long-channel NMOS leak at zero gate voltage
   The EKV fit of the sg13_lv sweeps (``make sizing``) gives a threshold of 0.18 V at typ and 0.11 V at fast_hot
   for a 5 um long NMOS, against 0.32 V for the PMOS. A 1 um by 5 um NMOS carries 0.2 nA at zero gate voltage at
   37 C, which is a tenth of the ramp current. NMOS that sit off on a nanoamp node must therefore be short, or be
   held off with a negative gate-source voltage, or be replaced by PMOS.

EKV fit stuck in a local minimum
   With one starting point the fit of the PMOS at slow_cold ended with an rms error of 0.74 in log current. The fit
   now starts from six thresholds and keeps the best, and the errors are 0.7 to 2.8% at every corner.

Reference
---------

Start-up never fired
   The kick node followed VDD through the start-up PMOS's gate capacitance and a junction, so the start-up device
   never injected. The reference came up only from NMOS leakage. A 0.18 pF cmim from the kick node to VSS holds it
   low during the supply ramp.

Multiplier resistor too short
   A segment of rhigh is 158 kOhm rather than the 144 kOhm of the sheet value, because of the model's effective
   width, and the drop across the resistor is 69 mV rather than UT ln 8, because the diode device is in moderate
   inversion. 77 segments gave 5.7 nA. 88 segments give 4.97 nA, and the threshold string has 188 segments for
   0.298 V.

Narrow NMOS sink four times too strong
   A 0.15 um wide NMOS carries more than its W/L predicts (narrow-width effect), so the READY sink at L = 30 um drew
   1.66 nA instead of 0.5 nA. L = 100 um gives 0.73 nA.

READY high below 0.48 V
   A thick-oxide NMOS could not hold the delay node against its charger at a low supply. A minimum-length sg13_lv
   NMOS holds it and leaks 10 pA.

Brown-out flag too slow
   A 2 us dip to 0.8 V did not clear READY, because the level-shifted node and its 0.5 nA pull-up take microseconds
   to move. A PMOS from the delay node to the flag, with its body at VDD, now empties the delay capacitor as soon as
   VDD drops quickly by more than about one PMOS threshold.

Brown-out level too close to the supply minimum
   The level was 1.03 V at slow_cold. A shorter comparing NMOS (L = 2 um) brings it to 0.99 V.
   The ``brownout_level`` bench ramps the supply down and back up at about 0.3 V/ms and reports the higher of the
   two trips of the brown-out flag, which differ by 4 to 18 mV. With 20 mismatch samples the level is 0.80 to
   0.84 V at typ, 0.98 to 1.01 V at slow_cold and 0.65 to 0.69 V at fast_hot, against 1.03 V. Two sg13g2_dfrbpq_1
   cells hold a 1 and a 0 through slow dips down to 0.125 V at typ, 0.15 V at fast_hot and the lowest dip tried
   (0.1 V) at slow_cold, so READY falls well before any state is lost. No circuit change was needed (``signoff
   sim ... brownout_level --samples 20`` at each corner, schematic, 2026-12-22).

False loop-gain plateau
   A voltage source in series with the multiplier's gates showed a loop gain of 0.65 at high frequency. That was the
   error of the injection as the gate capacitance took over. The ``bias_loop`` bench forces each node in turn
   through 1 F from an AC source, which leaves the operating point alone, and agrees within a few percent with a
   1e12 H break at every frequency.

Brown-out level higher on the drawn cell
   In the sign-off run of 2026-12-23 on the extracted ``pg_bias``, the brown-out level at slow_cold was 1.031 to
   1.065 V over 20 mismatch samples, 19 of them above 1.03 V, against at most 1.013 V on the schematic. A DC sweep
   of the supply gave the same nodes on the schematic and the extracted cell to the millivolt, so the cause was
   dynamic: on the 0.375 V/ms ramp of the ``brownout_level`` bench, the flag ``vdd_low`` rose over 500 us on the
   drawn cell instead of 40 us, READY fell at 0.81 V instead of 0.97 V and the flag cleared on the way up at 1.045 V
   instead of 0.99 V (``signoff sim`` at slow_cold, no mismatch). Two things slowed it. The flag's 0.46 nA pull-up
   now drove about 85 fF of wiring, and the channel wiring put the swinging ``delay``, ``settled`` and ``ready``
   next to the comparator's nodes (28 fF from delay and 44 fF from settled into ``vdd_low``, 62 fF from settled and
   41 fF from ready into ``shifted``), so each step of the trip coupled back against it. The layout script now
   routes ``shifted`` and ``vdd_low`` as quiet nets, on the first tracks of each channel with a supply track or an
   empty track beside them and their spines between supply spines, which leaves at most 6 fF from any swinging
   net; that alone moved the level only to 1.039 V. The comparator now runs at eight times the current: MP8 is
   1.2/15 um for 3.7 nA and MN3 is 2.4/2 um, eight times as wide, so that its VGS and with it the level stay where
   they were on the schematic (four times gave 1.020 V at slow_cold without mismatch, eight times 1.014 V). On the extracted cell the level at slow_cold is now 0.999 to 1.020 V over the 20
   samples, 0.808 to 0.829 V at typ and 0.635 to 0.656 V at fast_hot (``signoff sim`` of ``brownout_level``,
   2026-12-23), for 3.2 nA more supply current.

Start-up fault lost with the drawing
   The planted start-up fault tied the start-up capacitor to VDD in the schematic only. Once ``pg_bias`` is drawn,
   every bench simulates its extracted netlist, so the patch moved no row. The patch now changes the layout script
   too, and the extracted netlist carries the slip, but the row still does not move: in a scratch copy the
   ``startup`` bench at slow_cold gave 494.7 us with the slip against 494.5 us without it (sign-off run of
   2026-12-23 on commit 8f62d0d). The drawn cell's wiring couples the 100 us supply ramp into the loop strongly
   enough to start the reference without its start-up branch, and the larger wiring capacitance on pbias (195 fF)
   slows its settling from 100 us on the schematic to 494 us. The start-up branch is still needed for slower
   supply ramps, which no bench covers yet. This fault stays in as a listed miss in ``signoff/pending``.

   With pbias held to VDD by 8 pF the supply ramp no longer started the loop by itself, and the slip was caught. In
   a scratch copy with the patch applied, the ``startup`` bench gave 5000 us at slow_cold (the reference never
   started within the 5 ms run), 1058 us at typ and 428 us at fast_hot (``signoff sim`` of 2026-12-23 on the
   merge of the held core). Without the holds the 5 ms bench gives 498.88 us with the slip against 493.30 us
   without it at slow_cold, so the fault is a listed miss again.

   A second planted slip, ``startup_kick_drain``, puts the start-up PMOS's drain on pbias instead of nbias, in the
   schematic and the layout script alike. While kick is low it then holds the PMOS mirror off, the loop never
   starts and kick is never charged. On the schematic at slow_cold the ramp current ended at 0.00008 nA, yet the
   bench reported a settling time of 238 us, because it judged settling against the final value, which was zero.
   The ``startup`` bench now reports the whole run, 1200 us, as the settling time when the final ramp current is
   below 0.25 nA, a fifth of the smallest ramp current of any corner (1.25 nA at slow_cold).

   On the shielded cell with C6 and C7 at 4 pF, both slips are caught at slow_cold: in scratch clones with each
   patch applied, the ``startup`` bench gave 4001.08 us with ``startup_kick_cap`` and 5000 us with
   ``startup_kick_drain`` (``signoff sim ... startup --corner slow_cold``, 2026-12-24). The other corners were not
   run with the slips.

Brown-out level bench ran to 4.8 ms
   The ``brownout_level`` run went on to 4.8 ms, though the last state check is at 3.49 ms and the flag clears on
   the way up at 3.23 to 4.61 ms. It now pauses at 3.5 ms and, unless the flag has cleared by then, runs on until
   the flag is below 0.25 V and 20 us more. That ends it at about 3.83 ms at typ, 4.64 ms at slow_cold and 3.5 ms
   at fast_hot. With 20 samples at each corner, and both decks run side by side on a loaded machine
   (build/signoff/bl20_before2_CORNER and bl20_stop_CORNER, 2026-12-23), CPU went from 398 to 337 s at typ, 405 to
   396 s at slow_cold and 391 to 321 s at fast_hot. Every sample gave the same level, margin and held dips:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Level (V)
        - Margin (V)
      * - typ
        - 0.80821 to 0.82934
        - 0.65821 to 0.72818
      * - slow_cold
        - 0.99922 to 1.01984
        - 0.89922 to 0.91985
      * - fast_hot
        - 0.63505 to 0.65620
        - 0.46005 to 0.50511

   The bench keeps its 1 us step, because the retention at the deepest dips rests on where the steps fall. With
   5 us a run took half the time and its levels moved by less than 0.1 mV, but 6 of 20 samples at slow_cold stopped
   on the NaN at 2.6 ms, in the recovery from the 0.2 V dip. With 2 us a run took about a fifth less and every
   sample ran at every corner with the levels within 0.02 mV, but typ sample 14 then held its flip-flops through
   the 0.125 V dip that lost them at 1 us, and its margin rose from 0.679 to 0.704 V (``signoff sim ...
   brownout_level --samples 20``, 2026-12-23).

Breakpoint trains that added no time points
   The level bench had three pulse sources, each meant to put a breakpoint every 50 ps for 8 ns after a flip-flop
   edge. Their pulse width was zero, and ngspice 45 then adds almost no points. In a scratch deck with only such
   sources, 8 ns of a zero-width train held 15 time points and a train with 1 ps of width 1,443 (2026-12-24). With
   the 1 ps width the bench gave the same levels, margins and held dips at typ for two samples (0.78596 to 0.78618 V
   down, 0.82254 to 0.82469 V up, margin 0.69754 to 0.69969 V) and took 67 s against 37 s (``signoff sim ...
   brownout_level --corner typ --samples 2 -j 1``, runs bl_typ_now and bl_typ_pw, 2026-12-24). The flip-flops
   resolve their edges on the solver's own step control, so the trains were removed, and the bench without them
   gave the same figures and held dips in 38 s (run bl_typ_none).

Start-up with the pbias hold
   A hold on pbias must be pulled down by the start-up branch before the mirrors conduct. With C6 at 4 pF the
   kick node reached VDD about 50 us after pbias had reached its final value at slow_cold (scratch run of the
   ``startup`` deck on the extracted cell, 2026-12-23), so the existing branch (MP6, MP7 at 0.15/10 um and C5 at
   0.18 pF) drives the hold until the loop is up, and the reference's ramp current was within 10 % of its final
   value from about 300 us. A four times wider MP7 moved the figure by only 12 us and overshot the final current by
   53 %, so MP7 stays as it was.

   The ``startup`` bench now runs to 5 ms and takes its final values from the last 0.5 ms, so that a start which
   only reaches 90 % late cannot pass. Its figure at every corner now ends at READY's rising edge, about 0.5 us
   after ``ready_us``. That edge couples about 0.9 fF of drawn wiring into the ramp-current output, and the bench's
   voltage source on that output reads the displacement current as a ramp-current spike of up to 2.4 times the
   final value for about 50 ns. The 494 us at slow_cold before any hold was that edge too. The READY delay chain
   itself scales with the reference current, so the figure follows it.

   .. list-table::
      :header-rows: 1

      * - C6 on pbias (pF)
        - typ (us)
        - slow_cold (us)
        - fast_hot (us)
      * - 2
        - 267.8
        - 515.8
        - 161.2
      * - 4
        - 305.5
        - 604.4
        - 177.4
      * - 8
        - 395.6
        - 807.4
        - 216.2

   These are ``signoff sim signoff/paceguard.toml startup --corner C`` on the extracted cell, 2026-12-23. With
   8 pF the row holds at every corner, but a later cut of the reference current by 1.6 times would bring slow_cold
   to about 1290 us if the figure scales with the current, which misses 1000 us. That margin needs READY's edge
   kept off the ramp-current wiring or a shorter READY delay, which this change does not make.

   The holds were then taken out (Oscillator, "Supply ripple shortens the period"). The 5 ms run and the final
   value from its last 0.5 ms stay, and the cell without holds gives 267.96, 493.30 and 160.93 us at typ,
   slow_cold and fast_hot (``signoff sim ... startup``, 2026-12-23).

   The shielded cell holds pbias with C6 at 4 pF and V_TH with C7 at 4 pF. The existing start-up branch still
   drives the hold, and the bench gives 281.41 us at typ, 551.84 us at slow_cold and 165.80 us at fast_hot (runs
   build/h/ripple3_h44_startup_C, 2026-12-24), with final ramp currents of 2.0036, 1.2439 and 3.3833 nA.

Brown-out level far below the supply range at fast_hot
   READY stays high down to 0.635 V at fast_hot, 0.808 V at typ and 0.999 V at slow_cold (lowest of 20 samples),
   so the macro keeps pacing well below the 1.08 V minimum. Either the period and the safety rows must hold down to
   that level, or the level needs a floor near 0.9 V. ``make brownout-floor`` runs the model with 20 samples at
   the lowest level of each corner, rounded down to 10 mV, and the whole circuit at TC = 8 just above the highest
   level, where READY is high on every sample (scratch ``signoff sim`` runs on commit 6df8e20, 2026-12-23):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Model interval (ms)
        - Model runs without a figure
        - Whole circuit
      * - typ, 0.80 V and 0.84 V
        - 333.08 to 335.64
        - 6 of 20 (the corner view's first clock edge fell outside its measure window)
        - early 0, late 1, first 1, overlap 0 ns
      * - slow_cold, 0.99 V and 1.03 V
        - 363.82 to 367.18
        - 5 of 20 (the threshold moved by more than 1 mV over the ramp current sweep)
        - early 0, late 1, first 1, overlap 0 ns
      * - fast_hot, 0.63 V and 0.67 V
        - 297.47 to 305.13
        - 1 of 20 (the same threshold check)
        - early 0, late 1, first 1, overlap 0.72 ns

   The period does not hold down to the level at fast_hot, where one sample's interval is 297.47 ms against the
   300 ms minimum, and the model gives no figure for a quarter of the samples at the two other corners. The whole
   circuit at fast_hot and 0.67 V shows 0.72 ns with the pass gate below half of VSTIM and BAL_EN above half of
   VDD. There the electrode's 3.5 V edge at the start of a pulse lifts BAL_EN to 0.40 V through the balance
   switch's gate-drain capacitance, which is over half of the 0.67 V supply. The balance switch's current during
   that nanosecond was not measured. The level therefore gets a floor near 0.9 V at every corner with mismatch,
   as a lower limit on the project's brown-out level row (next entry).

Brown-out level spread over temperature and process
   The level was the sum of two thresholds, VSG(MP9) + VGS(MN3), and both fall with temperature. On the schematic
   without mismatch it was 0.922, 0.802 and 0.689 V at tt and 0, 37 and 70 C, and 0.863 V at ss and 0.742 V at ff
   at 37 C (``signoff sim ... brownout_level --schematic --at temp=0,70`` and ``--corner slow_cold,fast_hot --at
   temp=37``, 2026-12-24). Temperature alone moved the level by 233 mV (-3.3 mV/K) and process by about 60 mV
   each way, and the corners add the two, so no sizing of those two devices could hold it within 75 mV of 0.955 V.

   The detector now compares VDD against one VGS plus a PTAT drop. MN3 (sg13_hv, 0.3/100 um) has its gate on VDD and
   its source on ``ptat``, the top of R3, a string of 76 segments of the multiplier's unit to VSS. MP8 (2.4/15 um,
   7.4 nA from pbias) pulls MN3's drain, ``sense``, up. MN3 takes MP8's current once VDD exceeds VGS(MN3) plus n
   times the drop on R3. That drop is the multiplier's PTAT drop scaled by 76/88 and by the ratio of the currents, so
   it does not depend on the resistor corner, and the body effect multiplies it by n (about 1.3) at MN3's gate. At a
   length of 100 um MN3 is in moderate inversion, where its VGS falls by roughly 1 mV/K, and the two slopes nearly
   cancel. Two inverters bring ``sense`` to the full-swing flag ``vdd_low``: MP9 and MN9 of thick oxide, so that the
   0.13 to 0.16 V that ``sense`` keeps above VSS while VDD is good leaves MN9 off, then MP14 against MN4, an nbias
   sink that MP11 can still overpower on a fast drop. MN10, a thick-oxide diode, clamps ``sense`` near 0.6 V during a
   brown-out so that it has less far to fall on the way up. The PTAT part is not taken from V_TH or one of its taps,
   because a gate there would couple VDD steps into the oscillator's threshold. The static current is MP8's 7.4 nA
   while VDD is good, against 4.4 nA for MP8 and the old MN4 before. The inverters carry current only while they
   switch, and MN4 carries current only during a brown-out.

   With 20 mismatch samples on the extracted cell (``signoff sim signoff/paceguard.toml brownout_level --corner C
   --samples 20 -j 2``, 2026-12-24):

   .. list-table::
      :header-rows: 1

      * - Corner
        - READY falls (V)
        - Level (V)
        - Margin (V)
      * - typ
        - 0.8986 to 0.9348
        - 0.9543 to 0.9820
        - 0.8043 to 0.8581
      * - slow_cold
        - 0.9098 to 0.9457
        - 0.9986 to 1.0238
        - 0.8986 to 0.9238
      * - fast_hot
        - 0.9030 to 0.9330
        - 0.9331 to 0.9617
        - 0.7346 to 0.8088

   These samples ran on the cell before the 4 pF holds of pbias and V_TH. On the held cell at slow_cold, the
   corner nearest both limits, READY falls at 0.9068 to 0.9488 V and rises at 0.9939 to 1.0271 V (same command,
   2026-12-24), 3 mV under the 1.03 V limit.

   The level on the way up is about 30 mV above the one on the way down at fast_hot, 50 mV at typ and 80 mV at
   slow_cold, almost all of it the drawn cell's lag on the 0.375 V/ms ramp. On the schematic without mismatch the
   level is 0.927 to 0.951 V on the way down and 0.931 to 0.968 V on the way up at the three corners, and 0.922,
   0.934 and 0.945 V on the way down at tt and 0, 37 and 70 C (``signoff sim ... brownout_level --schematic``,
   2026-12-24). The worst samples are 19 mV above the floor at typ and 6 mV under the 1.03 V limit at slow_cold. A
   segment of R3 moves both by an estimated 1.5 mV (n times the drop of one segment), so the level can move by only a
   few segments, and a later change that adds lag on the drawn cell must be paid for in the detector's speed.

   Short dips were run as scratch transients of the schematic cell alone, outside the sign-off command
   (2026-12-24). READY falls in a 2 us dip to 0 V at every corner. A 2 us dip to 0.8 V from 1.2 V clears it at typ
   and fast_hot but not at slow_cold, a 2 us dip to 0.8 V from 1.08 V only at fast_hot, and a 2 us dip to 0.9 V at
   no corner. A dip to 0.9 V from 1.08 V that lasts 10 us clears it at every corner, 6 to 11 us after the dip
   starts. The earlier detector, in the same decks, cleared READY in neither 2 us dip to 0.8 V except the one from
   1.08 V at slow_cold. A square VDD between 1.08 and 1.32 V with 1 us edges leaves READY high at every corner.

   With the detector the reference_startup figure, which ends at READY's rising edge, rose from 267.96, 493.30 and
   160.93 us to 332.13, 621.59 and 209.95 us at typ, slow_cold and fast_hot (``signoff sim ... startup``,
   2026-12-24), since ``vdd_low`` clears only once the reference has brought MP8's current up.

   The whole-circuit ``brownout`` bench at typ still gives no pulse in a dip, no overlap and a reset (dip_pulses 0,
   overlap_ns 0, reset_seen 1), and the ``idle`` bench gives 67.82 nA at typ, 46.78 nA of it analog (``signoff sim
   ... brownout`` and ``idle --corner typ``, 2026-12-24). The model at fast_hot and 0.90 V, the lowest level of the
   fast_hot samples rounded down to 10 mV, gives an interval of 308.83 to 310.04 ms on 11 of 20 samples (``signoff
   sim ... model --corner fast_hot --at vdd=0.90 --samples 20 -j 2``, 2026-12-24). The other 9 stopped in the test
   view at 37 C and 1.2 V, before the supply of the run mattered. In 7 the threshold moved by more than 1 mV during
   a DC sweep (by up to 0.21 V, a reference left partly started) or the ramp-current sweep reached the threshold,
   one stopped on a NaN in all three attempts, and one read a comparator or reset time outside its window. The
   interval rows at 1.08 and 1.32 V use the same test view; the cause and its fix are under Model, "Model bench
   without a figure at fast_hot".

Brown-out flag left 0.2 V above VSS
   With MN3's drain as the flag itself, ``vdd_low`` sat 0.13 to 0.2 V above VSS while VDD was good, because MN3's
   source is at the PTAT drop. At fast_hot MN5 then held ``delay`` at 0.135 V and READY never rose (scratch
   transient of the schematic cell at 1.32 V, 2026-12-24). A thick-oxide MN5 left READY high with the supply held at
   0.45 and 0.6 V, and MN5 with its source on ``ptat`` left it high at 0.35 V at typ and 0.45 V at slow_cold. The
   two inverters give a flag that reaches VSS, and the old MN5 keeps READY low from 0.45 V up, as before.

Brown-out detector slow on the drawn cell
   With 3.7 nA and 216 segments the extracted cell's level was 0.888 V on the way down and 0.980 to 1.021 V on the
   way up (``signoff sim ... brownout_level --samples 0`` at each corner, 2026-12-24), against 0.918 to 0.935 and
   0.933 to 0.952 V on the schematic. The degenerated comparator's transconductance is about 1/(n R3), and the drawn
   ``sense`` carries 81 fF, so on the ramp it took about 100 us to reach the inverter's threshold. Twice the current
   with half the string (7.4 nA, 108 segments) left a hysteresis of 56 to 106 mV. A probe of that run at slow_cold
   showed ``sense`` 33 mV late on the way up, with the flag another 25 mV behind it, and the first inverter 17 mV
   late on the way down, so the clamp MN10 was added, MN9 went from 0.3/2 to 1/1 um and MN4 from 0.15/15 to 0.15/5
   um. The same probe of the final cell gives 12 to 19 mV for each stage. Routing ``sense`` off the quiet tracks gave
   it 111 fF, 38 fF of it to ``ok``, and the flag never cleared at slow_cold, so ``sense``, ``ok``, ``ptat`` and
   ``vdd_low`` are all quiet nets. A weaker MP14 (0.15/10 um) left READY high at a 0.35 V supply at typ and fast_hot,
   and a thick-oxide MP14 at 0.35 and 0.45 V, so MP14 stays 0.15/2 um. A clamp of 0.3/3 um conducted near the trip
   and lowered the level at fast_hot by 27 mV, so the clamp is 0.3/10 um. The last 4 of 80 segments came out to bring
   the highest level at slow_cold from 1.032 V (one sample of 20 over the limit) under 1.03 V.

Output stage
------------

Pass switch width window
   The off leakage of the sg13_hv PMOS at fast_hot (ff, 70 C, 3.6 V) is 13 nA per mm of width, while 15 Ohm at slow,
   70 C, 3.0 V needs at least 0.53 mm. The width must lie between 0.53 mm and about 0.76 mm to meet both the
   on-resistance and the 10 nA leakage row. 640 um gives 12.3 Ohm and 8.4 nA.

Floating node in the electrode load
   The middle node of the load had no DC path, so the operating point failed over to a transient one. A 1 TOhm
   resistor from that node to VSS defines it.

Pass switch left on with the core supply stalled
   With VDD falling in 1 us to a plateau near 0.69 V at slow_cold, neither path turned the pass gate off: M8 still
   held detect below the level at which M9 overpowers M4, and M6 could not overpower M4. The stalled bench
   (``benches/stalled.sp``) finds each die's two hand-over levels by bisection to 1 mV, with the other path tied
   off by a resistor on the level shifter's own node (``xlevelshift.detect`` or ``xlevelshift.in_n``) in the same
   ngspice run. A path counts as off when the pass current is below 1 uA within 10 us after PULSE falls. Before
   the fix, ``signoff sim signoff/paceguard.toml stalled --corner slow_cold,fast_hot -j 2 --samples 20``
   (2026-12-23) gave an overlap of -25 to 19 mV and 2000 us on at slow_cold, and 31 to 86 mV at fast_hot.

   A first resize (M3 and M4 L 4u, M5 and M6 W 4u, M7 L 8u, M8 L 1.35u) met both rows, with an overlap of 280 to
   306 mV at slow_cold over 20 samples (2026-12-23), but it slowed the whole circuit tenfold (below). The cell now
   moves only the devices that the hand-over needs and that the whole circuit tolerates. M6 is W 4u, so it
   overpowers M4 at a lower VDD and the driver's level falls. M8 is W 0.3u L 3u, so M7's 0.4 uA lifts detect at a
   higher VDD and the detector's level rises. C3, 37 fF from detect to VSS, keeps that weak M8 from being tripped
   as a dip begins (below). M3, M4, M5 and M7 keep their earlier sizes. M5 stays at W 2u, because with M5 at W 4u
   and before C3 the brown-out bench counted one pulse after a dip at typ (dip_pulses 1) and with W 2u none
   (``signoff sim signoff/paceguard.toml brownout --corner typ``, 2026-12-24). Which dip gave that pulse was not
   traced.

   The table gives ``signoff sim signoff/paceguard.toml stalled --corner CORNER --samples 20 -j 1`` (2026-12-24)
   on the cell as it is now, as ranges over the 20 samples. Every sample ran through, one at slow_cold after one
   rerun.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Driver's level (V)
        - Detector's level (V)
        - Overlap (mV)
        - Longest on-time (us)
      * - typ
        - 0.495 to 0.516
        - 0.806 to 0.830
        - 290.6 to 329.9
        - 0.104
      * - slow_cold
        - 0.637 to 0.655
        - 0.844 to 0.866
        - 192.5 to 224.7
        - 0.249
      * - fast_hot
        - 0.392 to 0.414
        - 0.766 to 0.790
        - 353.8 to 397.0
        - 0.021

   The detector's highest level is 0.866 V at slow_cold, 214 mV below the 1.08 V supply minimum, so M8 holds the
   detector off during every pulse at a valid supply. The level shifter draws at most 0.08 pA from VSTIM on the
   plateaus after PULSE falls at slow_cold (levelshift_stim_na) and 0.15 pA at fast_hot.

   The planted slip (``tests/faults/levelshift_stall.patch``, M9's drain on latch_n) applies to the cell as it is
   now, and on a patched copy ``signoff sim signoff/paceguard.toml stalled --corner slow_cold --samples 4 -j 1``
   gave a stalled_on of 2000.3 us on every sample and an overlap of -650 to -641 mV (2026-12-24), so stalled_on
   catches it.

   In the clean-clone CI run on commit 80e7444, on the core with its brown-out floor, the slip gave 2000.3 us on 59
   of the 60 runs, but at slow_cold sample 10 the search found no pulse of at least 1 mA through the pass switch
   before PULSE fell at the 0.9 V plateau, so the bench printed no figure there and the sign-off command did not
   count the row as failed. Why the slipped detector leaves no pulse at that plateau was not traced; the fault
   stands as a listed miss in ``signoff/pending``.

Output bench stopped at fast_hot after the resize
   With the new latch and detector sizes the output bench at fast_hot stops on a NaN at 111.101 ms, where VDD is
   lost during the last pulse, while the earlier sizes ran through there (98.62 %, 8.41 nA, ``signoff sim
   signoff/paceguard.toml output --corner fast_hot``, 2026-12-23). typ and slow_cold still meet their rows. The
   bench now runs through ``benches/rerun.py``, with its output step raised from 1 to 10 us so that its maximum
   step stays 10 us and a rerun can lower it. With that time-step history fast_hot ran through on its first
   attempt and gave 98.62 %, 8.41 nA and no pulse, and typ 98.32 %, 0.23 nA and no pulse (``signoff sim``,
   2026-12-23). With the cell as it is now, the bench gives a leading-edge amplitude of 98.32 % and 0.23 nA of
   leakage at typ, 97.86 % and 0.0007 nA at slow_cold and 98.62 % and 8.41 nA at fast_hot, with no unpowered pulse
   and no rerun (``signoff sim signoff/paceguard.toml output --corner typ,slow_cold,fast_hot -j 1``, 2026-12-24).

Driver level depends on when PULSE falls
   PULSE falls halfway down the 1 us supply edge, so M6 turns the latch off with VDD still above the plateau. With
   PULSE falling 6 us after VDD reached the plateau, the driver's level at slow_cold was 0.77 to 0.79 V on the
   earlier sizes (two samples, scratch runs of the bench outside CI), about 0.1 V above the bench's figure. Keep
   that much more overlap than the row asks.

Search transients stopped on a NaN
   About one transient in a thousand of the search stops on a NaN near the supply edge or during a slow latch flip
   near a hand-over level. The search reruns such a transient at 0.9 and then 0.7 of its maximum step, and
   ``benches/stalled.py`` prints the number of reruns and fails when a plateau stops on every attempt. Breakpoint
   trains from pulse sources with a zero pulse width added no time points at all, and dense trains cost 17 s a
   transient, so neither is used.

Dip pulse at fast_hot with the weak M8
   With M8 at W 0.3u L 3u and no C3, the brown-out bench counted one pulse after the dip during the pulse at
   fast_hot (dip_pulses 1, ``signoff sim signoff/paceguard.toml brownout --corner fast_hot -j 1``, 2026-12-24).
   In the first 7 ns step after the dip began, with VDD still at 1.24 V, the latch turned off and detect rose to
   2.0 V. M8 then pulled detect low again while VDD was still near 0.95 V, and M5 turned the latch back on while
   PULSE was still high, so the electrode rose a second time. As the pass gate rises, M7's channel charge kicks
   detect up and M9 helps the latch off, and the weak M8 cannot hold detect against that kick. Whether a trip this
   fast is real or a step that Newton resolved to the other state was not settled. In copies of the fast_hot deck
   (2026-12-24), M8 at W 0.3u L 2u or W 0.5u L 3u and M6 at W 2u kept the pulse, M8 at W 1u L 0.45u removed it
   but lowers the detector's level, and a 37 fF or a 73 fF MIM capacitor from detect to VSS removed it. C3 is the
   37 fF one.

Stalled bench cost
   One sample runs 33 transients, 11 on the plateau grid and 11 in each search. Most of a transient's cost comes
   before and at the supply edge, so a shorter plateau would save little even if the bench allowed it: a grid
   transient at 0.7 V took about 300 time points up to 300 us, 733 within the 1 us supply edge and 381 on the 2 ms
   plateau (sample 1 at slow_cold on an interim cell with M7 at L 8u, 2026-12-24). A search transient now halts 10 us
   after PULSE has fallen (at 311 us, pulse_end plus off_limit) and ends there when the pass current is still above
   1 uA, because the path then counts as on whatever follows. Otherwise it resumes and runs to the end, so that a
   switch that turns on again later is still seen. Every decision and figure is unchanged: sample 1 at slow_cold gave
   the same five figures, the same grid on-times and the same on-time for every search transient that turned the
   switch off, with the old and the new search. The halt ends 8 to 11 of the 22 search transients early.

   .. list-table::
      :header-rows: 1

      * - Sample 1 at slow_cold, cell as it is now
        - Old search
        - New search
      * - CPU of one thread, two runs each (s)
        - 16.6 and 15.1
        - 14.9 and 13.8
      * - Newton iterations
        - 112,671
        - 103,607
      * - Time points
        - 34,857
        - 30,827

   The deck as stalled.py writes it was run by hand with each search include (2026-12-24). The saving is about
   9 % of CPU, close to the machine's noise between runs, and 8 % of the iterations.

   The plateau grid cannot bracket the two searches. It runs with both paths, so on a die that meets the rows every
   grid plateau turns the switch off and bounds neither level. Only a grid plateau that leaves the switch on bounds
   both (the driver's level above it, the detector's below), and those dies fail the rows anyway. A larger saving
   would need the power-up shared between transients, which was not tried.

Brown-out bench too slow with the resized level shifter
   With the first resize, the whole-circuit ``brownout`` bench had not finished after 30 minutes at typ and at
   slow_cold in the clean-clone CI run of 2026-12-23 on commit ce88048. The deck paces every size set alike, so the
   cause lies in the circuit. The time is lost while the circuit idles after power-up, long before the first dip: in
   a copy of the typ deck that benches/rerun.py wrote, with ``rusage`` printed every 100 us, each 100 us after the
   supply ramp took about 14,000 Newton iterations for 300 time points, and the first 400 us took 45,570 iterations
   against 4,750 with the earlier sizes (2026-12-24). The output stage alone, idle for 2 ms in the stalled bench's
   circuit at typ, took 4,284 iterations with the first resize and 4,273 with the earlier sizes, so the slowdown
   needs the whole circuit around the level shifter. Where it arises inside the simulator was not traced.

   The table gives the first 400 us of that typ deck with one group of sizes changed at a time (ngspice
   ``rusage``, 2026-12-24).

   .. list-table::
      :header-rows: 1

      * - Level shifter
        - Iterations
        - Time points
      * - Earlier sizes
        - 4,750
        - 1,046
      * - First resize
        - 45,570
        - 1,711
      * - First resize, M3 and M4 back to L 2u
        - 10,761
        - 1,056
      * - First resize, M5 and M6 back to W 2u
        - 47,138
        - 1,688
      * - First resize, M7 back to L 80u
        - 41,367
        - 1,592
      * - First resize, M8 back to L 0.45u
        - 48,115
        - 1,768
      * - Earlier sizes with M7 L 8u and M8 L 1.35u
        - 102,803
        - 3,875
      * - M3 and M4 L 2u, M5 and M6 W 4u, M7 L 80u, M8 L 1.35u
        - 5,284
        - 1,033
      * - M3 and M4 L 2u, M5 and M6 W 4u, M7 L 8u, M8 L 0.45u
        - 171,996
        - 5,935
      * - As above with M7 W 1.5u L 40u and M8 L 1.35u
        - 13,831
        - 1,116
      * - As above with M7 W 0.3u L 80u and M8 W 0.3u L 3u
        - 4,105
        - 1,043

   Both the latch load and M7 are to blame. A load of W 0.15u L 2u was as slow as L 4u, and M7 at L 16u or as two
   L 4u devices in series ran more than five times longer than at L 80u (runs stopped after 45 s). M7 at W 3u L 80u
   was fast here (5,152 iterations), but its 240 um² of gate on the pass gate made the stalled bench stop on a NaN
   at the supply edge on 6 of its first 11 plateaus, each on all three attempts. The cell therefore keeps the L 2u
   load and the L 80u M7, and raises the detector's level with a weaker M8 (above).

   With the cell as it is now, C3 included, the bench finishes at every corner with every dip row met and no rerun
   (``signoff sim signoff/paceguard.toml brownout --corner CORNER -j 1``, 2026-12-24). CPU is of one thread, and
   the earlier sizes' figures are those of "Brown-out bench slow at typ". These runs shared the machine with other
   work, so the seconds carry a few tens of percent of noise.

   .. list-table::
      :header-rows: 1

      * - Corner
        - CPU now (s)
        - CPU with the earlier sizes (s)
        - dip_pulses
        - overlap_ns
        - reset_seen
      * - typ
        - 335
        - 253
        - 0
        - 0
        - 1
      * - slow_cold
        - 421
        - 351
        - 0
        - 0
        - 1
      * - fast_hot
        - 149
        - 110
        - 0
        - 0
        - 1

Logic
-----

Request set by the falling edge of a rejected STIM
   With the latch-and-NAND gating of the plan, the falling edge of a STIM that was rejected opens the latch while
   the NAND may still see STIM high, and a short low pulse can set the request. The request is now a flip-flop
   clocked by the rising edge of STIM, with the held flag as its data, so no falling edge can set it.

Second STIM edge around acceptance
   Clearing the request and the hold latch only at the acceptance edge let a second edge between acceptance and
   the pulse set a request that was served one interval later. Both are now held cleared from acceptance through
   the pulse and its gap, after the interval flag has fallen. ``make logic-bench`` places the second edge at every
   quarter period from a quarter to four periods after a request.

Balance phases after reset and while idle too long
   The sequencer ended every balance phase at count 82. That gives 80 periods only for the phase entered at count
   2, after a pulse: the phase after a reset was entered at count 0 and lasted 82 periods, and the idle repeat was
   entered at the wrap from 1023 and lasted 83. The sequencer now enters the balance phase from the gap and from
   idle only at count 2, so every phase runs from count 2 to 82, the gap after a reset lasts until the third rising
   edge after release, and the idle repeat starts 1024 periods after the start of the last phase. The
   self-checking logic bench found it, and the gate netlist grew from 99 to 102 cells.

What the logic bench cannot see
   The bench runs the RTL and the gate netlist with zero delays, so the request flip-flop samples the interval flag
   exactly at the STIM edge, and a hold latch made transparent while STIM is high changes nothing there. The
   latch's role is a timing one, which the flow's STIM clock (below) times instead. Icarus 13's ``$isunknown``
   returns 1 for known values, so the bench tests for unknown bits with a reduction XOR compared with X.

STIM as a clock of the logic
   STIM clocks the request flip-flop and closes the hold latch, so as plain data the flip-flop and the latch would
   have no clock and their hold would never be checked. The flow's constraints give STIM a clock of its own,
   asynchronous to the oscillator's, and time the latch-to-flip-flop path against a 1 us low phase of STIM. That
   path sets the setup figure (999.6 ns at the slow corner, ``make logic-flow``). The oscillator clock is
   constrained at 300 us, under the 317 us of an untrimmed fast die at 70 C, with its falling edge 2 us after the
   rising one because the clock is high only during the ramp's reset (3 us at fast_hot).

Density rules on the routed logic
   The flow's KLayout deck puts one marker on each of its 15 global density rules over the 117 um logic block,
   which holds far less metal, Activ and GatPoly than the chip-level bounds. Those rules are met on the finished
   chip after fill, so ``logic_flow`` prints them as density_violations apart from route_violations, and the
   block's density stands in ``signoff/pending``. Every other rule of the deck, the router and the antenna check
   give 0.

Oscillator
----------

Reset ended before the ramp was empty
   ``osc_supply`` gave 0.28 % at typ but 3.36 % at fast_hot. Splitting one period of the core at fast_hot into its
   parts showed that the comparator delay was not the cause. The reset pulse was timed by the comparator's own
   recovery, and at fast_hot and 1.08 V it lasted 0.38 us, because cmp rose only to 0.2 V before the falling ramp
   turned the comparator back. The ramp then started each period 8 to 17 mV above VSS at 1.08 V and 1 mV above it
   at 1.32 V, which alone moved the period by 10 us. The timing capacitor of ``pg_ramp`` now has its bottom plate on
   ``clock_b`` instead of VSS, so the falling ``clock_b`` kicks the slow node to 0 V and every reset lasts the whole
   recharge of that node at the limited current (5 us at typ, 3 us at fast_hot). With the comparator change below,
   ``osc_supply`` gives 0.33 % at fast_hot and 0.52 % at slow_cold on the schematic (``signoff sim ... osc_supply``
   at each corner, 2026-12-22).

First-stage mirror in the triode region
   The period's drift over temperature was 1.100 (0 C) and 0.900 (70 C) against 37 C at typ, where rhigh alone
   gives 1.091 and 0.923. A DC sweep of the schematic comparator on its own reference (a scratch deck at tt, 0, 37
   and 70 C, 2026-12-22) showed the cause. The lv NMOS mirror of the first stage
   carried 2.5 nA at a gate voltage of only 108 mV at 0 C, 75 mV at 37 C and 50 mV at 70 C, because the lv NMOS
   threshold is low for its size. The mirror's output device then sat in the triode region, the first stage's gain
   fell from 40 to 3 over the temperature range, and the trip point moved from 0.6 mV to 5 mV before the crossing.
   The mirror and the second-stage driver are now sg13_hv NMOS (gate voltage 0.38 to 0.56 V at every corner), with
   the input pair's body at VDD so that the tail stays 0.15 V above the first stage's output. The first stage's gain
   is now 300 to 750 and the systematic offset 0.04 mV at every corner and temperature.

Tail recovery coupled into the ramp
   With the mirror fixed, the ramp still jumped by 1.5 mV (0 C) to 5.7 mV (70 C) at fast_hot in the first 2 us
   after each reset (scratch transients of the schematic core, 2026-12-22). Discharging the ramp pulls the comparator's tail down through the input device's gate
   capacitance, and the tail's recovery then pushes the same charge back into the ramp once the reset has let go.
   The input pair was made 1 um by 4 um (4 um2) instead of 4 um by 2 um, and the mirror 2 um by 12 um, which keeps
   the offset sigma near 2.5 mV by the kit's mismatch coefficients. The ``drift`` bench (``signoff sim ... drift``
   at each corner, 2026-12-22, schematic) now gives 1.091 and 0.923 at typ, 1.090 and 0.923 at slow_cold, and 1.092
   and 0.922 at fast_hot, within 0.1 % of rhigh's own drift.
   On the extracted core the sign-off run of 2026-12-23 (commit 8f62d0d) gives 1.0925 to 1.0945 and 0.9232 to
   0.9254 over the three corners.

Trim runs stopped at slow_cold and fast_hot
   The trim bench started every code from power-up, and 6 of 32 runs at slow_cold and 10 of 32 at fast_hot stopped
   on the NaN described under Whole circuit. The bench now powers up once and changes the code between clock edges
   within one transient. Two pacing sources, each a sine into 1 pF on a node of its own that loads nothing, keep the
   steps short: one while the ramp is within 10 mV of the threshold or the slow node of ``pg_ramp`` is below 80 %
   of VDD, one for 5 us around each code change. Breakpoints of a PWL source cannot do this, because the edges are
   known only during the run. With these, ``trim`` runs at all three corners in 4.5 to 8.5 minutes, and
   ``osc_supply`` and ``drift`` run at every corner. The same pacing in the whole-circuit decks only moves their
   stops, because a deck with XSPICE parts runs with trtol cut to 1.

First period after a code change
   After a trim change the first period is up to 0.1 % off while the switched plates settle, so the trim benches
   time the second period after each change.

Trim bench slow
   In the clean-clone CI run on commit fd335be, ``trim`` took 1177 s at typ, 916 s at slow_cold and 591 s
   at fast_hot, and at typ the first attempt stopped on the NaN at 18.76 ms (code 19), so ``rerun.py`` ran the
   whole deck again. A scratch copy of the deck over its first three codes at typ (ngspice's rusage, 2026-12-23)
   spent 68 s on 24,864 time points, 27 % of them rejected. In each period about 1,450 steps of 32 ns fell in the
   1 MHz pace window, the 47 us from the ramp's approach to the threshold to the end of the slow node's recharge,
   against about 330 steps of 1 us on the ramp. Each 5 us code-change window took about 1,000 steps at 10 MHz.

   The pacing now follows what each part of the period needs:

   - A 250 kHz sine through the comparator's approach and decision (the ramp term) holds the comparator delay
     within 2 ns of the 1 MHz pacing.
   - The reset and the recharge that times it (the slow-node term) keep 500 kHz. With 250 kHz there as well, in a
     first full try at all three corners, the reset lasted up to 0.35 us less in 5 of 32 periods at typ and code 31
     read 646.13 against 646.51 us. Over the first 14 codes at typ, the periods with 500 kHz follow a run with 1 MHz
     in both windows within 15 ns.
   - The code-change window of ``trim`` lies on the ramp, away from every edge, and 2.5 MHz there moves no period.
   - The linear ramp between the windows takes the 2 us output step as its maximum step (ngspice's default, which
     ``rerun.py`` scales after a stop).

   ``benches/pace_trim.inc`` holds the two windows, each on a node of its own that loads nothing. The circuit, the
   corners, the codes, the waits and the timed edges are unchanged. The runs below are ``signoff sim
   signoff/paceguard.toml trim --corner C`` of 2026-12-23, with CPU as the user time of the whole command. On
   commit 1a90cf7 the corners ran one at a time. With the paced decks they ran side by side with six to ten other
   simulations on the 8 cores.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Deck
        - CPU (s)
        - Reruns
        - Code 0 (%)
        - Code 31 (%)
        - Largest step (%)
      * - typ
        - 1a90cf7
        - 1083
        - 1
        - -28.969
        - +27.033
        - 1.8745
      * -
        - paced
        - 336
        - 0
        - -28.966
        - +27.037
        - 1.8725
      * - slow_cold
        - 1a90cf7
        - 829
        - 0
        - -29.316
        - +27.251
        - 1.9185
      * -
        - paced
        - 413
        - 0
        - -29.314
        - +27.260
        - 1.9172
      * - fast_hot
        - 1a90cf7
        - 594
        - 0
        - -28.372
        - +26.465
        - 1.8299
      * -
        - paced
        - 280
        - 0
        - -28.369
        - +26.469
        - 1.8289

   The trim stays monotonic at every corner, and each period of the paced deck is within 0.08 us (0.009 %) of the
   run on commit 1a90cf7.

   ``trim_mismatch`` takes the same windows and the 2 us step. Its code-change window starts on a clock edge, and
   at 2.5 MHz sample 3 stopped on the NaN 1 us after the edge that ends code 0, so that window keeps 10 MHz. Samples
   1 to 3 (``signoff sim ... trim_mismatch --samples 3``) then ran with no rerun in 186 s against 295 s on commit
   1a90cf7, and their figures moved by at most 0.002 points. All 20 samples (``signoff sim ... trim_mismatch
   --corner typ -j 4`` on each tree, sharing the cores with other runs) took 1299 s against 1760 s, with every
   extreme within 0.002 points of the run on commit 1a90cf7. Sample 8 of the paced deck stopped on the NaN at a
   clock edge of code 31 and needed one rerun, where commit 1a90cf7 needed none. Stops move with any change of the
   step history, as under Whole circuit.

Supply bench ran to 8 ms
   The ``osc_supply`` bench ran its first, 1.2 V transient to 8 ms, which only the slowest corner needs, and the
   other two to 1.5 ms and 5.5 of its periods. The first run now pauses at 2.5 ms, takes a first period from the
   second and third clock edges and runs on to 1.5 ms and six of those periods, which holds the fifth timed edge at
   every corner. ``signoff sim ... osc_supply`` of 2026-12-23 gave the following with the deck of commit 1a90cf7
   and with the new deck, 830 s against 675 s of CPU in all.

   .. list-table::
      :header-rows: 1

      * - Corner
        - CPU on 1a90cf7 (s)
        - CPU now (s)
        - period_change_pct (%)
        - period_us
      * - typ
        - 259
        - 211
        - 0.77545
        - 508.93
      * - slow_cold
        - 306
        - 285
        - 0.932
        - 755.36
      * - fast_hot
        - 265
        - 179
        - 0.66301 on 1a90cf7, 0.66302 now
        - 322.69

Comparator kicks the threshold node
   When the comparator switches, the threshold node (a 29.7 MOhm string) moves by 4 to 6 mV for a few
   microseconds (measured before the comparator's resizing, not since). The ``offset`` bench therefore sweeps its
   input on top of the threshold through 10 kOhm, so that the kick is not read as offset.

Drawn trim array lost its LSB
   The first drawing of ``pg_trimcap`` passed DRC and LVS, but on the extracted core the code-16 period was 589 us,
   codes 2 and 3 lay within 1.3 us of each other, and codes 7 and 15 fell below 6 and 14. Each plate left the array
   on long Metal4 lines at 0.6 um pitch, and the TopMetal1 rows were 2 um apart, which put 33 to 87 fF between each
   plate and VSS and up to 49 fF between plates, against a unit of 63 fF. An off bit's plate follows the ramp, so
   its wiring loads the ramp, and a bit's weight fell to its units less its plate's wiring. The array now has one
   Metal5 ramp sheet under every unit, rows 8.4 um apart, each plate leaving on TopMetal2 over the dummy ring to its
   switch pair placed at that exit. The plates now carry 3 to 14 fF and no plate-to-plate coupling. The ramp's own
   203 fF is a fixed load, so the base shrank from 36 to 29 units, and the extracted core gives 509.2 us at code
   16, -28.95 % and +27.02 %, a 1.87 % step and a monotonic trim at typ, and -29.30 %, +27.24 % and 1.92 % at
   slow_cold (``signoff sim`` of ``trim`` with the drawn cells, 2026-12-23).

Extracted core too slow for the default solver
   Each of the 284 rhigh bodies of ``pg_bias`` extracts as a net of its own that reaches no device terminal. In the
   extraction of the ``signoff run signoff/pg_osc_core.toml`` of 2026-12-23 on commit 3d90e2d, these floating nets
   carry 1,116 of the cell's 2,701 capacitors and 1,574.7 fF of its 3,123.6 fF of wiring capacitance: one capacitor
   to VSS each (1,122.8 fF), 282 between neighbouring bodies (434.9 fF) and 550 to other nets (16.9 fF). They reach
   the circuit's nets through those 16.9 fF only, so they barely load it, but ngspice's default sparse solver was
   slow on them. In scratch copies of that run's ``osc_supply`` deck at typ, cut to 100 us, the sparse solver took
   183.2 s with every capacitor and 5.4 s with the 1,116 capacitors of the floating nets removed, and KLU took 4.3
   s with every capacitor. Both configurations therefore add ``klu`` to their options. KLU must stay out of any
   .noise analysis. On commit 6df8e20, before the tap rings, the count was the same and the floating nets held
   1,571.8 fF.

   The strings still carry their distributed capacitance, because the kit's rhigh model (r3_cmc) puts the
   body's area and edge capacitance on its bulk terminal, half at each end. An AC run of one 0.5 by 50 um segment
   with both ends driven together gave 4.86 fF to the bulk terminal at res_typ (a scratch deck, 2026-12-24), so the
   284 segments of ``pg_bias`` carry about 1,380 fF to VSS in the model, close to the 1,122.8 fF that the
   extraction puts between the floating bodies and VSS. The extracted netlist therefore keeps the strings'
   capacitance, and the floating bodies' own share reaches no circuit net, so it is not counted twice.

Layout
------

No substrate ties at the resistor rows or the MIM array
   The only taps of ``pg_bias`` were in its MOS rows, so the farthest point of an rhigh segment lay 126.0 um from a
   tap, and the centre of the ``pg_trimcap`` array lay 44.5 um from the taps of its switch rows (a scratch KLayout
   script that measures every segment's edges and every unit's corners against the nearest ptap1, on the layout of
   commit 6df8e20). Every row of rhigh segments now has a ring of ptap1 bars in the free Activ and Metal1 between
   the segments' implant strip and the first track of the row's channels, tied twice to the vss track of each
   channel. The rings are found from the placed rhigh cells, so they follow the rows wherever the plan ends them.
   The MIM array has a ring in the 2.6 um margin of its ramp sheet and one bar down the middle column gap, tied to
   the vss bus under the array by two Metal1 straps. On commit 3d90e2d the farthest rhigh point is 26.0 um from a
   tap (half a segment), the array's centre lies on the middle bar and no unit corner is more than 20.4 um from a
   tap. Every bar reaches vss through metal (a scratch KLayout connectivity run), so LVS, which counts the
   substrate as vss, is not what shows it.

Tap bars under the ramp sheet load the ramp
   A first drawing with a tap bar in every column gap of the array added 18.9 fF between ramp and VSS in the
   extracted ``pg_trimcap``, against 3.6 fF for the ring alone and 5.3 fF for the ring and the middle bar
   (``signoff extract signoff/pg_osc_core.toml pg_trimcap``, 2026-12-23). The array keeps only the middle bar,
   because a MIM array has no junction that needs a close tie. With the rings and the quiet tracks, the ``trim``
   bench at typ gives 509.46 us at code 16 against 508.94 us on commit 6df8e20, -28.90 % and +26.97 % against
   -28.97 % and +27.04 %, and a step of 1.871 % against 1.873 %. ``osc_supply`` at typ gives 509.44 us and 0.790 %
   against 508.93 us and 0.775 % (``signoff sim signoff/paceguard.toml`` of each bench, 2026-12-23, on commits
   3d90e2d and 6df8e20). At slow_cold the supply figure rose to 0.996 % (``signoff run
   signoff/pg_osc_core.toml``, 2026-12-23), against 0.932 % in the clean-clone CI run on commit d7a5ccf, whose
   drawing was that of commit 6df8e20. The limit is 2 %, and the rise was not traced to either change.

First tap rings failed DRC
   Bars that stopped 0.3 um short of each other left their pSD 0.24 um apart (pSD.b asks for 0.31 um), and the
   Metal2 and Metal3 pads of the array's straps held 0.13 um² (M2.d and M3.d ask for 0.144 um²). The bars now stop
   0.4 um short and Metal1 bridges the gap, and the pads are 0.6 um long (``signoff run signoff/pg_osc_core.toml
   --only drc,lvs``, 2026-12-23).

Comparator inputs side by side
   In the extracted ``pg_comparator`` of commit 6df8e20, inn and inp ran on neighbouring tracks 0.35 um apart and
   coupled 9.82 fF, out coupled 9.86 fF into tail, and tail 10.90 fF into mirror (the extraction of an ``osc_supply``
   run at typ, 2026-12-23). inn, inp and tail are now quiet nets. Each takes one of the first tracks of its channel
   with a supply or an empty track beside it, and their spines sit between supply spines. On commit 3d90e2d the
   same pairs couple 0.17, 0.09 and 0.16 fF, and each input now sees about 12 to 13 fF to VDD, where inp had 1.6
   fF before. The largest couplings left on these nets are inp to out (1.12 fF) and inn to tail (1.03 fF), from the
   extraction of the ``signoff run signoff/pg_osc_core.toml`` of 2026-12-23. The cell grew from 3,258.9 to 3,351.3
   um². The threshold's dip at each reset was not simulated again.

Layout plot drew only cell frames
   With the rings drawn, ``make layout-plot`` drew each cell as an empty frame. The plot script set the view's
   hierarchy depth before it chose the plot's top cell, and it now sets the depth after that.

Supply ripple shortens the period
   On the drawn core before any hold, the ``ripple`` bench (``signoff sim signoff/paceguard.toml ripple --corner
   typ``, 2026-12-23, run ripple_base_typ) gave a largest single-period change of 11.02 % at typ: 6.87 % with VDD as
   a 10 kHz square between 1.08 and 1.32 V, 7.52 % with a 30 kHz sine, 1.99 % with a 1 kHz square and up to 11.02 %
   after a single 1.32 to 1.08 V step 50 us before a crossing. pbias lags VDD, so every supply edge changes the
   mirrors' VSG for tens of microseconds, and the 30 MOhm threshold string lets V_TH follow the kick.
   ``pg_bias`` now holds pbias to VDD with C6 and V_TH to VSS with C7 (cap_cmim, drawn in the last row of the
   cell). The sizes came from runs at typ on the extracted core (same command, 2026-12-23):

   .. list-table::
      :header-rows: 1

      * - C6 on pbias (pF)
        - C7 on V_TH (pF)
        - 10 kHz square (%)
        - 30 kHz sine (%)
        - 1 kHz square (%)
        - Worst step (%)
      * - none
        - none
        - 6.87
        - 7.52
        - 1.99
        - 11.02
      * - 2
        - 2
        - 2.84
        - 1.10
        - 2.44
        - 5.70
      * - 4
        - 4
        - 1.02
        - 0.51
        - 2.18
        - 2.36
      * - 4
        - 8
        - 0.79
        - 0.59
        - 2.20
        - 0.63
      * - 8
        - 4
        - 1.17
        - 0.85
        - 1.76
        - 1.65

   The V_TH hold sets the step cases and the pbias hold the 1 kHz square, whose 500 us halves alternate the
   period by about 2 % while each oscillator period holds one supply edge at a drifting offset. The edges of that
   square also fall inside the comparator's 20 us decision after a crossing, which the single steps (5 to 150 us
   before a crossing) do not reach. C6 is 8 pF and C7 4 pF, because a larger pbias hold delays READY and so the
   start-up figure (see Reference, "Start-up with the pbias hold"). The 4 and 8 pF row ran in a scratch tree of
   this branch.

   With C6 at 8 pF and C7 at 4 pF the row holds at typ (1.76 %) and fast_hot (1.78 %, the 10 kHz square) but
   misses at slow_cold with 4.24 %, where a period of the 1 kHz square that holds one up edge is 4.24 % long and
   the single steps 150 us before a crossing move the period by +1.90 and -2.20 % (``signoff sim ... ripple`` at
   each corner, 2026-12-23, runs ripple_p8_t4_C). A run took 311 s of one thread at slow_cold, 242 s at typ and
   170 s at fast_hot. The cause that remains is slow. The pbias hold leaves a few millivolts of each supply edge
   across the mirrors, because pbias still sees about 0.2 pF to other nets, and the loop restores it with a time
   constant that grows with the hold (about 130 us at slow_cold for 8 pF), so the integrated current error does
   not shrink with C6. The ramp current and the threshold current share that error, which would cancel in
   C·V_TH/I_R if V_TH followed its current, but C7 makes V_TH lag it by R·C7. A fix needs less pbias capacitance
   to VSS or a V_TH hold matched to the loop, and the single steps need offsets inside the comparator's decision
   window too. ``supply_ripple`` stays in ``signoff/pending`` until then.

   The other rows of the core were run again on the held core (``signoff sim signoff/paceguard.toml BENCH
   --corner C`` on the extracted cells, 2026-12-23):

   .. list-table::
      :header-rows: 1

      * - Bench
        - Corner
        - Figure
      * - bias_loop
        - typ, slow_cold
        - gain_peak 0.31474, 0.31408
      * - osc_supply
        - slow_cold, fast_hot
        - period_change_pct 0.91104, 0.66661
      * - drift
        - typ
        - cold_ratio 1.0941, hot_ratio 0.92487
      * - trim
        - typ
        - -28.983 %, +27.045 %, largest step 1.8744 %, monotonic (one rerun after a NaN stop at 1.28 ms)
      * - startup
        - typ, slow_cold, fast_hot
        - settle_us 395.59, 807.36, 216.18

   The trim row was not run at slow_cold on the held core before the clean-clone CI run on commit ce88048, which
   gave a largest trim step of 2.12 % there against the 2 % row. In scratch runs at slow_cold the same core gave
   2.12 % with the holds and 1.92 % without them (``signoff sim ... trim --corner slow_cold``, 2026-12-23). In that
   CI run the ripple figure was 1.92 % at typ and 2.14 % at fast_hot, and slow_cold ran past its 30 minutes. The
   holds are therefore not in the cell, and C6 and C7 are the first recorded attempt at the ripple row.

   The third attempt cuts the kick at its source. In the extraction of the cell without holds, pbias had 117 fF of
   wiring to nets that do not follow the supply (43 fF to nbias, 29 fF to degen, 26 fF to VSS and 19 fF to kick),
   against 71 fF to VDD and the mirrors' gates. Each channel track of pbias now runs between two vdd shield tracks
   over a Metal1 plate tied to them, and its spine between two vdd shield spines. nbias, degen and V_TH run between
   vss shields in the same way (``drawing.shielded`` in ``draw_bias``). In the extraction of the final cell
   (``signoff run signoff/pg_osc_core.toml --only drc,lvs,pex``, 2026-12-24) pbias keeps 25.8 fF to VSS and at most
   2.3 fF to any other net that does not follow the supply, and nbias, degen and V_TH keep under 2 fF each to VDD. The shields alone did not meet the row (see "Reference shielded in steps"), so
   C6 on pbias and C7 on V_TH are back, now beside a pbias that follows the supply by itself.

   .. list-table::
      :header-rows: 1

      * - Cell
        - typ (%)
        - slow_cold (%)
        - fast_hot (%)
      * - pbias and V_TH shielded, no holds
        - 8.77
        -
        -
      * - pbias, nbias, degen and V_TH shielded, no holds
        - 4.34
        -
        -
      * - as above, MN1 as stacks of four, C6 2 pF
        - 4.06
        -
        -
      * - shielded, C6 4 pF, C7 1 pF
        - 1.67
        -
        -
      * - shielded, C6 4 pF, C7 4 pF
        - 1.48
        - 2.21
        - 1.99

   These are ``signoff sim signoff/paceguard.toml ripple --corner C -j 1`` on the extracted core, 2026-12-24 (runs
   build/h/ripple3_shield_typ, ripple3_shield2c_typ, ripple3_stack_typ, ripple3_h41_typ in a scratch copy of the
   tree, and ripple3_h44_C). With C6 and C7 at 4 pF the worst case is the 30 kHz sine at typ (1.48 %), the 1 kHz
   square at slow_cold (2.21 %, with 2.15 % after an up step 7 us after a crossing) and the 10 kHz square at fast_hot
   (1.99 %). The single steps from 20 to 150 us before a crossing stay within 0.56 % at every corner.

   At slow_cold the 5 us up step landed 7.28 us after the crossing rather than before it, inside the comparator's
   decision. With C6 at 8 pF (C7 4 pF, run build/h/ripple3_h84_slow_cold in a
   scratch copy of the tree) the 1 kHz square fell from 2.21 to 1.76 % but that step gave 2.23 %, so the larger hold
   moves the start-up figure and the area for nothing at the worst case, and C6 stays at 4 pF. That step acts on
   the comparator during its decision, which this change does not touch, and its path was not traced further.
   ``supply_ripple`` stays in ``signoff/pending`` for slow_cold, with 2.21 % as the third recorded attempt.

   The core's other rows on the shielded, held cell (``signoff sim signoff/paceguard.toml BENCH --corner C -j 1``,
   2026-12-24, runs build/h/ripple3_h44_BENCH_C):

   .. list-table::
      :header-rows: 1

      * - Bench
        - Corner
        - Figure
      * - trim
        - slow_cold
        - -29.302 %, +27.219 %, largest step 1.91822 %, monotonic (one rerun after a stop at 9.47 ms)
      * - trim
        - typ
        - none: all three attempts stopped on the all-NaN solution, at 19.45, 20.55 and 7.61 ms
      * - osc_supply
        - slow_cold, fast_hot
        - period_change_pct 0.970678, 0.6821547
      * - bias_loop
        - typ, slow_cold
        - gain_peak 0.314744, 0.314075
      * - drift
        - typ
        - cold_ratio 1.094228, hot_ratio 0.9246191
      * - startup
        - typ, slow_cold, fast_hot
        - settle_us 281.41, 551.84, 165.80

   The largest trim step at slow_cold is the 1.92 % of the cell without holds, against 2.12 % with the first
   attempt's holds. The trim rows at typ have no figure on this cell, and the bench was not run there again.

   On the same cell with the brown-out detector of the floor (``signoff sim signoff/paceguard.toml trim --corner
   typ``, 2026-12-24, 12 min 54 s), the first attempt stopped on the all-NaN solution at 6.7246 ms, as code 7's
   reset let go: the ramp had begun to rise, ``pg_ramp``'s slow node stood at 0.43 V, and the 500 kHz pacing gave
   steps of 44 to 159 ns (a scratch copy of the deck that saved those nodes, which stopped at the same time). The
   second attempt, with the maximum step at 0.9 of the output step, ran through: -28.903 %, +26.975 %, largest step
   1.872 % and monotonic. model/trim.py's typical curve now comes from that run, 509.59 us at code 16.

   ``signoff run signoff/pg_osc_core.toml -j 1`` on the layout of commit 38f44cd ended SIGNOFF PASS (2026-12-24),
   with its supply row at 0.784, 0.971 and 0.682 % at typ, slow_cold and fast_hot. The shields and the two 4 pF
   MIMs grow ``pg_bias`` from 54,006 to 75,621 um².

Reference shielded in steps
   With pbias and V_TH alone between shields, ``ripple`` gave 8.77 % at typ (run build/h/ripple3_shield_typ,
   2026-12-24). The extraction showed why: nbias kept 45 fF to delay, 18 fF to kick and 14 fF to shifted, which
   follow the supply, and degen had picked up 28 fF from a vdd shield beside it. In a scratch transient of the
   extracted core at typ, a 1.32 to 1.08 V step pulled nbias down 36 mV and degen 23 mV, and the mirrors' VSG fell
   16 mV. With nbias and degen between vss shields the same step moved nbias by 7 mV, and the figure fell to 4.34 %.

   Stacking each MN1 unit as four W 2u L 10u devices cut the reference current's supply sensitivity from 3.0 to 1.0
   % between 1.08 and 1.32 V (DC operating points of the schematic at typ), because the upper devices hold the
   lowest one's VDS. On the extracted core with C6 at 2 pF it gave 4.06 % at typ (run build/h/ripple3_stack_typ),
   and the schematic 2.30 % (run build/h/ripple3_sch_typ). The stacks put 32 gates on nbias, and the recovery after
   a step, with C6 at 2 pF, took about 500 us against about 150 us for single units without a hold (scratch
   transients of the extracted core), so the cell keeps its single MN1 units.

Ripple run spun after a solver stop
   The ``ripple`` run at typ on the core without holds ran into its 30-minute time-out in the clean-clone CI run on
   commit 3864164. Its deck, run again by hand from that run's folder, stopped on the all-NaN solution at 17.24 ms,
   during the 50 us up step. After such a stop every ``resume`` returns at once, and the wait loops counted
   clock edges only, so the deck kept resuming until the bench was killed and ``benches/rerun.py`` never saw the
   stop. Each wait now checks that the transient reached its poll time and quits otherwise, so the stop is rerun,
   and it fails when the clock gives too few edges by a deadline of a few periods.

   On the shielded core every attempt at typ then stopped at 27.35 us, in the supply ramp (run
   build/h/ripple3_shield2_typ, 2026-12-24). The reruns cap the maximum step at 0.9 and 0.7 of the 2 us output step,
   which does not bind while the ramp keeps the steps short, so each attempt repeated the first one's time steps. The
   deck's output step is now 1 us. With C6 and C7 at 4 pF a run took 4.4 minutes of one thread at typ and 5.4 at
   slow_cold. At fast_hot the first two attempts stopped at 7.81 and 10.40 ms and the third ran through, which took
   8.3 minutes in all (run build/h/ripple3_h44_fast_hot), close to the 10 minutes that a run may take.

Model
-----

Offset sweep through the trip did not converge
   A DC sweep of the forced ramp through the comparator's trip point left unconverged points near the trip (the
   forced ramp read 0 V against 0.31 V at its source), cost about 8 s each and bracketed the offset only to 2 to
   9 mV. The model bench now ties the first stage's output to its mirror node through 1 Ohm and takes the zero of the
   current between them, the input pair's imbalance, which costs 0.5 s and gave 2.37 mV inside that bracket.

First operating point in a partly started reference
   The first operating point of the self-biased reference can land part-way up: V_TH read 0.114 V against 0.250 V
   at slow_cold, sample 9, 1.08 V. The threshold is read at the third sweep point and checked against the rest of
   the sweep. With trim code 1 or 2 at 0 C the operating point fell back to a transient one that cost seconds, so
   the DC sweeps run at code 0.

Model bench without a figure at fast_hot
   On the core with its holds and the new brown-out detector, 6 of the first 16 samples of ``signoff sim
   signoff/paceguard.toml model --corner fast_hot --at vdd=1.08 --samples 20 -j 2`` (2026-12-24) gave no figure:
   the threshold moved by 5 to 9 mV between the first sweep points, the ramp-current or offset sweep failed its
   checks, or the clock was high from the start of the transient. A print of the reference's nodes over the first
   sweep of sample 1 in a scratch copy of its deck showed the cause: Newton, gmin stepping and source stepping all
   failed from the nodesets, and ngspice's transient operating point, 10 us long by default, ended with the start-up
   node ``kick`` at 1.175 V rather than VDD, ``delay`` at 21 mV and READY low. MP7 still fed the reference, so V_TH
   read 0.298 V at the first two points and 0.306 V once the third point's Newton reached the running state. The
   4 pF holds, charged by nanoamps, and ``delay``'s 0.5 pF make the state that such a short transient leaves far
   from the running one.

   A first fix let ngspice's fallback transient run 3 ms in 1 us steps. In the clean-clone CI run on commit fe1c521
   (stopped once the model rows had failed) it left typ sample 1 without a figure at 1.08 and 1.32 V, and typ
   sample 9 at 1.32 V: the fallback starts from zero with the supply on at once, and at the offset sweep's first
   point (the first stage tied to its mirror) it stopped on the all-NaN solution, on every rerun. A 1e14 Ohm shunt
   on every node (``rshunt``) let gmin stepping reach that point but moved fast_hot sample 1's comparator delay from
   13.27 to 9.12 us, so it was dropped.

   The bench now runs each view first as before, with the start-up and brown-out nodes added to the nodesets at
   their running levels (sample 6 then reached the operating point by gmin stepping in 2.2 s rather than 12.8 s).
   Where that gives no figure, a settling run powers the same circuit up on a 100 us ramp with the ramp node held at
   VSS, runs 1.2 ms, and every node voltage of its last point becomes a nodeset of a second run of the view, whose
   fallback transient then starts from those levels and runs 3 ms in 1 us steps (``optran 1 1 1 1u 3m 0``). A view
   prints ``test_settled`` or ``corner_settled`` as 1 where it needed the second run. A stop inside a DC or AC
   operating point goes straight to the second run, since a smaller maximum step does not change it. The offset
   sweep now starts from VSS rather than 10 mV under the threshold, so that each point near the trip starts from
   the one before it: typ sample 1 then gave -3.215 mV, as its one run that had reached the offset before.

   In scratch runs of the bench on the decks of the failing samples (``model/bench.py`` with the signoff run
   folder's header and cells, 2026-12-24), every view gave a figure: typ sample 1 at 1.08 V (test view first time,
   corner view on the settled run, interval 339.20 ms), typ sample 9 at 1.32 V (both views on the settled run,
   341.93 ms), and fast_hot samples 1, 10, 11 and 12 at 1.08 V (test view on the settled run, 313.16, 308.45, 307.86
   and 309.43 ms).

   The clean-clone CI run on commit 80e7444 then gave every model row a figure, with the second run on about two
   thirds of the views, but the ``jitter`` bench, which shares the model bench's circuit, gave no figure at typ and
   slow_cold: its trip sweep started 10 mV under the threshold, and its operating points at and near the trip are
   fresh ones. Its trip sweep now starts from VSS, and its operating points start from the settling run's node
   voltages with the same 3 ms fallback. ``signoff sim signoff/paceguard.toml jitter --corner C`` (2026-12-24) then
   gave 0.03134, 0.03583 and 0.02778 % at typ, slow_cold and fast_hot, against 0.02873 % at fast_hot in that CI run.
   The clean-clone CI run on commit 48810a0 gave the same three figures.

Ramp start above VSS
   The ramp starts about 0.4 mV above VSS, because pg_ramp's slow node couples 4 fF into the ramp while it finishes
   charging after the reset lets go. Reading the start 1 us after the release left the model 0.21 % high, and
   extrapolating the free slope back from 8 us brings it to +0.06 %. The reset was first timed from a clock edge
   that can cross before the reset rises, which voided 6 of 40 typ runs; the bench now waits for the reset to rise.

Delay terms larger than planned
   At typ and 37 C the comparator term is 20.3 us and the reset 10.1 us, 6.0 % of the period against the 2 % that
   the plan allowed, from the model bench's parts and from a plain core transient from power-up (20.2 and 10.1 us).
   The drift rows still hold with them, so the comparator was left as it is.

.noise under KLU
   ngspice 45 stops a .noise analysis under ``option klu`` ("Noise simulation is not (yet) supported"), and both
   configurations set klu. The jitter bench switches to the sparse solver with ``option sparse`` just before the
   noise analysis and checks the solver line in each log. The sparse solver took about 28 s to find the extracted
   core's operating point, so each noise deck starts from the KLU run's node voltages as ``.nodeset`` lines (0.75 s).
   A deck holding those lines must not run on KLU, which then stops with "doAnalyses: out of memory". rhigh's thermal
   noise in .noise equals the square root of 4kTR within 1e-5 (158.5 kOhm at 37 C), and it adds its own flicker
   noise (53.8 against 52.1 nV per root hertz at 1 Hz and 10 nA).

Jitter estimate high in its largest term
   The jitter bench counts the ramp current's noise above 1/T as if it were sampled at the decision, though the
   ramp capacitor averages it over each period, so the reference term, the largest, is high by about 7. The
   interval_jitter row is met with that margin (0.028 to 0.037 % against 0.1 %, ``signoff sim`` of ``jitter``,
   2026-12-23), and its share is taken of the untrimmed code-16 ramp time, which also raises it.

Planted trim-bus fault stopped its runs
   With the trim bus reversed in the core, the tester's code 16 is code 1, and the die trimmed from it gives
   467.6 ms at typ (``signoff sim`` of ``model``, 2026-12-23). In the clean-clone CI run on commit fd335be, 22 of
   the fast_hot runs stopped instead, because the production trim rightly refused a die whose TEST period of 253 us
   needs a count above 1023, and one slow_cold run's corner view lost its clock measure. signoff counts a stopped
   run as no catch.

   A refused die now gives a figure. The bench prints ``trim_refused = 1``, which the trim_accepts row holds to 0,
   and the interval at the nearest code and count that the tester could write. The lost clock came from the corner
   view's transient operating point, which settled in a partly started reference (V_TH 0.106 V against 0.268 V,
   slow_cold, sample 12, 1.08 V) with the clock high from the start. Every deck of the model bench now sets
   ``.nodeset`` guesses near the running reference (pbias 0.3 V below VDD, nbias 0.15 V, V_TH 0.3 V), and all 12
   slow_cold samples then gave a figure with the fault applied. The interval row still costs 120 model runs, about
   20 minutes at the two threads that a fault run gets, so the fault now aims at the agreement row (next note).

Model followed a reversed trim bus
   The model took each trim bit's step from its own AC run, which follows any wiring of the array, so a reversed
   trim bus left the model and the core in agreement. The model now takes code 0 and the whole array (code 31) and
   weights the bits 1 to 16, as the array is drawn. The swing correction is taken at code 0, and the forced ramp's
   slope still uses the code in use. The mean unit was 61.2 fF at typ, and the bit steps of the former model were
   within 1.5 fF of their binary share. ``signoff sim`` of ``model`` and ``agreement`` (2026-12-23) gave an interval
   of 339.05 to 339.09 ms for two typ samples at 1.08 V, against 339.00 to 339.07 ms with the former model, and an
   agreement of 0.003, 0.076 and 0.079 % at typ, slow_cold and fast_hot. With the trim bus reversed, the agreement
   row misses by 35.9, 37.0 and 34.3 % at the three corners, in three runs of about 15 s.

Whole circuit
-------------

Simulator stops on a NaN in the device models
   With the core simulated from its extracted layout, the sign-off run of 2026-12-23 on commit daab496 stopped this
   way in the system bench at slow_cold (14.36 ms), the brownout bench at slow_cold (91 us), the trim bench at
   fast_hot (3.62 ms), one of 20 samples of the offset and period_mismatch benches at typ, and the drawn core's
   osc_supply at fast_hot (5.49 ms). The same decks on the schematic core had finished at those corners, so the
   stops move with any change of netlist, as before.

   Because a stop depends on where the time steps fall, those benches (system, brownout, trim, drift, osc_supply,
   offset, period_mismatch and trim_mismatch) now run through ``benches/rerun.py``, a sign-off command that writes
   the deck behind the run's header and netlist, and after a stop runs it again with every transient's maximum step
   capped at 0.9 and then 0.7 of its output step. It prints how many reruns it needed and the setting of the run
   that gave the figures, and it fails when all three attempts stop or when the attempt that ran through printed an
   error. Such a command must list the leaf cells of its deck in ``cell``, so that signoff hands over the drawn core
   extracted: with a hand-written top level such as pg_osc_core as its cell, signoff 1.6c gives the drawn leaves as
   schematics. In the local sign-off run of 2026-12-23 before commit, four runs needed one rerun each (system at
   slow_cold, trim at typ, sample 16 of offset, sample 11 of period_mismatch) and every row gave a figure at every
   corner.

   The whole circuit, and 6 of 20 runs of the oscillator core alone (osc_supply's deck at fast_hot, supplies from
   1.04 to 1.325 V), stop with "timestep too small" down to a step of 1e-18 s. ``show all`` after such a stop
   prints NaN for every device's currents, and the trouble node that ngspice names is always the first free node
   of the netlist (vdd, trim_high, x1.net12), so the whole solution has become NaN rather than one node failing
   to converge. Once it is NaN, no smaller step recovers. Three toggling sg13g2_dfrbpq_1 cells with a 1 us reset
   edge stop the same way, with lv transistors only, so the lv MOS model takes part; the kit's compiled model is
   byte-for-byte what OpenVAF builds from the kit's source for a generic CPU, and compiling it without its
   safe-operating-area checks gives the same stop. Options tried on the stopping decks: gear and trapezoidal
   integration, maxord 1, reltol 1e-3 and 1e-4, abstol 1e-12 to 1e-15, vntol, chgtol, trtol 0.3 to 7, maximum
   steps from 1 us down to 2 ns, gmin, gshunt, rshunt, cshunt, KLU, itl4 and one thread. None removes the stop in
   general; each moves it.

   With the sizes of this design the current tolerance should be below the 1 pA default anyway: the bias branches
   carry nanoamps and the comparator output a few nanoamps. abstol = 10 fA is now the project's setting, and with
   it the 20 oscillator runs above all finish.

   The logic's transistor netlist is the most frequent source of the stop, and slow edges into its flip-flops are
   where the solution is least certain: with a 4 ns clock edge or a 1 us reset edge, a toggling flip-flop's next
   state depends on the step sizes, which is a real race inside the cell that the benches must not lean on.
   The whole-circuit benches therefore run the logic as its synthesised gate netlist (build/logic/pg_logic.v with
   the kit's cell models) in Icarus through d_cosim, with inputs read at half of the logic's own supply and outputs
   that follow that supply behind 3 kOhm (spice/pg_logic_gates.spice.in). The transistor netlist is still built,
   and a whole-circuit run on it is listed as open. The gate view draws nothing from VDD, so the idle bench holds a
   copy of the transistor netlist (renamed pg_logic_cmos by the Makefile) in reset on a core supply of its own and
   adds its leakage to the core current: 20.35 nA at typ, for 64.50 nA in all against 44.15 nA for the analog part
   (local sign-off run of 2026-12-23). It is the reset state's leakage, and the logic's switching current is left
   out.

   Icarus runs once in a process: a second d_cosim instance or a second transient after ``reset`` finds the
   simulation already used and sees no ports. The system bench therefore measures the period and places its
   requests within one transient, stopping at each request time and setting the request level with ``alter``.

   With these two changes the system bench at typ runs through power-up, the first request and the start of its pulse
   (period 509.84 us, first_pulses 1), and then stops on the same NaN within 3 us of the pulse start, at a clock edge
   while the pass switch charges the electrode's 10 uF. With the balance resistor's rppd replaced by an ideal 2 kOhm
   resistor, as a diagnosis only, the run gets through the whole 509.85 us pulse and stops at the end of the pulse
   instead; with every rhigh and rppd replaced by ideal resistors it also stops at the end of the pulse (9.19 ms),
   where the pass switch opens, so the MOS models take part there. A weak keeper from the ramp buffer's ``clock_b``
   back to ``sharp``, which makes the clock edge snap, moves the stop to 21 us after the pulse start; it is not kept.
   The output bench, which drives the same output stage from ideal sources, finishes at all three corners. The
   sign-off run of 2026-12-22 stops the same way at slow_cold (13.0 ms) and fast_hot (5.62 ms), each time after one
   pulse for the first request and none before it.

Logic unknown after the first clock edges in the gate view
   With the gate view's input bridges reading 0 below 45 % and 1 above 55 % of VDD, every clock edge passed through
   an unknown; the kit's flip-flop models took the unknown edge, and pulse, balance and the counter stayed unknown
   for the whole system run, which then counted no pulses. One threshold at 50 % of VDD, in_low = in_high, removes
   the unknown band (spice/pg_logic_gates.spice.in).

Electrode pin without its pad capacitance
   The benches loaded ELECTRODE with the 10 uF coupling capacitor and the tissue only. ELECTRODE and the tissue node
   then had no capacitance of their own to VSS beyond the switches' junctions, while each time step joined them
   through 10 uF/dt, many decades above everything else on the two nodes. The likely cause of the NaN in the system
   bench is this badly conditioned pair while the pass switch starts and ends a pulse of several milliamps; it was
   not proven further.
   A real ELECTRODE pin carries its pad, ESD and lead capacitance; 5 pF is now part of the electrode load of the
   system, brownout, idle and output benches, as an estimate until the pad ring is drawn. With it the system bench at
   typ runs its whole timeline (period 509.85 us; 0 pulses at power-up, 1 for the first request, 0 for the early
   request, 1 for the late request, 509.86 us pulse, 0 ns overlap) in 178 s of one thread. 20 pF gives the same
   counts. In the sign-off run of 2026-12-22 the system bench meets every row at all three
   corners; the brownout bench meets its rows at typ and fast_hot, and at slow_cold it stops on the NaN at 1.56 ms,
   before its first event.

Test-mode window on the balance phase's start
   The RTL fix that starts every balance phase at count 2 moved BAL_EN's rise to the sixth clock edge, where the
   ``test_mode`` bench's window began, so test_balance_steady read one edge at typ and slow_cold in the clean-clone
   CI run on commit 49f1f7c. The window now starts at the second clock edge after BAL_EN's rise.

Brown-out bench slow at typ
   In the clean-clone CI run on commit fd335be, the ``brownout`` bench took 1112 s at typ against 329 s at
   slow_cold and 530 s at fast_hot. Its transient ran with a 5 us output step, which is also ngspice's largest
   step. Along the ramp, ngspice doubled the step to about 2.5 us, Newton failed to converge there, and the step was
   retried at an eighth. The accepted steps ran 1.24, 0.31, 0.62, 1.24 us over and over. Each failure costs many
   iterations (15 to 22 a time point at typ, 9 at slow_cold), and at typ they doubled once the balance phase began
   after power-up. In scratch copies of the typ deck on commit 1a90cf7 (2026-12-23), cut at 3.6 ms and read with
   ngspice's rusage, the first 3.6 ms took 108,659 iterations with 5 us, 99,653 with 2 us, 25,385 with 1.5 us
   and 35,479 with 1 us (34,649 with a 1 us maximum step under a 5 us output step), and 0.5 us was slower than
   1 us. The run also went on to 30 ms whatever the period, 20 periods past its 38-period window at typ and 55 at
   fast_hot, with no event and nothing that the rows need there.

   The deck now runs ``tran 1u 30m`` and stops at the window's end. rerun.py still caps the step at 0.9 and 0.7 of
   the output step on a rerun. 1.5 us is not used, because it stopped on the NaN at slow_cold at 28.57 ms and
   needed a rerun. The table gives ``signoff sim ... brownout`` on the extracted core, CPU of one thread
   (2026-12-23), on commit 1a90cf7 (build/signoff/brownout_CORNER) and with the new deck (brownout_new_CORNER).

   .. list-table::
      :header-rows: 1

      * - Corner
        - CPU on 1a90cf7 (s)
        - CPU now (s)
        - Iterations on 1a90cf7
        - Iterations now
      * - typ
        - 1022
        - 253
        - 1,018,572
        - 231,708
      * - slow_cold
        - 296
        - 351
        - 287,644
        - 335,592
      * - fast_hot
        - 485
        - 110
        -
        -
      * - all
        - 1803
        - 714
        -
        -

   Every row and figure is unchanged at every corner (pulse_before 1, dip_pulses 0, reset_seen 1 with all three
   resets at 0 V, overlap_ns 0, no rerun). The clock edges moved by at most 0.3 us, 0.013 % (edge_two 540.82 to
   540.86 us and edge_four 1558.5 to 1558.6 us at typ, edge_four 2307.5 to 2307.8 us at slow_cold, 1313.0 to
   1313.1 us at fast_hot). slow_cold costs more because it had fewer failed steps at 5 us. It now takes 40,486
   accepted steps against 20,824, and the segment after the dip during the pulse took 84,000 iterations against
   35,000. These runs shared the machine with other work, so the seconds carry a few tens of percent of noise,
   which the iteration counts do not.

KLayout PCells racing on one temporary file
   The kit's PCell library writes preprocessed code to ``bondpad_code_pre.py`` in the temporary folder and deletes
   it after loading. Sign-off builds its fault copies side by side, and in the clean-clone CI run on commit fd335be
   one copy's ``make layout`` found the file already gone. The Makefile now gives KLayout a temporary folder inside
   each tree (build/tmp).
