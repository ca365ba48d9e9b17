# =============================================================================
# benches/carry_path/kit_sta.tcl  worst register path of the kit mapping
# =============================================================================

read_liberty $::env(KIT_LIBERTY)
read_verilog $::env(KIT_NETLIST)
link_design acc16
read_sdc $::env(KIT_SDC)

# The study's clock source is a 0.1 ns ramp, so 60 ps from 20 to 80%
set_clock_transition 0.06 [all_clocks]

# Wires of the whole-path testbench: 1 fF on every net, 3 fF on the nets of
# the flip-flops' D and Q pins and on din
if {[info exists ::env(KIT_WIRES)] && $::env(KIT_WIRES)} {
  foreach net [get_nets *] {
    set_load 0.001 $net
  }
  set flop_pins [concat [all_registers -data_pins] [all_registers -output_pins]]
  foreach net [concat [get_nets -of_objects $flop_pins] [get_nets din*]] {
    set_load 0.003 $net
  }
}

report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] \
    -format full_clock_expanded -fields {slew cap} -digits 4
