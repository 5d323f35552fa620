PYTHON ?= python3
IVERILOG ?= iverilog
CONFIG := signoff/denmur.toml

RTL := rtl/fbctl.sv rtl/fbctl_cosim.sv

.PHONY: all build sim test pytest signoff plots clean

all: build

build: build/fbctl.vvp

build/fbctl.vvp: $(RTL)
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ $(RTL)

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
