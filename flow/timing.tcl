# One corner a session, so the clock tree's latency comes from that corner alone
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

# EXTRACTION
# The flow's rules give nominal wires. Resistance and capacitance are scaled to the corner's.
set factor $::env(TIMING_RC_FACTOR)
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $::env(TIMING_RCX_RULES)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

# DERATE
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# ANNOTATION
# A driver without parasitics is allowed only where it drives nothing, such as the clock tree's dummy loads
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if {$net ne ""} {
    set loads [get_pins -quiet -of_objects $net -filter "direction==input"]
    if {[llength $loads] > 0 || [llength [get_ports -quiet -of_objects $net]] > 0} {
      error "$name drives [get_full_name $net] with no parasitics"
    }
  }
}

# REPORTS
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "worst_setup_ns [worst_slack -max]"
puts "worst_hold_ns [worst_slack -min]"
