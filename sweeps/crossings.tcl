# make crossings: each block's shortest bench once at the crossings that the specification's
# ranges allow beyond the three corners (slow and cold, fast and hot at the low supply, and
# the passives spread against the transistors), the divider over its fmax grid and the loop
# bench, whose tuning walk must complete there (design review DR-34), then
# doc/crossings.md from the runs' printed figures (measure/margins.py). Runs go to
# build/crossings; set JOBS to share the cores among the four crossings.
source [file join [file dirname [info script]] common.tcl]
cd [sweep_root]

set benches {osc div pfdcp vforce power blocks loop}
set crossings {
    ss_cold       ss {--at temp=-40 --at vdd=0.665}
    ff_hot_low    ff {--at temp=125 --at vdd=0.665}
    ss_passives   ss {--at rscale=0.8 --at cscale=0.8}
    ff_passives   ff {--at rscale=1.2 --at cscale=1.2}
}
set jobs [expr {max(1, [sweep_jobs] / 4)}]
set cases {}
foreach {name corner at} $crossings {
    lappend cases [list $name {DIV_FMAX grid} [list signoff sim signoff/pll.toml {*}$benches \
        --corner $corner {*}$at -j $jobs --out build/crossings/$name]]
}
if {![info exists ::env(REPORT_ONLY)]} {
    record_commit build/crossings
    set result [run_cases $cases build/crossings]
} else {
    set result {}
    foreach {name corner at} $crossings { lappend result $name 0 }
}
set logs {}
foreach {name corner at} $crossings { lappend logs --log build/crossings/$name.log }
set report [list build/venv/bin/python -m measure.margins crossings --config signoff/pll.toml \
                {*}$logs --commit [read_commit build/crossings] --out doc/crossings.md]
if {[catch {exec {*}$report >@stdout 2>@stderr} message]} {
    puts stderr "margin report failed: $message"
    exit 1
}
dict for {name code} $result {
    if {$code != 0} { puts stderr "signoff sim ended with exit $code: see build/crossings/$name.log" }
}
