# =============================================================================
# benches/carry_chain.tcl  OpenSTA delay of the chain bench's path
# =============================================================================

foreach name {CHAIN_KIT_LIBERTY CHAIN_ZC_LIBERTY CHAIN_NETLIST} {
  if {![info exists ::env($name)]} {
    puts "carry_chain.tcl: FAILED: $name is not set"
    exit 1
  }
}

read_liberty $::env(CHAIN_KIT_LIBERTY)
read_liberty $::env(CHAIN_ZC_LIBERTY)
read_verilog $::env(CHAIN_NETLIST)
link_design carry_chain

# -- Constraints ---------------------------------------------------------------

# The deck's source ramps from 0 to 100% in 100 ps, which is 60 ps from 20 to
# 80%, the thresholds of the kit's Liberty.
create_clock -name virtual -period 10
set_input_delay  0 -clock virtual [get_ports in]
set_output_delay 0 -clock virtual [get_ports c5]
set_input_transition 0.06 [get_ports in]

set_load 0.001 [get_nets {cin_n c0 c1 c2 c3 c4 c5}]
set_load 0.003 [get_nets {s0 s1 s2 s3}]

# -- Path ----------------------------------------------------------------------

set first_pin repeater0/CIN_N
set last_pin  bit3/COUT_N

proc chain_delay {edge} {
  global first_pin last_pin
  set ends [find_timing_paths -path_delay max -${edge}_through [get_pins $first_pin] \
              -${edge}_through [get_pins $last_pin]]
  if {[llength $ends] != 1} {
    puts "carry_chain.tcl: FAILED: [llength $ends] $edge paths through $first_pin and $last_pin"
    exit 1
  }
  foreach point [get_property [lindex $ends 0] points] {
    set arrival([get_full_name [get_property $point pin]]) [get_property $point arrival]
  }
  foreach pin [list $first_pin $last_pin] {
    if {![info exists arrival($pin)]} {
      puts "carry_chain.tcl: FAILED: the $edge path does not pass $pin"
      exit 1
    }
  }
  return [expr {$arrival($last_pin) - $arrival($first_pin)}]
}

puts [format "sta_rise = %.6f" [chain_delay rise]]
puts [format "sta_fall = %.6f" [chain_delay fall]]
