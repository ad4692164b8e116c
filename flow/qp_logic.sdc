# qp_logic at 400 MHz
current_design qp_logic

create_clock -name clk -period 2.5 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_input_transition 0.05 [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n data_in mode}]
set_load 0.015 [get_ports drt]

# inputs move on the falling clock edge
set late_inputs [get_ports {rst_n data_in mode}]
set_input_delay -clock clk -clock_fall -max 0.3 $late_inputs
set_input_delay -clock clk -clock_fall -min 0.0 $late_inputs

# Phase-flip window. The flip must reach the mixer gates 0.3 ns after one IF
# pulse and 0.3 ns before the next, and the pulse moves with the corner, so
# every Liberty corner gets its own window for clk to drt (ns), which the
# output delays below set. Each is the clk to drt of the benches before the
# flow existed (0.315, 0.380 and 0.281 ns at typ, slow and fast: 150 ps in the
# bridge, its ramp and the kit buffers either side) less the trail margin over
# 0.3 ns and plus the lead margin over 0.3 ns that tx_prbs gave with it (trail,
# lead: 0.557, 0.504 at typ, 0.378, 0.590 at slow, 0.611, 0.518 at fast). Fast
# has no lower bound. The flip at the gates seems to land on LO edges, so the
# margins can move by up to half an LO period more than the delay does (Design
# notes, "qp_logic through the stock flow").
#
# A session with both corners loaded can hold one window only. It takes the
# tighter upper end and no lower one, and flow/timing.tcl judges each corner
# alone (QP_LOGIC_CORNER).
set drt_windows {typ {0.06 0.51} slow {0.31 0.67} fast {0.0 0.49}}
if {[info exists ::env(QP_LOGIC_CORNER)]} {
    set drt_window [dict get $drt_windows $::env(QP_LOGIC_CORNER)]
} else {
    set drt_window {0.0 0.49}
}
lassign $drt_window drt_early drt_late
set_output_delay -clock clk -max [expr {2.5 - $drt_late}] [get_ports drt]
set_output_delay -clock clk -min [expr {-$drt_early}] [get_ports drt]
