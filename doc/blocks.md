# Blocks bench and block tables

The model does not know the circuit. Everything it uses about the blocks comes from one JSON
file a corner, the block table, which `benches/blocks.py` measures from the leaf schematics at
the corner that signoff gives it. The bench then runs the model on that table, and the model's
bandwidth, peaking, jitter and lock time are printed as the bench's own figures, and so is
`bringup_failures`, from the C bring-up code run against the model on the same table
(doc/bringup.md). The loop bench
calls the same measurement (`blocks.measure()`) before its own decks. Every figure on this page
is from the schematic, and the bandwidth, jitter and lock time are from the model run on it.

## What is measured

| field | deck | how |
|---|---|---|
| vtune_v, band_hz | bias, vi, ring, lvlbuf, first div23 cell | one transient through the 16 bands at the osc bench's seven VTUNE points from VLO to VHI |
| vi_settle_s | the same transient | EN_RING to the ring within 0.5% of its frequency, with a middle band at VMID |
| iu_a | bias, iref, cp, cpamp | DC operating point at the codes the trim uses at the corner, OUT at VMID; the slope through zero of the mean of UP and DN |
| pump_levels_v, iu_up_a, iu_dn_a | the same deck | the same points with OUT held at 0.25, 0.5 and 0.75 VDD; the slope through zero of UP and of DN at each level |
| r1_ohm, c1_f, c2_f, r3_ohm, c3_f | lf | three .ac drives, each fitted as a parallel G-C |
| pfd_reset_s | bias, iref, pfd, cp, cpamp, pwd | UP and DN overlap with REF and FB together |
| static_error_s | the same deck | zero of the pump charge between FB 3 ps early and 3 ps late, at the calibrated trim word |
| window_trim, window_lo_s, window_hi_s | the same deck | INWIN in each cycle, both edges halved to 0.25 ps at words 0 and 63 and at every word the calibration visits |
| replica_hz | pwd_replica, replica_div | WCLK, seed-free: the inverse of 8 times the ring's second period after EN, at each of those words |
| noise.pump_a2_hz | bias, iref, cp, cpamp | .noise with UP and DN on and OUT at VMID, averaged over the cycle |
| noise.vi_a2_hz | bias, vi | .noise of IRING with VTUNE at VMID and IRING at the ring's level |
| noise.ring_hz_per_a | the tuning transient | (f(VHI) - f(VLO)) / (I(VHI) - I(VLO)) of the band nearest 4 GHz |
| noise.ring_dbc_hz | ring at 4 GHz, then ring_stage | impulse sensitivity from 24 kicks, device noise from .noise at 24 bias points |
| noise.divider_s_rms, noise.buffer_s_rms | lvlbuf, outbuf, div_retime | white noise charge over the edge, divided by the drive current |

The pump code of every deck is the code the trim picks at N = 16 (`benches/trim.py`), the
window's trim word is the one the logic's calibration picks on the seed-free replica, and the
frequency grid of the noise fields runs from 1 kHz to 1 GHz with five points a decade.

## Tuning curves

A short run comes first, with band 7 at VMID alone. It is the bench's first look at the ring at
this corner. The guesses below hold at tt, ss and ff, where band 7 at VMID runs at 0.90 to 0.92
of their nominal, and where it runs under 0.89 of it, as at a cold crossing, every guess is
lowered in proportion.

Then one transient walks every band. EN_RING rises with band 7 at VMID, and that state is held
for 8 ns, which gives vi's settling time as the osc bench defines it. VTUNE then snakes up
through the osc bench's seven points from VLO to VHI in band 0, down again in band 1, and so on,
so a band switch never moves VTUNE at the same time, 113 states in all. The walk starts with the
settling state rather than with band 0, because at the cold crossing band 0 read 1.4% low at
its second point in a walk that started from rest there (commit faea9c3), most likely
because the band nodes were still following IRING. The holds are the osc bench's: at least 1.5 ns, longer for a larger
jump, and 2.5 ns after a band switch. Each state's time comes from a guess at or under its
frequency, with one cycle to spare. The step is capped at 4 ps, because BSIM-CMG stalls on
VTUNE's node at larger steps (a 7 ps try stalled at tt). The band bits, EN_RING and VTUNE come from sources behind 50 Ohm with 20 ps edges.

The frequency of a state is read from the edges of the ring clock as ngspice wrote it, at its
own time points (a source breakpoint repeats a time point, and the later row is kept). After
the hold, the first rising edge opens the first of two windows of two whole periods, and the
two windows must agree within 0.2%. The last edge must come before the sources of the next state
start to move. Because the windows run from edge to edge, none can start on a part of a cycle,
and a ring slower than its guess can no longer count edges of the next state, as the former
`meas` windows did at the cold crossing (DR-34).

A state whose edges run out first, or whose windows disagree, is run again alone. That deck
holds the state's band and VTUNE from its own operating point, raises EN_RING at 0.1 ns, waits
3.5 ns and sizes its windows under the period that the state's edges showed in the walk. It
keeps the walk's step, since the ring's frequency moves by about 0.1% with the step (band 0 at
VMID read 0.16% lower with a 2.0 ps step than with 2.9 ps, scratch runs of the osc deck at tt).
A state alone whose edges run out again is resized from them, and one that has still not
settled runs with its hold doubled, four runs and four times the hold at most. Only the failed
state pays for the retry. Before, one state that had not settled made the whole walk run again with
every hold doubled, which does not lengthen the windows (DR-33).

The walk also averages the current through an ammeter between vi and the ring, and IRING's
level, over each state's two windows. They give the ring's gain in current and the level at
which vi's noise is taken.

## Pump current

The pump is held at 0.25, 0.5 and 0.75 VDD by a DC source at its output, at every code the trim
uses at the corner, first with UP alone and then with UP and DN together, as in the pfdcp
bench. Each level's UP current and DN current are fitted through zero over the codes
(`iu_up_a`, `iu_dn_a`). A code more than 3% off the line fails at VMID and more than 6% at the
other two levels, where UP or DN loses headroom and compresses with the code. At ss, 0.75 VDD,
UP falls from 600 to 559 nA a code over codes 34 to 54 and strays 4.5% from its fit, and DN
there strays 5.4% (blocks bench at ss, commit c1819b6), so the model's code times Iu is that far
off at the ends of the codes there. The bench prints each level's stray. `iu_a` is the same fit of
the mean of UP and DN at VMID, as before. With the reset overlap, the small-signal gain at lock
is that of the smaller of the two currents (DR-24), so the model takes the smaller one at the
loop's VTUNE.
`pump_units(process, vdd)` gives the levels and the three fits for the loop bench.

## Filter

The filter is measured, not typed in, so a wrong value in the schematic shows in the model. Three
copies of lf are driven at 100 kHz, 1 MHz, 10 MHz and 100 MHz: IN with C1N and VCTRL shorted
(which gives R1, R3 and C2), C1N with IN shorted (C1), and VCTRL with IN shorted (C3). Each
admittance must be a parallel G-C within 1%, and the conductances of the three drives must agree,
so a filter wired otherwise fails instead of fitting. Each capacitance includes its node's wire
load.

## Window replica and phase window

The replica is run before the phase detector deck, seed-free, through the pfdcp bench's own
code: pwd_replica alone with EN and the trim bits through the logic's output stages, its ring's
second period after EN read from node R0. WCLK is eight ring periods, and the count is the whole WCLK periods in WCYCLES =
128 reference cycles. The bench runs the logic's search on those counts (from W5 down, a bit is
kept while the count is above WTARGET = 108), so it visits six words and ends on the calibrated
one. It also runs words 0 and 63, the ends of the trim, and checks WCLK once through
replica_div at the calibrated word against eight ring periods in the same run. `replica_hz` is
the ring's frequency over 8 at every one of these words.

Every word that the search visits is in the table, so the model's search on the table meets
exactly the counts of the circuit, takes the same path and ends on the same word. Between the
table's words the model interpolates linearly, which is not within a count, because WCLK goes
as 1/(a + b w). At ss, word 8 runs at 291 MHz where the line between words 0 and 16 would give
553 MHz. The search on a corner's own table never reads such a count, since every word it
visits is one of the table's.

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
(schematic, model where marked), with vi split for noise and the window replica measured. The
committed tables in `model/tables/` are these runs' tables, copied as `make tables` does. The ss
table names commit b016a25 and the ff table commit afb9db9, which differ only in the committed
tables. The tt table names b016a25 "with uncommitted changes": the ss table had been copied into
`model/tables/` while the tt run was going, and the bench code was that of b016a25.

| figure | tt | ss | ff |
|---|---|---|---|
| band 0 at VMID, VHI (GHz) | 6.849, 8.212 | 6.882, 7.650 | 6.915, 8.712 |
| band 15 at VLO, VMID (GHz) | 2.023, 2.535 | 2.285, 2.602 | 1.831, 2.525 |
| band nearest 4 GHz at VMID | 6, 4.092 GHz | 7, 3.940 GHz | 6, 4.096 GHz |
| vi_settle_s (ns) | 1.30 | 1.35 | 1.25 |
| iu_a (nA) | 888.5 | 692.2 | 1169.9 |
| R1, R3 (kOhm) | 4.900, 6.000 | 5.880, 7.200 | 3.920, 4.800 |
| C1, C2, C3 (pF) | 33.00, 0.950, 0.350 | 39.60, 1.140, 0.420 | 26.40, 0.760, 0.280 |
| pfd_reset_s (ps) | 45.2 | 65.8 | 32.5 |
| static_error_s (ps) | -1.60 | -2.66 | -0.85 |
| calibrated window word | 23 | 12 | 44 |
| window at that word (ps) | -18.375 to 18.125 | -17.875 to 16.875 | -18.625 to 19.125 |
| window at word 0 (ps) | -4.625 to 14.125 | -7.125 to 23.125 | -2.625 to 9.375 |
| window at word 63 (ps) | -42.875 to 18.375 | -70.625 to 17.875 | -25.375 to 25.875 |
| WCLK at the calibrated word (MHz) | 215.69 | 216.84 | 216.56 |
| pump noise at 1 MHz, cycle-averaged (A²/Hz) | 2.31e-25 | 3.60e-25 | 1.93e-25 |
| vi noise at 1 MHz (A²/Hz) | 1.54e-21 | 1.02e-21 | 3.12e-21 |
| ring_hz_per_a (Hz/A) | 2.32e12 | 2.00e12 | 2.25e12 |
| ring phase noise at 1 MHz, 4 GHz (dBc/Hz) | -90.8 | -90.7 | -90.2 |
| divider, buffer edge jitter (fs rms) | 92, 45 | 166, 73 | 50, 28 |
| bw_min_mhz, bw_max_mhz (model) | 9.087, 9.580 | 8.723, 10.008 | 8.617, 9.806 |
| peaking_db (model) | 1.298 | 1.078 | 1.788 |
| jitter_rms_ps (model, estimate) | 2.425 | 2.135 | 2.470 |
| lock_time_us (model) | 4.864 | 5.188 | 4.624 |
| bench CPU minutes | 13.6 | 8.2 | 12.2 |

The window and the replica at every word in the tables, with the count of WCLK edges in 128
reference cycles that the bench's search took (the whole periods that fit):

| corner | word: window (ps), WCLK (MHz), count |
|---|---|
| tt | 0: -4.625 to 14.125, 1270.72, 650; 16: -14.065 to 17.783, 286.15, 146; 20: -16.457 to 16.478, 240.76, 123; 22: -17.902 to 17.576, 223.30, 114; 23: -18.375 to 18.125, 215.69, 110; 24: -19.098 to 19.174, 207.81, 106; 32: -24.380 to 26.565, 163.37, 83; 63: -42.875 to 18.375, 90.64, 46 |
| ss | 0: -7.125 to 23.125, 934.80, 478; 8: -14.417 to 19.833, 291.25, 149; 12: -17.875 to 16.875, 216.84, 111; 13: -18.896 to 18.229, 204.21, 104; 14: -20.042 to 19.208, 192.62, 98; 16: -22.583 to 24.667, 172.48, 88; 32: -39.167 to 43.333, 96.27, 49; 63: -70.625 to 17.875, 52.52, 26 |
| ff | 0: -2.625 to 9.375, 1685.41, 862; 32: -14.386 to 17.341, 281.18, 143; 40: -17.295 to 17.614, 234.44, 120; 44: -18.625 to 19.125, 216.56, 110; 45: -18.864 to 19.472, 212.67, 108; 46: -19.227 to 19.943, 208.81, 106; 48: -20.205 to 20.886, 201.13, 102; 63: -25.375 to 25.875, 159.46, 81 |

The calibrated words and their counts are those of the pfdcp bench's seed-free calibration. At
ff, word 45 gives 108.9 edges in the window, so a count there is 108 or 109 depending on where
WCLK's phase falls, and the logic can end on word 44 or 45. The window now opens at zero offset
at every word and every corner. The FB-early edge grows with the word throughout, but the FB-late
edge does not grow steadily: at ss it is 23.1 ps at word 0 against 19.8 ps at word 8, at tt
17.8 ps at word 16 against 16.5 ps at word 20, and at word 63 it lies inside word 32's at tt
and ss. The filter values are the drawn ones times the corner's rscale
and cscale, plus 0.15 fF of wire on each node, which shows that the fit reads the schematic.

Integrated jitter now meets the 4 ps limit at every corner, with 2.1 to 2.5 ps (model, estimate).
vi still gives the largest share (1.40 of ss's 2.14 ps, model on the
ss table of those runs), then the ring (1.12), R3 (0.87) and R1 (0.72). At tt the shares are vi
1.59, R3 1.13, ring 1.04 and R1 0.96 ps.

The bench takes 13.6 CPU-minutes at tt, 8.2 at ss and 12.2 at ff. The replica runs, the divider
check included, take 34 to 52 CPU-s of that. The window at the calibration's words is the
larger cost: the phase detector now takes 4.4 to 5.0 CPU-minutes against 1.3 to 2.0 with three
words, because every word adds two edges, each of five probe cycles or more. The tuning walk
takes 7.1 minutes at tt, where band 4 at VMID had not settled (4.7126 then 4.7294 GHz) and the
walk ran again with every hold doubled, 2.5 at ss and 4.8 at ff, where it stalls at the 4 ps
step on VTUNE's node and runs at 0.6 of it. At ss one phase detector run stalls twice before it
goes through at the pfdcp bench's tightest settings.

At ff the bench costs about twice what it costs at tt for two reasons, both in the logs of a
single-bench run (`blocks_ff_base`, commit bf41697, 13.58 CPU-minutes). Every one of the 13
window runs of the phase detector stalls ("timestep too small") at the 400 ps steps of the
pfdcp bench's first three attempts, and most of them at the fourth's reltol of 5e-4 too, so the
runs go through at 40 ps steps after three to five stalls (41 in all, 465 CPU-s). And the first
look at band 7 stalls at the walk's 4 ps step, so the walk, the ISF and the edge runs go at 0.6
of it (279 CPU-s for the walk). The attempts that follow a stall with the same reltol, step and
shunt differ only in gmin stepping, which the window decks never reach, since their nodesets
give direct Newton the operating point. They are now skipped after a stall in the transient,
and every run still ends at the attempt it ended at before. The same bench then took 11.77
CPU-minutes (`blocks_ff_skip`, commit b47608b) with 16 stalls, 337 CPU-s in the phase detector,
and a block table equal in every field. Both runs shared the machine with one other bench of
ours and other work (load 8 to 9 on eight cores). The smaller step of the walk is left as it is:
the rings run up to 8.4 GHz at ff, so the full 4 ps step would give about 30 steps a cycle, and
the frequencies move by about 0.1% with the step.

The fault `tests/faults/iref_resistor_typo.patch` types iref's RB as 24.58k. Applied to a copy
of commit 4f7e755 and run through the bench, it gives bw_min_mhz 5.236 at tt, 5.078 at ss and
5.318 at ff (at least 8), because the trim cannot see Iu. It was not run again with the split vi.

## Results with seven points a band

The table above comes from the three-point walk and from iu_a alone. With the seven-point walk,
UP and DN apart and the walk's states read from their own edges, the bench was run at tt
(`signoff sim signoff/pll.toml blocks --corner tt --out build/signoff/blocks_tt_final`) and at
the slow cold crossing (`--corner ss --at temp=-40 --at vdd=0.665 --out
build/signoff/blocks_ss_cold_final`), both at commit b00a2e8 (schematic, model where marked).
Neither table is in `model/tables/` yet.

| figure | tt | ss, -40 C, 0.665 V |
|---|---|---|
| band 0 from VLO to VHI (GHz) | 5.452 to 8.212 | 4.202 to 6.880 |
| band 15 from VLO to VHI (GHz) | 2.022 to 3.033 | 1.571 to 2.544 |
| band nearest 4 GHz, its seven points (GHz) | 6: 3.251, 3.471, 3.771, 4.090, 4.397, 4.675, 4.917 | 3: 3.191, 3.376, 3.697, 4.112, 4.527, 4.896, 5.215 |
| vi_settle_s (ns) | 1.30 | 1.64 |
| iu_a (nA) | 888.5 | 690.9 |
| iu_up_a, iu_dn_a at 0.25 VDD (nA) | 902.2, 901.4 | 697.4, 695.6 |
| the same at 0.5 VDD (nA) | 888.6, 888.5 | 691.1, 690.7 |
| the same at 0.75 VDD (nA) | 821.8, 836.6 | 643.1, 643.5 |
| states run alone | 0 | 0 |
| bw_min_mhz, bw_max_mhz (model) | 7.079, 10.961 | 4.733, 11.659 |
| peaking_db (model) | 1.478 | 1.466 |
| jitter_rms_ps (model, estimate) | 2.425 | 3.216 |
| lock_time_us (model) | 4.884 | 5.568 |
| bench CPU-s, walk and first look CPU-s | 305, 152 | 328, 169 |

At tt the seven-point curves agree with the committed three-point table at the shared points
within 0.06%, and vi_settle_s and iu_a are unchanged. The UP current falls faster than DN
toward VDD, so at 0.75 VDD DN is 1.8% the larger at tt. The model as committed gives a least
bandwidth of 7.08 MHz at tt on this table against 9.09 MHz on the three-point one, because the
curve between the three points bends (band 6 rises 0.220 GHz over the first step and 0.319 GHz
over the third). That is the gain that DR-35 says three points hide, and the row
bandwidth_low misses at tt until the model and the filter follow it.

The bench took 333.5 CPU-s at tt before the change (commit a469225, `--out
build/signoff/blocks_tt_before`), 192 of them in the walk, which ran twice because band 4 at
VMID had not settled (4.7126 then 4.7294 GHz). With seven points it took 305 CPU-s, 152 in the
walk and its first look, with no state run alone. Both runs shared the machine with one other
bench of ours and with the other work on it. A three-point walk that needs no retry takes about
88 CPU-s (DR-33), so seven points cost about 1.7 times that when nothing fails.

At ss (`--corner ss --out build/signoff/blocks_ss_final`, commit c1819b6) and ff (`--corner
ff --out build/signoff/blocks_ff_final`, commit 8d43fe9) the seven-point curves agree with the
committed tables at the shared points within 0.03% and 0.08%, no state ran alone, and
vi_settle_s and iu_a are unchanged. Iu of UP and DN at 0.25, 0.5 and 0.75 VDD is 710.1 and
686.6, 692.3 and 692.1, 573.6 and 602.6 nA at ss, and 1187.1 and 1186.2, 1169.9 and 1169.8,
1104.5 and 1115.5 nA at ff. The model gives 7.36 to 10.67 MHz and 1.16 dB of peaking at ss, and
6.78 to 11.30 MHz and 2.07 dB at ff, where the peaking row misses as well. The bench took 356
CPU-s at ss and 534 at ff, where the walk ran at 0.6 of the step, as it did before.

At the cold crossing band 7 at VMID runs at 3.071 GHz, 0.72 of the guess's nominal, and the
first look lowers every guess by 19.4%. Without the first look (commit 69c6b37, `--out
build/signoff/blocks_ss_cold`) 64 of the 113 states ran short and ran again alone, 12 of them
with the hold doubled, and the walk took 473 of the bench's 649 CPU-s. The states alone read
0.20% under to 0.12% over the same states in the walk of the final run (median 0.04% under),
and the states that stayed in the walk agree with it within 0.02%. The model figures at the
crossing are the same in both runs. Its least bandwidth there, 4.73 MHz, is under the 8 MHz
limit. It is the model's on the crossing's table, and it was not looked into here.

## Running it

`make tables` runs the bench at tt, ss and ff and copies the three tables into `model/tables/`,
where the logic bench reads them. A table names in its `generator` field the command and the
commit that made it.
