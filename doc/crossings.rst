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

The figures below are from one ``make crossings`` run of 2026-12-23 on the tree of commit 075d816, before ``pg_bias``
gained its holds, shields and brown-out floor, so they describe that earlier core. That run simulated the oscillator
core's leaf cells from their extracted layouts and the output stage from its schematic. ``startup`` and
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
     - 323.2
     - 234.4
     - 222.3
     - 322.4
   * - reference_loop
     - at most 0.8
     - 0.325
     - 0.276
     - 0.315
     - 0.316
   * - period_supply (%)
     - at most 2
     - 0.983
     - 0.387
     - 0.858
     - 0.715
   * - Period at 1.2 V, code 16 (us)
     -
     - 385.5
     - 631.0
     - 381.9
     - 637.5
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

Every figure meets its limit. The ``osc_supply`` run at ss_cold_low_bcs stopped twice on the all-NaN solution
described in the design notes (Whole circuit), and its third attempt, with the maximum step at 0.7 of the output
step, gave the figure. In the previous run of 2026-12-23 on commit daab496, before the benches were rerun after a
stop, that crossing gave no figure.
