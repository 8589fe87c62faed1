# ------------------------------------------------------------------------------
# Makefile - netlists, logic and sign-off of crux_tune
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON   ?= python3
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

CELLS    := lna_core lna_bias tank_bank rf_core peak_detector hold_pair strongarm supply_decap
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists logic level-tables layout extract setup calibrate test signoff crossings flow model-seeds tone-range touchstone datasheet clean

all: netlists logic layout extract

# Leaf netlists
# xschem runs that start together can exit with no netlist unless
# $HOME/.xschem exists and undo is kept in memory. rf_core finds its cells'
# symbols beside it.
netlists: $(NETLISTS)

build/netlist/rf_core.spice: xschem/lna_core.sch xschem/lna_bias.sch xschem/tank_bank.sch \
  xschem/lna_core.sym xschem/lna_bias.sym xschem/tank_bank.sym

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o build/netlist $<
	@test -s $@

# Drawn core
# Magic writes rppd without EXTBlock, which the kit's decks need to see a
# resistor, so the layer is added to the GDS afterwards.
layout: build/gds/rf_core.gds

# The script also writes the current-density table, rf_core_rules.txt, and
# the fill exclusion, rf_core_nofill.gds, beside the GDS.
build/gds/rf_core.gds: layout/rf_core.tcl layout/extblock.py
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rf_core.tcl < /dev/null
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# Extracted core with merged fingers
# Magic writes each MOS finger as a device of its own, which slows the
# whole-circuit transient, so the benches run on this copy.
extract: build/extracted/rf_core_merged.spice

build/extracted/rf_core_merged.spice: build/gds/rf_core.gds build/netlist/rf_core.spice layout/merge_fingers.py
	signoff extract signoff/rf_core.toml rf_core -D merged=
	$(PYTHON) layout/merge_fingers.py build/extracted/rf_core.spice $@

# Search logic for d_cosim
logic: build/logic/cal_search.vvp

build/logic/cal_search.vvp: rtl/cal_search.sv rtl/cal_search_cosim.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -s cal_search_cosim -o $@ $^

# Search logic through the stock OpenROAD flow
# The same script is the flow bench of sign-off.
flow:
	$(PYTHON) flow/run.py build/flow

# Level tables of the logic testbench, committed with their generator
level-tables:
	PYTHONPATH=python $(PYTHON) -m crux_model.level_tables tests/cases/levels.txt

# Python packages
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# Main job, tests and sign-off
# --samples 0 leaves out the mismatch rows, so the calibration runs once,
# at the typical corner, on one core.
calibrate: all setup
	signoff sim signoff/crux_tune.toml calibration --corner tt --samples 0 -j 1

test: all setup
	$(PYTHON) -m pytest -q

signoff: all setup
	signoff run signoff/crux_tune.toml

# Crossings of the ranges, outside CI
# Each block's shortest bench runs once at each crossing, and the table of
# what it printed goes into the design notes, failures too.
CROSSINGS_ALL    := ss_cold_high,ff_hot_low,ss_bcs,ff_wcs
CROSSINGS_SENSOR := $(CROSSINGS_ALL),sf,fs

crossings: all setup
	-signoff sim crossings/crossings.toml rf --corner $(CROSSINGS_ALL) --samples 0 -j 4
	-for bench in det_hold detector_loop detector_start detector_off; do \
	  signoff sim crossings/crossings.toml $$bench --corner $(CROSSINGS_SENSOR) --samples 0 -j 4; \
	done
	$(PYTHON) crossings/table.py rf det_hold detector_loop detector_start detector_off

# signoff sim kept whatever its rows say
# signoff sim exits 1 when a row misses, as it does when a run fails. The
# writers run whenever signoff could run, the missed rows are listed after
# them, and a row with no value still fails the target.
SIM_KEPT    := PYTHONPATH=python $(PYTHON) -m crux_measure.signoff_sim run
ROWS_MISSED := PYTHONPATH=python $(PYTHON) -m crux_measure.signoff_sim rows

# Touchstone files after calibration, every corner
TOUCHSTONE_CORNERS := tt,ss_hot,ss_cold,ff_hot,ff_cold

touchstone: all setup
	rm -f build/touchstone/*.s2p
	$(SIM_KEPT) build/touchstone/signoff.log signoff/crux_tune.toml rf \
	  --corner $(TOUCHSTONE_CORNERS) --samples 0 -j 5
	PYTHONPATH=python $(PYTHON) python/crux_measure/touchstone.py build/signoff/crux_tune.sim.rf/spec/rf build/touchstone
	@$(ROWS_MISSED) build/touchstone/signoff.log

# Datasheet curves from the typical corner
datasheet: all setup
	$(SIM_KEPT) build/datasheet/rf.log signoff/crux_tune.toml rf --corner tt --samples 0
	$(SIM_KEPT) build/datasheet/calibration.log signoff/crux_tune.toml calibration --corner tt --samples 0
	$(PYTHON) doc/curves.py
	$(KLAYOUT_PYTHON) layout/picture.py build/gds/rf_core.gds doc/figures/layout.png
	@$(ROWS_MISSED) build/datasheet/rf.log build/datasheet/calibration.log

# Both ends of the tone's range at every corner, and the busy supply at
# ss_hot, outside CI
# CI runs the weak end at ss_hot, the strong end at ss_cold and the busy
# supply at tt. Each log is kept whatever its rows say, and the missed rows
# are listed.
TONE_CORNERS := tt,ss_hot,ss_cold,ff_hot,ff_cold

tone-range: all setup
	$(SIM_KEPT) build/tone_range/weak.log signoff/crux_tune.toml calibration_weak \
	  --corner $(TONE_CORNERS) --samples 0 -j 5 --out build/tone_range/weak
	$(SIM_KEPT) build/tone_range/strong.log signoff/crux_tune.toml calibration_strong \
	  --corner $(TONE_CORNERS) --samples 0 -j 5 --out build/tone_range/strong
	$(SIM_KEPT) build/tone_range/busy.log signoff/crux_tune.toml calibration_busy \
	  --corner ss_hot --samples 0 -j 1 --out build/tone_range/busy
	@$(ROWS_MISSED) build/tone_range/weak.log build/tone_range/strong.log build/tone_range/busy.log

# Model search over mismatch seeds, outside CI
# Thirty mismatch samples of the model bench at each corner give the spread
# of the block offsets, and 1000 seeds drawn from it go to build/model_seeds.
# The record is written even when a sample misses a row, and the target
# then exits with signoff's status.
MODEL_SEED_CORNERS := tt,ss_hot,ss_cold,ff_hot,ff_cold

model-seeds: all setup
	@mkdir -p build/model_seeds
	started=$$(date +%s); \
	signoff sim signoff/crux_tune.toml model --corner $(MODEL_SEED_CORNERS) --samples 30 -j 2 \
	  --out build/model_seeds/runs > build/model_seeds/signoff.log 2>&1; status=$$?; \
	tail -n 5 build/model_seeds/signoff.log; \
	PYTHONPATH=python $(PYTHON) -m crux_model.seeds build/model_seeds/runs/spec/model build/model_seeds \
	  --started $$started || exit 1; \
	exit $$status

clean:
	rm -rf build
