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

No whole sign-off run has finished yet, so there is no table from spec/table.md. The figures below come from
single benches run with `signoff sim signoff/paceguard.toml BENCH --corner typ` on the schematic at the typical
corner. The system, brownout and idle benches stop in ngspice at the logic's first clock edges and give no figure
yet (see doc/design_notes.rst). signoff/pending lists every open row.

| Row | Bench | Figure at typ | Limit | Source |
|---|---|---|---|---|
| period_supply | osc_supply | 0.277 % | at most 2 % | schematic (the row is judged on the extracted core) |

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

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, xschem, Yosys with `read_slang`, Icarus Verilog 13 and
Python 3 with `venv`. Sign-off uses `signoff`, the sign-off command installed on the design machines; it is a tool
that the project needs and does not contain. Only a run whose last line reads `SIGNOFF PASS` is signed off. A run
that ends `SIGNOFF OPEN` has every failure on the list in `signoff/pending`, which is what a first transistor cut
looks like.

On a fresh machine, these two commands do all the set-up. The first builds the netlists and the logic and runs the
whole circuit at the typical corner, and the second runs the tests.

```
make system
make test
```

`make signoff` runs the full sign-off of `signoff/paceguard.toml` at every corner, which CI does through `.ci/run`.
While you work on one block, run one bench at one corner:

```
signoff sim signoff/paceguard.toml trim --corner typ
```

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, one schematic a block, with the reason for each size beside the device |
| `spice/` | The oscillator core and the top level, in hand-written SPICE |
| `rtl/` | The interval logic in SystemVerilog, synthesised to the kit's cells by `make logic` |
| `benches/` | ngspice testbenches, one deck a bench |
| `design/` | Device sweeps, the EKV fit and the sizing table |
| `scripts/` | Synthesis and the logic netlister |
| `tests/` | pytest tests and the Icarus logic bench |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `doc/` | Design notes and the design review |
