current_design march_cminus

# CLOCK
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ENVIRONMENT
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# MACRO PINS
# The BIST pins are launched at the falling edge of CLK and captured by the macro's input
# flip-flops at the rising edge, so they are half-cycle paths. 1.0 ns is left for the BIST mux
# and the flip-flop setup behind the pins, and the hold of 0.3 ns covers the macro's internal
# clock delay of 0.15 ns.
set bist_outputs [get_ports {bist_ce bist_we bist_a[*] bist_d[*]}]
set_output_delay -max 1.0 -clock clk $bist_outputs
set_output_delay -min -0.3 -clock clk $bist_outputs

# Q settles at most 4.0 ns (the specification's access time) after the rising edge and is taken
# at the falling edge, another half-cycle path. It changes no earlier than 1.0 ns after the edge.
set_input_delay -max 4.0 -clock clk [get_ports {q[*]}]
set_input_delay -min 1.0 -clock clk [get_ports {q[*]}]

# TESTER PINS
# rst_n and start change at the falling edge like every bench input, and done and fail_count
# are read at the rising edge.
set_input_delay -max 1.0 -clock clk -clock_fall [get_ports {rst_n start}]
set_input_delay -min 0.5 -clock clk -clock_fall [get_ports {rst_n start}]
set_output_delay -max 1.0 -clock clk [get_ports {done fail_count[*]}]
set_output_delay -min -0.3 -clock clk [get_ports {done fail_count[*]}]
