# Every Python step, signoff's post scripts and command benches included, runs in the
# project's own virtual environment, because a system Python may refuse pip installs.
BASE_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python3
IVERILOG ?= iverilog
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/denmur.toml

RTL := rtl/fbctl.sv rtl/fbctl_cosim.sv
MODEL := rtl/fbctl.sv rtl/afe_model.sv bench/model/model_tb.sv
VERILATOR ?= verilator
# No -march=native: gcc 12 miscompiles under it on some hosts.
VERILATOR_FLAGS := --binary --timing -O3 -j 2 --top-module model_tb
DRAWN := ota cmfb
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all setup build layout sim test pytest signoff plots crossings crossing sweep powerup clean

all: build

# PYTHON PACKAGES
# Installed once into build/venv, with the test extra, so that a fresh checkout needs no
# other set-up step.
setup: build/.setup

build/.setup: pyproject.toml
	@mkdir -p build
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check ".[test]"
	@touch $@

build: build/fbctl.vvp build/model/model_tb build/model/lanes_tb build/model/landed_tb build/model/fixed_tb layout

build/fbctl.vvp: $(RTL)
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ $(RTL)

# MODEL
# One Verilator build serves every corner: the block figures reach the model as plusargs.
# $(call verilate,NAME,FLAGS,SOURCES)
define verilate
	@mkdir -p build/model
	$(VERILATOR) $(VERILATOR_FLAGS) $(2) -Mdir build/model/$(1).obj -o $(1) $(3) >build/model/$(1).log 2>&1 || { tail -20 build/model/$(1).log; exit 1; }
	cp build/model/$(1).obj/$(1) build/model/$(1)
endef

build/model/model_tb: $(MODEL)
	$(call verilate,model_tb,,$(MODEL))

# Eight lanes, for the recovery, tone, exit, step and free runs.
build/model/lanes_tb: $(MODEL)
	$(call verilate,lanes_tb,-GSTATES=1,$(MODEL))

# LAYOUT
# Each script runs in build/layout, where Magic leaves its generated device cells,
# and writes CELL.gds there.
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../$< </dev/null >$*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "$@ was not written"; tail -20 build/layout/$*.log; exit 1; }

sim: setup build
	signoff sim $(CONFIG) capture --corner tt

test: setup build pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# CROSSINGS
# Each block's shortest bench at the crossings of the ranges, outside CI. Benches run
# side by side and corners one after another, because a bench's runs share one folder.
# The sign-off corners come first in the table, for comparison.
CROSSINGS := tt ss_cold ff_hot ss_1v62_m20 ff_1v62_70 sf_1v62_m20 sf_1v98_70 fs_1v62_m20 fs_1v98_70 ss_rc_low ff_rc_high
CROSSING_BENCHES := ac noise stab startup inject leakage power capture testmode satdet
# satdet's 30 mismatch samples are judged at the sign-off corners alone, because at every
# crossing they would take longer than the rest of the run.
CROSSING_NO_SAMPLES := satdet

crossings: setup build
	@rm -rf build/crossings && mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  ( samples=""; case " $(CROSSING_NO_SAMPLES) " in *" $$bench "*) samples="--samples 0" ;; esac; \
	    for corner in $(CROSSINGS); do \
	      signoff sim bench/crossings.toml $$bench --corner $$corner $$samples >build/crossings/$$bench-$$corner.log 2>&1; \
	      mkdir -p build/crossings/$$bench-$$corner; \
	      cp build/signoff/crossings.sim.$$bench/spec/table.md build/crossings/$$bench-$$corner/ 2>/dev/null; \
	    done ) & \
	done; wait
	$(PYTHON) -m denmur.crossings build/crossings bench/crossings.toml "$(CROSSINGS)" "$(CROSSING_BENCHES)" doc/crossings.md

# One bench at one crossing, rerun into the committed table, for a cell that a full run
# left out: make crossing BENCH=ac CORNER=sf_1v98_70
crossing: setup build
	@test -n "$(BENCH)" -a -n "$(CORNER)" || { echo "make crossing needs BENCH and CORNER"; exit 1; }
	@rm -rf build/crossings/$(BENCH)-$(CORNER) build/crossings/$(BENCH)-$(CORNER).run && mkdir -p build/crossings/$(BENCH)-$(CORNER)
	signoff sim bench/crossings.toml $(BENCH) --corner $(CORNER) -j 2 --out build/crossings/$(BENCH)-$(CORNER).run
	cp build/crossings/$(BENCH)-$(CORNER).run/spec/table.md build/crossings/$(BENCH)-$(CORNER)/
	$(PYTHON) -m denmur.crossings update build/crossings bench/crossings.toml $(BENCH) $(CORNER) doc/crossings.md

# PACING SWEEP
# Phase offset against tone frequency on the model, outside CI (about 35 minutes on 8
# cores): the product pacing over two start states, and the landed and fixed-rate
# pacings over one, with block figures from a model bench run at tt. Writes doc/sweep.csv,
# its summary doc/sweep.md and doc/plots/phase_offset.png (build/venv/bin/python3 -m pip install '.[plot]').
SWEEP_BINARIES := build/model/sweep_tb build/model/landed_tb build/model/fixed_tb
SWEEP_JOBS ?= 7

build/model/sweep_tb: $(MODEL)
	$(call verilate,sweep_tb,-GSTATES=2 -GSTATE_STRIDE=4,$(MODEL))

build/model/fixed_tb: $(MODEL)
	$(call verilate,fixed_tb,-GX1=1000 -GX2=2000 -GSWING=0 -GSTEP=0 -GSTATES=1,$(MODEL))

build/model/landed_tb: $(MODEL) tests/cases/fbctl_landed.sv
	$(call verilate,landed_tb,+define+LANDED_PACING -GSTATES=1,tests/cases/fbctl_landed.sv $(MODEL))

sweep: setup build $(SWEEP_BINARIES)
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) -m denmur.sweep --jobs $(SWEEP_JOBS) --parameters build/signoff/denmur.sim.model/spec/model/tt/model_phase/command.txt
	$(PYTHON) -m denmur.plots phase_offset

# TRANSISTOR POWER-UP
# Whole circuit from supplies at 0 with no settled start, outside CI: 150 ms with test_mode
# held (about three hours of one thread at one corner), and 40 ms in normal mode with
# saturation recovery on short PERSIST and HOLD and no hold (under two hours), each at tt
# and ss_cold, all four side by side.
# doc/powerup.md gives the results.
powerup: setup build
	signoff sim bench/powerup.toml powerup powerup_free --corner tt,ss_cold -j 4 --out build/powerup
	$(PYTHON) -m denmur.powerup plot build/powerup/spec/powerup/tt doc/plots/powerup_transistor.png tt
	$(PYTHON) -m denmur.powerup plot build/powerup/spec/powerup_free/tt doc/plots/powerup_free_transistor.png tt

# Datasheet plots, from typical-corner runs of the benches they show and the sweep's
# table (make sweep), and layout pictures of the drawn blocks and of the routed
# controller (python3 flow/run).
plots: setup build
	signoff sim $(CONFIG) ac --corner tt
	signoff sim $(CONFIG) noise --corner tt
	signoff sim $(CONFIG) capture --corner tt
	signoff sim $(CONFIG) testmode --corner tt
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) -m denmur.plots
	$(PYTHON) -m denmur.layout_plot $(DRAWN) fbctl

clean:
	rm -rf build
