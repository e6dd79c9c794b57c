# PaceGuard

PaceGuard is a stimulus-safety macro for implantable cardiac pacemakers in IHP SG13G2. It passes a pacing request
(STIM) from the pacemaker's digital core to the electrode only when the refractory interval of at least 300 ms has
passed since the last pulse, and it draws under 100 nA from the 1.2 V core supply. The interval is counted in periods
of a trimmed nanoamp relaxation oscillator whose period is set by the product of an rhigh resistor and a MIM
capacitor, so one TEST measurement per die sets the trim code and the terminal count.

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
the clean-clone CI run of 2026-12-23 on commit d7a5ccf, at the three corners (typ, slow_cold, fast_hot), with an
empty HOME. The whole of `.ci/run` took 22 minutes. `pg_osc_core` ended `SIGNOFF PASS` with its planted layout fault
caught. `paceguard` ended `SIGNOFF OPEN`. Every row was met except the stretch row, which is printed as missed at
slow_cold. Three of its four planted faults were caught (the reversed trim bus, the start-up drain slip and the kept
request). The fourth, the start-up capacitor on VDD, moves no row and is listed as a miss in `signoff/pending`. The
oscillator core's four leaf cells are simulated from their extracted layouts, and the level shifter, the switches
and the kit's cells from their schematics (signoff labels every such row "on the schematic"). The whole-circuit
benches run the logic as its synthesised gate netlist in Icarus, and the idle current adds the leakage of its
transistor netlist held in reset. The interval rows are the model's, fed by block figures of the extracted core.
`signoff/pending` names each open item with its best figure and the run behind it.

Three rows have been added since that run and are open in `signoff/pending`: the period under core supply ripple
(supply_ripple, the `ripple` bench), and the pass switch's on-time and the hand-over overlap of the level shifter
with the core supply stalled during a pulse (stalled_on and handover_overlap, the `stalled` bench, 20 samples at
every corner). The drawn core now has substrate tap rings and quiet comparator tracks, and its supply figure in the
second table reads 0.971 % at slow_cold in the clean-clone CI run on commit ce88048. The planted level-shifter
slip (levelshift_stall) was caught in that run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Refractory interval after trim, both ends of the core supply, with mismatch (model) | at least 300, at most 390 | 310.56 | ms | fast_hot vdd=1.08 sample 10 | 310.56 | 374.07 | met |
| Refractory interval after trim, stretch target (model) | at least 310, at most 360 | 374.07 | ms | slow_cold vdd=1.32 sample 10 | 310.56 | 374.07 | missed (stretch) |
| Pulses after a request inside the interval, terminal count 8, whole circuit on transistors | at least 0, at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Pulses after a request past the interval, terminal count 8, whole circuit on transistors | at least 1, at most 1 | 1 |  | typ | 1 | 1 | met on the schematic |
| Pulses after a request inside the interval, terminal count 8, every corner | at least 0, at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Pulses after a request past the interval, terminal count 8, every corner | at least 1, at most 1 | 1 |  | typ | 1 | 1 | met on the schematic |
| Oscillator period change from 1.08 V to 1.32 V core supply, as a share of the period at 1.2 V (extracted core) | at most 2 | 0.932 | % | slow_cold | 0.66302 | 0.932 | met |
| Reference current at 90% of its final value, from the start of a 100 us core supply ramp | at most 1000 | 493.31 | us | slow_cold | 161.03 | 493.31 | met on the schematic |
| Largest magnitude of the self-biased reference's loop gain over frequency, at its operating point | at most 0.8 | 0.31475 |  | typ | 0.30112 | 0.31475 | met on the schematic |
| Leading-edge electrode amplitude as a share of the stimulus supply, into the bench load | at least 95 | 97.86 | % | slow_cold | 97.86 | 98.617 | met on the schematic |
| Core supply current with no request, averaged over whole oscillator periods of a transient | at most 100 | 65.256 | nA | typ | 65.256 | 65.256 | met on the schematic |
| Largest difference between the model's oscillator period and the extracted core's, as a share of the core's | at most 2 | 0.0787 | % | fast_hot | 0.003244 | 0.0787 | met |
| Failed checks of the self-checking logic bench against its reference model | at least 0, at most 0 | 0 |  | typ | 0 | 0 | met |
| Output bits still unknown after reset in Icarus | at least 0, at most 0 | 0 |  | typ | 0 | 0 | met |
| Worst setup slack of the routed logic at the slow and fast corners with a 5% derate | at least 0 | 999.65 | ns | typ | 999.65 | 999.65 | met |
| Worst hold slack of the routed logic at the slow and fast corners with a 5% derate | at least 0 | 0.1182 | ns | typ | 0.1182 | 0.1182 | met |
| Violations left in the routed logic by the flow's router and DRC | at least 0, at most 0 | 0 |  | typ | 0 | 0 | met |
| Dies that the production trim refuses, over process, supply and mismatch (model) | at most 0 | 0 |  | typ vdd=1.08 sample 1 | 0 | 0 | met |
| Period on the BALANCE pin with TEST high against the oscillator's own, whole circuit | at most 0.1 | 3.3267e-05 | % | slow_cold | 0 | 3.3267e-05 | met on the schematic |
| Edges of the balance switch's enable over four clock periods of the balance phase with TEST high, whole circuit | at least 0, at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Edges of the pass switch over the same periods with TEST high and no request, whole circuit | at least 0, at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Oscillator period at 0 C over the period at 37 C, code 16, 1.2 V, at the corner's process | at most 1.1 | 1.0944 |  | slow_cold | 1.0925 | 1.0944 | met |
| Oscillator period at 70 C over the period at 37 C, code 16, 1.2 V, at the corner's process | at least 0.91 | 0.92318 |  | fast_hot | 0.92318 | 0.92536 | met |
| Interval jitter over 670 periods as a share of the interval, an estimate from .noise at the comparator's trip point (model) | at most 0.1 | 0.03655 | % | slow_cold | 0.02815 | 0.03655 | met |
| Period at code 0 against code 16 | at most -25 | -28.369 | % | fast_hot | -29.314 | -28.369 | met |
| Period at code 31 against code 16 | at least 25 | 26.468 | % | fast_hot | 26.468 | 27.26 | met |
| Largest step between neighbouring codes, as a share of the code-16 period | at most 2 | 1.9172 | % | slow_cold | 1.8289 | 1.9172 | met |
| 1 when the period rises with every code step | at least 1, at most 1 | 1 |  | typ | 1 | 1 | met |
| Pulses before the first request, from power-up | at least 0, at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Pulses after the first request, made once the interval has passed | at least 1, at most 1 | 1 |  | typ | 1 | 1 | met on the schematic |
| Time with both the pass and the balance switch on, whole circuit | at most 0 | 0 | ns | typ | 0 | 0 | met on the schematic |
| Pulses caused by 2 us core supply dips while idle, during a pulse and during balance | at least 0, at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Time with both switches on around the core supply dips | at most 0 | 0 | ns | typ | 0 | 0 | met on the schematic |
| Logic resets seen after the core supply dips | at least 1 | 1 |  | typ | 1 | 1 | met on the schematic |
| Electrode pulses with the stimulus supply up and the core supply at 0, or lost during a pulse | at least 0, at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Electrode leakage from the stimulus supply outside a pulse, both switches off | at most 10 | 8.4124 | nA | fast_hot | 0.00072227 | 8.4124 | met on the schematic |
| Brown-out level: the higher of the core supply at which READY falls on a slow ramp down and the one at which the brown-out flag clears on the way up, with mismatch | at most 1.03 | 1.0198 | V | slow_cold sample 14 | 0.63505 | 1.0198 | met on the schematic |
| Brown-out level above the lowest supply dip through which two flip-flops keep a 1 and a 0, with mismatch | at least 0.05 | 0.46005 | V | fast_hot sample 11 | 0.46005 | 0.91985 | met on the schematic |
| Comparator input offset at a 0.3 V common mode, standard deviation over mismatch samples | at most 3 | 2.2866 | mV | typ, sigma of 20 samples | 2.2866 | 2.2866 | met |
| Oscillator period at code 16, standard deviation over mean of mismatch samples | at most 0.05 | 0.014389 |  | typ, sigma/mean of 20 samples | 0.014389 | 0.014389 | met |
| Period step from code 15 to 16, the largest bit change, as a share of the code-16 period, with mismatch | at most 2 | 1.8961 | % | typ sample 10 | 1.8173 | 1.8961 | met |
| Period at code 0 against code 16, with mismatch | at most -25 | -28.893 | % | typ sample 4 | -29.074 | -28.893 | met |
| Period at code 31 against code 16, with mismatch | at least 25 | 26.989 | % | typ sample 3 | 26.989 | 27.178 | met |

The drawn core alone:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Oscillator period change from 1.08 V to 1.32 V core supply, as a share of the period at 1.2 V, extracted core alone | at most 2 | 0.932 | % | slow_cold | 0.66301 | 0.932 | met |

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
