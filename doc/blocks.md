# Blocks bench and block tables

The model does not know the circuit. Everything it uses about the blocks comes from one JSON
file a corner, the block table, which `benches/blocks.py` measures from the leaf schematics at
the corner that signoff gives it. The bench then runs the model on that table, and the model's
bandwidth, peaking, jitter and lock time are printed as the bench's own figures. The loop bench
calls the same measurement (`blocks.measure()`) before its own decks. Every figure on this page
is from the schematic, and the bandwidth, jitter and lock time are from the model run on it.

## What is measured

| field | deck | how |
|---|---|---|
| band_hz | bias, vi, ring, lvlbuf, first div23 cell | one transient through the 16 bands at VLO, VMID and VHI |
| vi_settle_s | the same transient | EN_RING to the ring within 0.5% of its frequency, with a middle band at VMID |
| iu_a | bias, iref, cp, cpamp | DC operating point at the codes the trim uses at the corner, OUT at VMID; the slope through zero of Icp |
| r1_ohm, c1_f, c2_f, r3_ohm, c3_f | lf | three .ac drives, each fitted as a parallel G-C |
| pfd_reset_s | bias, iref, pfd, cp, cpamp, pwd | UP and DN overlap with REF and FB together |
| static_error_s | the same deck | zero of the pump charge between FB 3 ps early and 3 ps late, trim word 32 |
| window_trim, window_lo_s, window_hi_s | the same deck | INWIN in each cycle, both edges halved to 0.25 ps at words 0, 32 and 63 |
| noise.pump_a2_hz | bias, iref, cp, cpamp | .noise with UP and DN on and OUT at VMID, averaged over the cycle |
| noise.vi_a2_hz | bias, vi | .noise of IRING with VTUNE at VMID and IRING at the ring's level |
| noise.ring_hz_per_a | the tuning transient | (f(VHI) - f(VLO)) / (I(VHI) - I(VLO)) of the band nearest 4 GHz |
| noise.ring_dbc_hz | ring at 4 GHz, then ring_stage | impulse sensitivity from 24 kicks, device noise from .noise at 24 bias points |
| noise.divider_s_rms, noise.buffer_s_rms | lvlbuf, outbuf, div_retime | white noise charge over the edge, divided by the drive current |

The pump code of every deck is the code the trim picks at N = 16 (`benches/trim.py`), the
window's trim word is 32, and the frequency grid of the noise fields runs from 1 kHz to 1 GHz
with five points a decade.

## Tuning curves

One transient walks every band. EN_RING rises with band 7 at VMID, and that state is held for
8 ns, which gives vi's settling time as the osc bench defines it. Then VTUNE snakes through VLO,
VMID and VHI in band 0, VHI, VMID and VLO in band 1, and so on, so a band switch never moves
VTUNE at the same time. The holds, the two windows of two cycles that must agree within 0.2%,
and the rerun with doubled holds are the osc bench's. Each state's time comes from a guess at
or under its frequency, and a guess that is too low only makes the state longer. The step is
capped at 4 ps, because BSIM-CMG stalls on VTUNE's node at larger steps (a 7 ps try stalled at
tt). The band bits, EN_RING and VTUNE come from sources behind 50 Ohm with 20 ps edges.

The walk also averages the current through an ammeter between vi and the ring, and IRING's
level, in every state. They give the ring's gain in current and the level at which vi's noise is
taken.

## Filter, pump and phase detector

The filter is measured, not typed in, so a wrong value in the schematic shows in the model. Three
copies of lf are driven at 100 kHz, 1 MHz, 10 MHz and 100 MHz: IN with C1N and VCTRL shorted
(which gives R1, R3 and C2), C1N with IN shorted (C1), and VCTRL with IN shorted (C3). Each
admittance must be a parallel G-C within 1%, and the conductances of the three drives must agree,
so a filter wired otherwise fails instead of fitting. Each capacitance includes its node's wire
load.

The phase detector deck holds the pump's output at VMID through an ammeter, so the window sees UP
and DN as the pump loads them and the charge of each cycle can be read. Each cycle carries one
FB offset and one trim word, which changes 2 ns after the REF edge. The first run opens with one
zero-offset cycle at each word (INWIN must be high there), then FB 3 ps early and 3 ps late at
word 32 for the static error. After that every run carries one probe a side for each word whose
edge is still open, halving all six brackets together from 0 to 64 ps until each is 0.25 ps
wide. An edge whose outer end was never seen low fails, as does an INWIN that contradicts an
earlier cycle. The operating point is found once by gmin stepping and given to the later runs as
`.nodeset`, which saves about 8 CPU-s a run. The forcing network is not in this deck. Its
off-state leakage moved the static error by under 0.1 ps in the pfdcp bench.

A word whose window does not open at zero offset is left out of the table, since the model's
table holds open windows only. At present that is word 63 at every corner: the pwd's longest
delay is longer than the pump pulses, so the delayed edge misses the other pulse.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so every noise
field is an estimate built from .noise at fixed bias points. Each .noise reads a current through
an ammeter as the voltage of a unit-gain CCVS, on the Sparse solver (KLU breaks .noise).

The pump reaches the filter only while UP and DN overlap at lock, so its noise is taken with both
on and then averaged over the cycle. Its white part is sampled, and scales with the duty
(pfd_reset_s / T_REF); its flicker is slow against the cycle and passes as the mean of the window,
so it scales with the duty squared. The white part is the least density over the grid.

The ring's phase noise comes from its impulse sensitivity function. The ring runs at the band
nearest 4 GHz at VMID, and 24 triangular pulses of 1% of a cycle's charge are put into one stage's
output, four cycles apart and stepping through one and a half cycles of phase. One least-squares
fit of the edge train gives the period and the step that each kick leaves, leaving out the two
edges after each kick while the amplitude recovers. That node's voltages at each kick's phase,
with its input and IRING, are then held by sources in a .noise deck of 24 ring_stage copies,
which gives the stage's own noise current at the cycle's bias points (one point a decade,
interpolated log against log). White noise turns into phase by the cycle mean of h² S and flicker
by the square of the mean of h √S, with h the timing sensitivity in s/C, three stages alike, and
the result is scaled from the measured carrier to 4 GHz.

The edge jitter of lvlbuf, outbuf (into 50 fF) and the divider's retiming flop is the white
noise charge that the last stage's driver leaves on its node over half a swing, divided by the
current that slews it. The density and the drive current come from a DC point with the input at
the level that makes the output rise and the output held at VDD/2, and the slew from a short
transient of the running ring. The retiming flop is dynamic, so its DC point is taken with the
clock at VDD/2, where the precharge holds its inner node and Q's pmos drives. Only the last
stage of each block is counted. The buffer figure is lvlbuf and outbuf together.

## Results

Figures from `signoff sim signoff/pll.toml blocks --corner C --out build/signoff/blocks_C`
(schematic, model where marked). The committed tables in `model/tables/` are these runs' tables,
copied by `make tables`.

RESULTS

## Running it

`make tables` runs the bench at tt, ss and ff and copies the three tables into `model/tables/`,
where the logic bench reads them. A table names in its `generator` field the command and the
commit that made it.
