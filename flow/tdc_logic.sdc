# Converter logic constraints
current_design tdc_logic

# Carrier clock and the two counting clocks
# The oscillators run at 17 to 36 ns a period over the corners, so 16 ns
# leaves a margin on the fastest. The falling edge is placed at 8 ns, because
# flips of either direction come at least 8 ns apart and each counter has its
# own falling-edge register set.
create_clock -name clk -period 200.0 [get_ports clk]
create_clock -name ck1 -period 16.0 -waveform {0.0 8.0} [get_ports ck1]
create_clock -name ck2 -period 16.0 -waveform {0.0 8.0} [get_ports ck2]
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate every cell and wire by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load like the converter's buffers
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_input_transition 0.3 [get_ports {clk ck1 ck2}]

# Outputs and reset against the carrier clock
set_output_delay 40.0 -clock clk [all_outputs]
set_input_delay 40.0 -clock clk [get_ports rst_n]

# Counter to sample crossing
# Each pulse falls at least 5 ns before a rising clk and rises at least 5 ns
# after it, with both oscillators stopped in between, so no ck edge comes near
# clk's hold window and the crossing has no hold check. A flip that completes
# in the hold can put the last ck edge less than 4 ns before clk at the slow
# corners, later the nearer the stop is to the deferral boundary. The routed
# crossing's setup slack against this 4 ns bound covers such an edge.
set counting [get_clocks {ck1 ck2}]
set_max_delay 4.0 -from $counting -to [get_clocks clk]
set_false_path -hold -from $counting -to [get_clocks clk]

# Reset into the counting domains
# rst_n is released while the converter is held in its own rst, so neither
# oscillator runs and no ck edge can meet the release.
set_false_path -from [get_ports rst_n] -to $counting
