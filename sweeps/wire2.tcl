# make wire2: every bench of the sign-off configuration at tt, ss and ff with the wire load of
# every net at its own value (wirex = 1) and doubled (wirex = 2), then doc/wire2.md from the
# runs' printed figures (measure/margins.py). The logic bench runs no transistors and is left
# out. Runs go to build/wire2; set JOBS to share the cores.
source [file join [file dirname [info script]] common.tcl]
cd [sweep_root]

set benches {osc div pfdcp vforce outbuf bandbits loop power blocks}
set command [list signoff sim signoff/pll.toml {*}$benches --corner tt,ss,ff --at wirex=1,2 \
                 -j [sweep_jobs] --out build/wire2/runs]
if {![info exists ::env(REPORT_ONLY)]} {
    record_commit build/wire2/commit
    set result [run_cases [list [list all {DIV_SLOW_AND_POWER 1} $command]] build/wire2]
} else {
    set result {all 0}
}
set report [list build/venv/bin/python -m measure.margins wire2 --config signoff/pll.toml \
                --runs build/wire2/runs --commit [read_commit build/wire2/commit] --out doc/wire2.md]
dict for {name code} $result {
    if {$code != 0} { puts "signoff sim of $name ended with exit $code, as it does when a row misses" }
}
run_report $report doc/wire2.md
