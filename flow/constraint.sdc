# vestigespur_logic timing constraints

current_design vestigespur_logic

# clocks
# The reference and the feedback divider edge coincide in lock, so both are
# one clock period at zero phase and every crossing between them is timed.
set clk_period 6.667
set io_fraction 0.2

create_clock -name ref_clk -period $clk_period [get_ports ref_clk]
create_clock -name fb -period $clk_period [get_ports fb]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# inputs
set input_max [expr {$clk_period * $io_fraction}]
set ref_inputs [get_ports cmp]
set fb_inputs [get_ports {fcw[*]}]

set_input_delay -max $input_max -clock ref_clk $ref_inputs
set_input_delay -min 0.0 -clock ref_clk $ref_inputs
set_input_delay -max $input_max -clock fb $fb_inputs
set_input_delay -min 0.0 -clock fb $fb_inputs

# The reset is released synchronously in each domain, so its input is timed
# against both clocks for recovery and removal.
set_input_delay -max $input_max -clock ref_clk [get_ports rst_n]
set_input_delay -min 0.0 -clock ref_clk [get_ports rst_n]
set_input_delay -max $input_max -clock fb -add_delay [get_ports rst_n]
set_input_delay -min 0.0 -clock fb -add_delay [get_ports rst_n]

# outputs
set output_max [expr {$clk_period * $io_fraction}]
set fb_outputs [get_ports {p[*] dtc_code[*]}]
set ref_outputs [get_ports {coarse[*] fine[*] dac[*] sample hold gain[*] code[*] code_valid acquire gain_at_limit}]

set_output_delay -max $output_max -clock fb $fb_outputs
set_output_delay -min 0.0 -clock fb $fb_outputs
set_output_delay -max $output_max -clock ref_clk $ref_outputs
set_output_delay -min 0.0 -clock ref_clk $ref_outputs
