# Oscillator

The oscillator is a three-stage starved inverter ring (`ring`, three `ring_stage` cells) fed by
the V-to-I converter `vi`, with `lvlbuf` restoring its swing to the rails for the divider and the
output buffer. The ring is wired in `spice/ring.spice`. VTUNE sets the ring current, and the
4-bit band word B3..B0 sets the load on every ring node. Band 0 is the fastest and band 15 the
slowest.

## Ring stage

Each stage is an inverter of 192 fins a side at twice the minimum length, for flicker noise. Its
pmos source is the common IRING node, so the ring runs at whatever voltage passes the current
that `vi` delivers (0.45 to 0.6 V). The ring is only lightly starved, and its range is set by
the bands.

The unloaded ring runs near 21 GHz at tt, so every node carries a fixed load besides the band
loads. All loads are nmos gates whose channel side is returned to VSS:

| device | fins (l = 40n) | connection | function |
|---|---|---|---|
| NCF | 1320 | gate on OUT, drain, source and bulk on VSS | fixed load, sets band 0 |
| NC0..NC3 | 240, 480, 960, 1920 | gate on OUT, channel on Y0..Y3 | band loads, binary weights |
| NS0..NS3 | 32, 64, 128, 256 (l = 20n) | Yk to VSS, gate on Bk | band switches |
| NH0..NH3 | 2 (pmos, l = 20n) | Yk to IRING, gate on Bk | hold an unused load off |

With Bk high, NSk holds Yk at VSS and NCk loads OUT over the part of the swing where it is
inverted. With Bk low, NHk lifts Yk to IRING, the top of the ring's swing, where NCk is never
inverted and adds little. Note that Yk would otherwise float and drift on gate leakage over
tens of nanoseconds, which shows as a slowly moving frequency.

The loads sit on VSS because the band bits come from the logic, whose output stage bounces at
the reference rate. A bit only drives the gates of NSk and NHk, so its level hardly moves the
load. The earlier ring had pmos gate loads with channel and bulk on the bit itself, and there
the level of a high bit tuned the ring by about 2.2 GHz/V (design review, DR-12). The switches
are sized so that their resistance is small beside a ring edge, since a change of that
resistance with the bit level is what remains. The loads are transistors rather than ideal
capacitors because an nmos gate load gives more capacitance where the devices are fast (ff,
cold) and less where they are slow. Ideal capacitors, which the corners spread by ±20% the
other way, left band 0 at VMID at 5.06 GHz at ss against 8.50 GHz at ff in a first trial,
a spread that no 4-bit band plan can cover.

| port | direction | function |
|---|---|---|
| IRING | supply in | ring current from `vi` |
| VSS | supply | ground |
| IN, OUT | in, out | inverter input and output |
| B0..B3 | in | band bits, rail levels, B3 the most significant |

## V-to-I

`vi` sums three currents into a pmos mirror (NPD, 192 fins) whose 20-times copy NPO feeds IRING:

- the fixed part, NF (130 fins), about a 4-times copy of the bias's NB diode through RF and CF
  (20 kOhm and 1 pF with NF's gate, a corner near 5 MHz on the bias noise);
- NTN, which adds (VTUNE - VGS)/RTN as VTUNE rises above its VGS (RTN = 7 kOhm);
- NTP, a pmos counterpart of NTN whose current (VDD - VTUNE - VSG)/RTP falls as VTUNE rises
  (RTP = 10.5 kOhm). Its current is taken through NDN and the 10-times copy NSUB out of IRING.

Near VMID both branches conduct and add their slopes. Towards either end one branch carries the
tuning alone, so the curve stays monotonic over the whole control window. The pmos branch also
offsets part of the nmos branch's drift with temperature, since VGS and VSG move together. The
two branches are weighted unequally on purpose, for the reason given under the gain over the
lock range below.

EN steers NF's current. With EN high NENF passes it into PG, and with EN low NDUMP, the same
device on VDD, takes it instead, so NF's drain and its gate charge stay where they are when the
ring starts. An earlier version switched NF at its source and had a bypass that shorted RF for
70 ns after EN. There the turn-on of NF pulled NB down by 9 mV, and the ring took over 30 ns to
come within 0.5% of its final frequency. EN low also pulls PG to VDD through NPOFF, which stops
the ring, and turns NTN and NTP off through NEN and NPEN.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 0.7 V |
| VTUNE | in | control voltage, 0.25 to 0.75 VDD |
| NB | in | gate of the bias's NB diode |
| EN | in | high runs the ring (EN_RING) |
| IRING | out | ring current, about 1 mA at VMID (tt) |

## Gain over the lock range

The loop's bandwidth follows the ring gain where the band locks, so the row lock_gain_ratio
holds the least over the greatest slope of the band nearest 4 GHz between grid points that
touch the interval where it can lock (VMID plus or minus half the step to the next band and one
count). With equal branches (RTN = RTP = 9 kOhm, NSUB 20 times NDN, NF 160 fins) it was 0.904
at tt and 0.725 at ss. Every band, not only band 7, flattened above VMID, and more so at ss.

We split band 7's slope at ss into its three factors with a probe run that held each VTUNE
point for 5 ns and read the branch currents and IRING (schematic, no mismatch):

| factor, from the low to the high end of the lock interval | low end | high end |
|---|---|---|
| tuning current NTN - NTP per grid step | 5.7 µA | 5.8 µA |
| NPO's output change over 20 times its input change | 0.85 | 0.71 |
| ring, GHz per mA of IRING | 2.10 | 1.77 |

The tuning current is straight. The loss is in the mirror and the ring. At VHI IRING sits at
0.56 V on a 0.665 V supply, which leaves NPO 0.105 V, and the ring's frequency goes as the
current to the power 0.51 at ss. A DC sweep of the mirror alone showed that a longer NPO (80 or
120 nm, fins scaled) does not help, and four times the fins only cuts the compression at the top
from 9.5% to 7.4%. The top of the curve is therefore set by how much current the ring draws
there, and the remedy is to give less gain below VMID rather than more above it.

Sizes were chosen with a DC harness (bias and vi into the ring modelled as 0.333 V plus 177 Ohm
at ss, with f = A I^b fitted from the probe runs at each corner), run while sizing and not kept
as a bench. It read 0.743 for the first design where the bench read 0.725, so it runs about 0.02
high. The attempts:

| attempt | change | ss | tt | ff | what it showed |
|---|---|---|---|---|---|
| 0 | as first built | 0.725 | 0.904 | 0.865 | CI run of commit 080a8fa (ff from its band runs) |
| 1 | NPO and NPD 2 and 4 times the fins, or 80 and 120 nm long | | | | mirror sweep only; compression at the top falls little |
| 2 | RTN 6 kOhm, RTP 12 kOhm | 0.754 | 0.903 | | harness; the top slope does not move |
| 3 | RTN 7 kOhm, RTP 9 kOhm, NSUB 10 times NDN, NF 130 fins | 0.833 | | | probe run of band 7 at ss, 4 ns a point |
| 4 | as 3 with RTP 10.5 kOhm | 0.854 | 0.965 | 0.928 | osc bench at each corner |

Halving NSUB's weight takes slope away below VMID, where the pmos branch carries it, and the
lower NF brings back the current at VMID. The span above VMID, which sets the reach margin at
ss, grows a little, and the span below it shrinks. Band 0 at VMID moves down about 2.6% at tt
and ss, which the band0_vmid row still covers. The smaller span at ff lifts the pump codes there.
At tt the band nearest 4 GHz is now band 6, whose curve the tt figure of attempt 4 comes from.
The ratio is a difference of differences and moves with small errors in the points: at ss it
read between 0.854 and 0.871 over four runs of the same circuit as the bench's waits changed.

## Bias and mirror sizes against mismatch

The ring's fixed current is a copy of the bias's NB diode N1. With the specification's mismatch
(12 mV one sigma for one fin, falling as one over the root of the fins), the first design's
two-fin N1 and fifteen-fin NF spread the ring current at VMID from -66% to +52% over ten seeds.
Every device on that path sits in weak inversion, where a millivolt of offset moves its current
by 2.5 to 4%, and the beta multiplier amplifies the offsets of N1 and of its pmos mirror. The
bias and mirror are now sized as follows:

| device | was | now | why |
|---|---|---|---|
| N1 (bias) | 2 fins, l 40n | 32 fins, l 880n | 16 times the fins, the length chosen to keep NB at its old level (0.369 V at tt) |
| N2 (bias) | 12 fins, l 40n | 768 fins, l 880n | 24 times N1, so RB (14 kOhm) takes about 140 mV and N1's offset counts for less |
| N3, N4 (bias) | 2 fins | 128 fins on 10 kOhm each | the degeneration takes 100 mV, so their offset barely moves the branch ratio |
| NF (vi) | 15 fins, l 40n | 130 fins, l 880n | matches N1's length (160 fins until the gain was reshaped) |
| NPD, NPO (vi) | 96, 1920 fins | 192, 3840 fins | halves NPD's offset |
| NDN, NSUB (vi) | 4, 80 fins | 16, 160 fins | halves NDN's offset (NSUB 320 fins until the gain was reshaped) |

The other blocks see NB at the level they were designed for, and the bias still draws about
20 µA. The spread below is from operating points of bias and vi alone (VTUNE at VMID, IRING
into 0.5 V, seeds 1 to 10 of `spicerun.mismatched`), run while sizing and not kept as a bench.
They were taken before the gain was reshaped (NF 160 fins, NSUB 320) and have not been taken
again since:

| corner | ring current at VMID | spread over ten seeds |
|---|---|---|
| tt | 0.99 mA | -10.8% to +3.1% |
| ss | 1.06 mA | -8.3% to +4.9% |
| ff | 1.01 mA | -14.3% to +8.4% |

Seed 3 is the outlier at every corner. The aim of ±5% needs about four
times the fins again on N1, N3 and N4, which puts several picofarads on NB and slows the bias
start-up further. The oscillator bench therefore runs the rows that
bound the range over the same ten seeds.

## Enable sequence

The logic raises EN_BIAS once the supply is up and EN_RING 96 reference cycles (384 ns) later.
The bias must have settled by then, because the first band count starts 8 reference cycles
after EN_RING. What sets the time is vi's filter capacitor CF (1 pF), which charges from NB
through RF (20 kOhm) while the beta multiplier is still starting. With EN_BIAS at 60 ns after a
50 ns supply ramp, NB is still 1.9% under its operating point 128 ns after EN_BIAS at tt and
6.1% at ss, so the 32 cycles first planned were not enough. After 384 ns it is within 0.01% (tt),
0.09% (ss) and 0.00% (ff). These figures are from a bias deck cut from the osc bench's power-up
run and run to 600 ns at each corner (schematic). The ring current is about ten times more
sensitive than NB: the design review's deck (bias, iref, cpamp and vi, IRING into a fixed
0.45 V) put it 0.03% (tt), 0.4% (ss) and 0.7% (ss, -40 C, 0.665 V) low at 384 ns, and 23% to 67%
low at 128 ns. The 64 extra cycles add 0.26 us to the lock time. Charging CF from a branch of
its own would let the ring start sooner; it has not been tried.

Once the bias has settled, the ring comes within 0.5% of its final frequency 2.4 ns after
EN_RING rises (tt), because NF's current is steered rather than switched (see above).

## Level buffer

`lvlbuf` is two inverters. The first has an nmos twice the width of its pmos, so its threshold
sits below the middle of the ring's reduced swing, and the second drives the first divider cell
and the output buffer with rail edges.

## Bench

`benches/osc.py` runs bias, vi, ring and lvlbuf into one `div23` cell and `outbuf` with its
50 fF load, as in pll_top. The band word and both enables come through the logic's output stage
(`benches/logic_out.spice`) from VDD, and VTUNE through 1 kOhm. Each pair of bands (0 and 1,
2 and 3, and so on) is one run from the operating point with the ring at rest. EN_RING rises at
0.1 ns with VTUNE at VMID, where the IP's band search starts the ring, and VTUNE then steps to
VHI and to VLO. B0 then rises for the odd band, which goes through the same three points. Those
three points are all that the range, overlap, reach and code rows use. The band nearest 4 GHz
at VMID gets one more run through the four points between them, so its whole curve is there
for the gain rows.

After each step the bench waits, then times two windows of two cycles of the buffer's output,
which must agree within 0.2%. A ring that is still moving therefore fails instead of giving a
wrong figure. The first state waits 3.5 ns for the start, and every later state waits long
enough for the expected jump in frequency to decay to 0.05% with the 0.3 ns time constant of
vi's mirror and the ring, at least 1.5 ns (about 1.9 ns for a step from VMID to VLO). A state
entered by a band switch waits at least 2.5 ns, because the unselected band nodes follow IRING's
new level only through their 2-fin holds. A run whose windows disagree is made again with every
wait doubled, the first one included, twice at most. The step is held to about 40 points a cycle
and at most 4 ps. A run whose step stalls, which happens in the ring's first cycles at ff nearly
every time and elsewhere now and then, is made again at 0.6 of the step and then at 0.3 with
gear, and the runs after it start at the step that last ran, so a corner that stalls pays for
one stalled start only. A run whose operating point fails under source stepping alone is made
again with gmin stepping ahead of it. Each state's time comes from a guess at or under its
frequency (90% of the band above less 8%, or 80% of nominal for a seed), so the bench spends six
to seven cycles a state.

The same kind of run is made for each of the ten mismatch seeds, on the states that bound the
range: band 0 at VMID, VHI and VLO, band 1 at VMID and VHI, and band 15 at VMID and VLO. These
give fmax, fmin, band 0 and band 15 at VMID and the reach margin between bands 0 and 1, which is
the tightest pair because the step between bands is largest at the fast end. Each of those rows
prints the worst of the nominal run and the seeds. Note that a seed shifts a subcircuit's devices
once, so the three ring stages share one draw.

The power-up sequence takes two runs, with the band nearest 4 GHz at VMID. The first starts
from 0 V: the supply ramps in 50 ns, EN_BIAS rises at 60 ns, and NB is read at 444 ns, where
EN_RING rises 96 reference cycles later. With the ring held off, this run takes steps of up to
100 ps, which read NB to the same 0.1 µV as 20 ps steps in a sixth of the time. The second run
starts from the operating point with the bias on and raises EN_RING, and settle_ns is the time
until the ring stays within 0.5% of its final frequency, taken from the last 8 ns of an 18 ns
run. power_up_ns is 444 ns plus settle_ns. A single run from 0 V through EN_RING stalls on a
time step near VTUNE's node at the EN_RING edge, with trap and gear alike, so it is not used.
Note that settle_ns is taken with the bias settled, so it holds only while the row on NB at
EN_RING is met.

From its own tuning curves the bench also picks, for every N from 12 to 24, the band the band
search would settle on (binary from the MSB at VMID, then the nearer of that band and the next)
and the pump code the trim would take there (`benches/trim.py`). A code the trim would clip is
counted, and its own row holds that count at zero.

| figure | meaning |
|---|---|
| fmin_ghz, fmax_ghz | band 15 at VLO and band 0 at VHI, worst over nominal and seeds |
| overlap_pct | least overlap of adjacent bands, in % of the wider band's span | 72.0 | 57.3 | 77.5 |
| f_mid_b0 .. f_mid_b15 | each band at VMID; b0 and b15 worst over nominal and seeds |
| reach_margin_pct | least over adjacent bands of the reach from VMID (down for the faster band, up for the slower) less half the step, 1.6% and 3%; seeds on bands 0 and 1 |
| kvco_band, kvco_ghz_per_v | the band nearest 4 GHz at VMID and its slope over VMID ± 1/12 VDD | band 6, 5.37 | band 7, 3.07 | band 7, 6.63 |
| gain_ratio | least over greatest slope between grid points where that band can lock | 0.965 | 0.854 | 0.928 |
| code_min, code_max | least and greatest pump code over N = 12 to 24 | 28, 30 | 47, 51 | 21, 23 |
| codes_clipped | values of N for which the trim would clip the code | 0 | 0 | 0 |
| settle_ns | EN_RING to within 0.5% of the final frequency, in the power-up sequence | 2.41 | 1.77 | 2.54 |
| power_up_ns | start of the supply ramp to within 0.5% |
| nb_at_ring_enable_pct | NB at EN_RING against its operating point (the abs value has a row) | -0.002 | -0.036 | +0.000 |
| ring_vi_mw_6ghz | supply power of vi and ring in the band nearest 6 GHz, at VMID | 0.769 | 0.754 | 0.860 |
| cpu_minutes | CPU time of the bench's simulations |

`benches/bandbits.py` finds the band nearest 4 GHz the way the band search does, and then moves
the supply of each high bit's driver by -20 mV and +20 mV in one run, with the ring settled in
that band at VMID. The sensitivity is the frequency change over the 40 mV move, in MHz/V, worst
over the high bits. Two nominal windows, at the start and at the end of the run, must agree
within 0.5 MHz. The fault `tests/faults/band_load_on_bit.patch` puts the 4x load back in the old
form, on B2, and this row catches it.

## Results

All figures are from the schematic, from `signoff sim signoff/pll.toml osc --corner C --out
build/signoff/osc_C` with the circuit and bench as committed here. The seeds are 1 to 10 of
`spicerun.mismatched`, and the worst seed is named where a row takes the worst.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| fmin_ghz, worst over seeds | at most 3.0 | 2.137 (seed 10) | 2.342 (seed 10) | 1.989 (seed 10) |
| fmax_ghz, worst over seeds | at least 6.0 | 7.973 (seed 3) | 7.488 (seed 3) | 8.468 (seed 3) |
| overlap_pct | at least 10 | 72.0 | 57.3 | 77.5 |
| f_mid_b0, worst over seeds (GHz) | at least 6.24 | 6.494 (seed 3) | 6.643 (seed 3) | 6.503 (seed 3) |
| f_mid_b15, worst over seeds (GHz) | at most 2.885 | 2.612 (seed 10) | 2.637 (seed 10) | 2.636 (seed 10) |
| reach_margin_pct, worst over seeds | at least 0 | 8.85 (seed 9) | 0.89 (seed 8) | 14.03 (seed 8) |
| kvco_band, kvco_ghz_per_v |  | band 6, 5.37 | band 7, 3.07 | band 7, 6.63 |
| gain_ratio | at least 0.8 | 0.965 | 0.854 | 0.928 |
| code_min, code_max | 17 to 58 | 28, 30 | 47, 51 | 21, 23 |
| codes_clipped | 0 | 0 | 0 | 0 |
| settle_ns | at most 32 | 2.41 | 1.77 | 2.54 |
| nb_at_ring_enable_pct | within ±0.5 | -0.002 | -0.036 | +0.000 |
| ring_vi_mw_6ghz |  | 0.769 | 0.754 | 0.860 |
| osc bench CPU minutes | at most 12 | 11.0 | 11.3 | 18.7 |

`benches/bandbits.py` picks band 6 at tt and band 7 at ss and ff, and reads 39.3, 55.8 and 22.0
MHz/V there (at most 150), with 1.3, 1.2 and 2.7 CPU minutes (`signoff sim signoff/pll.toml
bandbits --corner C`). Its ff run stalls like the osc bench and goes at a finer step. With the
first vi it read 37.0, 65.3 and 23.7 MHz/V in band 7 at tt, ss and ff. `benches/outbuf.py` at tt
reads edges of 9.13 ps rising and 9.18 ps falling (at most 15) with the ring at 6.18 GHz, in 0.3
CPU minutes.

The osc bench shares the machine with other runs, and its CPU time moved by about 10% between
runs of the same deck. At ff every run would stall in the ring's first cycles at the full step,
so all but the first run there go at 0.6 of it, which is why ff takes about 1.7 times the
others. The pump codes are those of `benches/trim.py` as it stands.

The slow cold crossing (ss, -40 C, 0.665 V, `--corner ss --at temp=-40 --at vdd=0.665`) was run
once by hand, with the bench as it stood before band switches got their longer wait. There band
0 at VMID is 5.40 GHz nominal and 5.01 GHz on seed 3, under the 6.24 GHz target, while band 0 at
VHI still reaches 6.61 GHz on the worst seed and band 15 at VLO 1.69 GHz. The other figures
there are an overlap of 75.7%, a reach margin of 10.4%, band 15 at VMID 2.11 GHz, a gain ratio of
0.981 in band 3, pump codes 23 to 26, settle_ns 3.42 and NB at EN_RING -0.041%. The first vi
gave 5.63 GHz for band 0 at VMID on seed 1 there, and the reshaped one gives 5.34 GHz on the same
seed, because its pmos branch offsets less of the nmos branch's drift with temperature. The
3 to 6 GHz range is still covered at that crossing, but the band search cannot settle on band 0
at VMID for 6 GHz.

With the fault of `tests/faults/band_load_on_bit.patch` applied to a copy and its netlists
rebuilt, the bandbits bench at tt picked band 4 and read 2054 MHz/V on B2 with the first vi, so
the row fails as it should. That run has not been made again since vi changed.

`doc/plots/tuning_tt.png` is the tuning plot of the tt run above. Every band shows its three
points, and the band nearest 4 GHz its whole curve.
