current_design tx_top

# CLOCKS
create_clock -name clk2g -period 500 [get_ports clk2g]

# The divided clock starts at the buffer after the divider register, because one on the
# register's own output stops the clock tree builder.
create_generated_clock -name clk500 -source [get_ports clk2g] -divide_by 4 [get_pins u_clk500_buf/Y]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# WORD TO GEARBOX
# The gearbox loads the word three clk2g cycles after clk500 rises. The hold check goes back
# to the launch edge, and it must count clk2g cycles (-end), as -hold counts the launching
# clock's cycles by default.
set_multicycle_path -setup 3 -from [get_clocks clk500] -to [get_clocks clk2g]
set_multicycle_path -hold -end 2 -from [get_clocks clk500] -to [get_clocks clk2g]

# SERIALIZER DATA
# The serializer needs d0..d7 from 0 to 200 ps after the rising clk2g at its pins, which sees
# the same edge as the clk2g port here: a maximum delay of 500 - 200 ps makes the setup check
# end the window at 200 ps, and a minimum delay of 0 makes the hold check start it at the edge.
set d8_ports [get_ports {d8[*]}]
set_output_delay -clock clk2g -max 300 $d8_ports
set_output_delay -clock clk2g -min 0 $d8_ports

# PORTS ON CLK500
# The outside times these ports on clk500 as it leaves at the clk500 port, a leaf of the
# same tree, so their delays count from the mean clock arrival at the clk500 registers.
set clk500_inputs [get_ports {addr[*] wdata[*] wen chk_word[*] chk_valid fe_valid fe_metric[*] cmp_out data[*]}]
set clk500_outputs [get_ports {word[*] rdata[*] tap[*] trim[*] tc[*] bias[*] cal_en cal_swap cal_strobe fe_req
                               cal_done cal_timeout seq_done seq_timeout}]
set_load 4 [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [concat $clk500_inputs [get_ports rstb]]

source /opt/signoff/sdc.tcl
set clk500_outside [at_mean_arrival clk500]
set_input_delay {*}$clk500_outside -max 400 $clk500_inputs
set_input_delay {*}$clk500_outside -min 0 $clk500_inputs
set_output_delay {*}$clk500_outside -max 400 $clk500_outputs
set_output_delay {*}$clk500_outside -min 0 $clk500_outputs

# RESET
# rstb asserts at once and each domain releases it through its own two-flop synchroniser.
set_false_path -from [get_ports rstb]
