# orpringclocksynth

orpringclocksynth is an integer-N clock generator for a system-on-chip. It multiplies a
250 MHz reference to 3.0 to 6.0 GHz with a three-stage ring oscillator, on ASAP7 low-threshold
FinFETs at 0.7 V ±5% from -40 to 125 °C. It is a pre-layout design: every block is a
transistor schematic simulated in ngspice, and nothing analog is drawn yet. A small
SystemVerilog controller on the reference clock brings it up, picks the ring's band, trims the
pump current and the phase window, closes the loop and watches for lock, and a Python phase
model, fitted at each corner to the blocks' own simulations, gives the loop's bandwidth,
jitter and lock time.

```
 REF 250 MHz ─►┌─────┐ UP/DN ┌──────┐     ┌─────┐ VCTRL ┌────────┐ VTUNE ┌────┐ IRING ┌─────────┐
 (50 Ω, 20 ps  │ pfd ├──────►│  cp  ├────►│ lf  ├──────►│ vforce ├──────►│ vi ├──────►│  ring   │
  edges)    ┌─►│     │       │+cpamp│     │3rd  │       │cal/pre │       └─▲──┘       │ 3 stages│
            │  └──┬──┘       └──▲───┘     └─────┘       └────────┘         │EN_RING   │band[3:0]│
            │  ┌──▼──┐    iref ─┘ code[5:0]                                           └────┬────┘
            │  │ pwd ├─► INWIN (window trim W[5:0])                               lvlbuf │ rail swing
            │  └─────┘ pwd_replica, replica_div ─► WCLK (EN_REPLICA)   ┌───────────────┴──────┐
            │                                                          ▼                      ▼
            │                                           ┌──────────────────────┐     ┌────────┐
            └──────────────────── FB ◄──────────────────┤ div: 4 × div23 TSPC  │     │ outbuf ├─► CKOUT
                                                        │ Vaucher, N = 12..24  │     └────────┘  (50 fF)
 bias (beta multiplier with start-up, EN_BIAS)          └──────────────────────┘
 feeds iref, cpamp, pwd and vi.
 clkrx, one in front of each pfd input, gives REF and FB the same edge.

 logic (rtl/, on REF): sequencer, band search, pump trim, window calibration against
 pwd_replica's clock WCLK, lock and loss of lock, registers; it drives EN_*, PRE, CAL, S,
 RSTN, band, code, W and N, and counts FB and WCLK.
```

The feedback divider is a Vaucher modular chain of four 2/3 cells built from true single-phase
clock latches with their logic embedded, using the extended range so that one chain covers
N = 12 to 24; its first cell runs at the full ring rate (see doc/divider.md).

## Results

Schematic figures (transistors, no extraction), worst over the run's seeds where it has them,
from the clean-clone CI run of commit 1650590 on two cores. Figures marked model come from the phase model on the block
table that the blocks bench measured at that corner in the same run; integrated jitter is a
random-jitter estimate from simulated sensitivities and device noise, not a measurement.

| row | limit | tt | ss | ff | bench, run |
|---|---|---|---|---|---|
| output range, lowest (GHz) | ≤ 3.0 | 2.22 | 2.40 | 2.09 | osc, ten seeds |
| output range, highest (GHz) | ≥ 6.0 | 7.98 | 7.54 | 8.41 | osc, ten seeds |
| band overlap (% of span) | ≥ 10 | 71.9 | 57.3 | 77.3 | osc |
| band reach margin (%) | ≥ 0 | 7.97 | 0.27 | 12.74 | osc, ten seeds |
| band 0 at VMID (GHz) | ≥ 6.24 | 6.57 | 6.73 | 6.55 | osc, ten seeds |
| band 15 at VMID (GHz) | ≤ 2.885 | 2.69 | 2.70 | 2.73 | osc, ten seeds |
| gain ratio where the 4 GHz band locks | ≥ 0.8 | 0.956 | 0.851 | 0.930 | osc |
| pump code the trim picks, N = 12..24 | 17..58 | 28..30 | 47..51 | 21..22 | osc |
| V-to-I settling after EN_RING (ns) | ≤ 32 | 1.28 | 1.41 | 1.23 | osc, power-up |
| band-bit sensitivity, 4 GHz band (MHz/V) | ≤ 150 | 44.2 | 56.6 | 42.0 | bandbits |
| static phase error, 10 seeds, trim codes, 0.35..0.65 VDD, REF at 20 and 80 ps (ps) | ≤ 15 | 8.86 | 11.38 | 7.89 | pfdcp † |
| lock margin: window edge less static error, worst seed (ps) | ≥ 10 | **9.58** | **6.43** | 10.80 | pfdcp † |
| pump UP/DN mismatch, 10 seeds, trim codes, 0.35..0.65 VDD (%) | ≤ 4 | 2.80 | 3.35 | 3.92 | pfdcp † |
| pump current spread over seeds, min(UP, DN) (%) | ≤ 6 | 3.82 | 3.13 | 4.55 | pfdcp † |
| pump start-up from EN_BIAS (ns) | ≤ 128 | 60.4 | 111.7 | 26.8 | pfdcp † |
| phase window at the calibrated word, narrowest (ps) | ≥ 17 | 17.69 | **15.81** | 18.56 | pfdcp †, ten seeds |
| phase window at the calibrated word, widest (ps) | ≤ 20 | 19.19 | 19.31 | 19.69 | pfdcp †, ten seeds |
| forced VTUNE error (mV) | ≤ 1 | 0.04 | 0.55 | 0.33 | vforce |
| output buffer edge into 50 fF (ps) | ≤ 15 | 9.2 | 13.5 | 6.9 | outbuf |
| divider, wrong ratios N = 12..24 at 12 GHz | 0 | 0 | 0 | 0 | div |
| lock error, last 16 cycles, 5·R1·C1 after a 50 ps step (ps) | ≤ 20 | 0.63 | 2.50 | 2.19 | loop, settling run |
| model against transistors after the 50 ps step: overshoot (% apart) | ≤ 20 | 12.5 | 12.2 | 10.6 | loop, settling run and model |
| model against transistors after the 50 ps step: settling to 5% (% apart) | ≤ 20 | 13.4 | 17.5 | 6.0 | loop, settling run and model |
| model against transistors: −3 dB bandwidth at the run's gain (% apart) | ≤ 5 | 0.6 | 1.7 | 0.5 | loop, settling run and model |
| peaking of the settling run's step response (dB) | ≤ 2 | 1.15 | 1.06 | 1.49 | loop, settling run |
| Icp at closing against settled (% off) | ≤ 1 | 0.000 | 0.000 | 0.000 | loop, pump check |
| ring before closing against N·f_ref (ppm) | ±5 | +1.34 | +0.15 | +2.84 | loop, locked run |
| drift over the ten judged cycles (ps) | ≤ 1 | 0.33 | 0.12 | 0.05 | loop, locked run |
| ring cycles per reference cycle | 15.99..16.01 | 16.000170 | 15.999929 | 16.000043 | loop, locked run |
| reference spur at 4.0 GHz (dBc) | ≤ -35 | -64.9 | -61.7 | -66.9 | loop, locked run |
| deterministic jitter, peak to peak (ps) | ≤ 4 | 0.80 | 0.95 | 0.79 | loop, locked run |
| ring cycles between FB edges | 16 | 16 | 16 | 16 | loop, locked run |
| phase error taken back after a 20 ps REF step (ps) | ≥ 0 | 1.36 | 0.85 | 2.23 | loop, locked run |
| power at 6.0 GHz (mW) | ≤ 20 | 1.37 | 1.18 | 1.54 | power |
| closed-loop bandwidth, least over the cases (MHz) | ≥ 8 | 9.14 | **7.36** | 9.35 | blocks †, model |
| closed-loop bandwidth, largest over the cases (MHz) | ≤ 12 | **12.44** | **12.35** | **12.55** | blocks †, model |
| peaking, largest over the cases (dB) | ≤ 2 | 1.13 | 1.03 | 1.50 | blocks †, model |
| integrated jitter at 4.0 GHz, 10 kHz to 100 MHz (ps rms, estimate) | ≤ 4 at ss | 2.25 | 1.98 | 2.25 | blocks †, model |
| lock time from reset release, worst N (µs) | ≤ 6 | 4.89 | 5.23 | 4.71 | blocks †, model |
| false loss-of-lock events, 8 × 2^20 locked cycles at a 10 ps margin | 0 | 0 | 0 | 0 | blocks †, model |
| logic bench: failed checks of 410 | 0 | 0 | | | logic (cocotb, Icarus), run logic_fix |
| logic reset test: unknown outputs | 0 | 0 | | | logic (Icarus) |

Rows marked † come from single-bench runs of the design with the resized pump, the clock
receivers and the window replica on its own word (pfdcp_tt_v3 of commit bb296e9, pfdcp_ss_v2,
pfdcp_ff_v2 and blocks_C_v2 of commit 12543fb; the model figures on the tables those blocks
runs wrote, committed in model/tables); the loop bench's single-bench runs of that design
(loop_C_v2) met every loop row at tt, ss and ff (doc/loop.md). The other rows are from the CI
run named above. Bold figures miss their limit and stand in `signoff/pending` with their reasons. The loop bench
has two runs, as the specification's section 10 allows. The settling run replaces vi, ring,
lvlbuf and divider with one phase-accumulating block fitted to the bench's own transistor runs
at that corner and keeps everything else on transistors; it gives the lock error and the
transistors' side of the model comparison; its fitted ring takes the whole deck's own gain at
closing, from the open-loop runs, and its FB edge has the slew of the divider's own edge into
the PFD, since the PFD's FB input does not switch at mid-swing. The bench also transforms the
settling run's step response into the loop's −3 dB bandwidth and peaking and sets them beside
the model's at the same gain. The locked run is the whole
transistor deck at ngspice's reltol 1e-4, started from its operating point at the VTUNE that up
to five open-loop runs of the same deck refined to within a few ppm of N·f_ref, with REF on
their FB edge less the settling run's static error; it is judged over ten reference cycles and
ended with a 20 ps REF step (doc/loop.md). The model (doc/model.md) runs
the loop one reference cycle at a time with the logic's own calibration rule, latencies and
every noise source of its budget; the bandwidth rows come from the impulse-sampled loop over
every N, band and code the logic can pick, the VTUNE interval where the band can lock, the
smaller of UP and DN as the pump's gain and both ends of the pump's spread; the blocks bench
(doc/blocks.md) measures its inputs. The logic (doc/logic.md) calibrates the phase window at
power-up against a replica of its delay path (doc/pfdcp.md), and the pfdcp bench applies the
same rule at each seed. The bring-up code, the logic's layout flow and the datasheet are not
built yet.

## Margins

Two sweeps outside CI record how far each row sits inside its limit. `make wire2` reruns every
bench at tt, ss and ff with the wire load of every net doubled (doc/wire2.md), and `make
crossings` runs each block's shortest bench and the loop bench at the crossings of the
specification's ranges (doc/crossings.md). Both are schematic runs, with the blocks bench's
rows from the model on the table it measured. The three smallest margins, misses first:

| where | row | figure | limit | run |
|---|---|---|---|---|
| wirex = 1, ss | lock margin | 6.43 ps | ≥ 10 | make wire2, pfdcp |
| wirex = 1, ss | least bandwidth | 7.36 MHz | ≥ 8 | make wire2, blocks (model) |
| wirex = 1, ss | narrowest window | 15.81 ps | ≥ 17 | make wire2, pfdcp |
| wirex = 2, ss | divider ratio errors at 12 GHz | 1 | 0 | make wire2, div |
| wirex = 2, ss | lock margin | 5.58 ps | ≥ 10 | make wire2, pfdcp |
| wirex = 2, ss | narrowest window | 15.31 ps | ≥ 17 | make wire2, pfdcp |
| ff, passives ×1.2 | false loss-of-lock events | 27 | 0 | make crossings, blocks (model) |
| ss, passives ×0.8 | pump codes clipped | 13 of 13 N | 0 | make crossings, osc |
| ss, passives ×0.8 | band reach margin | -4.48% | ≥ 0 | make crossings, osc |

Doubling the wire load moves the oscillator by under 1% and the loop's bandwidth by a few
percent, but it widens the phase window past 20 ps at tt and ff, since the window's replica
does not carry the window's wire load in the same share. At the crossings the ring's current
spans 0.59 to 1.66 mA, so the band plan misses its targets and at ss with the passives at ×0.8
the pump trim has no code (doc/oscillator.md). Both are listed in `signoff/pending`.

## Set-up, main job and tests

On a fresh machine of this project's kind (ngspice 45 with OSDI, xschem, Icarus Verilog 13,
Verilator, Yosys, tclsh, the ASAP7 kit under `$PDK_ROOT` and `signoff` installed), two commands
do all set-up:

    apt-get update && apt-get install -y make python3-venv
    make all

`make all` makes the Python environment in build/venv (NumPy, SciPy, Matplotlib, pytest and
cocotb from PyPI) and netlists every leaf schematic into build/netlist. The main job runs the loop bench at the typical corner (presets, the open-loop
refinement, the settling run, the pump check and the locked run on transistors) and prints its
figures:

    make tt

The tests (the measurements' own tests, the bench helpers', the model's and the logic's
parsers and RTL reads) pass with:

    make test

`make sim BENCH=osc CORNER=ss` runs one bench at one corner while designing, `make model`
prints the model's figures on the committed block tables, `make tables` remakes those tables
from the blocks bench, `make regs` regenerates the register package, C header and Python
map from `rtl/registers.txt`. Two sweeps are kept out of CI and record their results in doc/:
`make wire2` runs every bench at tt, ss and ff with the wire load of every net at its own value
and doubled (doc/wire2.md), and `make crossings` runs each block's shortest bench, the divider's
fmax grid and the loop bench at the crossings (doc/crossings.md); `JOBS=N` sets how many cores
they share.

## Sign-off

`signoff` is the project's sign-off and a tool the project needs; it is not part of this
repository. `make signoff` runs `signoff run signoff/pll.toml`, which runs every bench at the
typical, slow and fast corners and holds each figure to the specification's rows (copied
unchanged in `signoff/pll.limits.toml`) and to the project's own rows in `signoff/pll.toml`.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the list of open items, `signoff/pending`.

| corner | process | supply | temperature | R, C |
|---|---|---|---|---|
| tt | typical | 0.700 V | 25 °C | nominal |
| ss | slow | 0.665 V | 125 °C | +20% |
| ff | fast | 0.735 V | -40 °C | -20% |

`.ci/run` installs what it needs, builds everything from source, runs `make test` and then
`signoff run` on each configuration in signoff/, and prints the open list.

## Run times

The benches run on one core each, and signoff runs as many at once as it has cores. The
clean-clone CI run of commit a969a8f on two cores (`taskset -c 0,1 bash .ci/run`) took 100
minutes from start to end, and its signoff run 195.9 CPU-minutes (user + system, ngspice
included, the faults too), which `.ci/run` prints. Sweeps shared the machine's other six cores
during that run; the run of commit 919c7dd on a quieter machine took 89 minutes and 174.1
CPU-minutes. Both are inside CI's 120 minutes but over the 85 aimed at, and the loop bench and
pfdcp hold most of it. CPU-minutes a corner, from each bench's own `bench_cpu_minutes` in the
run of commit a969a8f:

| bench | tt | ss | ff |
|---|---|---|---|
| loop (presets, loop table, open-loop runs, settling and locked runs) | 21.1 | 22.1 | 17.7 |
| pfdcp (ten seeds, window to 0.25 ps at the calibrated word) | 13.6 | 11.9 | 18.6 |
| osc (16 bands, ten seeds on the bounding states, power-up) | 6.1 | 5.3 | 9.4 |
| blocks (block table and the model) | 5.7 | 6.0 | 12.0 |
| div (N = 12..24 at 12 GHz, 2.5 GHz check, power) | 6.4 | 6.4 | 6.4 |
| power | 2.6 | 3.2 | 4.9 |
| bandbits | 0.5 | 0.6 | 1.1 |
| vforce | 0.8 | 0.7 | 0.7 |
| outbuf | 0.1 | 0.1 | 0.2 |
| logic (no corners) | 1.8 |  |  |

The faults added 9.5 CPU-minutes: the iref fault's one blocks run at tt (5.6), the band load
fault's bandbits runs (1.9) and the lock count fault's logic run (2.0).

Since that run three benches were cut where no row reads what was cut. The divider's 2.5 GHz
check and power part, which no row judges, run only in the sweeps (`DIV_SLOW_AND_POWER=1`). The
blocks bench skips the window runs' attempts that differ from a stalled one only in gmin
stepping, so its block table is unchanged. The loop bench stops its first two open-loop runs at
RSTN's release, since neither is ever kept, and spends about 0.3 CPU-minutes on the deck that
starts its settling run where it settles (doc/loop.md). The osc bench and the walk of the
blocks bench are left as they are at ff, where trap stalls at the full step in the ring's first
cycles and every later run goes at 0.6 of it (doc/oscillator.md, doc/blocks.md). Single-bench
runs, each with one other bench of ours beside it and a machine at load 7 to 10 on eight cores,
so the minutes compare only with each other:

| bench, corner | before | after | runs (build/signoff) |
|---|---|---|---|
| div, tt | 6.87 | 3.79 | div_tt_before (with `DIV_SLOW_AND_POWER=1`, the earlier bench), div_tt_after |
| blocks, ff | 13.58 | 11.77 | blocks_ff_base (commit bf41697), blocks_ff_skip (commit b47608b) |
| loop, tt, settling run's start only | 20.83 | 20.45 | loop_tt_base (commit bf41697), loop_tt_start (commit b47608b) |
| loop, ss and ff, both changes | (no run) | 20.4 and 18.7 | loop_ss_start (commit 8aea26f), loop_ff_keep (commit 798be9d) |

Together these should take about 11 CPU-minutes from CI's signoff run: about 3 a corner from
the divider, 1.8 from blocks at ff, and about 0.15 a corner from the loop bench, whose short
open-loop runs save 21 to 26% of the time points of two runs (about 0.45 CPU-minutes) against
the 0.3 of the settling run's start. That is less than the 30 that the logic's flow and its
fault need (`signoff/pending`, ci_cpu_budget). The same CI on 8 cores
of commit 40255f0 took 84 minutes and 476.6 CPU-minutes, with the loop bench measuring the
whole block table and the iref fault rerunning the blocks bench at every corner.

## Repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics, one block a file, and the two device symbols |
| spice/ | the levels above the leaves (ring, div, pll_top), wire-load parameters, behavioural views |
| benches/ | ngspice benches driven by signoff (osc, bandbits, div, pfdcp, vforce, outbuf, blocks, loop, power), the logic bench and the pump trim's rule |
| rtl/ | the controller in SystemVerilog, its register table and the generator of the package, header and map |
| model/ | the phase model, the logic's rule in Python, the noise budget, and the committed block tables (generated by the blocks bench) |
| bringup/ | the register header generated from the register table |
| sweeps/ | the Tcl scripts of `make wire2` and `make crossings` |
| measure/ | lock error, drift, count, correction, ratio, spur, deterministic jitter and the loop's bandwidth from simulated edges; the logic bench's result parsers; the margin report of the sweeps |
| tests/ | tests of the measurements and of the benches' helpers; inputs in tests/cases; planted faults in tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| doc/ | block notes, the design review table, design failures, plots |
