# The stage is clockless. A virtual clock of 2 ns times its paths from port to
# port, so that the flow's repair and the timing report see every arc.
current_design core_stage

create_clock -name vclk -period 2.0
set_input_delay  0.4 -clock vclk [all_inputs]
set_output_delay 0.4 -clock vclk [all_outputs]
set_driving_cell -lib_cell ucBUF_X2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
