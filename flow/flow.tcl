# Runs pll_ctrl through OpenROAD-flow-scripts: tclsh flow/flow.tcl ?work folder?
# Every output of the flow goes under the work folder (build/flow by default), which is cleared first.

set flow_dir [file dirname [file normalize [info script]]]
set root     [file dirname $flow_dir]
set work     [file normalize [lindex [concat $argv build/flow] 0]]

if {![info exists env(FLOW_HOME)] || ![file isfile $env(FLOW_HOME)/Makefile]} {
  puts stderr "flow: FLOW_HOME does not hold OpenROAD-flow-scripts"
  exit 1
}
if {![info exists env(NUM_CORES)]} {
  set env(NUM_CORES) 2
}

# ORFS takes its own settings from the environment, so one from the caller's shell would leak in
foreach name {DESIGN_CONFIG WORK_HOME FLOW_VARIANT PLATFORM DESIGN_NAME SDC_FILE VERILOG_FILES CORNER CORNERS} {
  unset -nocomplain env($name)
}

file delete -force $work
file mkdir $work
set log [file join $work flow.log]

set start [clock milliseconds]
set status [catch {
  exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $flow_dir config.mk] WORK_HOME=$work \
      NUM_CORES=$env(NUM_CORES) finish >& $log
} message]
set minutes [expr {([clock milliseconds] - $start) / 60000.0}]

if {$status} {
  puts stderr "flow: make failed after [format %.1f $minutes] minutes, see $log"
  puts stderr [exec tail -n 30 $log]
  exit 1
}
puts "flow: routed in [format %.1f $minutes] minutes, reports in [file join $work reports asap7 pll_ctrl base]"
