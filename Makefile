# ==========================================================================
# Makefile  vinca-sigma build, simulation and checks
# ==========================================================================
PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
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

# make crossings: block benches at the corners of benches/crossings.toml
CROSSINGS        ?= ss_cold_high ff_hot_low ff_cold ss_bcs ff_wcs sf_cold fs_cold sf_hot fs_hot
CROSSING_BENCHES ?= loop1 loop2 settle booster boot comparator adder clockgen

.PHONY: all size sim probe accuracy spectrum datasheet layout crossings check pytest signoff clean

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

# the harness's time-step control against a relative tolerance of 1e-4, outside CI
accuracy: build/dwa
	$(PYTHON) python/accuracy.py --out build/accuracy

crossings: build/dwa
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench-$$corner \
	    > build/crossings/$$bench-$$corner.log 2>&1; \
	  grep -E "^($$bench|row) " build/crossings/$$bench-$$corner.log || tail -3 build/crossings/$$bench-$$corner.log; \
	done; done

spectrum:
	$(PYTHON) python/plot_spectrum.py build/sim doc/spectrum.png

datasheet:
	$(PYTHON) python/datasheet.py build/signoff/modulator doc/results.rst build/signoff/integrator1

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

layout:
	mkdir -p build/layout
	$(KLAYOUT) layout/integrator1.py
	$(KLAYOUT) layout/integrator1_png.py

build/layout/integrator1.gds: layout/integrator1.py spice/integrator1.sp
	mkdir -p build/layout
	$(KLAYOUT) layout/integrator1.py

# --------------------------------------------------------------------------
# Checks
# --------------------------------------------------------------------------

check: build/dwa size pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build/dwa build/layout/integrator1.gds
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
