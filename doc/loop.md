# The closed loop

`spice/pll_top.spice` is the whole IP as the loop diagram of the architecture draws it: the
leaves wired to one another with nothing ideal in between, and a wire load on every net that
joins two blocks. The bias and the ring have enables of their own (EN_BIAS, EN_RING), and the
sequencer raises EN_RING 96 reference cycles (384 ns) after EN_BIAS. The level restorer feeds both the
divider and the output buffer. FBCLK is the divider's output, brought out for the logic's count,
and W0..W5 carry the phase window's trim code from the registers.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 0.7 V ±5% |
| EN_BIAS | in | bias enable, raised first |
| EN_RING | in | V-to-I and ring enable, raised once the bias and iref have settled |
| REF | in | 250 MHz reference |
| CKOUT | out | clock to a 50 fF tree |
| B0..B3 | in | ring band, 0 fastest |
| T0..T5 | in | pump code, Icp = code × Iu |
| N0..N4 | in | division ratio, 12 to 24 |
| CAL, PRE, S1, S0 | in | forcing of VTUNE (S1 S0 = 00 VLO, 01 VMID, 10 VHI) and filter precharge |
| RSTN | in | low holds the PFD and the phase window in reset |
| INWIN | out | phase error inside the window, once a reference cycle |
| FBCLK | out | divider output |
| W0..W5 | in | phase window trim |
| EN_REPLICA | in | runs the window replica for the window calibration |
| WCLK | out | window replica clock, the ring over 8 |

## The loop bench

A settled transient of the whole transistor deck would take about 95 minutes a corner, so the
bench (`benches/loop.py`, decks in `benches/pllrun.py`) uses the specification's two-run form
of section 10. A settling run with a fitted oscillator follows a 50 ps REF step for more than
5·R1·C1 and gives the lock error. A locked run on the whole transistor deck starts where the
settling run ended, is judged over ten reference cycles for ratio, spur, deterministic jitter
and drift, and ends with a 20 ps REF step that shows the divider's count and the sign of the
correction. Each figure that the bench prints names its run, or comes from the run named on
the line above it in the bench's output.

Every run starts from its operating point with the supply up and both enables high, which is how
the IP stands when the loop closes: the sequencer raised EN_BIAS and then EN_RING long before, so
every bias node of the pump path and of vi is at its settled level from the first time point,
with no preset to take from a smaller deck. For the operating point only (`.ic` without uic) the
ring's three nodes are held at a logic state, so that the ring starts at once from there rather
than from its balanced point, and the filter's two capacitor nodes (CPOUT on C2, C1N on C1) are
held at their levels; VCTRL and VTUNE follow them through R3 and vforce. Holding VTUNE as well
leaves gmin and source stepping without a solution at tt in band 7. A gigaohm shunt on every node
gives the floating sources of the pump's off code branches a level. Where ngspice still finds no
operating point, the deck is made again with more iterations, then with the ring held at its
other logic state, then with both. A run whose operating point came from ngspice's transient
fallback counts as failed, since that fallback ignores the held levels. The first way that works
is kept for the later decks, so that the locked run repeats its open-loop run's deck. A 100 MΩ
shunt also finds the operating point, but it drains the filter, and a locked run made that way
drifted 8.8 ps at ff (single-bench loop run).

Raising EN_RING inside the run, as an earlier version of the bench did, measures vi's start
rather than the loop. With an earlier vi, whose filter sat on NF's gate (NBF), the enable's step
pulled NBF down by about 60 µV, it took over 100 ns to recover, and the ring drifted by about
500 ppm over the first 40 ns. With the ring held at a logic state instead, it runs within about
30 ppm of its final frequency from 5 ns on (hand runs of the whole deck, ff, band 7).

Every code the logic drives (band word, pump code, N, window trim, CAL, PRE, S1, S0, RSTN)
comes through `benches/logic_out.spice` from the IP's VDD. Each band bit has its own driver
because the ring couples into it, the bits that move (RSTN, and S1 and S0 while forcing) have
one each, and the other static bits share one driver at each level. The enables come straight
from sources.

### Presets

| preset | deck | how |
|---|---|---|
| band | bias, vforce, vi, ring, lvlbuf, divider, outbuf | VTUNE forced to VMID, binary search from the MSB, then the neighbouring band, nearest to N·f_ref wins |
| tuning curve, divider count and delay | the same deck | one run of the chosen band forced to VLO, VMID and VHI in turn, 3 ns each, at the locked run's step (trap's frequency moves with the step); the divider's count between FB edges and the delay from the RINGF edge to FB |
| pump code | none | `benches/trim.py` on the VLO and VHI frequencies of the chosen band |
| VTUNE | none | the quadratic through the three forced points, at N·f_ref |
| filter state, phase | settling run | the filter's offsets from VTUNE just before the last REF edge, and the mean phase error of the last 16 cycles |
| VTUNE refined, FB edge | whole deck, open loop | PFD in reset, the ring's frequency from 3 ns to the first FB edge after 8 ns (least-squares slope of its edges); VTUNE moved by secant steps (the slope from the first two runs) until the ring runs within 3 ppm, at most three runs; the last run's VTUNE and FB edge are kept |

The locked run keeps the VTUNE of the last open-loop run, whose deck it repeats exactly up to
RSTN's release, so its first FB edge is the one that run found. RSTN has its own driver in both
for that reason.

The pump's current at closing is checked from the same operating point: the pump path deck
(bias, iref, cp, cpamp, lf, vforce and vi, with a 500 Ω and 1 pF load in place of the ring) with the pump's output held at VTUNE and UP on gives Icp at the closing
time against its value 60 ns later, once flat to 0.1%. The bench prints the share and makes no
locked run beyond 1%.

### Settling run

The ring, vi, lvlbuf and the divider are one behavioural block (`spice/behavioural/osc.spice`).
It accumulates the ring's phase from f(VTUNE), the quadratic through this bench's own forced
runs of the chosen band at this corner, and takes the divider's output straight from that
phase with the measured count and delay, so the run never resolves a ring cycle. FB rises after
N ring cycles and stays high for N/2 − 1 of them (the PFD only uses its rising edge). Bias,
iref, pfd, cp, cpamp, lf, vforce and pwd are transistors. The window replica and its divider
are off in every loop deck (EN_REPLICA low) and are left out of them, since they would add 86
devices to each step and change nothing the bench reads. REF's edges are placed on FB's from
the first after 8 ns, REF steps 50 ps late at the fourth cycle, and the run lasts 5·R1·C1
(R1 4.9 kΩ and C1 33 pF scaled by rscale and cscale) past the step, plus a cycle. The lock
error is the largest phase error over the last 16 reference cycles.

The PFD's dynamic flops stall trap ("timestep too small") when a REF or FB edge meets a long
step, so the run keeps 6 ps breakpoints from 100 ps before to 220 ps after each REF edge and
about each falling edge, with steps of up to 50 ps between them, at the PFD bench's tolerances
(reltol 5e-4, abstol 10 pA, chgtol 0.1 aC). A run that stalls all the same is made again with
3 ps breakpoints.

### Locked run

The whole transistor deck starts from its operating point with the filter at the refined VTUNE
plus the settling run's offsets. REF's first edge is placed on the last open-loop run's FB edge
less the settling run's static error, and RSTN is released half a reference cycle before it. The run is 14
reference cycles on trap at 200 steps a ring cycle: one from closing, ten judged, then REF
20 ps late and two more. The bench prints:

- the ring frequency before closing, from 3 ns to RSTN's release in the run's own open-loop part
  (`closing_ppm`);
- ratio, reference spur, deterministic jitter and the largest phase error over the ten judged
  cycles;
- the drift, the mean phase error of the last four judged cycles against the first four;
- the ring cycles between every pair of FB edges after closing, as the one furthest from N
  (`fb_count`), and the phase error taken back and the move of VTUNE in the cycle after the
  20 ps step (`step_correction_ps`, `step_vtune_mv`).

A locked run whose drift exceeds 1 ps is not in lock, and its drift would read as jitter, a
spur, a ratio off N and a correction of the wrong sign. The bench then prints the drift, the
largest phase error, the count and VTUNE's move, states on a line of its own that ratio, spur,
deterministic jitter and the step correction are not measured, and leaves those rows unmeasured.
It exits non-zero only when a simulation or a measurement fails. A count other than N or a
correction of the wrong sign fails its own row.

## Results

Schematic, from the clean-clone CI run of commit 1a767c2 (loop bench at tt, ss and ff).

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| band, pump code | 6, 28 | 7, 51 | 7, 23 | presets |
| Kvco at the fitted VTUNE (GHz/V) | 4.68 | 2.69 | 5.60 | forced runs |
| lock error, last 16 cycles (ps) | 0.57 | 3.21 | 0.22 | settling |
| static phase error (ps) | -0.57 | -3.20 | -0.18 | settling |
| open-loop runs, last error (ppm) | 3, -0.4 | 3, +1.0 | 3, -26.5 | whole deck, open loop |
| Icp at closing, % off settled | 0.000 | 0.000 | 0.000 | pump check |
| ring before closing (ppm) | -0.74 | -0.29 | -29.4 | locked |
| drift over ten judged cycles (ps) | 0.98 | 0.70 | 0.27 | locked |
| ratio | 15.99946 | 15.99962 | 15.99986 | locked |
| reference spur (dBc) | -64.6 | -61.8 | -64.2 | locked |
| deterministic jitter, peak to peak (ps) | 0.93 | 1.00 | 0.88 | locked |
| ring cycles between FB edges | 16 | 16 | 16 | locked |
| phase error taken back after the 20 ps step (ps) | 0.96 | 0.56 | 1.85 | locked |
| VTUNE's move after the step (mV) | -0.18 | -0.19 | -0.25 | locked |

Every row the loop bench feeds is met at every corner except the ring's frequency before closing
at ff. There the secant's slope from its first two runs (+3886 and -606 ppm) overshot the small
last step, since between two close VTUNEs the ring moves by about half the fitted gain, and
three runs ended at -26.5 ppm. The loop pulled that in with a drift of 0.27 ps over the judged
cycles. The locked run takes 11 to 13 minutes a corner (13 to 14 ms a step), the settling run 15
to 28.

The lock transient of the settling run at tt (CI run of commit 1a767c2) is
`doc/plots/lock_tt.png`, written by `benches/loop.py` (through `measure.lock_transient_png`)
into the run folder and copied here.

![Settling run at tt](plots/lock_tt.png)

## Power

The power bench (`benches/power.py`) takes the same presets at N = 24 (6.0 GHz), makes one
open-loop run of the whole deck at the fitted VTUNE for the FB edge, and averages the supply
power over the last three of four closed-loop reference cycles at 50 steps a ring cycle. It
prints the ring's frequency before closing as well.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| supply power (mW) | 1.149 | 1.101 | 1.283 | closed loop, last three cycles |

These come from the CI run above. One open-loop run does not refine VTUNE, so the loop closes
4115, 3685 and 8361 ppm slow at tt, ss and ff in that run, and the power is
taken while it pulls in; at about 1.2 mW against the specification's 20 mW that does not matter,
but the run is not a settled one.
