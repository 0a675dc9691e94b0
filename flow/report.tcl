# Checks of the routed and extracted design, one section a check, read by the flow bench

proc section {channel name script} {
  puts $channel "== $name"
  sta::redirect_string_begin
  if {[catch {uplevel 1 $script} message]} {
    sta::redirect_string_end
    error $message
  }
  puts -nonewline $channel [sta::redirect_string_end]
}

set channel [open [file join $::env(REPORTS_DIR) 6_flow_checks.rpt] w]

section $channel units {
  report_units
}

# DRC markers are the detailed router's, kept in the database
set block [ord::get_db_block]
set category [$block findMarkerCategory DRC]
if {$category eq "NULL"} {
  error "the database holds no DRC markers from detailed routing"
}
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] eq "NULL"} {
    incr unrouted
  }
}
puts $channel "== route"
puts $channel "drc markers [$category getMarkerCount]"
puts $channel "antenna nets [check_antennas]"
puts $channel "unrouted nets $unrouted"

foreach scene {slow fast} {
  section $channel "$scene setup" {
    report_checks -path_delay max -scenes $scene -format slack_only
  }
  section $channel "$scene hold" {
    report_checks -path_delay min -scenes $scene -format slack_only
  }
}

# empty when every register has a clock and every endpoint a requirement
section $channel clocks {
  check_setup -verbose -no_clock -unconstrained_endpoints -multiple_clock -loops -generated_clocks
}

section $channel cells {
  report_cell_usage
  report_design_area
}

puts $channel "== end"
close $channel
