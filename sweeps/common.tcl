# Shared by the sweeps: run signoff sim cases side by side and write each case's output to its
# own log, then hand the logs to the margin report. A case that fails is kept in its log and
# in the report; the sweep exits non-zero once the report is written.

proc sweep_root {} {
    return [file normalize [file join [file dirname [info script]] ..]]
}

# Start every case at once; each is {name env command}. Returns {name exit-status} pairs.
proc run_cases {cases logdir} {
    global pending status
    file mkdir $logdir
    set pending 0
    foreach case $cases {
        lassign $case name environment command
        set log [open [file join $logdir $name.log] w]
        set saved [array get ::env]
        foreach {key value} $environment { set ::env($key) $value }
        set pipe [open |[concat $command [list 2>@1]] r]
        array unset ::env
        array set ::env $saved
        fconfigure $pipe -blocking 0 -buffering line
        fileevent $pipe readable [list case_output $name $pipe $log]
        incr pending
        puts "started $name: [join $command]"
    }
    while {$pending > 0} { vwait pending }
    set result {}
    foreach case $cases {
        set name [lindex $case 0]
        lappend result $name $status($name)
    }
    return $result
}

proc case_output {name pipe log} {
    global pending status
    if {[gets $pipe line] >= 0} {
        puts $log $line
        return
    }
    if {![eof $pipe]} { return }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message options]} {
        set code [lindex [dict get $options -errorcode] end]
        set status($name) [expr {[string is integer -strict $code] ? $code : 1}]
    } else {
        set status($name) 0
    }
    close $log
    puts "ended $name: exit $status($name)"
    incr pending -1
}

# Workers for the sweep: JOBS from the environment, else the cores this process may use less one
proc sweep_jobs {} {
    if {[info exists ::env(JOBS)]} {
        if {![string is integer -strict $::env(JOBS)] || $::env(JOBS) < 1} {
            error "JOBS must be a positive whole number, not '$::env(JOBS)'"
        }
        return $::env(JOBS)
    }
    set cores [llength [regexp -all -inline {processor\s*:} [exec cat /proc/cpuinfo]]]
    catch { set cores [exec nproc] }
    return [expr {max(1, $cores - 1)}]
}

# The commit the runs are made at, kept in a file beside them so that a report remade later
# names it
proc record_commit {path} {
    file mkdir [file dirname $path]
    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain --untracked-files=no] ne ""} { append commit " with uncommitted changes" }
    set out [open $path w]
    puts $out $commit
    close $out
}

proc read_commit {path} {
    if {![file exists $path]} { error "$path is missing: the runs were not made by this sweep" }
    set in [open $path]
    set commit [string trim [read $in]]
    close $in
    return $commit
}

# Write a margin report; it exits 1 when it names runs that printed no figures, so the sweep
# ends non-zero with the report written
proc run_report {command out} {
    if {![catch {exec {*}$command >@stdout 2>@stderr} message options]} { return }
    set code [lindex [dict get $options -errorcode] end]
    if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS" && $code == 1} {
        puts stderr "$out lists runs that printed no figures"
        exit 1
    }
    puts stderr "margin report failed: $message"
    exit 2
}
