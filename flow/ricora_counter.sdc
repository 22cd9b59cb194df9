# Ricora counter constraints

current_design ricora_counter

# Clock
set clock_period 1000.0
create_clock -name clk -period $clock_period [get_ports clk]

# Port drive and load
set data_inputs [get_ports {dec en pd rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_load 0.02 [all_outputs]

# Port budgets
# Inputs change within 200 ns after CLK rises (DEC well within it), and the outputs must settle
# 200 ns before the next rising edge.
set_input_delay -clock clk -max 200.0 $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs
set_output_delay -clock clk -max 200.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derates, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
