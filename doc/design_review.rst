Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the specification, the
plan and the locked limits. They worked concrete cases through it by hand, with no simulation. The table keeps each
finding, what was done about it, and the bench or test that covers it now. A finding marked as not built yet is held
in ``signoff/pending`` until its part exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A switched-off trim cell keeps its plate floating near VSS, so every cell loads the ramp at every code and
       the trim does almost nothing.
     - Serious
     - Two switches a bit in ``pg_trimcap``: an off cell's plate is tied to the ramp, an on cell's to VSS.
     - ``trim`` bench at every corner (range_low_pct, range_high_pct, step_pct, monotonic)
   * - R2
     - A wide or held STIM sets the request again after acceptance and gives a second pulse one interval later.
     - Serious
     - One request per STIM rising edge, registered interval flag, request and hold latch cleared at reset and at
       acceptance.
     - ``logic_bench`` (logic_checks): directed cases for a wide request, a request held across a pulse, across
       reset and at a clock edge, and random sequences from 12 fixed seeds; the late request of the ``system`` bench
       is 4.5 periods wide
   * - R3
     - Fixed request times in the whole-circuit bench fail at the slow or the fast corner.
     - Serious
     - The ``system`` bench measures the period over its first four clock edges and places its requests in periods
       within the same transient.
     - early_request and late_request at every corner
   * - R4
     - With VSTIM up and VDD at 0 the level shifter can settle with the pass switch on.
     - Serious
     - A VSTIM-powered detector in ``pg_levelshift`` holds the pass gate at VSTIM while VDD is low.
     - ``output`` bench (unpowered_pulses)
   * - R5
     - A 2 us core dip clears the flip-flops, but READY comes straight back, so no reset follows.
     - Serious
     - READY falls below a brown-out level and returns only after a delay; the logic waits two edges after READY;
       PULSE and BAL_EN come from one state register with no code driving both.
     - ``brownout`` bench (dip_pulses, overlap_ns, reset_seen)
   * - R6
     - A 25 Ohm pass switch leaves too little margin on the leading edge.
     - Minor
     - Pass switch sized for 15 Ohm at slow, 70 C, 3.0 V; lead_pct taken on the worse of a first pulse and one after
       a full balance phase.
     - ``output`` bench (lead_pct)
   * - R7
     - (TC + L) T is the shortest pulse spacing, not the interval.
     - Minor
     - The model gives interval_ms as TC T and spacing_ms as (TC + L) T, with L = 4 periods of the request path.
     - ``model`` bench (interval, and spacing_ms printed); ``tests/test_model.py``
   * - R8
     - The oscillator on the BALANCE pin in test mode could toggle the balance switch.
     - Minor
     - ``pg_balance`` is driven from BAL_EN ahead of the TEST mux.
     - ``logic_bench`` test-mode cases and random TEST toggles; ``test_mode`` bench on the whole circuit at every
       corner (test_clock, test_balance_steady, test_no_pulse)
   * - R9
     - A terminal count of 0 makes the block always ready.
     - Minor
     - TC = 0 is read as 1023.
     - ``logic_bench`` terminal count 0, 1, 2 and 1023 cases
   * - R10
     - A reset during a pulse skips the balance phase.
     - Minor
     - The sequencer's reset state is the gap before balance.
     - ``brownout`` bench (dip during a pulse); ``logic_bench`` reset during a pulse, then a full 80-period balance
   * - R11
     - A 5-bit binary array cannot reach ±25% with every local step under 2%.
     - Minor
     - The step is stated against the period at code 16 (1.75%); the local step at code 0 is larger and stated.
     - ``trim`` bench; the production trim's code and count cases in ``tests/test_model.py``
   * - R12
     - 64 balance periods are too few time constants at fast_hot.
     - Minor
     - 80 periods.
     - ``output`` bench (balance_ms); ``logic_bench`` (80 periods after a pulse, after a reset and while idle)
   * - R13
     - The logic's leakage and the crowbar current of a slow clock edge were missing from the idle budget.
     - Minor
     - Logic line of 22 nA and a current-limited first clock buffer.
     - ``idle`` bench (core_na)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A second STIM edge between acceptance and the pulse sets a request that is served one interval later, with
       no STIM.
     - Serious
     - The request and the hold latch are held cleared from acceptance through the pulse and its gap, after the
       interval flag has fallen.
     - ``logic_bench``: a second edge at every quarter period from a quarter to four periods after a request, and
       random STIM edges near clock edges
   * - S2
     - Pass-switch leakage charges the coupling capacitor during a long inhibit, so the next pulse is weak.
     - Serious
     - The balance phase repeats each time the period counter wraps while idle (every 1024 periods), and the
       electrode leakage outside a pulse has a project limit of 10 nA.
     - ``output`` bench (leak_na); ``logic_bench`` (a repeat every 1024 idle periods, 80 periods long); a
       whole-circuit run of it is listed in ``signoff/pending``
   * - S3
     - The period-change and model-agreement rows could pass on the schematic although they are stated on the
       extracted core.
     - Serious
     - osc_supply, model and agreement simulate the netlists extracted from the current layout, with the core's
       leaf cells listed in each command bench.
     - ``osc_supply`` in ``pg_osc_core.toml`` (period_supply), ``agreement`` (model_agreement)
   * - S4
     - The falling edge of a rejected STIM could set a request through a race between the latch and the NAND.
     - Serious
     - The request is a flip-flop clocked by the rising edge of STIM with the held flag as its data, so no falling
       edge can set it.
     - ``logic_bench`` rejected-request case; the early request of the ``system`` bench ends after the interval
       flag sets

Review of the first transistor cut
----------------------------------

The first transistor cut was read whole (leaf netlists, benches, logic and a clean-clone CI run) and the period was
measured at 0, 37 and 70 C at each process. The table keeps its findings and what covers them now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The period drifted by 1.100 to 1.114 at 0 C and 0.891 to 0.912 at 70 C against 37 C, beyond rhigh's own
       1.091 and 0.923, so a die trimmed at 37 C could leave the interval row at 70 C.
     - Serious
     - The comparator's first-stage mirror sat in the triode region (gain 3 at 70 C). It is now an sg13_hv NMOS
       mirror, with the input pair's body at VDD and a 4 um2 input pair whose gate charge no longer reaches the ramp
       after a reset. The extracted core now drifts by 1.0925 to 1.0945 and 0.9232 to 0.9254 (sign-off run of
       2026-12-23 on commit 8f62d0d), against rhigh's own 1.091 and 0.923.
     - ``drift`` bench at every corner (drift_cold at most 1.10, drift_hot at least 0.91)
   * - F2
     - The period moved 3.36 % from 1.08 to 1.32 V at fast_hot (schematic, sign-off run of 2026-12-22).
     - Serious
     - The reset ended before the ramp was empty. The timing capacitor of ``pg_ramp`` is now kicked by the clock, so
       every reset lasts the whole recharge of its node.
     - ``osc_supply`` at every corner, in both configurations (period_supply on the extracted core)
   * - F3
     - Trim, one osc_supply run and brownout stopped on an all-NaN solution at slow_cold and fast_hot.
     - Serious
     - One transient for the trim bench, and step pacing near each oscillator edge and each bench edge. The stops
       that remained with the extracted core are rerun: the long benches run through ``benches/rerun.py``, which
       repeats a stopped run with another maximum step and prints its reruns. Every row now has a figure at every
       corner (local sign-off run of 2026-12-23, four runs with one rerun each).
     - ``trim``, ``osc_supply``, ``drift``, ``system``, ``brownout``, ``offset``, ``period_mismatch`` and
       ``trim_mismatch`` at every corner they name; ``tests/test_rerun.py``
   * - F4
     - The logic ran as gates behind behavioural bridges, and its leakage was missing from the idle current.
     - Serious
     - Partly fixed. The system bench on the transistor netlist stops during power-up, and the pacing that carries
       it through costs about 27 ms a step, so the whole-circuit benches keep the gate view. The idle bench now adds
       the leakage of a transistor-level copy of the logic held in reset (20.35 nA at typ).
     - ``idle`` (idle_current); ``signoff/pending`` (logic_transistors_whole_circuit)
   * - F5
     - READY's brown-out level could rise above the 1.08 V supply minimum with mismatch.
     - Serious
     - On the schematic the level was at most 1.013 V at slow_cold over 20 samples (``signoff sim``, 2026-12-22),
       but the extracted cell's reached 1.065 V (sign-off run of 2026-12-23 on commit daab496). The drawn
       comparator's nodes sat beside the swinging delay, settled and ready tracks, and its 0.46 nA pull-up drove
       85 fF of wiring. They are now routed as quiet nets beside supply tracks, and the comparator runs at 3.7 nA
       with MN3 widened to keep the level. The extracted cell now gives 0.999 to 1.020 V at slow_cold over 20
       samples (``signoff sim``, 2026-12-23).
     - ``brownout_level`` bench at every corner, 20 samples (brownout_level, brownout_margin)
   * - F6
     - The request is a flip-flop clocked by STIM rather than the plan's NAND.
     - Minor
     - Accepted, because a rejected STIM's falling edge could set the NAND's request.
     - ``logic_bench`` rejected-request case
   * - F7
     - The comparator's offset budget of 3 mV sigma was not shown.
     - Minor
     - Sized for it (input pair 4 um2, hv mirror 24 um2).
     - ``offset`` bench, 20 samples at typ (comparator_offset)
   * - F8
     - The drawn trim array's plate wiring loaded the ramp whenever a bit was off, so the trim lost its LSB and was
       no longer monotonic on the extracted core.
     - Serious
     - Plate wiring redrawn short, with the switches beside the array.
     - ``trim`` on the extracted core at every corner
   * - F9
     - The planted start-up slip (start-up capacitor on VDD) moved no row once ``pg_bias`` was drawn, because the
       drawn cell starts from the 100 us supply ramp alone.
     - Minor
     - Kept in as a listed miss. A second slip, the start-up PMOS's drain on pbias instead of nbias, keeps the loop
       off, and the ``startup`` bench now reports an unstarted reference (final ramp current under 0.25 nA) as not
       settled within its 1200 us run.
     - ``faults`` (startup_kick_drain, with reference_startup at every corner)
   * - F10
     - The period's spread with mismatch was not shown to stay within what the trim code and the terminal count
       can take up.
     - Minor
     - Shown for the two extreme samples. In the local sign-off run of 2026-12-23 the code-16 period at typ spans
       500.39 us (sample 20) to 524.86 us (sample 17) over 20 samples, sigma/mean 0.0144. Scaling the typ trim
       curve of the same run (508.93 us at code 16) by each sample's period, the production trim picks code 17
       (509.33 us) and TC 670 for sample 20, giving 341.25 ms, and code 14 (505.66 us) and TC 674 for sample 17,
       giving 340.81 ms, both within 0.1 % of the 341 ms target.
     - ``period_mismatch`` and ``trim`` at typ; the model bench will apply the trim to every sample
   * - F11
     - Every balance phase ended at count 82, so the phase after a reset lasted 82 periods and the idle repeat 83.
     - Minor
     - The sequencer enters the balance phase only at count 2, from the gap and from idle.
     - ``logic_bench`` (logic_checks), with a planted fault that keeps the request through acceptance
       (logic_request_kept)
   * - F12
     - STIM clocks the request flip-flop and closes the hold latch, so as data alone their timing was unchecked,
       and an untrimmed fast die at 70 C runs at about 317 us, under the 399 us of a trimmed one.
     - Minor
     - STIM has a clock of its own in the flow's constraints, asynchronous to the oscillator's, and the oscillator
       clock is constrained at 300 us with its falling edge 2 us after the rising one.
     - ``logic_flow`` (logic_setup, logic_hold, logic_route)
   * - F13
     - The comparator and reset times are 20.3 and 10.1 us at typ and 37 C, 6 % of the period against the 2 % that
       the plan allowed.
     - Minor
     - Kept, because the drift rows hold with them and the model carries them into the interval.
     - ``model`` bench parts (comparator_us, reset_us); ``drift`` (drift_cold, drift_hot)
   * - F14
     - The period jitter had no figure.
     - Minor
     - An estimate from .noise at the comparator's trip point, summed over 670 periods (0.028 to 0.037 % of the
       interval), high by about 7 in the ramp current's term.
     - ``jitter`` bench (interval_jitter)
   * - F15
     - The model took each trim bit's step from its own run, so a trim bus wired in reverse moved the model and the
       core alike and the agreement row stayed met. The production trim refused some such dies outright, which
       left the interval row with no figure.
     - Serious
     - The model weights the bits 1 to 16 as the array is drawn, from code 0 and the whole array. A die that the
       trim refuses gets its interval at the nearest settings and a flag of its own.
     - ``agreement`` (model_agreement), with a planted fault that reverses the trim bus (model_trim_order);
       ``model`` (trim_accepts); ``tests/test_model.py``

Review of the drawn core and the model
--------------------------------------

The drawn core, the model and a clean-clone CI run were read, and single blocks and the whole circuit were run
again with the core supply moving inside and below its range. The plan was then changed (the pbias and V_TH holds,
the stalled-supply hand-over, the idle budget of a fast die at body temperature), and the changed plan was read
against these findings. Findings marked as not built yet are held in ``signoff/pending`` until their part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A 10 kHz square of VDD between 1.08 and 1.32 V shortened the drawn core's period by 6.8 % at fast_hot and
       14 % at slow_cold, because pbias lags VDD and V_TH sits on a 30 MOhm string.
     - Serious
     - Partly fixed. pbias is drawn between VDD shields over a Metal1 plate, its neighbours between VSS shields,
       and pbias and V_TH are held by 4 pF each. The ripple bench gave 1.48 % at typ, 1.99 % at fast_hot and
       2.21 % at slow_cold, with the trim step at slow_cold unchanged at 1.92 % (``signoff sim`` on commit
       38f44cd, 2026-12-24); with the brown-out floor as well, 1.4857, 1.9032 and 2.1508 % (clean-clone CI run on
       commit 80e7444). After three recorded attempts the row stays open at slow_cold, where a supply step inside
       the comparator's decision is left.
     - ``ripple`` bench at every corner (supply_ripple); ``signoff/pending``
   * - D2
     - With VDD stalled near 0.7 V during a pulse, the pass switch stayed on and drew 2.7 mA from VSTIM, because
       neither the detector nor the driver could turn the latch.
     - Serious
     - Fixed. The input NMOS on the inverted input is wider, the detector's hold NMOS weaker, and 37 fF on the
       detector's node keeps a fast dip from tripping it. With 20 samples the overlap is 192.5 to 224.7 mV at
       slow_cold and the pass switch is on for at most 0.25 us, and the brownout bench finishes at every corner
       (``signoff sim`` on the schematic, 2026-12-24). Longer latch loads or detector pull-ups slowed the whole
       circuit many times over, so the cell keeps those at their earlier sizes.
     - ``stalled`` bench at every corner with 20 samples (stalled_on, handover_overlap); planted fault
       levelshift_stall, a listed miss in ``signoff/pending`` since one faulted run gives no figure
   * - D3
     - A fast die at 37 C draws 248 nA from the core.
     - Serious
     - Not built yet.
     - Idle current at 37 C on every die (later work)
   * - D4
     - The agreement row cannot see a trip-point error, since the model's delay is taken from the same transient.
     - Serious
     - Not built yet.
     - ``agreement`` with delay figures from runs of their own (later work)
   * - D5
     - The schematic core runs 14 % fast against the drawn one.
     - Serious
     - Not built yet.
     - A schematic-against-extracted period run (later work)
   * - D6
     - The rhigh rows were up to 126 um and the MIM array's centre 45 um from a substrate tap.
     - Medium
     - A ptap ring around each rhigh row and around the MIM array, with a bar down the array's middle gap. The
       farthest rhigh point is now 26 um from a tap.
     - DRC and LVS in ``pg_osc_core.toml``; ``trim`` and ``osc_supply`` on the extracted core
   * - D7
     - inn and inp ran side by side (9.8 fF), and out beside tail (9.9 fF).
     - Medium
     - inn, inp and tail are quiet tracks. The couplings are now 0.17 and 0.085 fF on the extracted comparator.
     - Extraction in ``pg_osc_core.toml``
   * - D8
     - The jitter estimate types in its delay, code, count and period.
     - Medium
     - Not built yet.
     - ``jitter`` (later work)
   * - D9
     - Fifteen of 26 one-line changes to the model, trim, jitter and flow code passed every test.
     - Medium
     - Not built yet for that code. The new measurement code of the ripple and stalled benches has known-answer
       tests.
     - ``tests/test_ripple.py``, ``tests/test_stalled.py``
   * - D10
     - The setup slack comes from the request clock, not the oscillator's domain.
     - Medium
     - Not built yet.
     - ``logic_flow`` (later work)
   * - D11
     - The whole circuit with the logic on transistors was listed as a sign-off tool item.
     - Minor
     - Its pending reason now says that ngspice stops it.
     - ``signoff/pending`` (logic_transistors_whole_circuit)
   * - D12
     - READY rises at 0.654 V at fast_hot, where the period is 2.6 % short of its 1.08 V value.
     - Medium
     - The brown-out detector now compares VDD against one VGS plus a PTAT drop, so its level has a floor: READY
       falls at 0.8986 to 0.9348, 0.9098 to 0.9457 and 0.9030 to 0.9330 V at typ, slow_cold and fast_hot with 20
       samples on the cell before the holds, and at 0.9068 to 0.9488 V at slow_cold on the held cell, whose level
       on the way up is 0.9939 to 1.0271 V there (``signoff sim ... brownout_level --samples 20``, 2026-12-24).
       The design notes say that the floor, not a run down to the level, answers this finding.
     - ``brownout_level`` at every corner with 20 samples (brownout_level, brownout_floor at least 0.88 V,
       brownout_margin); design notes, "Brown-out level spread over temperature and process"
   * - D13
     - The note on the extracted capacitance blamed the wrong nets for the slow solver.
     - Minor
     - Corrected. The 284 floating rhigh bodies carry 1,116 of pg_bias's 2,701 capacitors, and without them the
       default solver ran a 100 us deck in 5.4 s instead of 183.2 s. The kit's rhigh model carries the bodies'
       capacitance on its bulk terminal (4.86 fF a segment in a scratch AC run), so the strings keep it.
     - Design notes, "Extracted core too slow for the default solver"
   * - P1
     - A pbias hold can stop the reference from starting unseen, since the startup bench read its final value at
       1.1 to 1.2 ms.
     - Serious
     - The startup bench runs to 5 ms and takes its final value from the last 0.5 ms. With the 4 pF holds and
       the shielded pbias the figure is 281.41, 551.84 and 165.80 us at typ, slow_cold and fast_hot, and both
       planted start-up slips were caught at slow_cold (``signoff sim`` on commit 38f44cd, 2026-12-24). With the
       brown-out floor as well it is 268.62, 529.77 and 162.24 us, and both slips were caught (clean-clone CI run
       on commit 80e7444).
     - ``startup`` at every corner (reference_startup); faults startup_kick_cap and startup_kick_drain
   * - P2
     - Stock cells on the full supply cannot meet the logic's budget at ff.
     - Serious
     - Not built yet.
     - Idle current at 37 C on every die (later work)
   * - P3
     - A 10 mV plateau grid steps over 5 mV failure windows.
     - Serious
     - Each sample's two hand-over levels are found by bisection to 1 mV.
     - ``stalled`` (handover_overlap)
   * - P4
     - The new benches could add about 110 CPU-minutes to CI.
     - Medium
     - The ripple cases run in one paced transient, and the stalled cases in one ngspice run a sample.
     - CI time of the clean-clone run
   * - P5
     - A held V_TH averages opposite edges of a fast square.
     - Medium
     - Single full-range steps up and down at 5, 20, 50 and 150 us before a crossing.
     - ``ripple`` (supply_ripple)
