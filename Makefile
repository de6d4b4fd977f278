# mudramp-tdc
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEMO_WIDTHS ?= 20n,75n,130n

.PHONY: setup demo check test rtl signoff pending clean layout layout-plot

# Install the Python packages the scripts and tests import
setup: build/.setup
build/.setup: requirements.txt
	@echo "setup: installing Python packages"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# Convert a few widths on transistors at the typical corner
demo: setup
	$(SIGNOFF) sim signoff/tdc.toml conversion --corner tt --at width=$(DEMO_WIDTHS)

# Run every test of the project's own code
check: setup rtl
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) validate signoff/tdc.toml
	$(SIGNOFF) validate signoff/tdc_slice.toml

# Compile the logic once as a syntax and elaboration check
rtl:
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/tdc_logic.vvp -s tdc_logic rtl/*.sv

# Run the whole sign-off on each configuration
signoff: setup
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff: $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# Draw the slice's layout from the kit's device generators
layout:
	@mkdir -p build/layout
	rm -f build/layout/tdc_slice.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/tdc_slice.tcl </dev/null
	@test -s build/layout/tdc_slice.gds

# Draw a small picture of the slice's layout
layout-plot: layout
	$(PYTHON) layout/plot.py build/layout/tdc_slice.gds doc/tdc_slice_layout.png

pending:
	@cat signoff/pending

clean:
	rm -rf build
