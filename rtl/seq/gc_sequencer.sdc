# gc_sequencer constraints
create_clock -name clk -period 2000 [get_ports CLK]
set_input_transition 0.2 [get_ports {CLK EN MODE}]
set_load 0.02 [all_outputs]

# EN is the asynchronous reset and enters through its own synchroniser, and MODE is settled
# before the CLK fall that takes it. AGND_EN and BIAS_EN are combinational from EN and carry no
# clock, so only the flop outputs are timed at the ports.
set_false_path -from [get_ports {EN MODE}]
set_output_delay 0 -clock clk [get_ports {HOLD READY BRIDGE_EN BRG_HOLD}]

# sign-off derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
