# ============================================================================
# sequencer.sdc           REFCLK domain of the wake-up sequencer
# ============================================================================
# ORFS takes the synthesis period from this line.
set clk_period 31.25

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name refclk -period $clk_period [get_ports refclk]
set_clock_uncertainty -setup 0.2  [get_clocks refclk]
set_clock_uncertainty -hold  0.05 [get_clocks refclk]

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
# the wrapper's pin cells and output buffers
set_driving_cell -lib_cell sg13g2_buf_1  -pin X [get_ports pd]
set_driving_cell -lib_cell sg13g2_and2_1 -pin X [get_ports refclk]
set_load 0.005 [get_ports {buf_en ready}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# PD is asynchronous to REFCLK. It sets the reset flops and closes the clock
# gate at once, and its release reaches the counter through the two
# synchroniser flops. Its paths keep a bound of a fifth of the period and
# lose their hold check.
set_input_delay 0 -clock refclk [get_ports pd]
set_max_delay [expr {0.2 * $clk_period}] -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

set_output_delay -max [expr {0.2 * $clk_period}] -clock refclk [get_ports {buf_en ready}]
set_output_delay -min 0                       -clock refclk [get_ports {buf_en ready}]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
