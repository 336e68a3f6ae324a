# ==============================================================================
# sar_ctrl.sdc   Controller constraints beside the analog core
# ==============================================================================

current_design sar_ctrl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set clk_period 833.333
create_clock -name clk -period $clk_period [get_ports clk]

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

# cmp arrives through the kit inverter on the comparator's QB, and every
# output drives one sky130_fd_sc_hd__buf_2 (1.8 fF) over a short wire
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n start}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports cmp]
set_load 0.005 [all_outputs]

# ------------------------------------------------------------------------------
# Comparator decision
# ------------------------------------------------------------------------------

# The comparator evaluates on the rising edge of ckc and decides within 5 ns,
# and its latch holds the previous decision until then. The delay therefore
# counts from the clock's arrival at the ckc port. OpenSTA picks the edge at
# the reference pin, so the rising edge named here is ckc's, launched by the
# falling edge of clk.
set_input_delay -clock clk -reference_pin [get_ports ckc] -max 5 [get_ports cmp]
set_input_delay -clock clk -reference_pin [get_ports ckc] -min 0 [get_ports cmp]

# ------------------------------------------------------------------------------
# System logic
# ------------------------------------------------------------------------------

# Reset, start and the result are exchanged with system logic on clk, so
# recovery, removal and hold are timed at the ports. The minimum of zero takes
# that logic's clock at this block's clk port, early against the gated clocks'
# insertion delay inside, so these inputs are the ones that need hold delay.
set system_inputs  [get_ports {rst_n start}]
set system_outputs [get_ports {data[*] valid}]
set system_budget  [expr {0.2 * $clk_period}]
set_input_delay  -clock clk -max $system_budget $system_inputs
set_input_delay  -clock clk -min 0 $system_inputs
set_output_delay -clock clk -max $system_budget $system_outputs
set_output_delay -clock clk -min 0 $system_outputs

# ------------------------------------------------------------------------------
# Outputs to the analog core
# ------------------------------------------------------------------------------

# The analog core acts on the next clock edge of either kind, since the
# comparator evaluates half a period after the DAC inputs change. Holding each
# output to both edges leaves the logic 10 ns from whichever edge launches it,
# and leaves the rest of the half period to the drivers and the DAC. CKC, the
# comparator's clock, is held to the same bound.
#
# No minimum delay is set, because the analog core latches none of these
# outputs on a clock edge and so has no hold requirement on them.
set analog_outputs [get_ports {smp smpt ckc dp[*] dn[*]}]
set settle         [expr {$clk_period / 2 - 10}]
set_output_delay -clock clk -max $settle $analog_outputs
set_output_delay -clock clk -clock_fall -add_delay -max $settle $analog_outputs

# ------------------------------------------------------------------------------
# On-chip variation
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late 1.05
