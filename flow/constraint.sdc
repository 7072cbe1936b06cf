# ============================================================================
# constraint.sdc -- sequencer timing constraints
# ============================================================================

current_design apuchop_seq

create_clock -name clk -period 5000 [get_ports clk]
# Hold gets a small margin of its own. The 1 ns of setup would make the flow
# pad every short path with delay cells that the SPICE netlist does not have.
set_clock_uncertainty -setup 1    [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# pd is asynchronous by definition and its release is synchronized inside, so
# neither its recovery nor its paths to the outputs are timed.
set_false_path -from [get_ports pd]

# The outputs feed level shifters in the analog domain, which have no clock.
set_false_path -to [all_outputs]
