# Sequencer timing
current_design ldo_seq

# Clock at 1 MHz
create_clock -name clk -period 1000 [get_ports clk]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# EN only clears the registers and releases them through the synchroniser.
# Its release is asynchronous by design, so no path from it is timed.
set_false_path -from [get_ports en]

# REF_SEL and TRIM must be steady from EN rising until the register takes
# them, one clock after bias_en, so no path from them is timed either.
set_false_path -from [get_ports {ref_sel trim[*]}]

# Ports see the wrapper's port cells
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports en]
set_driving_cell -lib_cell sky130_fd_sc_hd__and2_1 -pin X [get_ports {clk ref_sel trim[*]}]
set_output_delay 0 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
