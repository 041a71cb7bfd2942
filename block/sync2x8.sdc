# sync2x8 constraints, read by block/timing.tcl with corner set

# clock period (ns)
# The 0.60 V slow corner is about 40 times slower than the typical 1.20 V one. block/timing.tcl sets
# trial_period while it searches for the least period that the block meets.
set periods {
    tt_1p20V_27C 2.0
    ss_0p60V_m40C 80.0
}
if {[info exists trial_period]} {
    set clock_period $trial_period
} else {
    set clock_period [dict get $periods $corner]
}

# An ideal clock edge has no slew, so the port clock and the input drivers get an edge of 3% of the
# period to keep the clocked table lookups inside our Liberty grid.
set edge [expr {0.03 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_transition $edge [get_clocks clk]

# The block has no clock tree of its own beyond the control column's buffer and gate, so their
# delays are taken as they are.
set_propagated_clock [get_clocks clk]

# ports
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay [expr {0.2 * $clock_period}] -clock clk $inputs
set_output_delay [expr {0.2 * $clock_period}] -clock clk [all_outputs]
set_driving_cell -lib_cell bs_inv_x1 -pin Y -input_transition_rise $edge -input_transition_fall $edge [all_inputs]
set_load 0.004 [all_outputs]
