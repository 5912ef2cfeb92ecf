# ============================================================================
# constraint.sdc   clock and port timing of dllx4_ctrl (ps, fF)
# ============================================================================

current_design dllx4_ctrl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# CLKDIV4 is the 1.0 GHz reference divided by four. The asap7 libraries
# count time in ps.
set clock_period 4000
set port_share   0.2

create_clock -name clkdiv4 -period $clock_period [get_ports CLKDIV4]

# ----------------------------------------------------------------------------
# Register port and analog flags
# ----------------------------------------------------------------------------

set_input_delay  [expr {$clock_period * $port_share}] -clock clkdiv4 [all_inputs -no_clocks]
set_output_delay [expr {$clock_period * $port_share}] -clock clkdiv4 [all_outputs]

# ----------------------------------------------------------------------------
# On-chip variation
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
