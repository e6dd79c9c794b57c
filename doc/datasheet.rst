PaceGuard datasheet
===================

PaceGuard is a stimulus-safety macro for an implantable cardiac pacemaker chip in IHP SG13G2. Your digital core
asks for a pacing pulse on STIM, and PaceGuard passes it to the electrode only when the refractory interval has
passed since the start of the last pulse. A request inside the interval is dropped, never queued. The interval is
counted in periods of a trimmed nanoamp relaxation oscillator, so you set it once per die with a 5-bit trim code
and a 10-bit terminal count from one period measurement on the tester. A typical die draws about 68 nA from the
1.2 V core supply at 37 C when idle, and a fast die more than 100 nA. The typical figure is the idle core current
row of the electrical characteristics below (clean-clone CI run on commit 80e7444, typ, extracted core with the
logic's transistor leakage); no sign-off bench measures another die's idle current yet.

A pulse connects the stimulus supply VSTIM to ELECTRODE through an sg13_hv PMOS pass switch for exactly one
oscillator period, about 0.5 ms. One period later a balance switch discharges the coupling capacitor through a
2 kOhm rppd resistor for 80 periods. The two switches never conduct together, and no path joins VSTIM to the
electrode outside a pulse. When the core supply drops below a brown-out level, however briefly, the logic is reset
and then starts with a full balance phase and a full interval.

Every figure below names the run that made it and whether it comes from the model, from schematics or from the
oscillator core's extracted layout. In the whole-circuit runs the core's four leaf cells are extracted and the level
shifter, the switches and the kit's cells are schematics.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 64

   * - Pin
     - Direction
     - Domain
     - Function
   * - VDD, VSS
     - supply
     - core
     - 1.08 to 1.32 V. VSS is shared with the stimulus domain.
   * - VSTIM
     - supply
     - stimulus
     - 3.0 to 3.6 V.
   * - STIM
     - input
     - core
     - Pacing request, taken on its rising edge. Each rising edge makes at most one request. Keep it low for at
       least 1 us between requests (the logic's timing constraint).
   * - TRIM[4:0]
     - static input
     - core
     - Oscillator trim code. The production trim sets it; 16 is the middle of the range.
   * - TC[9:0]
     - static input
     - core
     - Terminal count in oscillator periods, about 670 in use. 0 is read as 1023. Keep it above 82, because a
       shorter interval would end inside the balance phase.
   * - TEST
     - input
     - core
     - 1 puts the oscillator on the BALANCE pin for the tester. The balance switch keeps its own enable.
   * - ELECTRODE
     - output
     - stimulus
     - Pass switch drain, to the 10 uF coupling capacitor of the electrode.
   * - BALANCE
     - output
     - core
     - High during the balance phase, or the oscillator's clock while TEST is 1.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Core supply VDD
     - 1.08 to 1.32 V
   * - Stimulus supply VSTIM
     - 3.0 to 3.6 V
   * - Temperature
     - 0 to 70 C
   * - Electrode load (bench model)
     - 10 uF coupling capacitor, then 500 Ohm in series with 10 uF, and 5 pF of pad and lead capacitance
       (an estimate until the pad ring is drawn)

The sign-off corners are typ (tt, 1.2 V, 37 C, 3.3 V stimulus), slow_cold (ss, 1.08 V, 0 C, 3.0 V, wcs resistors
and capacitors) and fast_hot (ff, 1.32 V, 70 C, 3.6 V, bcs). Four more crossings of these ranges are recorded in the
crossings record.

Electrical characteristics
--------------------------

The figures come from the clean-clone CI run of 2026-12-24 on commit 80e7444 at the three sign-off corners, with 20
fixed-seed mismatch samples where a row names them (the clean-clone CI run on commit 48810a0 printed the same
sign-off tables), except the jitter estimate, which comes from the CI run on commit 48810a0, and the pulse width and the electrode discharge, from the CI run of 2026-12-23 on
commit d7a5ccf. Min and max are over the corners (and samples), typ is the typ
corner. "Extracted" means the oscillator core's leaf cells from their drawn layouts, "schematic" the output stage
and the kit's cells, and "model" the period model fed by block figures of the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 36 9 9 9 8 29

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source and conditions
   * - Refractory interval after trim
     - 302.5
     - 338.7 to 342.5
     - 374.0
     - ms
     - model, 1.08 and 1.32 V, 20 samples a corner; limit 300 to 390
   * - Shortest pulse spacing, (TC + 4) periods
     - 304.1
     - 340.7 to 344.5
     - 376.3
     - ms
     - model, as above
   * - Oscillator period at code 16, 1.2 V, 37 C
     - 324.1
     - 509.6
     - 752.3
     - us
     - extracted, each corner's process, before trim
   * - Period change from 1.08 to 1.32 V
     - 0.68
     - 0.78
     - 0.97
     - %
     - extracted; limit 2
   * - Period at 0 C over 37 C
     - 1.0925
     - 1.0942
     - 1.0946
     -
     - extracted, 1.2 V; limit 1.10
   * - Period at 70 C over 37 C
     - 0.9229
     - 0.9246
     - 0.9250
     -
     - extracted, 1.2 V; limit 0.91
   * - Trim range, code 0 and code 31 against code 16
     - -29.30, +26.38
     - -28.90, +26.97
     - -28.29, +27.23
     - %
     - extracted; monotonic at every corner
   * - Largest trim step, as a share of the code-16 period
     - 1.84
     - 1.87
     - 1.92
     - %
     - extracted; 1.77 to 1.88 over 20 samples at typ
   * - Period spread with mismatch, sigma over mean
     -
     - 0.0171
     -
     -
     - extracted, 20 samples at typ
   * - Comparator offset, sigma
     -
     - 2.24
     -
     - mV
     - extracted, 20 samples at typ; limit 3
   * - Model period against the extracted core
     - 0.077
     - 0.077
     - 0.471
     - %
     - model and extracted, code 16, 1.2 V; limit 2
   * - Interval jitter over 670 periods (estimate)
     - 0.028
     - 0.031
     - 0.036
     - %
     - model, from .noise; period jitter 1.02 to 4.14 us rms (CI run on commit 48810a0)
   * - Reference settling after a 100 us supply ramp
     - 162
     - 269
     - 530
     - us
     - extracted; limit 1000
   * - Reference loop gain, largest magnitude
     - 0.301
     - 0.315
     - 0.315
     -
     - extracted; limit 0.8
   * - Brown-out level
     - 0.928
     - 0.948 to 0.984
     - 1.027
     - V
     - extracted, 20 samples a corner, the higher of the levels down and up; limit 1.03
   * - READY falls on a slow supply ramp down (brown-out floor)
     - 0.897
     - 0.897 to 0.938
     - 0.949
     - V
     - extracted, 20 samples a corner; limit at least 0.88
   * - Period change with the supply moving across 1.08 to 1.32 V (squares, sine, single steps)
     - 1.49
     - 1.49
     - 2.15
     - %
     - extracted core, code 16; limit 2, missed at slow_cold (open)
   * - Pass switch on after PULSE falls, core supply stalled at 0.50 to 1.00 V
     - 0.018
     - 0.020 to 0.104
     - 0.249
     - us
     - schematic output stage, 20 samples a corner; limit 10
   * - Hand-over overlap of the level shifter's driver and detector
     - 192
     - 291 to 330
     - 397
     - mV
     - schematic output stage, 20 samples a corner, bisection to 1 mV; limit at least 50
   * - Idle core current
     -
     - 67.9
     -
     - nA
     - extracted core 46.9 nA and the logic's transistor leakage in reset 21.0 nA, typ only; limit 100
   * - Leading-edge electrode amplitude
     - 97.86
     - 98.32
     - 98.62
     - % of VSTIM
     - schematic output stage, bench load; limit 95
   * - Pulse width, one period
     - 324
     - 509
     - 752
     - us
     - whole circuit, terminal count 8
   * - Electrode discharge to 1 % of its start through the balance switch
     - 51.0
     - 55.4
     - 59.9
     - ms
     - schematic output stage; the 80-period balance phase lasts about 3 time constants
   * - Electrode leakage outside a pulse
     - 0.0007
     - 0.23
     - 8.41
     - nA
     - schematic output stage; limit 10
   * - Logic setup and hold slack
     - 999.6, 0.118
     -
     -
     - ns
     - routed logic, slow and fast corners with a 5 % derate


Production trim and test mode
-----------------------------

You trim each die once, at 37 C and 1.2 V, with TRIM at 16:

1. Set TEST to 1 and time the mean period over at least 100 periods on the BALANCE pin, because one period carries
   the oscillator's jitter.
2. Pick the trim code whose predicted period is nearest 510 us. The prediction scales your measured period by the
   period of each code against code 16 at typ (``model/trim.py`` holds that table, from the extracted core).
3. Pick the terminal count that brings TC times the predicted period nearest the target of 340.3 ms.
4. Set TEST back to 0.

The target is the one that leaves the same margin to both ends of the interval row at the worst drift figures: 340.3
ms is the geometric mean of 300 and 390 ms divided by the product of the period's ratios at 0 C (at most 1.0944) and
at 70 C (at least 0.9232) against 37 C. It lands 372.4 ms at 0 C and 314.2 ms at 70 C. The procedure refuses a
period that no code and count can bring within 0.5 % of the target, a count of 82 or less, and any missing or
garbled measurement, and you should scrap a refused die. The model bench counts every refusal over process, supply
and mismatch (none in the clean-clone CI run on commit d7a5ccf) and still gives such a die's interval at the nearest
code and count. The kit's corners move the period from 0.675 to 1.375 of nominal, more than the trim's -29 % to +27
%, so the terminal count takes up the rest: a die on target uses TC = 670, and a fast die about 780.

Interval budget
---------------

The model bench applies the production trim once per die and mismatch sample, then computes the interval at the
corner's temperature and both ends of the core supply from block figures of the same die:
T = C(code) (V_TH + V_OS) / I_RAMP + t_comparator + t_reset, and the interval TC T. Its block figures come from short
runs of the extracted core through sign-off: DC sweeps for V_TH, I_RAMP and the comparator's offset, AC runs at
code 0 and code 31, and a transient for the comparator and reset times. C(code) weights the bits 1 to 16 between
the two AC figures, as the array is drawn. The model agrees with a free-running period of the same extracted core
within the agreement figure above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - TC
     - Period after trim (us)
     - Comparator (us)
     - Reset (us)
     - Interval (ms)
   * - typ
     - 14 to 17
     - 661 to 673
     - 503.7 to 516.8
     - 18.0 to 22.3
     - 8.5 to 11.4
     - 338.7 to 342.2
   * - slow_cold
     - 0 to 2
     - 660 to 675
     - 543.6 to 565.1
     - 20.9 to 27.4
     - 15.5 to 20.6
     - 365.9 to 374.1
   * - fast_hot
     - 31
     - 733 to 781
     - 400.9 to 425.9
     - 13.8 to 16.3
     - 5.1 to 6.6
     - 310.6 to 314.7

The ranges are over 20 mismatch samples and both ends of the core supply (clean-clone CI run of 2026-12-23 on commit
d7a5ccf). The largest term is the temperature coefficient of rhigh with the delay terms: a die trimmed at 37 C runs
9.4 % long at 0 C and 7.7 % short at 70 C. The core supply adds about 1 % from end to end, and trim and count
resolution leave under 0.5 %. The delay terms (comparator and reset) are about 6 % of the period at typ and 37 C,
three times the 2 % budget in PaceGuard architecture (section Blocks), and the drift rows still hold with them. The jitter is an estimate from .noise at
the comparator's trip point, summed over 670 periods with the reference's low-frequency noise taken as common to
every period: 102 us at typ, 0.032 % of the interval. It counts the ramp current's noise as if sampled, which
overstates its largest term by about 7.

The interval lies within 300 to 390 ms at every corner and sample. The stretch target of 310 to 360 ms is met at
typ and fast_hot and missed at slow_cold.

Plots
-----

The plots are made by ``make datasheet-plots`` (``scripts/plot_datasheet.py``) from the logs of the same sign-off
run as the tables, except the drawn core, which ``make layout-plot`` makes from the layout.

.. figure:: period_temperature.png

   Period at code 16 and 1.2 V against temperature, at each corner's process, resistors and capacitors (``drift``
   bench, extracted core).

.. figure:: period_code.png

   Period against trim code at each corner (``trim`` bench, extracted core). The dashed line is the 510 us that the
   production trim aims at.

.. figure:: pulse.png

   ELECTRODE, the tissue node, the pass switch's gate and BAL_EN through the first pulse of the ``system`` bench at
   typ (whole circuit, terminal count 8).

.. figure:: interval_samples.png

   Interval after trim over the 20 mismatch samples at each corner and both ends of the core supply (model, fed by
   block figures of the extracted core).

.. figure:: pg_osc_core.png

   The drawn oscillator core: pg_bias, pg_comparator, pg_trimcap and pg_ramp.

Not met yet
-----------

These items are open and stand in ``signoff/pending`` with their best figures:

- The whole-circuit benches run the logic as its synthesised gate netlist in Icarus. On its transistor netlist the
  system bench stops on an all-NaN solution in ngspice within 50 us of power-up, on every rerun. The idle current
  adds the transistor netlist's leakage in reset, but not its switching current.
- The idle re-balance after 1024 periods has no whole-circuit run, because one would take about two hours. The
  logic bench checks it.
- The stretch target of 310 to 360 ms is missed at slow_cold, where the interval reaches about 374 ms. Meeting it
  needs a period whose temperature coefficient is cut below about -1000 ppm/K.
- The routed logic block carries one marker for each of the 15 global density rules of the kit's deck. They are
  met on the finished chip after fill, which is not drawn yet.
- With the core supply moving across its range (squares, a sine and single steps from 1.08 to 1.32 V), one period
  changes by up to 2.15 % at slow_cold against the 2 % row, and by 1.49 % at typ and 1.90 % at fast_hot, with pbias
  and V_TH shielded and held by 4 pF each (clean-clone CI run on commit 80e7444). What is left is a supply step
  during the comparator's decision.
- The planted slip in the level shifter's detector drives the stalled-supply figure to 2000 us in 59 of 60 runs,
  but one run at slow_cold finds no valid pulse and prints no figure, so the sign-off command does not count the
  slip as caught. It stands as a listed miss.
- READY's rising edge couples about 0.9 fF into the reference's ramp-current output, so the start-up figure ends at
  that edge rather than at the reference's settling.
- With the resized level shifter, the brown-out bench at fast_hot tripped the detector in one 7 ns step as a dip
  during a pulse began, until a 37 fF capacitor was put on the detector's node; whether that trip is physical or an
  artefact of the solver is not known. Some other sizes of the shifter's latch slow the whole-circuit runs 3 to 36
  times while idle, for a reason not yet traced, and the cell avoids them.
- The level shifter, the switches and the interconnect between the core's cells are not drawn, and the 5 pF of
  electrode pad capacitance is an estimate.
