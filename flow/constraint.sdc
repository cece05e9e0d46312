source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# TREE LATENCY
# Every register runs on the falling edge behind an inverter, which at_mean_arrival refuses.
# The budgets below add the mean latency by hand instead, from whichever loaded corner is
# worse for each check. It is 0 before the tree is built.
proc tree_latency {side} {
  set times {}
  foreach scene [sta::scenes] {
    lappend times [mean_clock_arrival clk $scene]
  }
  return [tcl::mathfunc::$side {*}$times]
}
set early [tree_latency min]
set late  [tree_latency max]

# USER PORT
# Launched by the user's logic on CLK rising and taken at the next falling edge.
set user_inputs [get_ports {u_a[*] u_d[*] u_we u_re rst_n}]
set_input_delay -clock clk -max [expr {2.0 + $late}] $user_inputs
set_input_delay -clock clk -min [expr {0.1 + $early}] $user_inputs

set status_outputs [get_ports {ready fail code[*]}]
set_output_delay -clock clk -max [expr {2.0 - $early}] $status_outputs
set_output_delay -clock clk -min [expr {0.0 - $late}] $status_outputs

# MACRO SIDE
# The macro latches close on CLK rising. Their hold covers the macro's own clock buffer.
set macro_outputs [get_ports {a[*] d[*] we re pw[*]}]
set_output_delay -clock clk -max [expr {1.0 - $early}] $macro_outputs
set_output_delay -clock clk -min [expr {-0.3 - $late}] $macro_outputs

# A read runs in the high phase and q is compared at the next falling edge, so a
# read access of 4 ns leaves 1 ns for the compare.
set_input_delay -clock clk -max [expr {4.0 + $late}] [get_ports {q[*]}]
set_input_delay -clock clk -min [expr {0.2 + $early}] [get_ports {q[*]}]
