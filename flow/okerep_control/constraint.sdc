# okerep_control at 40 MS/s. The flops take the falling edge, and the analog side works from the rising one.
current_design okerep_control

set period 25.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Comparator decisions
# above is valid 8 ns after the rising edge at the latest (the resolve limit) and holds until the next one.
set_input_delay -clock clk -max 8.0 [get_ports above*]
set_input_delay -clock clk -min 1.0 [get_ports above*]

# Reset falls within 4 ns of a rising edge (2 ns in the benches), well ahead of the falling edge.
set_input_delay -clock clk -max 4.0 [get_ports reset]
set_input_delay -clock clk -min 0.5 [get_ports reset]

# Trim codes and controls
# The trim DAC and the precharge latches need the second half of the cycle, so the outputs must settle
# within 6 ns of the falling edge.
set_output_delay -clock clk -max [expr {$period / 2.0 - 6.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Port loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Derates, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
