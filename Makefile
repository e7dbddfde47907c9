# Column ADC: build from source, check and sign off

PYTHON ?= python3
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONVERSION_RUN := build/signoff/adc.sim.conversion/spec/conversion/tt

.PHONY: all conversion boundaries hold-resolution crossings rtl string layout test tb check signoff

all: conversion

# one whole conversion bench at typical, codes against the ideal ones
conversion: rtl string layout
	signoff sim signoff/adc.toml conversion --corner tt
	$(PYTHON) measure/boundary.py --table $(CONVERSION_RUN)

# the middle boundary (D1 = 11 and 12) at tt, and the bottom one (x = 31.5, 32.5, 33.5) at ss_cold
boundaries: rtl string layout
	signoff sim signoff/adc.toml conversion --corner tt --at boundary=12 --at spread=1 --out build/sweeps/middle
	$(PYTHON) measure/boundary.py --table build/sweeps/middle/spec/conversion/tt_*
	signoff sim signoff/adc.toml conversion --corner ss_cold --at boundary=1 --at spread=1 --out build/sweeps/bottom
	$(PYTHON) measure/boundary.py --table build/sweeps/bottom/spec/conversion/ss_cold_*

# the hold bench at tt without mismatch, with each simulator setting tightened tenfold in turn
hold-resolution: rtl string layout
	signoff sim signoff/adc.toml hold --corner tt --samples 0 --out build/sweeps/hold_resolution/base
	signoff sim signoff/adc.toml hold --corner tt --samples 0 --at reltol_run=1e-5 --out build/sweeps/hold_resolution/reltol
	signoff sim signoff/adc.toml hold --corner tt --samples 0 --at chgtol_run=1e-15 --out build/sweeps/hold_resolution/chgtol
	signoff sim signoff/adc.toml hold --corner tt --samples 0 --at step_run=2e-11 --out build/sweeps/hold_resolution/step

# each block's shortest bench at the crossings of the ranges beyond the sign-off corners
CROSSINGS := ff_hot_low,ff_cold_high,ss_hot_bcs,ff_hot_wcs
crossings: rtl string layout
# (a missed row makes signoff sim exit non-zero; the table is printed first, then that status kept)
	signoff sim sweeps/crossings.toml ramp loop noise hold comparator sampler --corner $(CROSSINGS) \
	    --samples 0 -j 4 --out build/sweeps/crossings; status=$$?; \
	    cat build/sweeps/crossings/spec/table.md && exit $$status

# sequencer image for d_cosim
rtl:
	$(PYTHON) tb/run.py build

# the string netlist is generated; the committed copy must match its generator
string:
	mkdir -p build/gen
	$(PYTHON) cells/ramp_string.py -o build/gen/ramp_string.sp
	cmp build/gen/ramp_string.sp cells/ramp_string.sp

test:
	$(PYTHON) -m pytest -q tests

# sequencer cases in Icarus and the latch check in Yosys
tb:
	$(PYTHON) tb/run.py
	$(PYTHON) tb/run.py synth

check: rtl string layout test tb signoff

signoff: rtl string layout
	@for config in $(SIGNOFF_CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# drawn column slice from its Magic script
layout:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set" >&2; exit 1; }
	rm -f build/layout/slice.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/slice.tcl < /dev/null
	test -s build/layout/slice.gds
