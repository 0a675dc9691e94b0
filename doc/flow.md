# Logic through the OpenROAD flow

The controller (`rtl/`, top `pll_ctrl`) goes through the kit's stock OpenROAD-flow-scripts in
`$FLOW_HOME` on the asap7 platform: synthesis with Yosys's slang reader at the slow corner,
floorplan, placement, clock trees, routing, and timing at the slow and the fast corner of the
cell library with a 5% derate. One Tcl script, `flow/flow.tcl`, runs it with the design's
settings (`flow/config.mk`) and constraints (`flow/pll_ctrl.sdc`) and two threads
(`NUM_CORES`, default 2). Everything it writes goes under its work folder, which it clears
first. After the final extraction, `flow/report.tcl` writes the checks of the routed design into
`reports/asap7/pll_ctrl/base/6_flow_checks.rpt`, and `measure/flow.py` reads them.

    make flow          # flow.tcl into build/flow, then the figures of its check report
    make layout-png    # doc/plots/flow_layout.png from build/flow's final GDS

The flow bench `flow` (`benches/flow.py`) runs the same script in its own run folder and prints
the figures that the rows `flow_slack_slow`, `flow_slack_fast` and `flow_violations` judge. It
has no analog corners, since the flow times both library corners in one run, so its rows stand
at tt. It needs only `$FLOW_HOME` and the flow's tools on the path, and runs with an empty HOME.
The flow's own `make lvs` fails as installed, so it is never called and no LVS of the logic is
made.

## Settings

| setting | value | why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | Yosys's own reader refuses `import` in a module header |
| ADDER_MAP_FILE | empty | the half adder HAxp5 has an arc from an output, which crashes hold repair after the tree (ODB-1200) |
| CORNER | WC | synthesis at the slow corner; the platform's default is the fast one |
| CORNERS | slow fast | slow: the platform's WC NLDM list, fast: its BC list, so repair and reports see both |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.60 | room for the detailed router, which ends with no violation |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 15 ps | repair a little past zero, since the final extraction differs from the repair's estimate |
| POST_FINAL_REPORT_TCL | flow/report.tcl | the check report, on the final database and its extraction |

## Clocks

The SDC is in ps, like the library.

| clock | period | high | from |
|---|---|---|---|
| REF | 4000 ps | 2000 ps | 250 MHz reference |
| FBCLK | 1080 ps | 90 ps | the divider at N = 12 from a 90 ps ring cycle (11.1 GHz); its output is high for one ring cycle |
| WCLK | 1000 ps | 500 ps | the replica ring over 8 through replica_div's toggle flops |

The ring runs fastest in band 0 at VHI. The crossings give 9.33 GHz there on the slowest of ten
seeds at ff and 125 °C, and at ff the part without mismatch runs about 3.5% faster than that
seed, so a 90 ps cycle leaves room for the fastest seed. We time FBCLK for the fastest ring the
analog can make at the smallest N, whatever the sequence does. The window calibration meets its
fastest WCLK at word 8, 332 MHz at the slow cold crossing, and any word of 2 or more keeps WCLK
under 1 GHz, so 1 GHz covers every word the search can try.

Setup has 40 ps of clock uncertainty and hold 10 ps. With one figure for both, hold repair ran
out of buffers (RSZ-0060) in an earlier trial of this logic. The derate is 0.95 on early and
1.05 on late paths. The bus inputs and every output carry 800 ps (a fifth of REF) of external
delay on REF.

## Exceptions

| paths | exception | reason |
|---|---|---|
| from rst_n | false path | asserted at once, released through reset_sync's two REF flops |
| from INWIN | input delay 0 on REF, max delay 500 ps | INWIN has no relation to REF's edges until the loop locks, and inwin_sync takes it through two flops. The input delay gives the first flop a clocked arrival, so no register input is left untimed, and the bound replaces REF's half cycle |
| FBCLK to REF, REF to FBCLK | max delay 1080 ps, clock latency ignored; no hold | count_cross's FBCLK counter and refloss's REF counter are Gray words read through two flops, and a delay under the faster clock's period keeps at most one bit in flight. The same bound covers refloss's loss into u_ref_present's asynchronous reset and the reset releases into FBCLK's domain, which move one counter's bit 0 only. Hold between unrelated edges means nothing |
| WCLK to REF, REF to WCLK | max delay 1000 ps, clock latency ignored; no hold | the same for count_cross's WCLK counter and its reset release |

The REF-loss detector's flops (refloss's FBCLK side) are timed in FBCLK. `check_setup` with
`-no_clock -unconstrained_endpoints -multiple_clock -loops -generated_clocks` finds nothing on
the routed design, and the bench fails if it ever finds anything, because slack would then not
cover every register.

The kit gives the flops' minimum pulse widths only under `when` conditions, which OpenSTA leaves
out: it reported no pulse-width check even with FBCLK's high phase cut to 10 ps. The slow library
asks about 60 ps of high phase on the clock of DFFASRHQNx1 at the 20 ps clock slew that
FBCLK's flops see. At those flops the high phase is 92 to 102 ps, because the tree's fall
latency is 2 ps longer than its rise latency at the sink with the least latency and 12 ps longer
at the one with the most (OpenSTA on the routed design of the run below, by hand).

## Check report

`flow/report.tcl` writes one section a check: the time unit, the route (DRC markers that the
detailed router left in the database, nets that break the antenna rule, unrouted nets), the
slack of every path group for setup and hold at each corner (recovery and removal included,
under `asynchronous`), the clock check, and the cell table with the design's area. The bench's
figures:

| figure | meaning |
|---|---|
| route_violations | DRC markers, antenna nets and unrouted nets together |
| slack_slow_ns, slack_fast_ns | worst of setup and hold over every path group at that corner |
| slow_setup_ns, slow_hold_ns, fast_setup_ns, fast_hold_ns | the same apart |
| cells | standard cells without fill and tap cells |
| area_um2 | the design's cell area |
| flow_wall_minutes, bench_cpu_minutes | the flow's wall time, and the CPU of the bench and everything it ran |

A missing section, a line it can't read, an empty slack table or a clock check that is not
empty fails the bench. `tests/test_flow_report.py` holds the parser to report excerpts in
tests/cases (a clean run, violations and negative slack with setup and hold the worse at either
corner, the same report in ns, a missing section, a garbled line, a truncated report and an
unclocked register).

## Results

From the flow bench, `signoff sim signoff/pll.toml flow --corner tt --out build/signoff/flowrun`
at commit a13c553, with two threads on the shared eight-core machine.

| figure | limit | value |
|---|---|---|
| route violations | 0 | 0 |
| slack at the slow corner (ns) | ≥ 0 | 0.044 (hold; setup 0.447) |
| slack at the fast corner (ns) | ≥ 0 | 0.014 (hold; setup 0.501) |
| standard cells (without fill and tap) | | 3555 |
| cell area (µm²) | | 457, 43% of a 1059 µm² core |
| wall time of the flow | | 8.9 minutes |
| CPU time of the bench | | 13.7 minutes |

Detailed routing takes about 5 of those minutes, and its first two iterations take most of
that. The worst hold paths end on the second REF flop of the FBCLK count's crossing
(u_fb_cross.synced, 14 ps at the fast corner) and on refloss's FBCLK flops (16 ps). The worst
setup path is WCLK's counter into its Gray register (0.447 ns at the slow corner).

A clean clone of the same commit, run with only PATH, `$FLOW_HOME` and `$PDK_ROOT` set and an
empty HOME (`make venv flow layout-png`), gave the same figures. The flow took 8.1 minutes
there, and the whole job with the Python environment's set-up 8.4 minutes and 12.8
CPU-minutes. Its `make layout-png` drew doc/plots/flow_layout.png, generated by
flow/layout_png.py from the final GDS: metal 1 to 7 and their vias, with the power grid's straps
on M5 and M6.

## Fault

`tests/faults/router_capped.patch` caps the detailed router's iterations at 1 in
`flow/config.mk`, a setting that looks like a saving of CI time. The router then stops after its
second pass, while this design needs a third and the pass on the global route's guides to reach
no violation. On a copy of commit 72a3ae5 with the patch (its setting as committed), the flow
bench gave 69 route violations, so `flow_violations` fails, while both slack rows were met
(0.044 and 0.014 ns). The rerun took 7.0 minutes of wall time and 10.6 CPU-minutes (run
fault_router), less than the flow's own 8.9 minutes above; the detailed router's part fell from
294 to 227 s.

A units slip in the SDC was run first and is not kept, because its rerun was longer than the
flow: WCLK's period written as 1.0, in ns, gave a slack of -0.457 ns at the slow corner and
-0.227 ns at the fast corner (WCLK's counter and the bound on its crossing), with no route
violation, in 9.5 minutes and 13.3 CPU-minutes (run fault_wclk on a copy of commit a13c553).
