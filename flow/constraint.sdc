# gusmir_ctrl: timing constraints. Names ports and leaf pins only.

# Clock: 20 MHz.
create_clock -name clk -period 50 [get_ports clk]

# Sign-off derate: 5% early and late, cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Asynchronous inputs: no timing relation to clk. Input delay 0 only starts their paths.
set_input_delay 0 -clock clk [get_ports {cmp rst_n mode[*]}]
# cmp and mode (quasi-static) each enter a two-flop synchroniser.
set_false_path -from [get_ports {cmp mode[*]}] -to [all_registers -data_pins]
# rst_n clears the synchronisers asynchronously; its release is synchronised (two flops).
set_false_path -from [get_ports rst_n] -to [all_registers -async_pins]
# rst_n -> the outputs is combinational: setup bound 40 ns (output delay below), no hold.
set_false_path -hold -from [get_ports rst_n]

# Outputs: 10 ns (20% of the period) for the reader's wiring and setup; 0 ns hold.
set_output_delay -max 10 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# Drive and load at the ports: a buf_2 drives the inputs; 10 fF loads each output.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]
