current_design test_ctrl

# en, test and tsel are static while the mixer is measured, so a relaxed virtual clock only bounds the decode
create_clock -name vclk -period 10

set inputs [all_inputs]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.05 $outputs

# port budgets
set_input_delay -clock vclk -max 2.0 $inputs
set_input_delay -clock vclk -min 0.0 $inputs
set_output_delay -clock vclk -max 2.0 $outputs
set_output_delay -clock vclk -min 0.0 $outputs

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
