current_design ennaf_cal

# sample, the phase counter's 25 MHz output
create_clock -name sample -period 40 [get_ports sample]
set_clock_uncertainty -setup 0.2 [get_clocks sample]
set_clock_uncertainty -hold 0.05 [get_clocks sample]

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# sample and decision leave the analog blocks through one-unit kit cells
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# three Ci banks or the DAC override logic on each line, with the wiring to them
set_load 0.05 [all_outputs]

# inputs settle by the end of phase 1, one phase before the next sample edge, and may change from the edge on
set inputs [list [get_ports start] [get_ports decision] [get_ports ratio8_req] [get_ports ratio16_req]]
set_input_delay -clock sample -max 30 $inputs
set_input_delay -clock sample -min 0 $inputs

# outputs are taken in phase 1, 20 ns after the edge that launches them
set_output_delay -clock sample -max 20 [all_outputs]
set_output_delay -clock sample -min 0 [all_outputs]

# rst_n is asynchronous and reaches only the reset synchronizer, so it keeps a bound and no hold check
set_input_delay -clock sample 0 [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
