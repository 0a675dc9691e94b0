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
operating point, the deck is made again with more iterations and then with a 100 MΩ shunt; a
run whose operating point came from ngspice's transient fallback counts as failed, since that
fallback ignores the held levels. The first way that works is kept for the later decks, so that
the locked run repeats its open-loop run's deck.

Raising EN_RING inside the run, as an earlier version of the bench did, measures vi's start
rather than the loop: the enable's step pulls vi's mirror filter (NBF) down by about 60 µV, it
takes over 100 ns to recover, and the ring drifts by about 500 ppm over the first 40 ns. With the
ring held at a logic state instead, it runs within about 30 ppm of its final frequency from 5 ns
on (hand runs of the whole deck, ff, band 7).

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

The pump's current at closing is checked from the same operating point: the pump path deck (bias, iref, cp, cpamp, lf, vforce and vi, with a 500 Ω and 1 pF load
in place of the ring) with the pump's output held at VTUNE and UP on gives Icp at the closing
time against its value 60 ns later, once flat to 0.1%. The bench prints the share and makes no
locked run beyond 1%.

### Settling run

The ring, vi, lvlbuf and the divider are one behavioural block (`spice/behavioural/osc.spice`).
It accumulates the ring's phase from f(VTUNE), the quadratic through this bench's own forced
runs of the chosen band at this corner, and takes the divider's output straight from that
phase with the measured count and delay, so the run never resolves a ring cycle. FB rises after
N ring cycles and stays high for N/2 − 1 of them (the PFD only uses its rising edge). Bias,
iref, pfd, cp, cpamp, lf, vforce and pwd are transistors. REF's edges are placed on FB's from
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
plus the settling run's offsets. REF's first edge is placed on the last open-loop run's FB edge less the settling
run's static error, and RSTN is released half a reference cycle before it. The run is 14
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

Schematic, from the clean-clone CI run of commit 080a8fa (loop bench at tt, ss and ff).

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| band, pump code | 4, 17 | 5, 35 | stopped in presets | presets |
| Kvco at the fitted VTUNE (GHz/V) | 7.90 | 4.04 | | forced runs |
| lock error, last 16 cycles (ps) | 0.53 | 2.61 | | settling |
| static phase error (ps) | 0.53 | -2.61 | | settling |
| Icp at closing, % of settled | still moving | 30.9 | | pump check |
| locked run | not made | not made | | |

At tt the pump check found Icp still moving 0.18% at the end of the check, and the bench
stopped there; it now keeps its settling run's figures in that case and leaves the locked run
out, as it does at ss. At ff the first pump path run stops on the pump's node CS2, the source
of a code branch that is off, which floats and moves 0.95 mV over the last 20 ns. The failure
notes hold all three. No locked run has been made on the current blocks, so ratio, spur,
deterministic jitter, drift, count and correction are not measured.

Earlier, on the blocks before vi's tuning resistors went to 9 kΩ and before the pump's new
reference current, the bench made the locked run at every corner, and it did not start settled:
the ring ran 33 to 240 ppm fast before closing and the phase error drifted 1.1 to 16.9 ps
through the judged cycles, against 1 ps. The slow nodes are the bias (NB and PB) and vi's
mirror filter (NBF). Every run starts with uic, and the first time point moves them millivolts
to tens of millivolts off their presets whatever the presets are, after which they take tens of
nanoseconds to return, while 100 ppm of ring frequency needs only tens of microvolts on NBF.
From an operating point of the whole deck with EN_RING low (rshunt 1 GΩ, no uic) the bias stays
within about 20 µV, but NBF still drops 65 µV as the ring starts and comes back through RF and
CF, and the ring speeds up by about 200 ppm over 30 ns (whole deck by hand, tt; see the failure
notes). The locked run must start from that operating point, and NBF's tail must either be
waited out or taken off the ring's start.

The settling run takes 17 (tt) to 24 (ss) minutes, because the PFD needs short steps about
every edge, and the locked run took 15 minutes (17 ms a step) when it was made.

The lock transient of the settling run at tt is `doc/plots/lock_tt.png`, written by
`benches/loop.py` (through `measure.lock_transient_png`) into the run folder and copied here.

![Settling run at tt](plots/lock_tt.png)

## Power

The power bench (`benches/power.py`) takes the same presets at N = 24 (6.0 GHz), makes one
open-loop run of the whole deck at the fitted VTUNE for the FB edge, and averages the supply
power over the last three of four closed-loop reference cycles at 50 steps a ring cycle. It
does not wait for the pump: tens of microamps of pump current are under 1% of the supply
power, so neither the pump path's settling nor Icp at closing is checked there. It prints the
ring's frequency before closing as well.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| band, pump code | 0, 18 | 0, 33 | stopped in presets | presets |
| frequency before closing (ppm) | 16640 | 58390 | | closed loop |
| supply power (mW) | 1.114 | 1.012 | | closed loop, last three cycles |

The tt figures come from a single-bench run made after the CI run (`signoff sim
signoff/pll.toml power --corner tt`), the ss figures from the CI run of commit 080a8fa, whose
bench still checked the pump and passed at ss. The loop closes 1.7% (tt) and 5.8% (ss) off
frequency, since one open-loop run does not refine VTUNE, so the power is taken while the loop
pulls in and reads within about that share of the locked power; at about 1.1 mW against the
specification's 20 mW that does not matter, but the run is not a settled one. At ff the forced
run of band 0 at VLO gives no output edge, and the bench stops (failure notes).
