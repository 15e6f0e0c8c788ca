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
set ref_inputs [get_ports {fcw[*] reg_we reg_addr[*] reg_wdata[*]}]

set_input_delay -max $input_max -clock ref_clk $ref_inputs
set_input_delay -min 0.0 -clock ref_clk $ref_inputs

# The reset is released synchronously in each domain, so its input is timed
# against both clocks for recovery and removal.
set_input_delay -max $input_max -clock ref_clk [get_ports rst_n]
set_input_delay -min 0.0 -clock ref_clk [get_ports rst_n]
set_input_delay -max $input_max -clock fb -add_delay [get_ports rst_n]
set_input_delay -min 0.0 -clock fb -add_delay [get_ports rst_n]

# ADC interface
# The comparator decides on the ADC's own delayed clock, 2.0 ns after the ref
# edge at typical and 2.38 ns at slow, so cmp gets that as its input delay.
# The ADC takes sample and the DAC word on the same delayed clock, and the
# DAC must settle before the comparator fires, so both must arrive within
# 1.4 ns of the edge that launched them.
set adc_required 1.4
set_input_delay -max 2.38 -clock ref_clk [get_ports cmp]
set_input_delay -min 2.0 -clock ref_clk [get_ports cmp]
set_output_delay -max [expr {$clk_period - $adc_required}] -clock ref_clk [get_ports {dac[*] sample}]
set_output_delay -min 0.0 -clock ref_clk [get_ports {dac[*] sample}]

# other outputs
set output_max [expr {$clk_period * $io_fraction}]
set fb_outputs [get_ports {p[*] dtc_code[*]}]
set ref_outputs [get_ports {coarse[*] fine[*] hold lock lol cal_status[*]}]

set_output_delay -max $output_max -clock fb $fb_outputs
set_output_delay -min 0.0 -clock fb $fb_outputs
set_output_delay -max $output_max -clock ref_clk $ref_outputs
set_output_delay -min 0.0 -clock ref_clk $ref_outputs
