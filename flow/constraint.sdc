# ---------------------------------------------------------------------------
# constraint.sdc    trim controller, 2 MHz
# ---------------------------------------------------------------------------

current_design trim_controller

set clk_period 500.0
set io_delay   [expr {0.2 * $clk_period}]

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Drivers and loads
# ---------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---------------------------------------------------------------------------
# Synchronous ports
# ---------------------------------------------------------------------------

set sync_inputs [get_ports {rst_n fuse[*]}]

set_input_delay  $io_delay -clock clk $sync_inputs
set_output_delay $io_delay -clock clk [all_outputs]

# ---------------------------------------------------------------------------
# Asynchronous inputs
# ---------------------------------------------------------------------------

set async_inputs [get_ports {test en comp_out}]

# TEST, EN and comp_out are asynchronous to clk and enter through two-flop
# synchronisers. Their zero input delay only gives the timer a start point.
# The max delay bounds them instead, to the first synchroniser stage and,
# for TEST, through the trim select to TRIM, and their hold checks are dropped.
set_input_delay 0.0 -clock clk $async_inputs
set_false_path -hold -from $async_inputs
set_max_delay [expr {0.4 * $clk_period}] -ignore_clock_latency -from $async_inputs
