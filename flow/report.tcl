set corner $::env(JURIS_CORNER)
set results $::env(RESULTS_DIR)

# DESIGN AT ONE CORNER
# Each corner is timed in a session of its own, so that the latency of cmp_clk does not mix
# the two corners.
read_db $results/6_final.odb
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_sdc $::env(SDC_FILE)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# COMPARATOR CLOCK GATE
proc driver_of { net } {
  foreach pin [get_pins -quiet -of_objects $net] {
    if { [get_property $pin direction] == "output" } {
      return $pin
    }
  }
  error "net [get_full_name $net] has no driving cell"
}

set gate [get_cells -of_objects [driver_of [get_nets cmp_clk]]]
while { [string match "sg13g2_buf_*" [get_property $gate ref_name]] } {
  set gate [get_cells -of_objects [driver_of [get_nets -of_objects [get_pins [get_full_name $gate]/A]]]]
}
set gate_name [get_full_name $gate]
if { ![string match "sg13g2_and2_*" [get_property $gate ref_name]] } {
  error "cmp_clk is driven by $gate_name ([get_property $gate ref_name]), not an AND gate"
}

set clock_pins {}
set enable_pins {}
foreach input {A B} {
  set pin [get_pins $gate_name/$input]
  if { [llength [get_property $pin clocks]] > 0 } {
    lappend clock_pins $pin
  } else {
    lappend enable_pins $pin
  }
}
if { [llength $clock_pins] != 1 || [llength $enable_pins] != 1 } {
  error "$gate_name does not have one clock input and one enable input"
}
puts "cmp_clk gate: $gate_name, clock [get_full_name $clock_pins], enable [get_full_name $enable_pins]"

# OpenSTA infers no gating check here, since no register inside the block is clocked by
# cmp_clk. The enable is checked against the gate's clock input as a data check instead. A
# data check is zero-cycle, so the multicycles pair the falling edge that launches fire with
# the next rising edge for setup and with the same falling edge for hold.
set_data_check -rise_from $clock_pins -to $enable_pins -setup 0
set_data_check -fall_from $clock_pins -to $enable_pins -hold 0
set_multicycle_path -setup 1 -to $enable_pins
set_multicycle_path -hold -1 -to $enable_pins

# PATHS
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min_max -to $enable_pins -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
puts "corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"
puts "max cap violation count [sta::max_capacitance_violation_count]"
