# ============================================================================
# constraint.sdc   sequencer timing at 50 MHz with a 5 % derate
# ============================================================================

# ----------------------------------------------------------------------------
# Clock and derate
# ----------------------------------------------------------------------------
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
# In the macro every port meets a kit buffer (sg13g2_buf_2 or sg13g2_inv_2).
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_output_delay {*}$outside -max 4.0 [get_ports {gm_en pass done}]
set_output_delay {*}$outside -min 0.0 [get_ports {gm_en pass done}]

# The comparator decides after cmp_clk rises and its output latch holds the
# decision for the rest of the cycle, so the budget of cmp_out counts from
# the rising edge at the cmp_clk port. The falling edge of clk samples it.
set_input_delay -clock clk -reference_pin [get_ports cmp_clk] -max 4.0 [get_ports cmp_out]
set_input_delay -clock clk -reference_pin [get_ports cmp_clk] -min 0.2 [get_ports cmp_out]

# cmp_clk is clk gated by strobe_en, which a falling-edge register drives
# while clk is low. It has no output delay, because OpenSTA would then time
# the clock itself as data at the port, with a hold slack of exactly zero.

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# The zero input delays only anchor the ports. The maximum delay bounds the
# path from each port to its registers, and the hold and removal checks are
# dropped because these ports change at no fixed time to clk.

# test_en enters through the two-register synchroniser.
set_input_delay 0.0 -clock clk [get_ports test_en]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports test_en]
set_false_path -hold -from [get_ports test_en]

# rst_n is released at any time. In the first cycle after the release every
# register loads its reset value again, save the synchroniser's first stage,
# so only the spread of the release across the registers needs a bound.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
