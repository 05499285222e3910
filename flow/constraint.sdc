# ----------------------------------------------------------------------------
# constraint.sdc   gvs_decoder timing at the 10 MHz code reload
# ----------------------------------------------------------------------------

current_design gvs_decoder

# Load strobe
set clk_period 100.0
create_clock -name load -period $clk_period [get_ports load]

# Code inputs
# The chip's control logic sets ph and g at least 20 % of the period before the
# rising edge of load and holds them for 5 % of the period after it.
set code_ports [get_ports {ph[*] g[*]}]
set_input_delay -max [expr {0.80 * $clk_period}] -clock load $code_ports
set_input_delay -min [expr {0.05 * $clk_period}] -clock load $code_ports
set_input_transition 0.2 [all_inputs]

# Reset
# rst_n is asserted and released by the control logic while load idles, so
# recovery and removal against load are not timed.
set_false_path -from [get_ports rst_n]

# Control lines
# Each line drives about 0.18 pF of switch gates and must settle within 10 %
# of the period after the edge.
set_load 0.18 [all_outputs]
set_output_delay -max [expr {0.90 * $clk_period}] -clock load [all_outputs]
set_output_delay -min 0.0 -clock load [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
