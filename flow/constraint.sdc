# Self-test logic constraints

current_design selftest

# Define the 10 MHz test clock
set tclk_period 100.0
create_clock -name tclk -period $tclk_period [get_ports tclk]

# Declare the gated strobe
# comp_clk is TCLK through the enable gate, and -combinational keeps the
# enable register out of its latency. At synthesis the comp_clk net's
# driver is that gate, and the flow carries the pin in the SDC it writes.
set comp_clk_driver [get_pins -of_objects [get_nets comp_clk] -filter "direction == output"]
create_generated_clock -name comp_clk -combinational -divide_by 1 \
    -source [get_ports tclk] $comp_clk_driver

# Budget the tester pins
# TEST and TRST_N come from the tester, 20% into the period.
set_input_delay 20.0 -clock tclk [get_ports {test trst_n}]

# Budget the comparator decision
# dec settles within 10 ns of the strobe, and at the
# earliest 0.3 ns after it.
set_input_delay -max 10.0 -clock comp_clk [get_ports dec]
set_input_delay -min 0.3 -clock comp_clk [get_ports dec]

# Budget the outputs
# The testmux, the tester and the detector read 20% before the edge.
# comp_clk leaves as a clock, so it has no output delay.
set data_outputs [get_ports {test_en rf_pol lo_pol sig[*] pass done dec_out}]
set_output_delay 20.0 -clock tclk $data_outputs
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
