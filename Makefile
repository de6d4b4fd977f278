# mudramp-tdc
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEMO_WIDTHS ?= 20n 75n 130n
TOLERANCES ?= 1e-4 1e-5
PLOT_RUNS ?= build/signoff/tdc
PLOTS ?= ramp,comparator,code,spectrum,sndr
PLOT_JOBS ?= 2

CROSSED_BENCHES ?= comp_delay comp_trip ramp droop restart deferred ref_loop startup
CROSSED_CORNERS ?= ff_hot_lowv,ss_cold_lowrc,ff_cold_highrc

.PHONY: setup demo tolerance crossed check test rtl logic flow signoff pending clean layout layout-plot datasheet-plots model-sweep

# Install the Python packages the scripts and tests import
setup: build/.setup
build/.setup: requirements.txt
	@echo "setup: installing Python packages"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# Convert a few widths on transistors at the typical corner, side by side
# signoff sim exits non-zero while a row has no figure, so the demo judges the result line itself.
demo: setup layout
	@mkdir -p build/demo
	@pids=""; for width in $(DEMO_WIDTHS); do \
	  echo "demo: converting $$width at tt"; \
	  $(SIGNOFF) sim signoff/tdc.toml conversion --corner tt --at width=$$width -j 1 --out build/demo/$$width \
	    > build/demo/$$width.log 2>&1 & pids="$$pids $$!"; \
	done; \
	set -- $$pids; status=0; for width in $(DEMO_WIDTHS); do \
	  wait $$1; shift; \
	  line=$$(grep "^conversion tt width=$$width: code_err_pct=" build/demo/$$width.log) \
	    || { echo "demo: no conversion at $$width, see build/demo/$$width.log"; status=1; continue; }; \
	  echo "$$line" | sed -E 's/.*code_err_pct=([^,]*),.*mean_d=([^,]*), code_ns=([^,]*), h_ns=([^,]*),.*/demo: '"$$width"' reads as a mean code of \2 flips, or \3 ns with h = \4 ns (error \1 % of full scale)/'; \
	done; exit $$status

# Rerun one conversion at several reltol values and compare P1 and the code error
tolerance: setup layout
	@mkdir -p build/tolerance
	@for reltol in $(TOLERANCES); do \
	  echo "tolerance: conversion at tt, 20 ns, reltol $$reltol"; \
	  TDC_RELTOL=$$reltol $(SIGNOFF) sim signoff/tdc.toml conversion --corner tt --at width=20n \
	    --out build/tolerance/$$reltol > build/tolerance/$$reltol.log 2>&1 & \
	done; wait
	$(PYTHON) -m tdc.tolerance $(foreach reltol,$(TOLERANCES),build/tolerance/$(reltol).log)

# Run the short benches once at the crossed corners, which CI does not run
crossed: setup layout
	@mkdir -p build
	@$(SIGNOFF) sim corners/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --out build/crossed \
	  > build/crossed.log 2>&1; status=$$?; cat build/crossed.log; exit $$status

# Rerun the model from a parameter file at several sine amplitudes
MODEL_PARAMS ?= build/signoff/model_tt/spec/model/tt/model.params
MODEL_AMPLITUDES ?= -80 -60 -40 -20 -10 -6 -3 -1
model-sweep: setup
	@test -s $(MODEL_PARAMS) || { echo "model-sweep: no $(MODEL_PARAMS), run the model bench first"; exit 1; }
	@mkdir -p build/model_sweep
	@for amplitude in $(MODEL_AMPLITUDES); do \
	  result=$$($(PYTHON) -m tdc.model --params $(MODEL_PARAMS) --amplitude-dbfs $$amplitude \
	    --out build/model_sweep/$$amplitude) || exit 1; \
	  echo "$$result" | sed -n "s/^sndr_db = /model-sweep: $$amplitude dBFS, SNDR (dB) /p"; \
	done

# Run every test of the project's own code
check: setup rtl
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) validate signoff/tdc.toml
	$(SIGNOFF) validate signoff/tdc_slice.toml

# Compile the logic once as a syntax and elaboration check
rtl:
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/tdc_logic.vvp -s tdc_logic rtl/*.sv

# Run the logic testbench and the reset test around the model
logic:
	$(PYTHON) benches/logic.py

# Take the logic through the OpenROAD flow at the slow and fast corners
flow:
	$(PYTHON) flow/run.py

# Run the whole sign-off on each configuration
signoff: setup layout
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff: $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# Draw the slice's layout from the kit's device generators
# Magic's own output goes to build/layout/magic.log, and its tail is shown when it fails.
layout:
	@mkdir -p build/layout
	@rm -f build/layout/tdc_slice.gds
	@echo "layout: drawing the slice in Magic, log in build/layout/magic.log"
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/tdc_slice.tcl \
	  </dev/null >build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s build/layout/tdc_slice.gds || { tail -20 build/layout/magic.log; echo "layout: no GDS written"; exit 1; }

# Draw a small picture of the slice's layout
layout-plot: layout
	$(PYTHON) layout/plot.py build/layout/tdc_slice.gds doc/tdc_slice_layout.png

# Draw the datasheet's plots from a sign-off run into doc/
# Name each run under its plots with PLOT_NAMES, for example PLOT_NAMES="build/signoff/tdc=signoff-run-abc1234".
datasheet-plots: setup
	$(PYTHON) -m tdc.plots $(PLOT_RUNS) --plots $(PLOTS) --out doc --jobs $(PLOT_JOBS) $(foreach name,$(PLOT_NAMES),--name $(name))

pending:
	@cat signoff/pending

clean:
	rm -rf build
