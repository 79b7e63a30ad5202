# Slack at each corner and unrouted nets

set report [open $::env(REPORTS_DIR)/6_figures.rpt w]

# find the worst slack at each corner
foreach corner $::env(CORNERS) {
  foreach {side name} {max setup min hold} {
    set paths [find_timing_paths -path_delay $side -corner $corner -sort_by_slack -group_path_count 1]
    if { ![llength $paths] } {
      error "no $name path at the $corner corner"
    }
    set slack [sta::format_time [[lindex $paths 0] slack] 4]
    puts $report "$name $corner $slack"
    puts "$name slack at $corner: $slack ns"
  }
}

# count signal nets that have two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] ne "SIGNAL" } { continue }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } { continue }
  if { [$net getWire] eq "NULL" } { incr unrouted }
}
puts $report "unrouted $unrouted"
puts "unrouted nets: $unrouted"
close $report
