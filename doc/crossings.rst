Crossings
=========

The sign-off corners pair slow process with cold and the low supply, and fast process with hot and the high supply.
The specification's ranges allow other crossings, so you can run each block's shortest bench at four more corners
with ``make crossings``. It uses ``crossings/paceguard.toml``, which adds these corners to the sign-off configuration
and is kept outside ``signoff/``, so CI does not run it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature
     - Core supply
     - Stimulus supply
     - Resistors and capacitors
   * - ss_cold_low_bcs
     - ss
     - 0 C
     - 1.08 V
     - 3.0 V
     - bcs
   * - ff_hot_low_wcs
     - ff
     - 70 C
     - 1.08 V
     - 3.0 V
     - wcs
   * - ff_cold_high
     - ff
     - 0 C
     - 1.32 V
     - 3.6 V
     - bcs
   * - ss_hot_low
     - ss
     - 70 C
     - 1.08 V
     - 3.0 V
     - wcs

Results
-------

The figures below are from one ``make crossings`` run of 2026-12-23 on commit daab496, with the oscillator core's
leaf cells simulated from their extracted layouts and the output stage from its schematic. ``startup`` and
``bias_loop`` cover ``pg_bias``, ``osc_supply`` covers the comparator, trim array and ramp, and ``output`` covers the
level shifter and the two switches.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_low_bcs
     - ff_hot_low_wcs
     - ff_cold_high
     - ss_hot_low
   * - reference_startup (us)
     - at most 1000
     - 326.7
     - 240.7
     - 226.5
     - 320.2
   * - reference_loop
     - at most 0.8
     - 0.325
     - 0.276
     - 0.315
     - 0.316
   * - period_supply (%)
     - at most 2
     - no figure
     - 0.386
     - 0.860
     - 0.715
   * - Period at 1.2 V, code 16 (us)
     -
     - no figure
     - 631.3
     - 382.1
     - 637.8
   * - electrode_amplitude (%)
     - at least 95
     - 97.86
     - 98.40
     - 98.79
     - 97.59
   * - unpowered_pulses
     - 0
     - 0
     - 0
     - 0
     - 0
   * - electrode_leakage (nA)
     - at most 10
     - 0.0007
     - 4.78
     - 2.01
     - 0.27

Every figure that was measured meets its limit. The ``osc_supply`` run at ss_cold_low_bcs stopped 238 us into its
first transient on the all-NaN solution described in the design notes (Whole circuit), so that crossing gives no
period figure. It is listed in ``signoff/pending``. The same bench meets its row at slow_cold, which differs only in
its resistor and capacitor corner.
