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
| static_error_s | the same deck | zero of the pump charge between FB 3 ps early and 3 ps late, at the calibrated trim word |
| window_trim, window_lo_s, window_hi_s | the same deck | INWIN in each cycle, both edges halved to 0.25 ps at words 0 and 63 and at every word the calibration visits |
| replica_hz | pwd_replica, replica_div | seed-free, the ring's second period after EN times 8 at each of those words |
| noise.pump_a2_hz | bias, iref, cp, cpamp | .noise with UP and DN on and OUT at VMID, averaged over the cycle |
| noise.vi_a2_hz | bias, vi | .noise of IRING with VTUNE at VMID and IRING at the ring's level |
| noise.ring_hz_per_a | the tuning transient | (f(VHI) - f(VLO)) / (I(VHI) - I(VLO)) of the band nearest 4 GHz |
| noise.ring_dbc_hz | ring at 4 GHz, then ring_stage | impulse sensitivity from 24 kicks, device noise from .noise at 24 bias points |
| noise.divider_s_rms, noise.buffer_s_rms | lvlbuf, outbuf, div_retime | white noise charge over the edge, divided by the drive current |

The pump code of every deck is the code the trim picks at N = 16 (`benches/trim.py`), the
window's trim word is the one the logic's calibration picks on the seed-free replica, and the frequency grid of the noise fields runs from 1 kHz to 1 GHz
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

## Window replica and phase window

The replica is run first, seed-free, through the pfdcp bench's own code: pwd_replica alone with
EN and the trim bits through the logic's output stages, its ring's second period after EN read
from node R0. WCLK is eight ring periods, and the count is the whole WCLK periods in WCYCLES =
128 reference cycles. The bench runs the logic's search on those counts (from W5 down, a bit is
kept while the count is above WTARGET = 108), so it visits six words and ends on the calibrated
one. It also runs words 0 and 63, the ends of the trim, and checks WCLK once through
replica_div at the calibrated word against eight ring periods in the same run. `replica_hz` is
the ring's frequency over 8 at every one of these words.

Every word that the search visits is in the table, so the model's search on the table meets
exactly the counts of the circuit and takes the same path. Between the table's words the model
interpolates linearly, which is not within a count away from that path, because WCLK goes as
1/(a + b w). At ss, word 8 runs at 291 MHz where the line between words 0 and 16 would give
553 MHz. A search at that corner does not reach the words in between, since its decisions
there are many counts away from WTARGET.

The phase detector deck holds the pump's output at VMID through an ammeter, so the window sees
UP and DN as the pump loads them and the charge of each cycle can be read. Each cycle carries
one FB offset and one trim word, which changes 2 ns after the REF edge. The first run opens with
one zero-offset cycle at each word (INWIN must be high there), then FB 3 ps early and 3 ps late
at the calibrated word for the static error. The edges at words 0 and 63 and at the calibrated
word are then halved together from 0 to 128 ps until each bracket is 0.25 ps wide, one probe a
side for each edge still open. An edge whose outer end was never seen low fails, as does an
INWIN that contradicts an earlier cycle. The other words start from a guess 1 ps either side
of the line through word 0 and the calibrated word. Both ends of a guess are tried first, and a
guess whose end proves wrong moves out or in, twice as far each time, before it is halved. The
operating point is found once by gmin stepping and given to the later runs as `.nodeset`, which
saves about 8 CPU-s a run. The forcing network is not in this deck. Its off-state leakage moved
the static error by under 0.1 ps in the pfdcp bench.

A word whose window does not open at zero offset is left out of the table, with its replica
frequency, since the model's table holds open windows only.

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

| figure | tt | ss | ff |
|---|---|---|---|
| band 0 at VMID, VHI (GHz) | 6.833, 8.207 | 6.850, 7.622 | 6.926, 8.745 |
| band 15 at VLO, VMID (GHz) | 2.054, 2.559 | 2.291, 2.603 | 1.873, 2.569 |
| band nearest 4 GHz at VMID | 6, 4.102 GHz | 7, 3.932 GHz | 7, 3.908 GHz |
| vi_settle_s (ns) | 2.47 | 1.74 | 2.52 |
| iu_a (nA) | 888.5 | 692.2 | 1169.5 |
| R1, R3 (kOhm) | 4.900, 6.000 | 5.880, 7.200 | 3.920, 4.800 |
| C1, C2, C3 (pF) | 33.00, 0.950, 0.350 | 39.60, 1.140, 0.420 | 26.40, 0.760, 0.280 |
| pfd_reset_s (ps) | 45.6 | 66.3 | 32.8 |
| static_error_s (ps) | -1.20 | -2.38 | -0.50 |
| window at word 0 (ps) | -3.375 to 5.125 | -4.875 to 6.625 | -2.125 to 3.625 |
| window at word 32 (ps) | -17.125 to 18.375 | -26.125 to 27.625 | -11.625 to 12.875 |
| window at word 63 (ps) | does not open | -78.125 to 26.125 | -24.125 to 26.125 |
| pump noise at 1 MHz, cycle-averaged (A²/Hz) | 2.33e-25 | 3.63e-25 | 2.04e-25 |
| vi noise at 1 MHz (A²/Hz) | 1.23e-19 | 1.11e-19 | 1.30e-19 |
| ring_hz_per_a (Hz/A) | 2.30e12 | 1.98e12 | 2.13e12 |
| ring phase noise at 1 MHz, 4 GHz (dBc/Hz) | -91.1 | -90.8 | -91.2 |
| divider, buffer edge jitter (fs rms) | 92, 46 | 166, 73 | 50, 28 |
| bw_min_mhz, bw_max_mhz (model) | 9.197, 9.549 | 8.803, 9.924 | 8.806, 9.757 |
| peaking_db (model) | 1.290 | 1.075 | 1.766 |
| jitter_rms_ps (model, estimate) | 13.54 | 10.79 | 13.54 |
| lock_time_us (model) | 4.836 | 5.112 | 4.648 |
| bench CPU minutes | 5.5 | 5.9 | 8.7 |

The tt and ss tables come from runs of commit 4f7e755's bench (the ss table names commit
ac67309, which differs only in the committed tables), and the ff table from the same code. The
filter values are the drawn ones times the corner's rscale and cscale, plus 0.15 fF of wire on
each node, which shows that the fit reads the schematic. The window at word 63 is ragged: it does
not open at tt, and at ss its FB-early edge lies at -78 ps while its other edge is narrower than
word 32's. The calibration of the window has to stay below that word.

Integrated jitter is over the 4 ps limit at every corner, and vi is almost all of it (10.7 of
10.8 ps at ss, `doc/plots/noise_ss.png`, model on the ss table). At 1 MHz IRING's noise is
3.5e-10 A/√Hz at tt, of which vi's 20 kOhm filter resistor RF gives 2.0e-10 and the bias's N1,
RS4, RS3 and RB most of the rest. The RF-CF pole sits at 8 MHz, so it passes the bias's noise and
its own within the loop bandwidth. The ring's own phase noise, -91 dBc/Hz at 1 MHz, costs about
1 ps.

The bench takes 5.5 CPU-minutes at tt, 5.9 at ss and 8.7 at ff, of which the tuning walk is 3.2,
3.0 and 5.4. At ff the walk stalls at the 4 ps step on VTUNE's node in the ring's first
nanoseconds (as the osc bench does) and runs at 2.4 ps. The phase detector takes 1.3 to 2.0
minutes, and at ss one of its runs stalls twice before it goes through at the pfdcp bench's
tightest settings.

The fault `tests/faults/iref_resistor_typo.patch` types iref's RB as 24.58k. Applied to a copy
of commit 4f7e755 and run through the bench, it gives bw_min_mhz 5.236 at tt, 5.078 at ss and
5.318 at ff (at least 8), because the trim cannot see Iu.

## Running it

`make tables` runs the bench at tt, ss and ff and copies the three tables into `model/tables/`,
where the logic bench reads them. A table names in its `generator` field the command and the
commit that made it.
