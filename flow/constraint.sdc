# ==========================================================================
# constraint.sdc
# Timing constraints of the calibration logic
# ==========================================================================

current_design cal_sar

set clk_period 20.0

# --------------------------------------------------------------------------
# Ports
# --------------------------------------------------------------------------

set calclk_port   [get_ports {in_vec[0]}]
set rstn_port     [get_ports {in_vec[1]}]
set compare_ports [get_ports {in_vec[2] in_vec[3]}]
set trim_ports    [get_ports {out_vec[*]}]

# --------------------------------------------------------------------------
# Clock
# --------------------------------------------------------------------------

create_clock -name CALCLK -period $clk_period $calclk_port
set_clock_uncertainty -setup 0.20 [get_clocks CALCLK]
set_clock_uncertainty -hold  0.05 [get_clocks CALCLK]
set_clock_transition 0.15 [get_clocks CALCLK]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks CALCLK]
}

# --------------------------------------------------------------------------
# Drivers, loads and limits
# --------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]
set_max_transition 1.0 [current_design]

# --------------------------------------------------------------------------
# Comparator decisions
# --------------------------------------------------------------------------

# The comparators are strobed at the falling edge of CALCLK, so their
# decisions count from that edge: regeneration and level shift take up to
# 4 ns, which leaves 6 ns to the rising edge that takes them.
set_input_delay -clock CALCLK -clock_fall -max 4.0 $compare_ports
set_input_delay -clock CALCLK -clock_fall -min 0.5 $compare_ports

# --------------------------------------------------------------------------
# Reset
# --------------------------------------------------------------------------

# RSTN is asynchronous to CALCLK. Its release is bounded by a half period
# to the reset pins, and has no hold check.
set_input_delay -clock CALCLK 0.0 $rstn_port
set_max_delay 10.0 -ignore_clock_latency -from $rstn_port
set_false_path -hold -from $rstn_port

# --------------------------------------------------------------------------
# Trim words and CALDONE
# --------------------------------------------------------------------------

# The DAC buffers take 10 ns of the cycle. The DAC then has the half period
# up to the comparator strobe at the next falling edge.
set_output_delay -clock CALCLK -max 10.0 $trim_ports
set_output_delay -clock CALCLK -min 0.0 $trim_ports

# --------------------------------------------------------------------------
# Derates
# --------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
