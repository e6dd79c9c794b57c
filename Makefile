# PaceGuard build

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
VENV := build/venv
PYTHON := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS := $(wildcard xschem/pg_*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(CELLS))
CONFIG := signoff/paceguard.toml
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: all venv netlists logic logic-bench logic-flow sizing test system signoff clean
.DELETE_ON_ERROR:

all: netlists logic layout

# Python packages, in a build-local environment
venv: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# xschem leaf cells
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt $* for $<"; exit 1; }

# logic on the kit's cells: the transistor netlist, the same under the name pg_logic_cmos for the idle bench's
# leakage copy, and the gate netlist that the whole-circuit benches run
logic: build/logic/pg_logic.spice build/logic/pg_logic_cmos.spice build/logic/pg_logic_gates.spice

build/logic/pg_logic_cmos.spice: build/logic/pg_logic.spice
	sed -e 's/^\.subckt pg_logic /.subckt pg_logic_cmos /' \
		-e '2a * Renamed pg_logic_cmos by the Makefile, so that it can sit beside the gate-level pg_logic.' $< > $@

build/logic/pg_logic.json: rtl/pg_logic.sv scripts/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) yosys -q -l build/logic/synth.log -c scripts/synth.tcl

build/logic/pg_logic.spice: build/logic/pg_logic.json scripts/netlist_logic.py | venv
	$(PYTHON) scripts/netlist_logic.py $< $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice $@

build/logic/pg_logic_gates.vvp: build/logic/pg_logic.json benches/logic/pg_logic_pins.v
	iverilog -g2012 -gno-specify -s pg_logic_pins -o $@ benches/logic/pg_logic_pins.v build/logic/pg_logic.v \
		$(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v > build/logic/gates.log 2>&1 \
		|| { cat build/logic/gates.log; exit 1; }

build/logic/pg_logic_gates.spice: spice/pg_logic_gates.spice.in build/logic/pg_logic_gates.vvp
	sed 's|@VVP@|$(abspath build/logic/pg_logic_gates.vvp)|' $< > $@

# oscillator core layout, one KLayout script for the four leaf cells, and its plot
LAYOUT_CELLS := pg_bias pg_comparator pg_trimcap pg_ramp
LAYOUTS := $(patsubst %,build/layout/%.gds,$(LAYOUT_CELLS))
# The kit's PCell library writes its preprocessed code under the temporary folder and deletes it again, so two
# builds at once (sign-off's fault copies) race on one file in /tmp: give each tree a folder of its own.
KLAYOUT := TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
.PHONY: layout layout-plot datasheet-plots

layout: $(LAYOUTS)

$(LAYOUTS) &: layout/pg_osc_core.py
	@mkdir -p build/layout build/tmp
	$(KLAYOUT) -r layout/pg_osc_core.py

layout-plot: $(LAYOUTS) scripts/plot_layout.py
	@mkdir -p build/tmp
	$(KLAYOUT) -r scripts/plot_layout.py

# the datasheet's plots, from the last sign-off run of signoff/paceguard.toml (or RUN=build/signoff/NAME/spec)
datasheet-plots: scripts/plot_datasheet.py | venv
	$(PYTHON) scripts/plot_datasheet.py $(RUN)

# device sweeps, EKV fit and sizing table
sizing: build/design/ekv_fit.json | venv
	$(PYTHON) design/sizing.py $< design/devices.csv

build/design/ekv_fit.json: design/sweep.py design/fit.py design/ekv.py | venv
	$(PYTHON) design/sweep.py build/design
	$(PYTHON) design/fit.py build/design $@

# self-checking logic bench on the RTL and the gate netlist in Icarus, run by scripts/logic_bench.sh
LOGIC_BENCH := tests/logic/pg_logic_tb.sv tests/logic/pg_logic_model.sv

logic-bench: build/logic/bench.vvp
	scripts/logic_bench.sh

# the gate netlist under its own module name, so that it can sit beside the RTL
build/logic/bench_gates.v: build/logic/pg_logic.json
	sed 's/^module pg_logic(/module pg_logic_gates(/' build/logic/pg_logic.v > $@
	@grep -q '^module pg_logic_gates(' $@ || { echo "no module pg_logic in build/logic/pg_logic.v"; exit 1; }

build/logic/bench.vvp: $(LOGIC_BENCH) rtl/pg_logic.sv build/logic/bench_gates.v
	iverilog -g2012 -gno-specify -s pg_logic_tb -o $@ $(LOGIC_BENCH) rtl/pg_logic.sv build/logic/bench_gates.v \
		$(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v > build/logic/bench_build.log 2>&1 \
		|| { grep -v 'sorry: ifnone' build/logic/bench_build.log; exit 1; }

# the logic through the kit's stock OpenROAD flow, outside make test
logic-flow:
	python3 scripts/logic_flow.py

test: all sizing logic-bench | venv
	$(PYTHON) -m pytest -q tests

# the whole circuit at the typical corner
system: all
	signoff sim $(CONFIG) system --corner typ

signoff: all
	signoff run $(CONFIG)

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES := startup bias_loop osc_supply output
CROSSING_CORNERS := ss_cold_low_bcs ff_hot_low_wcs ff_cold_high ss_hot_low
.PHONY: crossings

crossings: all
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
		echo "crossings: $$bench at $$corner"; \
		signoff sim crossings/paceguard.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner \
			> build/crossings/$$bench.$$corner.log 2>&1 || echo "crossings: $$bench at $$corner exited $$?"; \
		grep -E "^row |^$$bench $$corner" build/crossings/$$bench.$$corner.log || echo "crossings: no figure"; \
	done; done

# the period and the safety rows down to the brown-out level of each corner, outside CI: the model's interval with
# mismatch at the lowest level of 20 samples, rounded down to 10 mV, and the whole circuit at TC = 8 just above the
# highest, where READY is high on every sample (levels from the brownout_level bench)
BROWNOUT_FLOOR := typ:0.89:0.99 slow_cold:0.90:1.03 fast_hot:0.90:0.97
.PHONY: brownout-floor

brownout-floor: all
	@mkdir -p build/brownout_floor
	@for entry in $(BROWNOUT_FLOOR); do corner=$${entry%%:*}; levels=$${entry#*:}; \
		low=$${levels%%:*}; high=$${levels##*:}; \
		echo "brownout-floor: model at $$corner, $$low V"; \
		signoff sim $(CONFIG) model -j 2 --corner $$corner --at vdd=$$low --out build/brownout_floor/model_$$corner \
			> build/brownout_floor/model_$$corner.log 2>&1 || echo "brownout-floor: model at $$corner exited $$?"; \
		grep -E "^row interval " build/brownout_floor/model_$$corner.log || echo "brownout-floor: no interval at $$corner"; \
		echo "brownout-floor: system at $$corner, $$high V"; \
		signoff sim $(CONFIG) system -j 1 --corner $$corner --at vdd=$$high --out build/brownout_floor/system_$$corner \
			> build/brownout_floor/system_$$corner.log 2>&1 || echo "brownout-floor: system at $$corner exited $$?"; \
		grep -E "^row " build/brownout_floor/system_$$corner.log || echo "brownout-floor: no system figure at $$corner"; \
	done

clean:
	rm -rf build spec
