# orpringclocksynth

orpringclocksynth is an integer-N clock generator for a system-on-chip. It multiplies a
250 MHz reference to 3.0 to 6.0 GHz with a three-stage ring oscillator, on ASAP7 low-threshold
FinFETs at 0.7 V ±5% from -40 to 125 °C. It is a pre-layout design: every block is a
transistor schematic simulated in ngspice, and nothing analog is drawn yet.

```
 REF 250 MHz ─►┌─────┐ UP/DN ┌──────┐     ┌─────┐ VCTRL ┌────────┐ VTUNE ┌────┐ IRING ┌─────────┐
 (50 Ω, 20 ps  │ pfd ├──────►│  cp  ├────►│ lf  ├──────►│ vforce ├──────►│ vi ├──────►│  ring   │
  edges)    ┌─►│     │       │+cpamp│     │3rd  │       │cal/pre │       └─▲──┘       │ 3 stages│
            │  └──┬──┘       └──▲───┘     └─────┘       └────────┘         │EN_RING   │band[3:0]│
            │  ┌──▼──┐    iref ─┘ code[5:0]                                           └────┬────┘
            │  │ pwd ├─► INWIN (window trim W[5:0])                               lvlbuf │ rail swing
            │  └─────┘                                                 ┌───────────────┴──────┐
            │                                                          ▼                      ▼
            │                                           ┌──────────────────────┐     ┌────────┐
            └──────────────────── FB ◄──────────────────┤ div: 4 × div23 TSPC  │     │ outbuf ├─► CKOUT
                                                        │ Vaucher, N = 12..24  │     └────────┘  (50 fF)
 bias (beta multiplier with start-up, EN_BIAS)          └──────────────────────┘
 feeds iref, cpamp, pwd and vi.
```

The feedback divider is a Vaucher modular chain of four 2/3 cells built from true single-phase
clock latches with their logic embedded, using the extended range so that one chain covers
N = 12 to 24; its first cell runs at the full ring rate (see doc/divider.md).

## Results

Schematic figures (transistors, no extraction), worst over the run's seeds where it has them.
Each figure comes from the clean-clone CI run of this repository, except those marked (hand),
which come from single-bench runs `signoff sim signoff/pll.toml BENCH --corner C` made after
the fixes that the CI run called for (a retry of a failed operating point or a stalled step,
which changes nothing in a run that needs no retry).

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| output range, lowest (GHz) | ≤ 3.0 | 1.95 | 2.18 | 1.53 (hand) | osc |
| output range, highest (GHz) | ≥ 6.0 | 8.63 | 7.48 | 9.50 (hand) | osc |
| band overlap (% of span) | ≥ 10 | 58.3 | 48.4 | 58.4 (hand) | osc |
| band reach margin (%) | ≥ 0 | 4.39 | 0.24 | 6.84 (hand) | osc |
| band 0 at VMID (GHz) | ≥ 6.24 | 7.48 | 6.79 | 7.94 (hand) | osc |
| band 15 at VMID (GHz) | ≤ 2.885 | 2.45 | 2.51 | 2.10 (hand) | osc |
| gain ratio where the 4 GHz band locks | ≥ 0.8 | 0.977 | 0.877 | 0.969 (hand) | osc |
| V-to-I settling after EN (ns) | ≤ 32 | 2.49 | 2.53 | 2.48 (hand) | osc |
| static phase error, 10 seeds (ps) | ≤ 15 | 7.33 | 5.89 | 10.9 (hand) | pfdcp |
| phase window, narrowest (ps) | ≥ 17 | **14.1** | **16.6** | **15.9** (hand) | pfdcp |
| phase window, widest (ps) | ≤ 20 | **21.5** | **22.5** | **20.8** (hand) | pfdcp |
| forced VTUNE error (mV) | ≤ 1 | 0.04 | 0.55 | 0.33 | vforce |
| output buffer edge into 50 fF (ps) | ≤ 15 | 9.0 | 13.3 | 6.7 | outbuf |
| divider, wrong ratios N = 12..24 at 12 GHz | 0 | 0 | 0 | 0 | div |
| lock error, last 16 cycles after a 50 ps step (ps) | ≤ 20 | 8.6 | 15.2 | 13.1 (hand) | loop, run B |
| ring cycles per reference cycle | 15.99..16.01 | 16.0022 | 16.0031 | 16.0012 (hand) | loop, run A |
| reference spur (dBc) | ≤ -35 (stretch -42) | -62.5 | -69.5 | -64.1 (hand) | loop, run A |
| deterministic jitter, pk-pk (ps) | ≤ 4 (stretch 1.5) | **4.11** | 1.94 | **12.6** (hand) | loop, run A |
| power at 6.0 GHz (mW) | ≤ 20 | 1.25 | 1.07 (hand) | 1.45 (hand) | power |

Bold figures miss their limit and stand in `signoff/pending`. The deterministic jitter of run A
includes the drift of the run itself (at tt the phase error started at -6.6 ps and reached
-17 ps within the 18 cycles, at ff -12.8 ps and -29 ps), which the design review warned of;
the bench does not yet remove it, and its cause is not found. The pump codes
that the loop bench chose were 18, 27 and 15 at tt, ss and ff, from a measured Kvco of 4.4, 2.9
and 5.6 GHz/V: the oscillator's gain is up to twice the plan's 2.5 GHz/V. Bandwidth, peaking,
integrated jitter and lock time are model rows, and the model is not built.

Every figure above comes from the schematic (transistors, no extraction) in the run named
beside it. None comes from the model yet, and no random jitter is quoted: the model and its
noise budget are not built. The rows that are not met or not built stand in `signoff/pending`,
which CI prints.

## Set-up, main job and tests

On a fresh machine of this project's kind (ngspice 45 with OSDI, xschem, the ASAP7 kit under
`$PDK_ROOT` and `signoff` installed), two commands do all set-up:

    apt-get update && apt-get install -y make python3-venv
    make all

`make all` makes the Python environment in build/venv and netlists every leaf schematic into
build/netlist. The main job runs the locked loop on transistors at the typical corner and
prints its figures:

    make tt

The tests (the measurements' own tests and the bench helpers') pass with:

    make test

`make sim BENCH=osc CORNER=ss` runs one bench at one corner while designing.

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

The benches run on one core each, and signoff runs up to eight at once. Times from the CI run
on an 8-core machine with every bench running side by side (a loaded core is slower than an
idle one):

| run | time step | ms a step | minutes a corner |
|---|---|---|---|
| loop presets (band search, forced points, open-loop match) | 2 ps | | 10.5 to 11.2 |
| loop run B, 44 reference cycles, whole deck | 2 ps | 14.3 to 14.6 | 22.7 to 23.1 |
| loop run A, 18 reference cycles, whole deck | 200 a ring cycle | 11.4 to 11.6 | 13.0 to 13.2 |
| loop, whole bench | | | 46.5 (ss), 47.2 (tt), 65.0 (ff, hand) |
| power, 6 reference cycles | | 16.7 | 5.3 (tt) |

Run B on transistors for 5·R1·C1 (about 200 reference cycles) would take about an hour a
corner, so it stops 40 cycles after the step; the slow tail is left to the model comparison,
which is not built. At ff the run B step stalls at the delayed REF edge at 2 ps, and the bench
runs it again at 1 ps. The CI run took 47 minutes in all, with the osc bench at ff cut off by
its time-out; alone, osc at ff took 40 minutes and the loop at ff 65, so CI is expected near
80 minutes.

## Repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics, one block a file, and the two device symbols |
| spice/ | the levels above the leaves (ring, div, pll_top), wire-load parameters, behavioural views |
| benches/ | ngspice benches driven by signoff (osc, div, pfdcp, vforce, outbuf, loop, power) |
| measure/ | lock error, ratio, spur and deterministic jitter from simulated edges |
| tests/ | tests of the measurements and of the benches' helpers; inputs in tests/cases |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| doc/ | block notes, the design review table, design failures, plots |
