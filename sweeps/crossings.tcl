# make crossings: each block's shortest bench once at the crossings that the specification's
# ranges allow beyond the three corners (slow and cold, fast and hot at the low supply, and
# the passives spread against the transistors), the divider over its fmax grid and the loop
# bench, whose tuning walk must complete there (design review DR-34); then osc and the divider
# at ff, 125 C and the fast corner's own supply, where band 15 and the ring run fastest and the
# divider is slowest. doc/crossings.md is written from the runs' printed figures
# (measure/margins.py). Runs go to build/crossings; JOBS shares the cores among the cases, and
# CROSSINGS (names, spaces between) runs only those cases: the report always reads every case.
source [file join [file dirname [info script]] common.tcl]
cd [sweep_root]

set all {osc div pfdcp vforce power blocks loop}
set crossings [list \
    ss_cold      ss {--at temp=-40 --at vdd=0.665}       $all \
    ff_hot_low   ff {--at temp=125 --at vdd=0.665}       $all \
    ss_passives  ss {--at rscale=0.8 --at cscale=0.8}    $all \
    ff_passives  ff {--at rscale=1.2 --at cscale=1.2}    $all \
    ff_hot       ff {--at temp=125}                      {osc div}]
set known [lmap {name corner at benches} $crossings {set name}]
set chosen $known
if {[info exists ::env(CROSSINGS)]} {
    set chosen $::env(CROSSINGS)
    foreach name $chosen {
        if {$name ni $known} { puts stderr "no crossing '$name': the cases are $known"; exit 2 }
    }
}
set jobs [expr {max(1, [sweep_jobs] / [llength $chosen])}]
set cases {}
foreach {name corner at benches} $crossings {
    if {$name ni $chosen} { continue }
    lappend cases [list $name {DIV_FMAX grid DIV_SLOW_AND_POWER 1} [list signoff sim signoff/pll.toml {*}$benches \
        --corner $corner {*}$at -j $jobs --out build/crossings/$name]]
}
set result {}
if {![info exists ::env(REPORT_ONLY)]} {
    foreach case $cases { record_commit build/crossings/[lindex $case 0].commit }
    set result [run_cases $cases build/crossings]
}
set logs {}
set commits {}
foreach {name corner at benches} $crossings {
    lappend logs --runs build/crossings/$name=[join $benches ,]
    dict lappend commits [read_commit build/crossings/$name.commit] $name
}
set named [join [lmap {commit names} $commits {string cat $commit " (" [join $names ", "] ")"}] "; "]
set report [list build/venv/bin/python -m measure.margins crossings --config signoff/pll.toml \
                {*}$logs --commit $named --out doc/crossings.md]
dict for {name code} $result {
    if {$code != 0} { puts "signoff sim of $name ended with exit $code, as it does when a row misses" }
}
run_report $report doc/crossings.md
