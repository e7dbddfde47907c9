# Column ADC: build from source, check and sign off

PYTHON ?= python3
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONVERSION_RUN := build/signoff/adc.sim.conversion/spec/conversion/tt

.PHONY: all conversion boundaries carries load-cut redundancy hold-resolution crossings startup model-records rtl string layout test tb check signoff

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

# the fine trip at the Gray carries at ss_cold and ss_hot: each run is the mid-scale conversion and
# three inputs whose crossing falls next to a carry of Gray bit 4 or 5 (levels 16, 32 and 48), or
# next to plain levels for the comparator's own threshold (design note on the fine trip at the carries)
CARRY_RUNS := ss_cold:first:507.67,523.67,986.72 ss_cold:level32:523.52,523.32,523.12 \
    ss_cold:level48:507.37,507.15,506.92 ss_cold:plain:527.67,531.67,535.67 \
    ss_hot:first:507.85,523.85,986.85 ss_hot:level16_32:506.49,522.32,521.32
carries: rtl string layout
	@for run in $(CARRY_RUNS); do \
	    corner=$${run%%:*}; rest=$${run#*:}; name=$${rest%%:*}; inputs=$${rest#*:}; \
	    x1=$${inputs%%,*}; rest=$${inputs#*,}; x2=$${rest%%,*}; x3=$${rest#*,}; \
	    out=build/sweeps/carries/$${corner}_$$name; \
	    signoff sim signoff/adc.toml conversion --corner $$corner --samples 0 \
	        --at x1=$$x1 --at x2=$$x2 --at x3=$$x3 --out $$out >/dev/null; \
	    echo "$$corner $$name: x1..x3 = $$inputs"; \
	    $(PYTHON) measure/boundary.py --table $$out/spec/conversion/$${corner}_* || exit 1; \
	done

# half of the other columns' load cut from the bus at edge 40, against the unchanged bench, at tt
load-cut: rtl string layout
	mkdir -p build/sweeps/load_cut
	patch -s -o build/sweeps/load_cut/conversion.sp benches/conversion.sp sweeps/load_cut.patch
	signoff sim signoff/adc.toml conversion --corner tt --samples 0 --out build/sweeps/load_cut/reference
	$(PYTHON) measure/boundary.py --table build/sweeps/load_cut/reference/spec/conversion/tt
	signoff sim sweeps/load_cut.toml load_cut --corner tt --samples 0 --out build/sweeps/load_cut/cut_40
	$(PYTHON) measure/boundary.py --table build/sweeps/load_cut/cut_40/spec/load_cut/tt

# the redundancy in total at ss_cold, 16 mismatch samples of the whole circuit: three inputs just
# below the middle boundary's coarse decision, where a late coarse trip pushes D2 towards 63
redundancy: rtl string layout
	signoff sim signoff/adc.toml conversion --corner ss_cold --samples 16 -j 4 --at x1=380.3 --at x2=381.8 \
	    --at x3=383.3 --out build/sweeps/redundancy
	@for folder in build/sweeps/redundancy/spec/conversion/ss_cold_*; do \
	    echo "$$folder"; $(PYTHON) measure/boundary.py --table $$folder || exit 1; \
	done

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

# VREF's settling on its offset loop after power-up, at the four sign-off corners (the datasheet's
# start-up time; sweeps/startup.sp)
# (the bench has no limit rows, so its figures are the lines that signoff sim prints)
startup: string
	signoff sim sweeps/startup.toml startup --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 4 \
	    --out build/sweeps/startup

# the model bench at every corner, then a ramp histogram of 64 hits a code and a sine of 16384
# samples on each corner's parameters (design note on the model's records)
MODEL_CORNERS := tt ss_cold ss_hot ff_hot
model-records: rtl string layout
	signoff sim signoff/adc.toml model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) -j 2 \
	    --out build/model_records/bench; status=$$?; \
	    cat build/model_records/bench/spec/table.md; \
	    $(PYTHON) model/records.py $(foreach corner,$(MODEL_CORNERS),build/model_records/bench/spec/model/$(corner)/parameters.txt) \
	        --out build/model_records/long && exit $$status

space := $(empty) $(empty)
comma := ,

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
