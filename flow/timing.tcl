# Routed timing at one library corner

# Check the settings
foreach name {TIMING_CORNER TIMING_LIBERTY TIMING_ODB TIMING_SPEF TIMING_SDC TIMING_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "timing: $name is not set"
    exit 1
  }
}

# Load one corner
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# Write the paths
report_parasitic_annotation > $::env(TIMING_REPORT)
check_setup -verbose >> $::env(TIMING_REPORT)
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} \
  -digits 3 >> $::env(TIMING_REPORT)
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} \
  -digits 3 >> $::env(TIMING_REPORT)

# Count unrouted nets
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial]} continue
  set terms [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$terms > 1 && [$net getWire] eq "NULL"} { incr unrouted }
}
if {($unrouted == 0) != [design_is_routed]} {
  puts stderr "timing: the unrouted count ($unrouted) disagrees with design_is_routed"
  exit 1
}
puts "unrouted_nets = $unrouted"

# Print the worst slacks
set corner $::env(TIMING_CORNER)
puts "setup_slack_${corner}_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_${corner}_ns = [format %.4f [worst_slack -min]]"
