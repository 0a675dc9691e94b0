# orpringclocksynth

orpringclocksynth is an integer-N clock generator for a system-on-chip. It multiplies a
250 MHz reference to 3.0 to 6.0 GHz with a three-stage ring oscillator, on ASAP7 low-threshold
FinFETs at 0.7 V ±5% from -40 to 125 °C. It is a pre-layout design: every block is a
transistor schematic simulated in ngspice, and nothing analog is drawn yet.

```
 REF 250 MHz ─►┌─────┐ UP/DN ┌──────┐     ┌─────┐ VCTRL ┌────────┐ VTUNE ┌────┐ IRING ┌─────────┐  ┌────────┐
 (50 Ω, 20 ps  │ pfd ├──────►│  cp  ├────►│ lf  ├──────►│ vforce ├──────►│ vi ├──────►│  ring   ├─►│ outbuf ├─► CKOUT
  edges)    ┌─►│     │       │+cpamp│     │3rd  │       │cal/pre │       └────┘       │ 3 stages│  └────────┘  (50 fF)
            │  └──┬──┘       └──▲───┘     └─────┘       └────────┘                    │band[3:0]│
            │  ┌──▼──┐    iref ─┘ code[5:0]                                           └────┬────┘
            │  │ pwd ├─► INWIN (window trim W[5:0])                                 lvlbuf │
            │  └─────┘                                                   ┌─────────────────▼────┐
            └──────────────────── FB ◄───────────────────────────────────┤ div: 4 × div23 TSPC  │
                                                                         │ Vaucher, N = 12..24  │
 bias (beta multiplier with start-up) feeds iref, cpamp and vi.          └──────────────────────┘
```

The feedback divider is a Vaucher modular chain of four 2/3 cells built from true single-phase
clock latches with their logic embedded, using the extended range so that one chain covers
N = 12 to 24; its first cell runs at the full ring rate (see docs/divider.md).

## Results

RESULTS_TABLE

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

RUN_TIMES

## Repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics, one block a file, and the two device symbols |
| spice/ | the levels above the leaves (ring, div, pll_top), wire-load parameters, behavioural views |
| benches/ | ngspice benches driven by signoff (osc, div, pfdcp, vforce, outbuf, loop, power) |
| measure/ | lock error, ratio, spur and deterministic jitter from simulated edges |
| tests/ | tests of the measurements and of the benches' helpers; inputs in tests/cases |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| docs/ | block notes, design failures, plots |
| doc/ | the design review table |
