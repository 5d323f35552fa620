PYTHON ?= python3
IVERILOG ?= iverilog
CONFIG := signoff/denmur.toml

RTL := rtl/fbctl.sv rtl/fbctl_cosim.sv
# Short divide counts for the inject bench, so that 1 ms holds several events.
SHORT_COUNTS := -P fbctl_cosim.X1=3 -P fbctl_cosim.X2=5 -P fbctl_cosim.DSM_INPUT=554

.PHONY: all build sim test pytest signoff plots clean

all: build

build: build/fbctl.vvp build/fbctl_short.vvp

build/fbctl.vvp: $(RTL)
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ $(RTL)

build/fbctl_short.vvp: $(RTL)
	@mkdir -p build
	$(IVERILOG) -g2012 $(SHORT_COUNTS) -o $@ $(RTL)

sim: build
	signoff sim $(CONFIG) capture --corner tt

test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# Datasheet plots, from typical-corner runs of the benches they show.
plots: build
	signoff sim $(CONFIG) ac --corner tt
	signoff sim $(CONFIG) capture --corner tt
	signoff sim $(CONFIG) testmode --corner tt
	$(PYTHON) -m denmur.plots

clean:
	rm -rf build
