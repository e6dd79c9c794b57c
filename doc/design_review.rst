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
     - ``make logic-bench`` cases for a wide request, a request held across a pulse, across reset and at a clock
       edge; the late request of the ``system`` bench is 4.5 periods wide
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
     - The model gives interval_ms as TC T and spacing_ms as (TC + L) T.
     - Not built yet (model bench)
   * - R8
     - The oscillator on the BALANCE pin in test mode could toggle the balance switch.
     - Minor
     - ``pg_balance`` is driven from BAL_EN ahead of the TEST mux.
     - ``make logic-bench`` test-mode case; the ``system`` run with TEST high is not built yet
   * - R9
     - A terminal count of 0 makes the block always ready.
     - Minor
     - TC = 0 is read as 1023.
     - ``make logic-bench`` terminal count 0 cases
   * - R10
     - A reset during a pulse skips the balance phase.
     - Minor
     - The sequencer's reset state is the gap before balance.
     - ``brownout`` bench (dip during a pulse)
   * - R11
     - A 5-bit binary array cannot reach ±25% with every local step under 2%.
     - Minor
     - The step is stated against the period at code 16 (1.75%); the local step at code 0 is larger and stated.
     - ``trim`` bench
   * - R12
     - 64 balance periods are too few time constants at fast_hot.
     - Minor
     - 80 periods.
     - ``output`` bench (balance_ms), ``make logic-bench``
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
     - ``make logic-bench``: a second edge at every quarter period from a quarter to four periods after a request
   * - S2
     - Pass-switch leakage charges the coupling capacitor during a long inhibit, so the next pulse is weak.
     - Serious
     - The balance phase repeats each time the period counter wraps while idle (every 1024 periods), and the
       electrode leakage outside a pulse has a project limit of 10 nA.
     - ``output`` bench (leak_na); the repeat is in the logic, and a whole-circuit run of it is not built yet
   * - S3
     - The period-change and model-agreement rows could pass on the schematic although they are stated on the
       extracted core.
     - Serious
     - osc_supply and agreement are to simulate the netlist extracted from the current layout, and stay pending
       until the core is drawn.
     - Not built yet (drawn core, analog configuration)
   * - S4
     - The falling edge of a rejected STIM could set a request through a race between the latch and the NAND.
     - Serious
     - The request is a flip-flop clocked by the rising edge of STIM with the held flag as its data, so no falling
       edge can set it.
     - ``make logic-bench`` rejected-request case; the early request of the ``system`` bench ends after the interval
       flag sets
