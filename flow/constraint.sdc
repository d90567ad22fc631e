current_design elerin_selftest

set period 10.0
set io_delay 2.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# 5% on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.01 [all_outputs]

set_input_delay -clock clk $io_delay [get_ports {rst_n test_en}]
set_output_delay -clock clk $io_delay [all_outputs]

# the window's latches resolve just after the rising edge and are reset just after the
# falling edge, where the sequencer reads them
set_input_delay -clock clk -max $io_delay [get_ports {win_hi win_lo}]
set_input_delay -clock clk -clock_fall -min 0.2 -add_delay [get_ports {win_hi win_lo}]
