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
They come from the clean-clone CI run of commit 080a8fa (58 minutes on 8 cores), except those
marked (hand), which come from single-bench runs `signoff sim signoff/pll.toml BENCH --corner C`
made after it. No figure comes from the model, which is not built, and no random jitter is
quoted.

| row | limit | tt | ss | ff | bench, run |
|---|---|---|---|---|---|
| output range, lowest (GHz) | ≤ 3.0 | 2.11 | 2.37 | **not measured** | osc, ten seeds |
| output range, highest (GHz) | ≥ 6.0 | 8.11 | 7.63 | **not measured** | osc, ten seeds |
| band overlap (% of span) | ≥ 10 | 75.7 | 61.0 | **not measured** | osc |
| band reach margin (%) | ≥ 0 | 7.56 | 0.14 | **not measured** | osc, ten seeds |
| band 0 at VMID (GHz) | ≥ 6.24 | 6.58 | 6.77 | **not measured** | osc, ten seeds |
| band 15 at VMID (GHz) | ≤ 2.885 | 2.70 | 2.71 | **not measured** | osc, ten seeds |
| gain ratio where the 4 GHz band locks | ≥ 0.8 | 0.904 | **0.725** | **not measured** | osc |
| pump code the trim picks, N = 12..24 | 17..58 | 25..26 | 45..47 | **not measured** | osc |
| NB when EN_RING rises, 384 ns after EN_BIAS (%) | ≤ 0.5 | 0.002 | 0.041 | **not measured** | osc, power-up |
| V-to-I settling after EN_RING (ns) | ≤ 32 | 2.67 | 2.22 | **not measured** | osc, power-up |
| band-bit sensitivity, 4 GHz band (MHz/V) | ≤ 150 | 37.0 | 65.3 | 23.7 | bandbits |
| static phase error, 10 seeds, trim codes, 3 VCTRL (ps) | ≤ 15 | 6.1 | 10.6 | **16.5** | pfdcp |
| pump current spread over seeds (%) | ≤ 6 | 4.58 | 3.29 | 5.47 | pfdcp |
| pump start-up from EN_BIAS (ns) | ≤ 128 | 47.7 | 41.9 | 24.6 | pfdcp |
| phase window, narrowest (ps) | ≥ 17 | **15.2** | **13.8** | **15.5** | pfdcp |
| phase window, widest (ps) | ≤ 20 | **21.5** | **21.8** | **20.1** | pfdcp |
| forced VTUNE error (mV) | ≤ 1 | 0.04 | 0.55 | 0.33 | vforce |
| output buffer edge into 50 fF, driven by the ring through lvlbuf (ps) | ≤ 15 | 9.2 | 13.5 | 6.9 | outbuf |
| divider, wrong ratios N = 12..24 at 12 GHz | 0 | 0 | 0 | 0 | div |
| lock error, last 16 cycles, 5·R1·C1 after a 50 ps step (ps) | ≤ 20 | 0.53 (hand) | 2.61 | **not measured** | loop, settling run |
| Icp at closing against settled (%) | ≤ 1 off | **still moving** | **31** | **not measured** | loop, pump check |
| drift, ratio, spur, deterministic jitter, count, correction | | **not measured** | **not measured** | **not measured** | loop, locked run (not made) |
| power at 6.0 GHz (mW) | ≤ 20 | 1.11 (hand) | 1.01 | **not measured** | power |

Bold figures miss their limit or were not measured, and stand in `signoff/pending` with their
reasons. The loop bench has two runs, as the specification's section 10 allows. The settling
run replaces vi, ring, lvlbuf and divider with one phase-accumulating block fitted to the
bench's own transistor runs at that corner and keeps everything else on transistors; it gives
the lock error. The locked run on the whole transistor deck is made only once the pump's current
at closing is within 1% of its settled value, and so far the pump path presets do not get it
there (doc/loop.md), so the ratio, spur and deterministic jitter of the designed loop are not
measured yet. The figures of the first loop (ratio 16.0022, spur -62.5 dBc, jitter 4.11 ps at
tt) were taken on a pump at 2 to 90% of its current and are withdrawn. The power figures close
the loop 1.7% (tt) and 5.8% (ss) off frequency and average while it pulls in, so they read
within about that share of the locked power. Bandwidth, peaking, integrated jitter and lock
time are model rows, and the model is not built.

## Set-up, main job and tests

On a fresh machine of this project's kind (ngspice 45 with OSDI, xschem, the ASAP7 kit under
`$PDK_ROOT` and `signoff` installed), two commands do all set-up:

    apt-get update && apt-get install -y make python3-venv
    make all

`make all` makes the Python environment in build/venv and netlists every leaf schematic into
build/netlist. The main job runs the loop bench at the typical corner (presets, the settling
run and, once the pump has settled at closing, the locked run on transistors) and prints its
figures:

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

The benches run on one core each, and signoff runs up to eight at once. The clean-clone CI run
took 58 minutes on 8 cores, and its signoff run 358.9 CPU-minutes (user + system, ngspice
included), which `.ci/run` prints. That is about twice the 180 CPU-minutes within which a
2-core machine finishes CI inside 120 minutes, so the budget is listed in `signoff/pending`.
CPU minutes a corner, from the benches' own figures in that run:

| bench | tt | ss | ff |
|---|---|---|---|
| pfdcp (ten seeds, codes, control voltages, window search) | 31.4 | 30.0 | 38.2 |
| osc (16 bands, ten seeds on the bounding states, power-up) | 25.5 | 27.3 | stopped at seed 3 |
| loop (presets, settling run, pump check) | about 25 | 36.5 | stopped in presets |
| power | 11.3 (hand) | 11.6 | stopped in presets |
| bandbits | 1.9 | 1.9 | 4.3 |
| outbuf | 0.4 | 0.4 | 0.4 |

## Repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics, one block a file, and the two device symbols |
| spice/ | the levels above the leaves (ring, div, pll_top), wire-load parameters, behavioural views |
| benches/ | ngspice benches driven by signoff (osc, bandbits, div, pfdcp, vforce, outbuf, loop, power) and the pump trim's rule |
| measure/ | lock error, drift, count, correction, ratio, spur and deterministic jitter from simulated edges |
| tests/ | tests of the measurements and of the benches' helpers; inputs in tests/cases; planted faults in tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| doc/ | block notes, the design review table, design failures, plots |
