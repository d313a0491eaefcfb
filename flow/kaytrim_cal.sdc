set period 20.0

create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n cmp}]
set_load 0.02 [all_outputs]

# rst_n is asserted asynchronously but released by the ADC's controller on the same clock,
# at a rising edge in the loop testbench, so a plain delay from that edge times the release
# (recovery and removal at the falling edges) and no exception is needed.
set_input_delay -max 2.0 -clock clk [get_ports rst_n]
set_input_delay -min 0.0 -clock clk [get_ports rst_n]

# cmp is the comparator's latched decision, made at the rising edge within the 3 ns decision
# time and held until the next rising edge. It is sampled at the falling edge between, so plain
# delays from the rising edge describe it and need no multicycle path.
set_input_delay -max 3.0 -clock clk [get_ports cmp]
set_input_delay -min 0.0 -clock clk [get_ports cmp]

# The outputs leave the falling edge and steer the trim currents, which must settle before the
# decision at the next rising edge. Plain delays against that edge leave 5 ns to settle.
set_output_delay -max 5.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
