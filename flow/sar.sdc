# CLOCK
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
# Every input comes from a kit gate or the comparator's latch, and every output drives a buf_2
# or the clock gate.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# DECISION
# The comparator is strobed at the falling edge and answers within 10 ns, so decision is
# timed from that edge.
set_input_delay -clock clk -clock_fall -max 10 [get_ports decision]
set_input_delay -clock clk -clock_fall -min 0 [get_ports decision]

# ENABLE
# en clears the synchroniser asynchronously and its release is synchronised, so it keeps a
# bound on its delay and has no hold check.
set_max_delay 10 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# OUTPUTS
# compare must pass the clock gate's latch before the falling edge that it gates.
set_output_delay -clock clk -clock_fall -max 2 [get_ports compare]
set_output_delay -clock clk -max 20 [get_ports {code[*] done settle}]
set_output_delay -clock clk -min 0 [get_ports {code[*] done compare settle}]
