# worst slack of the routed logic at one corner, with the SDC's 5 % derate
set results $::env(RESULTS_DIR)

foreach lib $::env(CORNER_LIBS) {
  read_liberty $lib
}
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 2
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 2
report_check_types -max_slew -max_capacitance -violators

puts "corner $::env(CORNER_NAME)"
puts "setup_ps [sta::format_time [sta::worst_slack_cmd max] 2]"
puts "hold_ps [sta::format_time [sta::worst_slack_cmd min] 2]"

# Each interpolator line must leave from a flop through buffers or inverters only, so that no
# code step can pulse a steering line.
proc line_is_gated {net} {
  for {set depth 0} {$depth < 20} {incr depth} {
    set driver ""
    foreach iterm [$net getITerms] {
      if {[$iterm isOutputSignal]} { set driver $iterm }
    }
    if {$driver eq ""} { return 1 }
    set inst [$driver getInst]
    if {[[$inst getMaster] isSequential]} { return 0 }
    set inputs {}
    foreach iterm [$inst getITerms] {
      if {[$iterm isInputSignal]} { lappend inputs $iterm }
    }
    if {[llength $inputs] != 1} { return 1 }
    set net [[lindex $inputs 0] getNet]
  }
  return 1
}

set lines 0
set gated 0
foreach bterm [[ord::get_db_block] getBTerms] {
  if {[string match {pi_[de]\[*} [$bterm getName]]} {
    incr lines
    incr gated [line_is_gated [$bterm getNet]]
  }
}
puts "pi_lines $lines"
puts "pi_lines_gated $gated"
