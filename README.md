# PaceGuard

PaceGuard is a stimulus-safety macro for implantable cardiac pacemakers in IHP SG13G2. It passes a pacing request
(STIM) from the pacemaker's digital core to the electrode only when the refractory interval of at least 300 ms has
passed since the last pulse, and on a typical die at 37 C it draws about 68 nA from the 1.2 V core supply, while a
fast die draws more than 100 nA. The typical figure is the idle row of the Results below (clean-clone CI run on
commit 48810a0, typ, extracted core with the logic's transistor leakage); no sign-off bench measures another die's
idle current yet. The interval is counted in periods of a trimmed nanoamp relaxation oscillator whose period is set
by the product of an rhigh resistor and a MIM capacitor, so one TEST measurement per die sets the trim code and the
terminal count.

```
  VDD 1.08-1.32 V                                                    VSTIM 3.0-3.6 V
  +------------------------ pg_osc_core ---------------------+       |
  | pg_bias --iramp--> pg_trimcap (ramp) --+                 |       |   pg_pass
  |   |  \---vth (rhigh)-----------------> pg_comparator     |  +----+-----+  |
  |   |                                        |             |  | pg_level-|  |
  |   ready (reference up, VDD above brown-out) pg_ramp      |  | shift    |-o|-- ELECTRODE --||-- 500R --||-- VSS
  +---|----------------------------------------|-------------+  +----+-----+        10 uF          10 uF
      |                                       clk                    |
  STIM, TC[9:0], TEST ---> pg_logic ---PULSE-------------------------+
                              |     ---BAL_EN---> pg_balance (sg13_hv NMOS + 2 kOhm rppd, ELECTRODE to VSS)
                              +---> BALANCE pin (BAL_EN, or the oscillator when TEST = 1)
```

## Results

The [datasheet](doc/datasheet.rst) gives the characteristics, the production trim and the interval budget. The
tables below are spec/table.md of `signoff run signoff/paceguard.toml` and `signoff run signoff/pg_osc_core.toml` in
the clean-clone CI run of 2026-12-24 on commit 48810a0, at the three corners (typ, slow_cold, fast_hot), with an
empty HOME. The whole of `.ci/run` took 87 minutes on this machine (it aims at 30; the model bench's 120 runs, the
stalled and brown-out-level benches' 20 samples a corner and the five planted faults take most of it; the earlier
clean-clone run on commit 80e7444 took 74). `pg_osc_core` ended `SIGNOFF PASS` with its planted layout fault caught.
`paceguard` ended `SIGNOFF OPEN`: every open item is listed in `signoff/pending`. The planted level-shifter slip
(levelshift_stall) drove 59 of 60 stalled runs to 2000.3 us against the 10 us row, but one run at slow_cold found
no valid pulse and printed no figure, so the sign-off command did not count the slip as caught; it is listed there
as a miss.

Every row was met except the stretch row, printed as missed at slow_cold, and the supply-ripple row, missed at
slow_cold alone (2.1508 %) and open in `signoff/pending` after three recorded attempts. The four other planted
faults were caught. The oscillator core's four leaf cells are simulated from their extracted layouts, and the level
shifter, the switches and the kit's cells from their schematics (signoff labels every such row "on the schematic").
The whole-circuit benches run the logic as its synthesised gate netlist in Icarus, and the idle current adds the
leakage of its transistor netlist held in reset. The interval rows are the model's, fed by block figures of the
extracted core. `signoff/pending` names each open item with its best figure and the run behind it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Refractory interval after trim, both ends of the core supply, with mismatch (model) | at least 300, at most 390 | 302.54 | ms | fast_hot vdd=1.32 sample 3 | 302.54 | 374.03 | met |
| Refractory interval after trim, stretch target (model) | at least 310, at most 360 | 374.03 | ms | slow_cold vdd=1.32 sample 6 | 302.54 | 374.03 | missed (stretch) |
| Pulses after a request inside the interval, terminal count 8, whole circuit on transistors | at least 0, at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Pulses after a request past the interval, terminal count 8, whole circuit on transistors | at least 1, at most 1 | 1 |  | typ | 1 | 1 | met on the schematic |
| Pulses after a request inside the interval, terminal count 8, every corner | at least 0, at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Pulses after a request past the interval, terminal count 8, every corner | at least 1, at most 1 | 1 |  | typ | 1 | 1 | met on the schematic |
| Oscillator period change from 1.08 V to 1.32 V core supply, as a share of the period at 1.2 V (extracted core) | at most 2 | 0.97026 | % | slow_cold | 0.68146 | 0.97026 | met |
| Reference current at 90% of its final value, from the start of a 100 us core supply ramp | at most 1000 | 529.77 | us | slow_cold | 162.24 | 529.77 | met on the schematic |
| Largest magnitude of the self-biased reference's loop gain over frequency, at its operating point | at most 0.8 | 0.31465 |  | typ | 0.30099 | 0.31465 | met on the schematic |
| Leading-edge electrode amplitude as a share of the stimulus supply, into the bench load | at least 95 | 97.86 | % | slow_cold | 97.86 | 98.617 | met on the schematic |
| Core supply current with no request, averaged over whole oscillator periods of a transient | at most 100 | 67.899 | nA | typ | 67.899 | 67.899 | met on the schematic |
| Largest difference between the model's oscillator period and the extracted core's, as a share of the core's | at most 2 | 0.4713 | % | slow_cold | 0.07651 | 0.4713 | met |
| Failed checks of the self-checking logic bench against its reference model | at least 0, at most 0 | 0 |  | typ | 0 | 0 | met |
| Output bits still unknown after reset in Icarus | at least 0, at most 0 | 0 |  | typ | 0 | 0 | met |
| Worst setup slack of the routed logic at the slow and fast corners with a 5% derate | at least 0 | 999.65 | ns | typ | 999.65 | 999.65 | met |
| Worst hold slack of the routed logic at the slow and fast corners with a 5% derate | at least 0 | 0.1182 | ns | typ | 0.1182 | 0.1182 | met |
| Violations left in the routed logic by the flow's router and DRC | at least 0, at most 0 | 0 |  | typ | 0 | 0 | met |
| Dies that the production trim refuses, over process, supply and mismatch (model) | at most 0 | 0 |  | typ vdd=1.08 sample 1 | 0 | 0 | met |
| Period on the BALANCE pin with TEST high against the oscillator's own, whole circuit | at most 0.1 | 4.9068e-05 | % | typ | 6.6613e-14 | 4.9068e-05 | met on the schematic |
| Edges of the balance switch's enable over four clock periods of the balance phase with TEST high, whole circuit | at least 0, at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Edges of the pass switch over the same periods with TEST high and no request, whole circuit | at least 0, at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Oscillator period at 0 C over the period at 37 C, code 16, 1.2 V, at the corner's process | at most 1.1 | 1.0946 |  | slow_cold | 1.0925 | 1.0946 | met |
| Oscillator period at 70 C over the period at 37 C, code 16, 1.2 V, at the corner's process | at least 0.91 | 0.92293 |  | fast_hot | 0.92293 | 0.92501 | met |
| Largest change of one oscillator period, code 16, with the core supply as 10 kHz and 1 kHz squares, a 30 kHz sine and single steps across 1.08 to 1.32 V, against the period at a steady 1.2 V | at most 2 | 2.1508 | % | slow_cold | 1.4857 | 2.1508 | missed |
| Interval jitter over 670 periods as a share of the interval, an estimate from .noise at the comparator's trip point (model) | at most 0.1 | 0.03583 | % | slow_cold | 0.02778 | 0.03583 | met |
| Period at code 0 against code 16 | at most -25 | -28.293 | % | fast_hot | -29.303 | -28.293 | met |
| Period at code 31 against code 16 | at least 25 | 26.384 | % | fast_hot | 26.384 | 27.226 | met |
| Largest step between neighbouring codes, as a share of the code-16 period | at most 2 | 1.9182 | % | slow_cold | 1.8399 | 1.9182 | met |
| 1 when the period rises with every code step | at least 1, at most 1 | 1 |  | typ | 1 | 1 | met |
| Pulses before the first request, from power-up | at least 0, at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Pulses after the first request, made once the interval has passed | at least 1, at most 1 | 1 |  | typ | 1 | 1 | met on the schematic |
| Time with both the pass and the balance switch on, whole circuit | at most 0 | 0 | ns | typ | 0 | 0 | met on the schematic |
| Pulses caused by 2 us core supply dips while idle, during a pulse and during balance | at least 0, at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Time with both switches on around the core supply dips | at most 0 | 0 | ns | typ | 0 | 0 | met on the schematic |
| Logic resets seen after the core supply dips | at least 1 | 1 |  | typ | 1 | 1 | met on the schematic |
| Electrode pulses with the stimulus supply up and the core supply at 0, or lost during a pulse | at least 0, at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Electrode leakage from the stimulus supply outside a pulse, both switches off | at most 10 | 8.4124 | nA | fast_hot | 0.00072227 | 8.4124 | met on the schematic |
| Longest time after PULSE falls with more than 1 uA through the pass switch, core supply stalled at 0.50 to 1.00 V, with mismatch | at most 10 | 0.2494 | us | slow_cold sample 19 | 0.0178 | 0.2494 | met on the schematic |
| Detector's highest holding plateau less the driver's lowest turn-off plateau, with mismatch | at least 50 | 192.48 | mV | slow_cold sample 19 | 192.48 | 397.03 | met on the schematic |
| Brown-out level: the higher of the core supply at which READY falls on a slow ramp down and the one at which the brown-out flag clears on the way up, with mismatch | at most 1.03 | 1.0271 | V | slow_cold sample 1 | 0.9285 | 1.0271 | met on the schematic |
| Core supply at which READY falls on a slow ramp down, with mismatch | at least 0.88 | 0.89683 | V | typ sample 19 | 0.89683 | 0.94879 | met on the schematic |
| Brown-out level above the lowest supply dip through which two flip-flops keep a 1 and a 0, with mismatch | at least 0.05 | 0.73513 | V | fast_hot sample 18 | 0.73513 | 0.92709 | met on the schematic |
| Comparator input offset at a 0.3 V common mode, standard deviation over mismatch samples | at most 3 | 2.2444 | mV | typ, sigma of 20 samples | 2.2444 | 2.2444 | met |
| Oscillator period at code 16, standard deviation over mean of mismatch samples | at most 0.05 | 0.017066 |  | typ, sigma/mean of 20 samples | 0.017066 | 0.017066 | met |
| Period step from code 15 to 16, the largest bit change, as a share of the code-16 period, with mismatch | at most 2 | 1.8759 | % | typ sample 13 | 1.7685 | 1.8759 | met |
| Period at code 0 against code 16, with mismatch | at most -25 | -28.789 | % | typ sample 4 | -28.915 | -28.789 | met |
| Period at code 31 against code 16, with mismatch | at least 25 | 26.916 | % | typ sample 14 | 26.916 | 27.061 | met |

The drawn core alone:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Oscillator period change from 1.08 V to 1.32 V core supply, as a share of the period at 1.2 V, extracted core alone | at most 2 | 0.97026 | % | slow_cold | 0.68146 | 0.97026 | met |

## Drawn core

The oscillator core's leaf cells (pg_bias, pg_comparator, pg_trimcap and pg_ramp) are drawn by `layout/pg_osc_core.py`
with the kit's PCells. The comparator pair and its mirror are interdigitated with dummies, the bias and threshold
rhigh strings are interleaved with grounded dummy segments at the ends, and the base and trim MIM units share one
array inside a dummy ring. Each row of rhigh segments and the MIM array sit inside substrate tap rings tied to VSS,
and the comparator's inputs and tail run on quiet tracks with a supply or an empty track beside each. The plot
below is generated from the layout by `make layout-plot` (`scripts/plot_layout.py`).

![Drawn oscillator core](doc/pg_osc_core.png)

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | core | 1.08 to 1.32 V; VSS is shared with the stimulus domain |
| VSTIM | supply | stimulus | 3.0 to 3.6 V |
| STIM | input | core | Pacing request, taken on its rising edge |
| TRIM[4:0] | static input | core | Oscillator trim code, 16 is the middle |
| TC[9:0] | static input | core | Terminal count in oscillator periods, about 670 in use; 0 is read as 1023 |
| TEST | input | core | 1 puts the oscillator on the BALANCE pin |
| ELECTRODE | output | stimulus | Pass switch drain, to the 10 uF coupling capacitor |
| BALANCE | output | core | High during the balance phase, or the oscillator when TEST = 1 |

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and its Icarus co-simulation library
(`ivlng`), xschem, KLayout, Yosys with `read_slang`, Icarus Verilog 13 built with `libvvp`, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME` (for the logic's flow), and Python 3 with `venv`.
Sign-off uses `signoff`, the sign-off command installed on the design machines; it is a tool that the project needs
and does not contain. Only a run whose last line reads `SIGNOFF PASS` is signed off. A run
that ends `SIGNOFF OPEN` has every failure on the list in `signoff/pending`.

On a fresh machine, these two commands do all the set-up. The first builds the netlists and the logic and runs the
whole circuit at the typical corner, and the second runs the tests.

```
make system
make test
```

`make signoff` runs the full sign-off of `signoff/paceguard.toml` at every corner. CI runs `signoff run` on both
configurations in `signoff/` through `.ci/run`: `paceguard.toml` for the whole macro, with the oscillator core's four
leaf cells simulated from their extracted layouts, and `pg_osc_core.toml` for the drawn core alone (DRC, LVS and the
period's supply sensitivity on the extracted netlist).
While you work on one block, run one bench at one corner:

```
signoff sim signoff/paceguard.toml trim --corner typ
```

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, one schematic a block, with the reason for each size beside the device |
| `layout/` | The KLayout script that draws the oscillator core's four leaf cells (`make layout`) |
| `spice/` | The oscillator core and the top level, in hand-written SPICE, and the template of the logic's gate view for the whole-circuit benches |
| `rtl/` | The interval logic in SystemVerilog, synthesised to the kit's cells by `make logic` |
| `flow/` | The logic's configuration and constraints for the stock OpenROAD flow (`make logic-flow`) |
| `model/` | The period model, the production trim, and the model, agreement and jitter benches |
| `benches/` | ngspice testbenches, one deck a bench; `benches/logic/` wraps the gate netlist for ngspice's d_cosim |
| `design/` | Device sweeps, the EKV fit and the sizing table |
| `scripts/` | Synthesis, the logic netlister, the logic bench and flow scripts, and the plot scripts |
| `tests/` | pytest tests, the self-checking Icarus logic bench and its reference model, and the planted faults |
| `signoff/` | The two sign-off configurations, their locked limits and the list of open items |
| `crossings/` | The configuration of `make crossings`: each block's shortest bench at the crossings of the ranges, outside CI |
| `doc/` | The datasheet, design notes, the design review, the crossings record and the plots |
