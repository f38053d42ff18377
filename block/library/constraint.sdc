# ==============================================================================
# constraint.sdc : timing constraints of the library block
# ==============================================================================
# The pipeline is clockless. A virtual clock of 2 ns times its paths from port
# to port, as in the core block.
current_design library_block

create_clock -name vclk -period 2.0
set_input_delay  0.4 -clock vclk [all_inputs]
set_output_delay 0.4 -clock vclk [all_outputs]
set_driving_cell -lib_cell ucBUF_X2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
