current_design test_ctrl

# CLOCK
# i4 at 433.92 MHz
set clk_period 2.305
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# INPUTS
# test and dir come from pads and have no timing relation to clk. They are given 20% of
# the period as input delay so that their paths are sized like any other, and the drive
# of a small buffer.
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {test dir}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {test dir}]

# test is also the asynchronous reset of every flop. Its release is taken through the
# two-stage synchroniser, and the counter and state flops hold their reset values until
# the synchroniser fills, so no recovery or removal check applies to it.
set_false_path -from [get_ports test] -to [all_registers -async_pins]

# OUTPUTS
# run and stagger feed phase_gen's decoders, and det_en and mode the detector and the
# mode pads, each through a kit buffer (sg13g2_buf_2 or sg13g2_buf_4 input, under 4 fF).
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {run stagger[*] det_en mode[*]}]
set_load 0.005 [get_ports {run stagger[*] det_en mode[*]}]
