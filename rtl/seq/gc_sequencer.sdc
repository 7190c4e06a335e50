# gc_sequencer constraints
create_clock -name clk -period 2000 [get_ports CLK]
set_input_transition 0.2 [get_ports {CLK EN}]
set_load 0.02 [all_outputs]

# EN is the asynchronous reset and enters through its own synchroniser. The enables are
# combinational from EN and carry no clock, so only HOLD and READY are timed at the ports.
set_false_path -from [get_ports EN]
set_output_delay 0 -clock clk [get_ports {HOLD READY}]

# sign-off derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
