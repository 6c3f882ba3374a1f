# ============================================================================
# remlim_ctrl.sdc           remlim_ctrl clock, ports and exceptions
# ============================================================================

# signoff's SDC helpers; flow/ctrl_flow.py sets the variable from the folder
# of the signoff command
source $::env(SIGNOFF_SDC_TCL)

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

# Each output drives a few kit inverters in the analog chain.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# The budgets count from the clock port before the tree is built and from
# the registers' mean clock arrival after it.
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 3.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------

set asynchronous [get_ports {rate_req[*] rst_n}]
set_input_delay -clock clk 0.0 $asynchronous

# rate_req may change at any time and rst_n may be released at any time, and
# each bit enters through its own two-stage synchroniser, so none has a setup
# or hold relation to clk. Hold is false, and setup is replaced by a 2 ns
# bound from the port to the first stage, which keeps that path timed.
set_max_delay 2.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
