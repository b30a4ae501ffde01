# Timing constraints of soaquad_decoder

current_design soaquad_decoder

# 100 MS/s conversion clock
create_clock -name clk -period 10.0 [get_ports clk]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports driven by a small buffer
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Each ctl line drives one gate in a driver's input register (pF)
set_load 0.005 [get_ports {ctl[*]}]

# Data and the reset's release keep the port timing (soaquad, Ports): setup 3.0 ns
# and hold 0.1 ns, with the host free to launch on the rising edge that samples.
set host_inputs [get_ports {data[*] rst_n}]
set_input_delay -clock clk -max 7.0 $host_inputs
set_input_delay -clock clk -min 0.1 $host_inputs

# The drivers retime ctl on the falling edge of clk, so both checks of ctl refer to
# that edge. The numbers cover the driver bench's worst setup (50 ps at slow_cold, with
# 100 ps kept) and hold (50 ps) around the falling edge (soaquad, Results).
set_output_delay -clock clk -clock_fall -max 0.1 [get_ports {ctl[*]}]
set_output_delay -clock clk -clock_fall -min -0.05 [get_ports {ctl[*]}]
