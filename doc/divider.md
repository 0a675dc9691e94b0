# Feedback divider

The divider counts the ring clock down to the reference rate with N from 12 to 24. It is a
Vaucher modular chain of four 2/3 cells (`div23`), the extension logic of Vaucher's extended
range (`div_extend`) and an output flop on the ring clock (`div_retime`). The chain is wired in
`spice/div.spice`.

## The 2/3 cell

Each cell holds two true single-phase clock (TSPC) flops clocked by CKIN, with the gates of the
cell built into their first stages. The prescaler flop F gives CKOUT and the end-of-cycle flop
E gives MODOUT:

    F' = not F . not (E . P)
    E' = MODIN . F

F toggles on every input edge, so the cell divides by 2. Once per output cycle of the chain
the next cell raises MODIN, E goes high for one input cycle, and with P = 1 it holds F low
for one more input cycle, so the cell divides by 3. E is the cell's MODOUT, one input
cycle wide, and becomes the MODIN of the cell before it. The E flop stores not E, and a static
inverter gives MODOUT, so the flop's first stage is a plain NAND.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 0.7 V |
| CKIN | in | input clock, rising edge active |
| MODIN | in | from the next cell's MODOUT; high for the last cell |
| P | in | 1: divide by 3 in the cycle that MODIN marks |
| CKOUT | out | input divided by 2 or 3; clocks the next cell |
| MODOUT | out | one input cycle high per output cycle of the chain |

Each input clock of a cell reaches four clocked devices in each flop (nfin 2, nfin 3 on the
prescaler's output stage): 17 fins of gate on CKIN. The bench prints the charge that CKIN
draws per cycle as the figure `ckin_ff`.

The first stage's nodes float low while the clock is high. An edge on a gate next to such a
node can lift it far enough for the evaluating stage to lose its charge, so the inputs that
move in that half cycle (MODOUT in the prescaler flop) are placed next to the supply, and the
clock transistor is placed next to the stage node.

## Chain and extended range

With N4 = 1 all four cells count and N = 16 + 8 N3 + 4 N2 + 2 N1 + N0. With N4 = 0 the third
cell's MODIN is held high, so it acts as the last cell and N = 8 + 4 N2 + 2 N1 + N0, where
N3 = 1 is the leading bit. The extension logic is therefore

    MODIN3 = MODOUT4 + not N4,

and the word N4..N0 is N itself. `div_extend` also gates the fourth cell's clock with N4.

The output OUT is the first cell's MODOUT retimed by the ring clock in a TSPC flop with a
static output inverter. It is high for one ring cycle once every N ring cycles, and its
rising edge follows a ring edge by one flop delay whatever the state of the chain.

## Bench

`benches/div.py` drives CKIN rail to rail through 50 Ω with 20 ps edges, loads OUT with an
inverter like the PFD's input, and counts the input cycles between output rising edges over
four output periods after start-up.

| figure | meaning |
|---|---|
| `ratio_errors` | number of N from 12 to 24 that divide wrongly at `f_test_ghz` (12 GHz) |
| `fmax_ghz` | highest rate of the grid 4, 6 ... 16 GHz at which every N divides right (above 12 GHz, N = 12, 16 and 24); no row judges it, so it is printed only under `make crossings`, which sets `DIV_FMAX=grid` |
| `low_rate_errors` | N of 12, 16 and 24 that divide wrongly at `low_rate_ghz` (2.5 GHz), where the dynamic nodes hold longest; printed only with `DIV_SLOW_AND_POWER=1` |
| `div_mw` | supply power at 6 GHz input, N = 24; printed only with `DIV_SLOW_AND_POWER=1` |
| `ckin_ff` | charge drawn from the clock per input cycle, over VDD; printed only with `DIV_SLOW_AND_POWER=1` |

## Results (schematic)

Each row is one run of `signoff sim signoff/pll.toml div --corner CORNER`, on the schematics
of `div23`, `div_extend` and `div_retime` with the wire loads of the corner.

| corner | ratio_errors at 12 GHz | fmax_ghz | low_rate_errors at 2.5 GHz | div_mw at 6 GHz, N = 24 | ckin_ff |
|---|---|---|---|---|---|
| tt, 0.7 V, 25 °C | 0 | 16 (top of the grid) | 0 | 0.018 | 1.00 |
| ss, 0.665 V, 125 °C | 0 | 16 (top of the grid) | 0 | 0.018 | 0.90 |
| ff, 0.735 V, −40 °C | 0 | 16 (top of the grid) | 0 | 0.020 | 1.17 |

A 16 GHz reading is the top of the grid, not a measured limit. Earlier runs of the same
cells with a grid up to 20 GHz divided right at 20 GHz at tt and failed at 18 GHz at ss
(N = 12 counted 2 and 10 alternately).

The power is taken from VDD over four output periods. The clock input adds CKIN's charge,
about 1 fF × VDD² × 6 GHz = 3 µW, to the driving stage.

`make crossings` runs the bench with the fmax grid at the three corners and at the four
crossings: ff at 0.665 V and 125 °C, where the ring is fastest, ss at 0.665 V and −40 °C, and
the passives against the transistors (ss with R and C at 0.8, ff with R and C at 1.2). Its run
of commit b832338 gave the following (the divider's cells and bench have not changed since):

| case | ratio_errors at 12 GHz | fmax_ghz | low_rate_errors | div_mw | ckin_ff |
|---|---|---|---|---|---|
| tt | 0 | 16 (top of the grid) | 0 | 0.018 | 1.00 |
| ss | 0 | 16 (top of the grid) | 0 | 0.018 | 0.90 |
| ff | 0 | 16 (top of the grid) | 0 | 0.020 | 1.17 |
| ff, 0.665 V, 125 °C | 0 | 16 (top of the grid) | 0 | 0.018 | 1.16 |
| ss, 0.665 V, −40 °C | 0 | 16 (top of the grid) | 0 | 0.015 | 0.88 |
| ss, R and C at 0.8 | 0 | 16 (top of the grid) | 0 | 0.015 | 0.90 |
| ff, R and C at 1.2 | 0 | 16 (top of the grid) | 0 | 0.023 | 1.16 |

In CI the bench runs the 12 GHz row alone, since no row judges fmax, the 2.5 GHz check or
the power. `make crossings` sets `DIV_FMAX=grid` for the grid, and both sweeps set
`DIV_SLOW_AND_POWER=1` for the 2.5 GHz check and the power, which the wire-load report
follows. They took about half of the bench's CPU time at every corner (RUNS).
