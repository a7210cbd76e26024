# Timing constraints of the axle_chain block at the specification's typical
# corner (1.2 V, 25 C).  test_sdc.py compares each value here with the
# specification and the template.
current_design axle_chain

set clk_name core_clock
set clk_port_name clk
set clk_period 10.0
set clk_io_pct 0.2

set clk_port [get_ports $clk_port_name]
create_clock -name $clk_name -period $clk_period $clk_port

set non_clock_inputs [all_inputs -no_clocks]
set_input_delay [expr $clk_period * $clk_io_pct] -clock $clk_name $non_clock_inputs
set_output_delay [expr $clk_period * $clk_io_pct] -clock $clk_name [all_outputs]

# Inputs driven as by a kit buffer, outputs loaded like a kit flop input pair.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $non_clock_inputs
set_load 0.006 [all_outputs]

# Design limits: the kit library's own defaults (default_max_transition,
# default_max_capacitance, default_max_fanout of its typical Liberty).
set_max_transition 2.5074 [current_design]
set_max_capacitance 0.3 [current_design]
set_max_fanout 8 [current_design]

# No on-chip-variation derate: one typical corner, no OCV figure is stated.
set_timing_derate -early 1.0
set_timing_derate -late 1.0
