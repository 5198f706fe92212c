# setup slack of the interpolator lines in the synthesised logic, slow corner, ideal clocks
foreach lib $::env(CORNER_LIBS) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/1_synth.odb
read_sdc $::env(LOGIC_SDC)

set lines [get_ports {pi_d* pi_e*}]
report_checks -path_delay max -to $lines -group_path_count 3 -format full_clock_expanded -digits 2

# one path to each line
set worst ""
set paths 0
foreach path [find_timing_paths -path_delay max -to $lines -group_path_count 100 -endpoint_path_count 1] {
  incr paths
  set slack [$path slack]
  if {$worst eq "" || $slack < $worst} {
    set worst $slack
  }
}
puts "corner slow"
puts "pi_paths $paths"
puts "pi_setup_ps [sta::format_time $worst 2]"
