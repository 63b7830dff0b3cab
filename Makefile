# ==========================================================================
# Makefile  vinca-sigma build, simulation and checks
# ==========================================================================
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# make sim CORNER=ss VDD=1.08 TEMP=-40
CORNER ?= tt
VDD    ?=
TEMP   ?=
corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot
SIM_CORNER := $(or $(corner_$(CORNER)),$(CORNER))
SIM_AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: all size sim probe spectrum datasheet layout check pytest signoff clean

all: build/dwa

# --------------------------------------------------------------------------
# Logic
# --------------------------------------------------------------------------

build/dwa: rtl/dwa_cosim.sv rtl/dwa.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# --------------------------------------------------------------------------
# Design
# --------------------------------------------------------------------------

size:
	mkdir -p build
	cd python && $(PYTHON) size.py --json ../build/size.json

sim: build/dwa
	@# a missed row still leaves waves to look at; the verdict is kept
	signoff sim signoff/modulator.toml sine --corner $(SIM_CORNER) $(SIM_AT) --out build/sim; \
	status=$$?; $(PYTHON) python/plot_sim.py build/sim build/sim/waves.png || exit 1; exit $$status

probe: build/dwa
	signoff sim signoff/modulator.toml probe --corner ss_cold --out build/probe

spectrum:
	$(PYTHON) python/plot_spectrum.py build/sim doc/spectrum.png

datasheet:
	$(PYTHON) python/datasheet.py build/signoff/modulator doc/results.rst

layout:
	@echo "integrator1 is not drawn yet: signoff/pending lists it" >&2
	@exit 1

# --------------------------------------------------------------------------
# Checks
# --------------------------------------------------------------------------

check: build/dwa size pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build/dwa
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
