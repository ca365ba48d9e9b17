# =============================================================================
# block/acc16/flow/kit/constraint.sdc  clock of the kit-only reference
# =============================================================================

current_design acc16

set clk_period 2.0

create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay  0 -clock clk [delete_from_list [all_inputs] [get_ports {clk rst_n}]]
set_output_delay 0 -clock clk [all_outputs]
