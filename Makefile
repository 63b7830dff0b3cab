# ==========================================================================
# Makefile  vinca-sigma build, simulation and checks
# ==========================================================================
PDK_ROOT ?= /opt/pdk
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# Every Python step, the bench post lines of signoff included, runs in the
# virtual environment of requirements.txt, which comes first on PATH.
VENV        := build/venv
VENV_READY  := $(VENV)/requirements.txt
PYTHON      := $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# make sim CORNER=ss VDD=1.08 TEMP=-40
# Taken from the command line only: TEMP is often a folder in the environment.
ifneq ($(origin CORNER),command line)
CORNER := tt
endif
ifneq ($(origin VDD),command line)
VDD :=
endif
ifneq ($(origin TEMP),command line)
TEMP :=
endif
corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot
SIM_CORNER := $(or $(corner_$(CORNER)),$(CORNER))
SIM_AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

# supply and temperature ranges of the specification
VDD_MIN  := 1.08
VDD_MAX  := 1.32
TEMP_MIN := -40
TEMP_MAX := 85

# make crossings: block benches at the corners of benches/crossings.toml
CROSSINGS        ?= ss_cold_high ff_hot_low ff_cold ss_bcs ff_wcs sf_cold fs_cold sf_hot fs_hot
CROSSING_BENCHES ?= loop1 loop2 settle booster boot comparator adder clockgen

# sign-off runs that make datasheet reads
DATASHEET_RUNS := build/signoff/modulator build/signoff/integrator1

# --------------------------------------------------------------------------
# Arguments
# --------------------------------------------------------------------------
# Checked while the Makefile is read, so a refusal comes before any
# prerequisite is built.

# a single plain or exponent number, with no character that awk could misread
numeric := 0 1 2 3 4 5 6 7 8 9 . e E + -
leftover = $(if $(2),$(call leftover,$(subst $(firstword $(2)),,$(1)),$(wordlist 2,99,$(2))),$(1))
number   = $(if $(filter 1,$(words $(1))),$(if $(call leftover,$(1),$(numeric)),,$(shell awk -v x='$(1)' 'BEGIN { if (x ~ /^[+-]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][+-]?[0-9]+)?$$/) print "yes" }')))
within   = $(shell awk -v x='$(1)' 'BEGIN { if (x + 0 >= $(2) && x + 0 <= $(3)) print "yes" }')
# check_arg NAME,MIN,MAX,UNIT,WORDS: a number within the specification's range
check_arg = $(if $(call number,$($(1))),$(if $(or $(filter 1,$(ALLOW_OUTSIDE)),$(call within,$($(1)),$(2),$(3))),,$(error $(1)=$($(1)) is outside the specified $(2) to $(3) $(4): add ALLOW_OUTSIDE=1 to simulate it anyway)),$(error $(1)=$($(1)) is not a number of $(5)))

ifneq ($(filter sim,$(MAKECMDGOALS)),)
  corners := $(shell awk '/^\[\[/ { corner = ($$0 == "[[corner]]") } corner && $$1 == "name" { gsub(/"/, "", $$3); print $$3 }' signoff/modulator.limits.toml)
  ifeq ($(corners),)
    $(error no [[corner]] names read from signoff/modulator.limits.toml)
  endif
  ifneq ($(filter $(SIM_CORNER),$(corners)),$(or $(SIM_CORNER),-))
    $(error CORNER=$(CORNER) is not a corner: give tt, ss, ff or one of $(corners))
  endif
  $(if $(VDD),$(call check_arg,VDD,$(VDD_MIN),$(VDD_MAX),V,volts))
  $(if $(TEMP),$(call check_arg,TEMP,$(TEMP_MIN),$(TEMP_MAX),C,degrees C))
endif

# inputs of spectrum and datasheet, unless the same make call makes them
ifneq ($(filter spectrum,$(MAKECMDGOALS)),)
  ifeq ($(filter sim,$(MAKECMDGOALS)),)
    ifeq ($(shell find build/sim -name sine.raw 2>/dev/null),)
      $(error no sine.raw under build/sim: run make sim first)
    endif
  endif
endif
ifneq ($(filter datasheet,$(MAKECMDGOALS)),)
  ifeq ($(filter signoff check,$(MAKECMDGOALS)),)
    missing := $(filter-out $(wildcard $(DATASHEET_RUNS:%=%/spec/values.csv)),$(DATASHEET_RUNS:%=%/spec/values.csv))
    ifneq ($(missing),)
      $(error no $(firstword $(missing)): run make signoff first)
    endif
  endif
endif

.PHONY: all venv size sim probe accuracy spectrum datasheet layout crossings check pytest signoff clean

all: build/dwa

# --------------------------------------------------------------------------
# Python
# --------------------------------------------------------------------------

venv: $(VENV_READY)

# Debian's python3 makes no virtual environment without python3-venv.
$(VENV_READY): requirements.txt
	@mkdir -p build
	@command -v python3 >/dev/null || { echo "no python3 on PATH: install the Debian package python3" >&2; exit 1; }
	@$(VENV)/bin/python3 -m pip --version >/dev/null 2>&1 || { rm -rf $(VENV); echo "python3 -m venv $(VENV)"; \
	  python3 -m venv $(VENV) >build/venv.log 2>&1 || { rm -rf $(VENV); \
	  echo "python3 -m venv failed (build/venv.log): install the Debian package python3-venv" >&2; exit 1; }; }
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

# --------------------------------------------------------------------------
# Logic
# --------------------------------------------------------------------------

build/dwa: rtl/dwa_cosim.sv rtl/dwa.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# --------------------------------------------------------------------------
# Design
# --------------------------------------------------------------------------

size: $(VENV_READY)
	mkdir -p build
	cd python && $(PYTHON) size.py --json ../build/size.json

sim: build/dwa build/layout/integrator1.gds $(VENV_READY)
	@# a missed row still leaves waves to look at; the verdict is kept
	signoff sim signoff/modulator.toml sine --corner $(SIM_CORNER) $(SIM_AT) --out build/sim; \
	status=$$?; $(PYTHON) python/plot_sim.py build/sim build/sim/waves.png || exit 1; exit $$status

probe: build/dwa build/layout/integrator1.gds $(VENV_READY)
	signoff sim signoff/modulator.toml probe --corner ss_cold --out build/probe

# the harness's time-step control against a relative tolerance of 1e-4, outside CI
accuracy: build/dwa $(VENV_READY)
	$(PYTHON) python/accuracy.py --out build/accuracy

crossings: build/dwa build/layout/integrator1.gds $(VENV_READY)
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench-$$corner \
	    > build/crossings/$$bench-$$corner.log 2>&1; \
	  grep -E "^($$bench|row) " build/crossings/$$bench-$$corner.log || tail -3 build/crossings/$$bench-$$corner.log; \
	done; done

spectrum: $(VENV_READY)
	$(PYTHON) python/plot_spectrum.py build/sim doc/spectrum.png

# RUN names the run in the tables, for example RUN="CI run of b090fac"
RUN ?= sign-off run in build/signoff
datasheet: $(VENV_READY)
	$(PYTHON) python/datasheet.py "$(RUN)" doc/results.rst $(DATASHEET_RUNS)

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

pytest: $(VENV_READY)
	$(PYTHON) -m pytest -q tests

signoff: build/dwa build/layout/integrator1.gds $(VENV_READY)
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
