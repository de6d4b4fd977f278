# Converter logic on sky130hd
export DESIGN_NAME = tdc_logic
export DESIGN_NICKNAME = tdc_logic
export PLATFORM = sky130hd
ifeq ($(TDC_ROOT),)
export TDC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
endif

export VERILOG_FILES = $(TDC_ROOT)/rtl/tdc_counter.sv \
                       $(TDC_ROOT)/rtl/tdc_dcf.sv \
                       $(TDC_ROOT)/rtl/tdc_sinc3.sv \
                       $(TDC_ROOT)/rtl/tdc_logic.sv
export SDC_FILE = $(TDC_ROOT)/flow/tdc_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# At 1.60 V the ss cells are slower at -40 C than at 100 C (temperature
# inversion), and the ff flip-flops switch fastest at 1.95 V and -40 C. The
# kit has no ff library above 1.95 V, so the last 30 mV of the 1.98 V supply
# is left to the hold margin.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# With the default 1 um core margin a met3 shape at a row end came 0.25 um
# from an edge pin on met3, which the KLayout DRC flags (m3.2) and the
# router did not.
export CORE_UTILIZATION = 30
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.6
export SYNTH_ARGS = -noabc

# Run settings
export OR_SEED = 1
export NUM_CORES = 2
