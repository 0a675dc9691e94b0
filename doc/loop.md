# The closed loop

`spice/pll_top.spice` is the whole IP as the loop diagram of the architecture draws it: the
leaves wired to one another with nothing ideal in between, and a wire load on every net that
joins two blocks. The bias and the ring have enables of their own (EN_BIAS, EN_RING), and the
sequencer raises EN_RING 96 reference cycles (384 ns) after EN_BIAS. The level restorer feeds both the
divider and the output buffer. FBCLK is the divider's output, brought out for the logic's count.
W0..W5 carry the phase window's trim word and WR0..WR5 the window replica's own word, so that
the logic can count the replica at W and at W+1 while the window stays at W (DR-29).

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
| WR0..WR5 | in | window replica trim |
| EN_REPLICA | in | runs the window replica for the window calibration and its recount in lock |
| WCLK | out | window replica clock, the ring over 8 |

## Loop design

The pump puts its charge into the filter at each reference edge, so the loop is an
impulse-sampled system with no hold. Its closed loop follows the continuous open loop with no
delay, plus the aliases of that loop around each multiple of f_ref:

    L(s) = Icp · Kvco · Z(s) / (N s)                      (Kvco in Hz/V)
    Z(s) = [1 / (s C2 + 1/(R1 + 1/sC1) + 1/(R3 + 1/sC3))] / (1 + s R3 C3)
    H(f) = L(f) / (1 + Σk L(f + k f_ref))

The small-signal pump gain Icp is the smaller of UP and DN at the control voltage, because with
the reset overlap only the smaller side's pulse width moves with the error. Above the zero and
below the poles |Z| is close to R1, so the crossover and the filter's corners are

    fc  ≈ Icp R1 Kvco / (2π N)
    fz  = 1 / (2π R1 C1)
    fp2 = 1 / (2π R1 C1 C2 / (C1 + C2))
    fp3 = 1 / (2π R3 C3)

and the closed-loop −3 dB frequency is about 1.5 fc. The shape is fz ≈ fc/6, fp2 ≈ 6 fc and
fp3 ≈ 12 fc, with C3 under C2/3 so that the last pole does not load the filter node, and at
most 40 pF in all.

The first cut (R1 4.9 kΩ, C1 33 pF, C2 0.95 pF, R3 6 kΩ, C3 0.35 pF) was centred with a
half-cycle delay in L(s), which flattered the least bandwidth by about 9% (DR-23). The trim
holds Icp·Kvco/N at the design point, and its codes at ss (47 to 51) leave no room under the
code row, while a larger Iu takes the UP source further out of saturation at ss. We therefore
raised the loop gain through R1, by 14%, which moves fz down by the same amount if C1 stays.
C1 was reduced to 27 pF, which brings fz back near fc/6 and shortens 5·R1·C1 (the settling
run's length) from 809 to 756 ns at tt. C2 goes down about as 1/R1² and R3·C3 as 1/R1, which
keeps fp2 and fp3 where they were relative to fc, and C3 stays under C2/3.

| device | value | reason |
|---|---|---|
| R1 | 5.6 kΩ | fc, the bandwidth centred between 8 and 12 MHz over the cases below |
| C1 | 27 pF | fz near fc/6 |
| C2 | 0.67 pF | fp2 near 6 fc |
| R3 | 7.9 kΩ | fp3 near 13 fc |
| C3 | 0.22 pF | under C2/3 |

Every value is drawn at tt and spreads with rscale and cscale (±20%). The total capacitance is
27.9 pF at tt and 33.5 pF at ss, under 40 pF. A first choice of 5.8 kΩ, made on the three-point
tables, put the largest bandwidth of the seven-point tables at 12.3 to 12.6 MHz (failure notes).

### At N 16

The model's figures at N 16, in the band and code the trim's floor count picks, at the VTUNE
where that band runs at 4.0 GHz (`python -m model` on the committed tables, which the blocks
bench made at commit 16f75e2; model):

| figure | tt | ss | ff |
|---|---|---|---|
| band, code | 6, 28 | 7, 50 | 6, 21 |
| Kvco (GHz/V), Icp = code × min(UP, DN) (µA) | 5.47, 24.9 | 3.05, 33.9 | 7.14, 24.6 |
| fc (MHz) | 7.20 | 6.42 | 7.64 |
| phase margin (°) | 65.0 | 62.3 | 66.4 |
| fc/fz, fp2/fc, fp3/fc | 6.8, 6.0, 12.7 | 8.8, 4.7, 9.9 | 4.6, 8.9, 18.7 |
| closed-loop −3 dB (MHz), sampled | 11.31 | 10.59 | 11.34 |
| peaking (dB), sampled | 0.99 | 0.84 | 1.32 |

The passives spread with the corner, so at ss the zero and the poles sit 1.44 times lower than
at tt against a similar fc, and at ff 1.56 times higher.

### Over the cases

The bandwidth rows take every N from 12 to 24, every band and code the logic can pick from the
edges it counts (both outcomes of a count between two integers, and one either side of a count
on an integer), the VTUNE interval where that band can lock, the pump gain min(UP, DN) at each
of those control voltages, and Icp 6% below and above nominal, the limit of the pump spread row
(doc/model.md). The lock interval runs from the band's VMID frequency less half the step to the
slower band and one count, to its VMID frequency plus half the step to the faster band and one
count. The model reads the gain from a cubic spline through the seven points of the band. From
`make model` on the committed tables (model):

| corner | cases | least (MHz), case | greatest (MHz), case | worst peaking (dB) |
|---|---|---|---|---|
| tt | 150 | 9.21, N 24, band 1, code 27, 0.402 V, Icp −6% | **12.57**, N 21, band 3, code 30, 0.305 V, Icp +6% | 1.12 |
| ss | 370 | **7.55**, N 23, band 2, code 48, 0.421 V, Icp −6% | **12.52**, N 18, band 5, code 51, 0.277 V, Icp +6% | 1.01 |
| ff | 126 | 9.41, N 24, band 1, code 20, 0.408 V, Icp −6% | **12.65**, N 24, band 1, code 21, 0.331 V, Icp +6% | 1.50 |

Peaking is met everywhere, and the bandwidth rows are missed at both ends by about 5%. At ss
the cases alone span a ratio of 1.66 against the 1.50 of the window, so no loop gain meets both
rows there. R1 5.6 kΩ puts the geometric middle of all three corners' cases (7.55 to 12.65 MHz)
at 9.77 MHz, so the two misses are about equal. The span at ss comes from four terms:

- the pump's spread over seeds, 6% each way at the row's limit (the loop design wants 3%),
- the band's gain falls toward the top of its lock interval (band 2 at ss runs 3.87 GHz/V at
  0.421 V),
- the pump's UP source leaves saturation toward 0.75 VDD (min(UP, DN) there is about 0.83 of
  its VMID value at ss),
- the trim's code step and count outcomes give about 2% each way at ss's codes (46 to 52).

With Icp at 3% either side, as the loop design wants, the cases span 7.82 to 12.27 MHz over the
three corners (hand run of `model.loop.sweep` on the same tables), still about 2% outside at
both ends. The misses and their causes are listed in signoff/pending, for the pump's redesign
(DR-36) and the oscillator's.

## The loop bench

A settled transient of the whole transistor deck would take about 95 minutes a corner, so the
bench (`benches/loop.py`, decks in `benches/pllrun.py`) uses the specification's two-run form of
section 10. A settling run with a fitted oscillator follows a 50 ps REF step for more than
5·R1·C1 and gives the lock error and the response that the model is compared with. A locked run
on the whole transistor deck closes on an open-loop run's FB edge at the settling run's static
error, is judged over ten reference cycles for ratio, spur, deterministic jitter and drift, and
ends with a 20 ps REF step that shows the divider's count and the sign of the correction. Each
figure that the bench prints names its run, or comes from the run named on the line above it in
the bench's output.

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
other logic state, then with both, and last with the shunt at 500 MΩ, which the settling run
at ff with pump code 24 needs. A run whose operating point came from ngspice's transient
fallback counts as failed, since that fallback ignores the held levels. The first way that works
is kept for the later decks of its kind (settling, whole, pump path), so that the locked run
repeats its open-loop run's deck; the ways are not handed from one kind to another, since the
500 MΩ shunt runs the ring 3.1% faster in a deck with vi (hand runs, ff, band 7 at VMID) and the
ring held at its other logic state ran about 0.8% faster at the same VTUNE (single-bench loop run
at ff; the unselected band nodes keep their history, see the open list). A 100 MΩ shunt also
finds the operating point, but it drains the filter, and a locked run made that way drifted
8.8 ps at ff (single-bench loop run).

Raising EN_RING inside the run, as an earlier version of the bench did, measures vi's start
rather than the loop. With an earlier vi, whose filter sat on NF's gate (NBF), the enable's step
pulled NBF down by about 60 µV, it took over 100 ns to recover, and the ring drifted by about
500 ppm over the first 40 ns. With the ring held at a logic state instead, it runs within about
30 ppm of its final frequency from 5 ns on (hand runs of the whole deck, ff, band 7).

Every code the logic drives (band word, pump code, N, window and replica trims, CAL, PRE, S1,
S0, RSTN, EN_REPLICA) comes through `benches/logic_out.spice` from the IP's VDD. Each band bit
has its own driver because the ring couples into it, the bits that move (RSTN, EN_REPLICA where
the replica runs, and S1 and S0 while forcing) have one each, and the other static bits share
one driver at each level. The enables EN_BIAS and EN_RING come straight from sources.

The window word is the one the logic's calibration picks at the corner's process, seed-free:
23 at tt, 12 at ss and 44 at ff, the pfdcp bench's `trim_code` in the clean-clone CI run of
commit 1650590 (`trim.WINDOW_WORD`). The loop and power benches set both W and WR to it.

### Presets

| preset | deck | how |
|---|---|---|
| band | bias, vforce, vi, ring, lvlbuf, divider, outbuf | VTUNE forced to VMID, binary search from the MSB, then the neighbouring band, nearest to N·f_ref wins; each band is a 4 ns run counted from 1.5 ns |
| tuning curve, divider count and delay | the same deck | one run of the chosen band forced to VLO, VMID and VHI in turn, 3 ns each, at the locked run's step (trap's frequency moves with the step); the divider's count between FB edges, the delay from the RINGF edge to FB, and the ring cycles from the start to FB's first edge |
| pump code | none | `benches/trim.py` on the VLO and VHI frequencies of the chosen band |
| VTUNE | none | the quadratic through the three forced points, at N·f_ref |
| VTUNE refined, FB edge | whole deck, open loop | PFD in reset, the ring's frequency from 3 ns to RSTN's release half a cycle before the first FB edge after 8 ns (least-squares slope of its edges), the window the locked run's `closing_ppm` uses; VTUNE moved by secant steps until the ring runs within 3 ppm, at most five runs; the run nearest N·f_ref is kept; FB's rising slew (20 to 80%) as the divider drives the PFD |
| phase | settling run | the mean phase error of the last 16 cycles (static error) |

The forced runs count each level over a window of fixed length: 2.5 ns from 1.5 ns in the band
search, 3 ns at VLO and 2 ns at VMID and VHI after VTUNE's 1 ns to settle, from the last nine
ring edges inside it and at least five. They cannot fail as the blocks bench's tuning walk did
at the cold crossing (DR-34), where a ring 30% under its guess put the fifth counted edge into
the next state. Here the edges are the crossings inside the level's own window, so a slow ring
leaves fewer edges and the run fails outright, and no count starts on an edge at the window's
start. Five edges are certain above 2.0 GHz in the search, 1.7 GHz at VLO and 2.5 GHz at VMID
and VHI. The chosen band runs near 4 GHz at VMID at every corner, since the search picks it so,
and the slowest levels counted at N = 16 are band 7 at VLO (2.79 GHz at ff) and band 8 at VMID
in the search (3.57 GHz at ff), from the committed block tables. A ring 35% slower than those
would still be counted, so the windows are left as they are.

The first two open-loop runs miss by the forced deck's offset and then by the fitted gain's
error (+2516 and −322 ppm at tt), so neither is ever kept, and they stop 0.1 ns past RSTN's
release as the forced run's divider count foretells it, with no FB edge. That skips about a
quarter of each. A short run that lands within the tolerance all the same is made again in
full at the same VTUNE, and only a run with its FB edge can be kept. The first full run stops
0.3 ns past the FB edge that the divider count foretells at N·f_ref, and a later run 0.3 ns
past the edge the run before it found. A run that finds no FB edge there is made again to a
whole reference cycle past 8 ns.

Each secant step takes the slope of the last two runs, and the first takes the fitted gain. The
run nearest the target is kept, and the locked run repeats its deck exactly up to RSTN's release,
so its first FB edge is the one that run found and its `closing_ppm` is that run's error. RSTN
has its own driver in both for that reason. The open-loop and locked runs are taken at reltol
1e-4: at ngspice's default of 1e-3 the count over that window scattered by tens of ppm between
runs a few tens of microvolts apart (see the failure notes), more than a secant step can resolve,
while at 1e-4 the third run came within 1.5 ppm at every corner (+1.4, +1.5 and +0.1 ppm at tt, ss and ff, CI run of commit 40255f0). Every whole
deck holds CPOUT and C1N at the same VTUNE; the settled loop's offsets between them (tens of
microvolts) are left out, so that the locked run is the open-loop run's deck.

The pump's current at closing is checked from the same operating point: the pump path deck
(bias, iref, cp, cpamp, lf, vforce and vi, with a 500 Ω and 1 pF load in place of the ring) with the pump's output held at VTUNE and UP on gives Icp at the closing
time against its value 60 ns later, once flat to 0.1%. The bench prints the share and makes no
locked run beyond 1%.

### Settling run

The ring, vi, lvlbuf and the divider are one behavioural block (`spice/behavioural/osc.spice`).
It accumulates the ring's phase from f(VTUNE), the quadratic through this bench's own forced
runs of the chosen band at this corner, and takes the divider's output straight from that
phase with the measured count and delay, so the run never resolves a ring cycle. FB rises after
N ring cycles and stays high for N/2 of them, so that in lock it falls with REF (the PFD only
uses its rising edge). Its rising edge has the slew of the divider's own FB edge into the PFD,
taken from the open-loop runs of the whole deck (about 8 ps from 10 to 90% at tt): the PFD's FB
input does not switch at mid-swing, so the static error read there hangs on that edge. With a
20 ps edge the settling run settled at -1.38 ps where the same deck with an 8 ps edge settled
near +0.7 ps (hand runs of the settling deck without the step, tt, 60 cycles), and the locked
run that started on the first drifted 1.16 ps. Those runs predate the clock receivers, which
now give the PFD the same edge on both inputs, so FB's edge counts for much less. FB's edges
before the loop closes meet no REF edge, and they get breakpoint windows of their own (±60 ps):
without them the settling run stalled at tt on FB's first edge once the receiver loaded it
(single-bench loop run, "timestep too small"). Bias, iref, clkrx, pfd, cp, cpamp, lf, vforce and pwd are transistors. The
window replica and its divider are off in the settling run, the presets' forced runs and the
pump check (EN_REPLICA low), and are left out of them, since they would add 86 devices to each
step and change nothing those runs read. The loop closes on FB's first edge after one
reference cycle (6.01 ns at tt), with REF placed where the loop will settle (below), REF steps
50 ps late at the fourth cycle, and the run lasts 5·R1·C1 (R1 5.6 kΩ and C1 27 pF scaled by
rscale and cscale) past the step, plus a cycle. The lock error is the largest phase error over
the last 16 reference cycles.

The run must start in the state it settles to, or its own settling enters the step response
that the model is compared with. A short deck of the same kind finds that state first
(`Corner.settled_start`). In it the fitted oscillator runs at N·f_ref whatever VTUNE does, so
the loop is open, and CPOUT is held at the fit's VTUNE through an ammeter, which takes the
pump's charge and supplies the filter's leakage. After one cycle at zero offset REF comes 3 ps
early and then 3 ps late against FB's computed edge, and the zero of the line through the two
cycles' charges is REF's offset for the settling run. The charge must fall as REF comes later,
and a zero outside the two probes is taken from the same line up to the 15 ps of the static
error row; beyond that the bench stops. The same deck's operating point gives
VTUNE's and C1N's levels against CPOUT, and the settling run holds CPOUT and C1N so that VTUNE
starts at the fit's VTUNE. At tt the filter leaks about 8 nA (32 aC a cycle, a shunt of 1 GΩ
on every node included), VTUNE sits 44 µV under CPOUT, and the pump balances with REF 0.43 ps
behind FB's computed edge (single-bench loop run `loop_tt_start`, schematic). The deck costs
three reference cycles and an operating point, about 0.3 CPU-minutes.

The PFD's dynamic flops stall trap ("timestep too small") when a REF or FB edge meets a long
step, so the run keeps breakpoints every 12 ps from 100 ps before to 220 ps after each REF edge
and within 60 ps of the falling edges half a cycle later, with steps of up to 200 ps between
them, at the PFD bench's tolerances (reltol 5e-4, abstol 10 pA, chgtol 0.1 aC). A run that
stalls all the same is made again with 6 ps breakpoints. The window must open 100 ps ahead,
since FB leads REF by 49 ps just after the step, and a window opening 40 or 80 ps ahead stalled
there. Note that the breakpoints, not the circuit, set most of the step count: after each one
ngspice cuts the step to a tenth of the spacing and restarts at first order, so 6 ps spacing
held the steps near 1 ps across the whole window. Between windows nothing moves faster than the
filter (R3·C3 is 2 ns), and the fitted oscillator's phase is a ramp that trap follows exactly.

### Locked run

The whole transistor deck starts from its operating point with the filter at the refined VTUNE.
The window replica and its divider run in it, at the window's own word, from 0.2 ns to the end
of the run: the logic recounts the replica now and then while locked (DR-29), and a replica
that runs through every judged cycle is the worst case of that recount for the spur and the
deterministic jitter. EN_REPLICA is low for the operating point, so the replica's ring starts
from a logic state. The open-loop runs hold the replica the same way, because the locked run
repeats the deck of the open-loop run it closes on up to RSTN's release. The bench prints the
replica's ring frequency over the locked run (`replica_ghz`), checked against WCLK through the
divide-by-8. REF's first edge is placed on the kept open-loop run's FB edge
less the settling run's static error, and RSTN is released half a reference cycle before it.
The run is 14 reference cycles on trap at 200 steps a ring cycle: one from closing, ten judged,
then REF 20 ps late and two more. The bench prints:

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

### Model comparison

The model runs on a loop table, which the bench measures at its corner into its run folder
(`loop_tt.json` at tt) from the cheapest runs that give what the model's noise-free step
response reads. Its `bands` field names the chosen band, which is the only row of `band_hz`.
It holds no window, replica, vi settling time or noise.

| fields | run |
|---|---|
| `r1_ohm`, `c1_f`, `c2_f`, `r3_ohm`, `c3_f` | the lf leaf's three .ac drives (`blocks.filter_values`) |
| `pump_levels_v`, `iu_up_a`, `iu_dn_a`, `iu_a` | DC operating points of the pump over the trim's codes (`blocks.pump_units`) |
| `pfd_reset_s`, `static_error_s` | PFD, pump and window over five cycles at the loop's code and the corner's window word, the pump's output held at VMID: the second cycle at zero offset gives the reset overlap, FB 3 ps early and late the static error (`blocks.reset_and_static_error`) |
| `vtune_v`, `band_hz` | the blocks bench's tuning walk over the chosen band alone (`blocks.band_walk`) |

Earlier the bench measured the whole block table here with the blocks bench's own
measurement, window search, replica, tuning walk of all 16 bands, noise and ISF included.

The band's curve is taken on the walk's own deck (vi and the ring into lvlbuf and the
divider's first cell, VTUNE from a source through 50 Ω) and at its step, because that is how
the block table has it. The presets' forced runs of the same band ran 3.3%, 1.7% and 0.7%
faster at VLO, VMID and VHI (vforce in the path, 200 steps a ring cycle), and a loop table with
their curve moved the model's overshoot from 13.41% to 13.65% and its settling time from 240.0
to 248.5 ns (see the failure notes).

The one-band walk holds the settling state first, as the full walk does, then the band's three
points in the full walk's order. The full walk sized each count from a guess of the band's
frequency, and at the cold crossing a ring 30% under its guess ran its count into the next
state (DR-34). The one-band walk sizes each state from the forced runs' quadratic at its point
instead, taken 10% low, so it holds its count while the walk's deck runs up to 10% slower than
the forced deck (3.3% at tt). Each count starts on the second ring edge after its hold, so it
cannot start on an edge at the hold's end. A count that still overruns shows as two windows that
disagree, and the walk is run again with every hold doubled, as in the blocks bench.

After the settling run the model (`model/loop.py`) runs its step response from that table in
the settling run's band and pump code, started in lock, with REF 50 ps late at the same fourth
edge and for as many edges. Both series then go through the model's `step_figures`: the
overshoot past the final value (the mean of the last 16 errors) in percent of the step, and the
settling time until the error stays within 5% of the step about that final value. The bench
prints both pairs and `overshoot_diff_pct` and `settling_diff_pct`, each
|model − transistors| / transistors.

The settling run's series also gives the loop's own bandwidth. Its response to the step is
transformed into the -3 dB bandwidth and the peaking of FB phase on REF phase
(`measure.step_response_figures`), and the bench prints them (`transistor_bw_mhz`,
`transistor_peaking_db`) beside the model's sampled loop (`model.loop.response_at`) at the
same N and code, with the gain and VTUNE of the fitted oscillator, which runs at N·f_ref at the
fit's VTUNE (`model_bw_mhz`, `model_peaking_db`, and `bw_diff_pct` as above). The rows
`loop_bandwidth_agreement` (5%) and `loop_peaking` (2 dB) hold them at every corner.

The run lasts 5·R1·C1 past the step, with R1·C1 the longer of the drawn values and the loop
table's, so it grows with the filter. That is long enough for the transform: on the model's
own step response at tt (table `model/tables/tt.json`, band 6, code 28) the bandwidth over
5·R1·C1 came within 0.06% of that over 20·R1·C1 and the peaking within 0.005 dB, and with R1
17% higher and the series grown alike within 0.06% and 0.004 dB (model, hand runs with the
transform the bench used for its run at tt below). The settling time, about 60 cycles, lies
well inside the series.

## Results

Schematic, from the clean-clone CI run of commit 1650590 on two cores (the bench's figures in
its run folders). That bench held the window at word 32 and left the replica out; the figures
with the calibrated word and the replica running follow in the next section.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| band, pump code | 7, 31 | 7, 52 | 7, 24 | presets |
| Kvco, fit and whole deck at closing (GHz/V) | 4.26, 4.83 | 2.66, 2.95 | 5.37, 6.42 | forced runs, open-loop runs |
| FB's rise into the PFD, 20 to 80% (ps) | 5.12 | 8.27 | 3.44 | whole deck, open loop |
| lock error, last 16 cycles (ps) | 0.63 | 2.50 | 2.19 | settling |
| static phase error (ps) | +0.62 | -2.49 | +1.98 | settling |
| overshoot, transistors and model (%) | 13.33, 11.65 | 13.11, 11.51 | 15.90, 14.22 | settling, model |
| settling to 5% of the step, transistors and model (ns) | 225.3, 195.0 | 241.1, 198.9 | 180.1, 169.3 | settling, model |
| `overshoot_diff_pct`, `settling_diff_pct` | 12.5, 13.4 | 12.2, 17.5 | 10.6, 6.0 | settling, model |
| −3 dB bandwidth, transistors and model (MHz) | 10.86, 10.93 | 10.84, 10.66 | 11.60, 11.66 | settling, model |
| peaking, transistors and model (dB) | 1.15, 1.01 | 1.06, 0.83 | 1.49, 1.30 | settling, model |
| `bw_diff_pct` | 0.64 | 1.69 | 0.51 | settling, model |
| Icp at closing, % off settled | 0.000 | 0.000 | 0.000 | pump check |
| ring before closing (ppm) | +1.34 | +0.15 | +2.84 | locked |
| drift over ten judged cycles (ps) | 0.33 | 0.12 | 0.05 | locked |
| ratio | 16.000170 | 15.999929 | 16.000043 | locked |
| reference spur (dBc) | -64.9 | -61.7 | -66.9 | locked |
| deterministic jitter, peak to peak (ps) | 0.80 | 0.95 | 0.79 | locked |
| ring cycles between FB edges | 16 | 16 | 16 | locked |
| phase error taken back after the 20 ps step (ps) | 1.36 | 0.85 | 2.23 | locked |
| bench minutes: presets, loop table, settling, locked, whole | 1.8, 0.50, 5.6, 7.8, 19.4 | 1.4, 0.35, 6.4, 8.2, 21.9 | 1.6, 0.53, 3.8, 7.1, 16.4 | the bench's own count |
| bench CPU (minutes) | 19.4 | 21.9 | 16.4 | the bench's own count |


Every row the loop bench feeds is met at every corner, the two rows on the bandwidth comparison
included. The settling comparison has the least margin at ss, 17.5% against 20: the transistors'
loop rings a little more than the model at every corner (0.14 to 0.23 dB more peaking) and
settles 6 to 18% slower. Extra capacitance at the filter's nodes, tried in the model, raises its
overshoot but not its settling time, so it does not explain the gap. The settling run at each
corner found its operating point without a shunt beyond ngspice's 1 GΩ, and the locked runs
drift 0.05 to 0.33 ps. The bench costs 16 to 22 CPU-minutes a corner on two cores, where it took
55 to 64 with the block table among eight benches at once (CI run of commit 40255f0).

### With the calibrated word and the replica running

The single-bench loop runs of commit 7bafe0c set the window and the replica to the calibrated
word (23, 12 and 44) and run the replica through the open-loop and locked runs. To tell the
word from the replica, the same bench was also run with the replica left out at tt and ff
(a copy of that commit with `replica=False` in the loop and power benches). All figures are
schematic.

| figure | tt, CI, word 32 | tt, word 23 | tt, word 23, replica | ss, CI, word 32 | ss, word 12, replica |
|---|---|---|---|---|---|
| reference spur (dBc) | -64.9 | -64.88 | -64.89 | -61.7 | -61.86 |
| deterministic jitter, peak to peak (ps) | 0.80 | 0.794 | 0.787 | 0.95 | 0.930 |
| drift over ten judged cycles (ps) | 0.33 | 0.320 | 0.305 | 0.12 | 0.024 |
| lock error, last 16 cycles (ps) | 0.63 | 0.644 | 0.642 | 2.50 | 2.318 |
| static phase error (ps) | +0.62 | +0.636 | +0.634 | -2.49 | -2.311 |
| ratio | 16.000170 | 16.000166 | 16.000158 | 15.999929 | 16.000007 |
| ring before closing (ppm) | +1.34 | -0.16 | -0.74 | +0.15 | +1.11 |
| phase error taken back after the 20 ps step (ps) | 1.36 | 1.363 | 1.365 | 0.85 | 0.844 |
| `overshoot_diff_pct`, `settling_diff_pct` | 12.5, 13.4 | 12.9, 15.6 | 12.4, 14.5 | 12.2, 17.5 | 13.6, 19.8 |
| replica ring over the locked run (GHz) | | | 1.720 | | 1.747 |

At tt, where the same word was also run without it, the replica moves the spur by 0.01 dB and
the deterministic jitter and the drift by 0.01 to 0.02 ps, the size of the scatter between two
runs that differ at all. At ss, against the CI run at word 32, the word and the replica
together move the spur by 0.16 dB, the jitter by 0.02 ps and the drift by 0.1 ps, all toward
the better. The replica shares only VDD and the static bit drivers with the loop, and the
bench's VDD is an ideal source, so what the replica would put on a real supply is not in these
figures. The word does reach the loop, although the window loads UP and DN only
through its own buffers: the static error moves by 0.18 ps at ss (word 12 against 32) and by
0.02 ps at tt, and the lock error with it. The settling comparison moves with the whole deck's
gain from the open-loop runs, whose secant scatters by about 2% from run to run (4.80 and
4.89 GHz/V at tt without and with the replica, 4.83 in CI), and at ss `settling_diff_pct` now
reads 19.8 against the row's 20.

| figure | ff, CI, word 32 | ff, word 44 | ff, word 44, replica |
|---|---|---|---|
| reference spur (dBc) | -66.9 | -67.05 | -67.07 |
| deterministic jitter, peak to peak (ps) | 0.79 | 0.995 | 0.996 |
| drift over ten judged cycles (ps) | 0.05 | 0.911 | 0.917 |
| lock error, last 16 cycles (ps) | 2.19 | 3.299 | 3.299 |
| static phase error (ps) | +1.98 | +3.282 | +3.282 |
| ratio | 16.000043 | 16.000529 | 16.000531 |
| ring before closing (ppm) | +2.84 | -0.57 | -0.64 |
| phase error taken back after the 20 ps step (ps) | 2.23 | 2.224 | 2.215 |
| `overshoot_diff_pct`, `settling_diff_pct` | 10.6, 6.0 | 17.3, 10.1 | 17.4, 10.3 |
| replica ring over the locked run (GHz) | | | 1.727 |

At ff the replica again changes nothing beyond a hundredth of a picosecond, but word 44 does.
With the window at 44 the settling run finds no operating point by the first four ways and
takes the 500 MΩ shunt (see the loop bench above), and it settles at +3.28 ps, 1.3 ps later
than at word 32, of which the shunt's drain accounts for about 0.13 ps. The whole deck found
its operating point on the first way. The locked run closes on the settling run's static error
and drifts 0.91 ps over its judged cycles, against the `lock_drift` row's 1 ps, and the ratio
(16.00053) and the deterministic jitter (1.0 ps) read higher with that drift. Every row is met
at each corner, but the ff drift has 0.08 ps to spare, and the overshoot comparison 2.6% of
its 20.

### With the clock receivers

One run at tt with a clkrx in front of each PFD input (`signoff sim signoff/pll.toml loop
--corner tt --out build/signoff/loop_tt_rx`, schematic, 19.1 CPU-minutes with one other bench
running). Every row the bench feeds is met. The figures against the tt column above:

| figure | before | with receivers |
|---|---|---|
| FB's rise at FBCLK, 20 to 80% (ps) | 5.12 | 7.38 |
| lock error, last 16 cycles (ps) | 0.63 | 0.80 |
| static phase error, settling run (ps) | +0.62 | −0.79 |
| PFD reset overlap, static error in the loop table (ps) | 45.00, −1.94 | 45.08, −1.98 |
| overshoot, transistors and model (%) | 13.33, 11.65 | 13.37, 11.65 |
| settling to 5%, transistors and model (ns) | 225.3, 195.0 | 215.6, 194.9 |
| `overshoot_diff_pct`, `settling_diff_pct` | 12.5, 13.4 | 12.85, 9.61 |
| −3 dB bandwidth, transistors and model (MHz) | 10.86, 10.93 | 10.97, 10.84 |
| peaking, transistors and model (dB) | 1.15, 1.01 | 1.21, 1.02 |
| `bw_diff_pct` | 0.64 | 1.22 |
| ring before closing (ppm) | +1.34 | −0.81 |
| drift over ten judged cycles (ps) | 0.33 | 0.11 |
| ratio | 16.000170 | 16.000054 |
| reference spur (dBc) | −64.9 | −64.66 |
| deterministic jitter, peak to peak (ps) | 0.80 | 0.75 |
| phase error taken back after the 20 ps step (ps) | 1.36 | 1.36 |

FBCLK now drives the receiver's 8 fins where it drove the PFD's 4, so its edge is slower. The
settling run's static error now sits 1.2 ps from the PFD's own in the loop table (−0.79 against
−1.98 ps), where it sat 2.6 ps away before (+0.62 against −1.94), since FB's edge from the
divider and REF's 20 ps edge now reach the PFD alike. The power bench with
the receivers gives 1.372 mW at tt (`signoff sim signoff/pll.toml power --corner tt --out
build/signoff/power_tt_rx`, schematic, 3.1 CPU-minutes), against 1.37 mW in the clean-clone CI
run. The loop bench was not run at ss or ff with the receivers, nor was the blocks bench.

### The loop table against the block table at tt

The bench with its loop table and the bandwidth comparison was run once, at tt: the
single-bench loop run of commit f692f65, in which the pump's per-level currents, the loop
table's load, the model's sampled response and the step response's transform were interim
versions of their own, written to the interfaces that the blocks bench, the model and the
measurements hold. The block table beside it is that of a single-bench blocks run at tt, from
the blocks bench of commit a469225, with the model run on it by hand at the loop run's band 7,
code 31 and 208 cycles.

| figure | block table | loop table | run |
|---|---|---|---|
| band 7 at VLO, VMID, VHI (GHz) | 3.0753, 3.8640, 4.6388 | 3.0751, 3.8636, 4.6384 | full walk, one-band walk |
| Iu at VMID (nA a code), R1, C1 | 888.53, 4.90 kΩ, 33.0 pF | the same | pump DC, filter .ac |
| PFD reset overlap (ps), static error (ps) | 45.20, -1.60 at code 25, word 23 | 45.00, -1.94 at code 31, word 32 | phase detector, five-cycle deck |
| overshoot, transistors and model (%) | 15.01, 13.4125 | 15.01, 13.4125 | settling, model |
| settling to 5%, transistors and model (ns) | 272.8, 239.966 | 272.8, 239.967 | settling, model |
| `overshoot_diff_pct`, `settling_diff_pct` | 10.64, 12.04 | 10.64, 12.04 | settling, model |
| table's measurement (minutes) | 5.6 of CPU | 0.28 of one-thread runs | blocks run, loop run |

The static error and the reset overlap do not reach the step figures, since the series are read
against their own final value and no PFD pair falls inside the reset. The new figures of that
run:

| figure | tt | run |
|---|---|---|
| -3 dB bandwidth, transistors and model (MHz) | 8.409, 8.446 | settling, model |
| peaking, transistors and model (dB) | 1.307, 1.200 | settling, model |
| `bw_diff_pct` | 0.44 | settling, model |
| bench minutes: presets, loop table, settling, locked, whole | 1.27, 0.28, 4.67, 6.55, 15.75 | the bench's own count |

The model's side is the sampled loop at Icp = 31 × min(UP, DN) interpolated at the fit's VTUNE
(0.3663 V) and Kvco 4.265 GHz/V. Every other figure of the run repeated the run of commit
51f6714 in the table above (band, code, the three open-loop runs, lock error, ratio, spur,
deterministic jitter, drift, count and correction), and every loop row, the two new ones
included, is met at tt. The run shared the machine with fewer runs than the earlier ones, so the
locked run took 7.4 ms a step against 19 to 21. ss and ff were not run.

The lock transient of the settling run at tt (the clean-clone CI run of commit 1650590) is
`doc/plots/settling_tt.png`, written by `benches/loop.py` (through `measure.lock_transient_png`)
into the run folder and copied here.

![Settling run at tt](plots/settling_tt.png)

### At the crossings

The loop bench ran once at each temperature crossing, outside CI (`signoff sim signoff/pll.toml
loop --corner ss --at temp=-40 --at vdd=0.665`, and ff at 125 °C and 0.665 V), with the
filter re-centred and the first cut's pump (commit 1650590; schematic). Both complete, with the
one-band walk counting each state on its own edges.

| figure | ss, −40 °C, 0.665 V | ff, 125 °C, 0.665 V |
|---|---|---|
| band, pump code, whole deck's Kvco (GHz/V) | 4, 26, 6.63 | 9, 51, 3.09 |
| lock error, last 16 cycles (ps) | 0.06 | 0.65 |
| overshoot, transistors and model (%), `overshoot_diff_pct` | 15.24, 12.18, **20.1** | 15.38, 14.25, 7.4 |
| `settling_diff_pct` | 18.6 | 8.7 |
| −3 dB bandwidth, transistors and model (MHz), `bw_diff_pct` | 12.87, 12.16, **5.5** | 10.59, 11.11, 4.9 |
| transistors' peaking (dB) | 1.21 | 1.42 |
| ring before closing (ppm), drift (ps), ratio | +2.04, 0.38, 16.000185 | +0.71, 0.06, 16.000038 |
| reference spur (dBc), deterministic jitter (ps) | −65.7, 0.72 | −63.2, 0.88 |
| correction after the 20 ps step (ps) | 0.96 | 2.09 |
| bench CPU (minutes) | 20.5 | 18.2 |

At the slow cold crossing the model settles and rings less than the transistors by just over
the 20% and 5% that the corners' rows allow, with the transistors the faster and more peaked
loop, as at ff. The gap is listed with the crossings in signoff/pending.

## Power

The power bench (`benches/power.py`) takes the same presets at N = 24 (6.0 GHz) and makes one
open-loop run of the whole deck at the fitted VTUNE, up to the first FB edge after 3 ns (near
4 ns), for the ring's frequency from 1.5 ns and that edge. The locked run then starts at the
VTUNE that the fitted gain points to from there, with REF on the forecast FB edge, and runs two
reference cycles at 50 steps a ring cycle. In lock the supply current repeats every reference
cycle, so the bench averages the power over the second cycle, after the PFD and pump have left
reset in the first. It prints the ring cycles in that averaged cycle (`averaged_ratio`) to show
how near N the loop holds the ring there. A tenth of a percent of frequency moves the power by a
tenth of a percent at most.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| supply power (mW), last three of four cycles | 1.149 | 1.101 | 1.283 | CI run of commit 1a767c2 |
| ring before closing in that run (ppm) | -4115 | -3685 | -8361 | the same |
| supply power (mW), second of two cycles | 1.152 | | 1.293 | single-bench power runs |
| ring cycles in the averaged cycle | 24.010 | | 24.027 | the same |

All are schematic. The earlier bench closed the loop on the open-loop run's own VTUNE, so the
ring ran 0.4 to 0.8% slow while the power was taken. Now the retuned VTUNE leaves it 0.11%
fast at ff, where the fitted gain was 14% low (0.04% at tt), and the power reads 0.8% higher
at ff, as a dynamic power that follows the frequency should. ss was not run with the new bench.

The power bench now runs the window replica through both of its decks at the calibrated word,
since the logic's recount runs it while locked and a replica that never stops is the recount's
worst case. The replica then draws a fifth to a quarter of the IP's power:

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| supply power (mW), calibrated word, replica left out | 1.370 | | | single-bench power run, commit 7bafe0c with `replica=False` |
| supply power (mW), calibrated word, replica running | 1.749 | 1.423 | 2.149 | single-bench power runs of commit 7bafe0c |
| replica ring (GHz) | 1.720 | 1.738 | 1.727 | the same |
| ring cycles in the averaged cycle | 23.988 | 24.010 | 23.989 | the same |

At tt the replica adds 0.38 mW, and 1.370 mW without it matches the CI run at word 32, so
the word itself costs nothing measurable. ss and ff with the replica left out were not run;
against the CI run's 1.18 and 1.54 mW at word 32 the replica adds about 0.24 mW at ss and
0.6 mW at ff. The row allows 20 mW.

## Run time

The loop and power benches were the largest share of the CI's signoff run, so both were cut
where the cut takes nothing from a figure. Every change was timed by a single-bench run at ff,
the cheapest corner, and the loop bench at tt too. These runs shared the machine with other
work, and the whole deck then took 21 to 24 ms a step where the CI run had 13 to 14, so the
minutes below compare with each other and not with the CI's.

| change | what it saves | loop, ff (CPU-min) |
|---|---|---|
| settling run: breakpoints every 12 ps instead of 6, FB falling with REF so one window covers both falling edges, steps of up to 200 ps between windows, no band-bit drivers in a deck without the ring | 559 steps a reference cycle become 286, at the same cost a step | 14.49 → 8.4 to 9.1 |
| band search runs of 4 ns counted from 1.5 ns, in place of 5.5 ns from 2.5 ns | 27% of each of the four or five runs | presets 4.57 → 3.6 to 3.9 |
| first open-loop run stops past the FB edge that the divider count foretells | up to 4 ns of the whole deck | first run 3.49 → 2.91 |
| open-loop runs counted over the locked run's window, secant from the last two runs, nearest run kept | nothing | |
| block table and model comparison at the start and after the settling run | adds the blocks bench's measurement | + 6.6 (tt) |
| loop table in place of the block table | the window search, replica, 15 of the walk's 16 bands, noise and ISF | 13.7 → 0.28 (tt) |

| bench, corner | before | after | runs |
|---|---|---|---|
| loop, ff, without the block table | 46.4 | 37.7 | single-bench runs of commit 3eb360c and of the bench with the changes above |
| of which presets, settling run, open-loop runs, locked run | 4.6, 14.5, 8.7, 19.2 | 3.9, 9.1, 8.1, 18.7 | the same |
| loop, tt, with the block table | 44.5 in CI | 45.5 | CI run of commit 1a767c2, single-bench run |
| of which settling run, locked run, the rest | 21.4, 11.2, 11.9 in CI | 11.4, 19.1, 15.0 with the block table's 6.6 | the same |
| loop, ss, without the block table | 52.3 in CI | 42.7 | CI run of commit 1a767c2, single-bench run |
| of which settling run, locked run, the rest | 27.5, 13.0, 11.8 in CI | 14.0, 16.2, 12.5 | the same |
| power, ff | 10.4 | 7.2 | single-bench runs |
| power, tt | 11.5 in CI | 6.5 | CI run of commit 1a767c2, single-bench run |

The ff run after the changes made its locked run on a forecast step that has since been
dropped (see the failure notes), which changed none of its costs. The tt run after them is the
bench as it stands. On the CI's footing, where a whole-deck step costs 13 ms, the loop bench
should come to about 29 CPU-minutes at ff and 38 at tt with the block table, and about 32 at tt
with the loop table in its place (0.3 minutes alone, against the block table's 6). That is
still over the 20 aimed at: the locked run alone is 11 to 13 of them.

The settling run's phase errors moved by less than 0.1 ps with the sparser breakpoints (the
first 150 ns at ff, against the run with 6 ps breakpoints), and its static error by 0.07 ps
over the whole run. The locked run, 52 800 steps at 200 a ring cycle, is the one part left as it
was: its step is the jitter's resolution, its ten judged cycles and the step after them are the
rows themselves, and its open-loop part from 0 to RSTN's release is the window of
`closing_ppm`.

### The window replica's cost

The replica adds 86 devices to the 486 of the whole deck (18%), and about 2 to 3% more Newton
iterations at the same time points (182 218 against 178 479 in the locked run at tt, 23 338
against 22 713 in the first open-loop run). Device evaluation is 90% of a step, so it should cost
about a fifth of every whole-deck step, in the open-loop runs as in the locked run. The benches'
own minutes do not show it cleanly, since they moved by more than that with the machine's load:

| run | bench CPU | open-loop runs | locked run | locked, ms a step |
|---|---|---|---|---|
| tt, word 23, replica left out | 21.0 | 3.7 (three runs) | 10.1 | 11.4 |
| tt, word 23, replica running | 23.2 | 9.7 (four runs) | 9.9 | 11.2 |
| ss, word 12, replica running | 24.1 | 9.2 (three runs) | 9.6 | 10.4 |
| ff, word 44, replica left out | 19.6 | 3.5 (three runs) | 8.8 | 9.9 |
| ff, word 44, replica running | 23.9 | 4.9 (three runs) | 11.5 | 12.9 |
| CI, word 32, replica left out (tt, ss, ff) | 19.4, 21.9, 16.4 | | 7.8, 8.2, 7.1 | |

The runs are single-bench runs of commit 7bafe0c (or its copy without the replica), two at
once on two cores beside other work, and the CI run of commit 1650590. Bench CPU is the bench's
`bench_cpu_minutes`; the open-loop and locked columns are the bench's own minutes for those
runs, each one ngspice thread. Five
pairs of 5 ns hand runs of the tt locked deck, with and without the replica and taken in turn,
gave 54 against 43 CPU-seconds as their medians (the pairs scattered from +6% to +123%). We
take about 25% of the whole-deck runs as the replica's cost: on the CI's footing, where the
open-loop and locked runs are 11 to 14 of the loop bench's 16 to 22 CPU-minutes, that is about
3 CPU-minutes a corner, 9 over the three corners, and a fraction of a minute in the power
bench.

### With the resized pump, the receivers and the replica

One single-bench run a corner of the merged design (`signoff sim signoff/pll.toml loop --corner C
--out build/signoff/loop_C_v2`, commit 12543fb, schematic, up to nine simulations sharing eight
cores). Every row the bench feeds is met.

| figure | tt | ss | ff |
|---|---|---|---|
| reference spur (dBc) | −64.81 | −61.87 | −66.97 |
| deterministic jitter, peak to peak (ps) | 0.77 | 1.00 | 0.82 |
| lock error, last 16 cycles (ps) | 0.44 | 1.42 | 0.46 |
| drift over ten judged cycles (ps) | 0.19 | 0.55 | 0.18 |
| ratio | 16.00009 | 16.00028 | 16.00012 |
| `overshoot_diff_pct`, `settling_diff_pct` | 11.9, 8.2 | 3.0, 2.0 | 6.1, 0.9 |
| `bw_diff_pct`, transistors' peaking (dB) | 0.83, 1.17 | 0.62, 0.88 | 0.42, 1.38 |
| CPU (min) | 23.1 | 26.3 | 20.2 |

The model now agrees with the transistors' settling far better at ss and ff than with the first
cut's pump; why the resized pump closes most of that gap was not looked into.

### Starting the settling run where it settles

Until this change the settling run placed REF on the fitted FB edge and held CPOUT and C1N at
the fit's VTUNE, and the run then settled away from that start on the loop's own time scale
(DR-48). At tt the filter's leakage pulled VTUNE 47 µV under the fit's VTUNE at 1 ns and 76 µV
under it at closing, FB fell 0.87 ps behind REF by the first REF edge, and the loop then walked
to its static error of −0.43 ps over R1·C1 while it answered the 50 ps step. That walk read as
part of the step response. The run now starts at the balance that the short deck of the
settling run's section finds, and closes one reference cycle after its start instead of two.
A run of the settling deck without the step then moves 0.29 ps in its first ten cycles and by
under 0.03 ps after them, and the step figures read the same as read and less that run (11.73%
and 11.74%, 199.9 and 200.2 ns; hand runs on the presets of `loop_tt_base`).

Single-bench loop runs at tt, before (`loop_tt_base`, commit bf41697) and after
(`loop_tt_start`, commit b47608b), schematic and model, each with one other bench of ours and
the machine's other work beside it (load 8 to 10 on eight cores):

| figure | before | after |
|---|---|---|
| phase error over the four cycles before the step (ps) | +0.87 to +1.11 | −0.18 to −0.23 |
| static error, last 16 cycles (ps) | −0.433 | −0.437 |
| overshoot, transistors and model (%) | 13.22, 11.70 | 11.72, 11.70 |
| settling to 5%, transistors and model (ns) | 213.0, 196.6 | 199.7, 196.6 |
| `overshoot_diff_pct`, `settling_diff_pct` (rows model_overshoot, model_settling) | 11.52, 7.71 | 0.23, 1.59 |
| −3 dB bandwidth, transistors and model (MHz) | 10.88, 10.82 | 10.63, 10.82 |
| `bw_diff_pct` (row loop_bandwidth_agreement) | 0.62 | 1.77 |
| transistors' peaking (dB, row loop_peaking) | 1.163 | 1.025 |
| lock error, last 16 cycles (ps) | 0.449 | 0.444 |
| ring before closing (ppm), drift (ps), ratio | +1.48, 0.204, 16.000099 | +1.48, 0.201, 16.000098 |
| reference spur (dBc), deterministic jitter (ps) | −64.81, 0.773 | −64.81, 0.772 |
| count, correction after the 20 ps step (ps) | 16, 1.349 | 16, 1.349 |
| bench CPU (minutes) | 20.83 | 20.45 |

Much of the gap between the model and the transistors that the results above show (the
transistors ringing 0.14 to 0.23 dB more and settling 6 to 18% slower) came from that walk. At
tt the transistors now peak 0.006 dB above the model and settle 1.6% slower, and their −3 dB
bandwidth sits 1.8% under the model's where it sat 0.6% over it. The locked run's figures move
by no more than their last digit, since it closes on the same static error.

At ss and ff the bench ran once with both changes (the settling run's start and the short
open-loop runs; `loop_ss_start` of commit 8aea26f and `loop_ff_keep` of commit 798be9d,
schematic and model). No run of the bench before the change was made at those corners on this
design, so the last column compares with the single-bench runs `loop_C_v2` of commit 12543fb
above, whose pump, receivers and replica are the same.

| figure | ss | ff | `loop_C_v2`, ss and ff |
|---|---|---|---|
| settling run's start: REF from FB's computed edge (ps) | +1.571 | −0.255 (not used: fit's VTUNE held) | |
| phase error over the four cycles before the step (ps) | −1.41 to −1.34 | +0.83 to +1.17 | |
| static error, last 16 cycles (ps) | −1.669 | +0.461 | |
| `overshoot_diff_pct`, `settling_diff_pct` | 2.52, 2.85 | 5.13, 0.06 | 3.0, 2.0 and 6.1, 0.9 |
| `bw_diff_pct`, transistors' peaking (dB) | 2.05, 0.838 | 0.39, 1.370 | 0.62, 0.88 and 0.42, 1.38 |
| lock error, last 16 cycles (ps) | 1.675 | 0.467 | 1.42 and 0.46 |
| ring before closing (ppm), drift (ps) | −0.40, 0.346 | +1.98, 0.194 | and 0.55, 0.18 |
| ratio, reference spur (dBc), deterministic jitter (ps) | 16.000175, −61.85, 0.963 | 16.000120, -67.00, 0.823 | 16.00028, −61.87, 1.00 and 16.00012, −66.97, 0.82 |
| correction after the 20 ps step (ps) | 0.80 | 2.23 | |
| open-loop runs, transient time points (short, short, full) | 6709, 6709, 8469 | 5082, 5077, 6906 | |
| bench CPU (minutes) | 20.4 | 18.7 | 26.3 and 20.2 |

Every row the bench feeds is met at both corners. The short runs take 21% (ss) and 26% (ff)
fewer time points than a full run. At ss the run starts within 0.26 ps of where it settles and
moves by under 0.07 ps before the step.

At ff the start's filter levels (CPOUT 35 µV over the fit's VTUNE) left the settling deck
without an operating point short of the 500 MΩ shunt, which drains the filter about twice as
hard as the start's deck does. That run (`loop_ff_way`, commit b15a64d) started 0.64 ps from
where it settled, moved 0.9 ps over the four cycles before the step, settled at +1.62 ps, and
its locked run, closed on that static error, drifted 0.997 ps against the row's 1 ps. The
settling run now keeps the start's filter levels only on the start deck's own way to its
operating point, and elsewhere holds CPOUT and C1N at the fit's VTUNE as before, with REF still
at the start's offset. In `loop_ff_keep` the start's levels found no
operating point on the first way, so the run held the fit's VTUNE: it starts at +0.83 ps, moves
to +1.17 ps before the step and settles at +0.46 ps. At ff the start therefore still moves
about 0.7 ps, and a start measured on the settling deck's 500 MΩ way is left open.
