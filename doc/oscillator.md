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

`vi` drives IRING from two pmos mirrors, a filtered one for the fixed part of the current and a
fast one for the tuning part:

- The fixed part is NF (132 fins, l = 880n), about a 4-times copy of the bias's NB diode, into
  the diode NPDF (128 fins). NPOF (2560 fins) copies it 20 times into IRING, about 0.8 mA. Its
  gate PGF is fed from NPDF through RFP (2 MOhm) and held by CFP (10 pF to VDD), a corner near
  8 kHz.
- NTN adds (VTUNE - VGS)/RTN as VTUNE rises above its VGS (RTN = 875 Ohm). Its current goes into
  the diode NPDT (640 fins), which NPOT (1600 fins) copies 2.5 times into IRING.
- NTP, a pmos counterpart of NTN, carries (VDD - VTUNE - VSG)/RTP, which falls as VTUNE rises
  (RTP = 2.625 kOhm). Its current is taken through NDN (64 fins) and the 2.5-times copy NSUB out
  of IRING.

Near VMID both tuning branches conduct and add their slopes. Towards either end one branch
carries the tuning alone, so the curve stays monotonic over the whole control window. The pmos
branch also offsets part of the nmos branch's drift with temperature, since VGS and VSG move
together. The two branches are weighted unequally on purpose, for the reason given under the
gain over the lock range below. Each has about the transconductance it had through the earlier
1:20 and 1:10 mirrors (2.9 mA/V and 0.95 mA/V above their thresholds), with the input current
scaled up by the drop in ratio.

The fixed part is filtered after its mirror rather than at NF's gate, because at the ring's
1 mA the noise of every input-side device is multiplied by the square of the mirror ratio. With
the filter on PGF, the bias, NF and NPDF reach IRING only below 8 kHz, where the loop removes
them, and what is left is the output devices' own noise. The tuning path cannot be filtered,
since it sits inside the loop, so it runs at a low ratio instead. The output noise of a mirror's
input device grows with the ratio at a given gain, so at 1:2.5 NPDT and NDN add about eight
times less than a 1:20 mirror would. The cost is more supply current in the input branches,
about 0.1 mA at VMID and 0.2 mA at VHI (ring_vi_mw_6ghz rose from 0.769 to 0.857 mW at tt).

CFP is returned to VDD, so PGF holds NPOF's VSG when the supply moves. RFP is bypassed by the
transmission gate NBYN and NBYP while EN is low and for 10 to 20 ns after it rises (RD and CD,
then two inverters), so that CFP follows NPDF during start-up. When EN rises, IRING jumps about
0.42 V from near VSS to the ring's level, and NPOF's gate-drain capacitance lifts PGF by about
0.4 mV. Through RFP that would hold the ring about 0.2% slow for tens of microseconds, and even
through the bypass NPDF pulls CFP back with a time constant near 20 ns. CK (18 fF) from PGF to
ENB takes that charge back as ENB falls, and the bypass removes what is left.

EN low stops the ring. NSH (128 fins) takes NPOF's current and holds IRING under 0.1 V, NPOFF
pulls PGT to VDD, and NEN and NPEN turn NTN and NTP off. NPOF keeps running into NSH, so CFP
stays charged and the ring starts at its final current. Note that vi therefore draws about
0.8 mA while the bias is on and EN is low, which in normal operation is only the 384 ns between
EN_BIAS and EN_RING. With the bias off, NB is low, NF and NPOF carry nothing, and vi draws only
leakage.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 0.7 V |
| VTUNE | in | control voltage, 0.25 to 0.75 VDD |
| NB | in | gate of the bias's NB diode |
| EN | in | high runs the ring (EN_RING) |
| IRING | out | ring current, about 1 mA at VMID (tt) |

## Output current noise

vi's output current noise reaches the ring's frequency directly, and above the loop's bandwidth
nothing removes it. The loop turns it into jitter mostly between 1 and 30 MHz, around its 9 MHz
bandwidth. With the ring's sensitivity of about 2.3 GHz/mA, the model needs about 2.5e-22
A^2/Hz over that span for 1 ps rms at 4 GHz (tt).

The contributions below come from `.noise` runs of bias and vi alone, VTUNE at VMID, IRING held
at 0.5 V and EN high, with ngspice's per-device output noise read at each frequency. These decks
were run while sizing and are not kept as a bench. The blocks bench measures the total the same
way with IRING at the ring's own level.

The previous vi, with the whole current through one 1:20 mirror and RF (20 kOhm) and CF (1 pF) on
NF's gate, gave (A^2/Hz, schematic, share of the total in parentheses):

| source | 1 MHz tt | 10 MHz tt | 30 MHz tt | 1 MHz ss | 10 MHz ss | 30 MHz ss |
|---|---|---|---|---|---|---|
| RF, thermal | 3.9e-20 (33%) | 6.9e-21 (25%) | 1.1e-21 (10%) | 3.7e-20 (33%) | 3.9e-21 (21%) | 6.0e-22 (6%) |
| bias N1 | 2.4e-20 (20%) | 3.9e-21 (15%) | 4.3e-22 (4%) | 2.3e-20 (20%) | 2.2e-21 (11%) | 2.0e-22 (2%) |
| bias RS3, RS4, RB | 4.2e-20 (35%) | 6.9e-21 (26%) | 7.4e-22 (7%) | 3.8e-20 (34%) | 3.7e-21 (19%) | 3.2e-22 (3%) |
| NPD (mirror input) | 5.1e-21 (4%) | 5.0e-21 (19%) | 5.0e-21 (47%) | 5.2e-21 (5%) | 5.1e-21 (27%) | 5.1e-21 (52%) |
| NF | 2.3e-21 (2%) | 2.3e-21 (8%) | 2.3e-21 (21%) | 2.5e-21 (2%) | 2.4e-21 (13%) | 2.4e-21 (25%) |
| total | 1.2e-19 | 2.7e-20 | 1.1e-20 | 1.1e-19 | 1.9e-20 | 9.8e-21 |

The bias noise and RF's own noise pass RF and CF below their corner and reach IRING 400 times
over through the mirror, and above the corner NPD and NF set a floor of about 7e-21. At 5 MHz
the total was 5.9e-20 (tt) and 4.1e-20 (ss). With the model's loop this gave 13.5 ps of the
13.6 ps integrated jitter at tt (blocks bench at tt, the table of commit dfcc60c).

The present vi gives:

| source | 1 MHz tt | 10 MHz tt | 30 MHz tt | 1 MHz ss | 10 MHz ss | 30 MHz ss |
|---|---|---|---|---|---|---|
| NPOF | 2.2e-22 (15%) | 2.0e-22 (35%) | 2.0e-22 (35%) | 2.4e-22 (23%) | 2.2e-22 (37%) | 2.2e-22 (38%) |
| NPDT | 1.6e-22 (10%) | 1.5e-22 (26%) | 1.5e-22 (27%) | 1.4e-22 (14%) | 1.4e-22 (24%) | 1.4e-22 (24%) |
| NPOT | 6.5e-23 (4%) | 6.5e-23 (11%) | 6.4e-23 (11%) | 6.1e-23 (6%) | 6.0e-23 (10%) | 6.0e-23 (10%) |
| NDN | 5.6e-23 (4%) | 5.4e-23 (9%) | 5.4e-23 (9%) | 6.1e-23 (6%) | 5.9e-23 (10%) | 5.8e-23 (10%) |
| RTN | 5.0e-23 (3%) | 5.0e-23 (8%) | 5.0e-23 (9%) | 4.8e-23 (5%) | 4.8e-23 (8%) | 4.8e-23 (8%) |
| RFP | 8.9e-22 (59%) | 8.9e-24 (2%) | 1.0e-24 (0%) | 4.0e-22 (39%) | 4.0e-24 (1%) | 4.5e-25 (0%) |
| total | 1.5e-21 | 5.9e-22 | 5.8e-22 | 1.0e-21 | 6.0e-22 | 5.9e-22 |

At 5 MHz the total is 6.2e-22 (tt) and 6.1e-22 (ss), with the same order of sources as at
10 MHz. That is 80 (tt) and 110 (ss) times less at 1 MHz, 46 and 32 times less at 10 MHz, and 19 and
17 times less at 30 MHz. The floor is now the output devices' own noise and that of the tuning
path, which the loop cannot filter. NPOF's part is close to the least that 0.8 mA can carry at
its current density, and only a denser NPOF, with less VSD to spare at the top of the range,
would lower it.

In the model, the blocks bench at tt (`signoff sim signoff/pll.toml blocks --corner tt`, commit
308ce6c, now `model/tables/tt.json`) gives 1.59 ps rms from vi and 2.44 ps integrated jitter in
all, against 4 ps. The budget's 1.0 ps for vi is therefore not reached, and vi is still the
largest single source. The blocks bench at ss stops before the model, first on the pump's unit
current (a code 4.7% off the line through zero, against 3%) and, with that check eased in a
scratch copy, on the phase window, which is wider than its 64 ps search. Neither involves vi. By
hand, vi's ss spectrum from the decks above put into the tt table gives 1.52 ps from vi, against
11.8 ps with the previous vi's ss spectrum in the same table.

`doc/plots/noise_tt.png` is the model's phase noise by source on the committed tt table (made by
`make plots`; the blocks bench made the table at commit 9521397). There vi gives 1.30 of the
2.25 ps. It sets the total below about 2 MHz, and R3 comes level with it from 2 to 10 MHz.

![Phase noise by source at tt, model](plots/noise_tt.png)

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

The mirror was later split for noise (see the output current noise below). The split keeps
attempt 4's weights. Both tuning branches now go through 1:2.5 mirrors in place of 1:20 and
1:10, so RTN is an eighth of 7 kOhm and RTP a quarter of 10.5 kOhm, and NTN has eight times the
fins and NTP and NDN four times, which keeps every device at its former current density. NF went from 130 to 132 fins to bring
the current at VMID back by about 1% at ss, and the ratio then read 0.851 at ss (Results).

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
| NF (vi) | 15 fins, l 40n | 132 fins, l 880n | matches N1's length (160 fins until the gain was reshaped) |
| NPDF, NPOF (vi) | 96, 1920 fins (one mirror, NPD and NPO) | 128, 2560 fins | about 1 mV one sigma on NPDF, against 0.87 mV on the 192-fin NPD of the single mirror before the noise redesign |
| NDN, NSUB (vi) | 4, 80 fins | 64, 160 fins | NDN at 1:2.5 for noise (16 fins at 1:10, NSUB 320 fins until the gain was reshaped) |

The other blocks see NB at the level they were designed for, and the bias still draws about
20 µA. The spread below is from operating points of bias and vi alone (VTUNE at VMID, IRING
into 0.5 V, seeds 1 to 10 of `spicerun.mismatched`), run while sizing and not kept as a bench.
They were taken before the gain was reshaped (NF 160 fins, NSUB 320) and before the mirror was
split for noise, and have not been taken again since:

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
The bias and vi's filter must have settled by then, because the first band count starts 8
reference cycles after EN_RING. In the previous vi, what set the time was the filter capacitor CF
(1 pF) on NF's gate, which charged from NB through RF (20 kOhm) while the beta multiplier was
still starting. NB was then still 1.9% under its operating point 128 ns after EN_BIAS at tt and
6.1% at ss, so the 32 cycles first planned were not enough, and the ring current was 23% to 67%
low at 128 ns in the design review's deck (bias, iref, cpamp and vi, IRING into a fixed 0.45 V).

vi now puts no capacitor on NB. Its filter capacitor CFP sits on the pmos side and follows NPDF
through the bypass while EN is low, with a time constant of about 17 ns at tt. A deck of bias and
vi alone from a 50 ns supply ramp, EN_BIAS at 60 ns and EN low (IRING into 0 V, schematic, run
while sizing) put PGF within 0.01 mV of its level at 2 us by 444 ns, where EN_RING rises, at tt
and at ss. NB's own figure at EN_RING is the osc bench's nb_at_ring_enable_pct under Results.

Once the bias has settled, the ring comes within 0.5% of its final frequency a few nanoseconds
after EN_RING rises (settle_ns under Results). The bypass is still on then, and it opens 10 to
20 ns after EN. In hand runs of bias and vi into 0.333 V plus 177 Ohm with 2 pF, the current
after the bypass opened moved by less than 0.01% at tt, ss and ff.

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

After each step the bench waits, then times two windows of two whole periods of the buffer's
output, which must agree within 0.2%. The windows are read from the edges of the waveform as
ngspice wrote it, from the first rising edge after the wait, and must end before the next
state's sources move. A ring that is still moving, or one too slow for its state, therefore
fails instead of giving a wrong figure. The first state waits 3.5 ns for the start, and every later state waits long
enough for the expected jump in frequency to decay to 0.05% with the 0.3 ns time constant of
vi's mirror and the ring, at least 1.5 ns (about 1.9 ns for a step from VMID to VLO). A state
entered by a band switch waits at least 2.5 ns, because the unselected band nodes follow IRING's
new level only through their 2-fin holds. A state that fails is made again alone, from its own
operating point with EN_RING at 0.1 ns, a 3.5 ns wait and windows sized under the period its
edges showed, at the step of the run it came from, since the ring's frequency moves by about
0.1% with the step. It runs again resized where its edges ran out once more, and with its wait
doubled where it has not settled, four runs and four times the wait at most. The other states
of the run keep their figures. The step is held to about 40 points a cycle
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

The power-up sequence runs as in the chip, with the band nearest 4 GHz at VMID, in two runs
that hand over one state. The first starts from 0 V: the supply ramps in 50 ns, EN_BIAS rises at
60 ns, and the run stops 0.1 ns before EN_RING, which comes BIAS_WAIT = 96 reference cycles
after EN_BIAS (444 ns). With the ring held off, this run takes steps of up to 100 ps, which read
NB to the same 0.1 µV as 20 ps steps in a sixth of the time. NB at its end is set against NB's
operating point, which an `op` after the transient gives. The run writes every node voltage at
its last time point, and the second run starts from them as `.ic` presets, so its operating point
only fills in the devices' internal nodes. EN_RING then rises at 0.1 ns, as in the tuning runs,
and the run goes on at the tuning runs' step through the band search's first count.

That count is where a ring still off its settled frequency would mislead the logic (design
review, R3-2). Its band goes out RING_WAIT = 8 cycles after EN_RING and is counted over
BAND_CYCLES = 64 cycles after SETTLE_WAIT = 8 more, so the window runs from 64 ns to 320 ns after
EN_RING (the constants come from `model/regmap.py`, which the register table generates).
ring_start_pct is the ring's mean frequency over that window, with the part cycle at each end
interpolated between edges, against the same band at VMID in the tuning runs, which use the same
deck, seed and step. For example, at tt band 6 counts 4.0919 GHz over the window against
4.0912 GHz settled, +0.017% (run rs_after_tt under Results). Its absolute value has a row of at
most 1%, a third of the 3% that the band reach keeps in reserve, since the first count reads the
band by that much off.

Note that the run holds the band nearest 4 GHz from EN_RING on, while the logic holds band 0 until
the search starts and then counts band 8, its first candidate. The error measured is that of
vi's fixed current and the bias, which every band shares in proportion, but the band switch at
the window's start (and the band nodes' settling after it, band_node_hold in signoff/pending)
is not in this run.

settle_ns is the time from EN_RING until the ring stays within 0.5% of its final frequency,
taken from the last 8 ns of the same run, and the ring must stay within 0.5% for at least 10 ns.
power_up_ns is 444 ns plus settle_ns.

A single run from 0 V through EN_RING does not serve. With the bias run's limit of 100 ps on the
step, the ring did not start at all in 330 ns after EN_RING (hand run at tt): the error control
saw nothing move and kept the step at 100 ps. With the tuning step from the start, the 444 ns
before EN_RING would cost more than the count window itself. Larger steps after EN_RING (8 ps
with trap, 8 and 12 ps with gear) stalled on VTUNE's node in the ring's first nanoseconds at tt,
so the window runs at the tuning step, which at ff is 0.6 of the full step after the first
run's stall.

From its own tuning curves the bench also picks, for every N from 12 to 24, the band the band
search would settle on (binary from the MSB at VMID, then the nearer of that band and the next)
and the pump code the trim would take there (`benches/trim.py`). A code the trim would clip is
counted, and its own row holds that count at zero.

| figure | meaning |
|---|---|
| fmin_ghz, fmax_ghz | band 15 at VLO and band 0 at VHI, worst over nominal and seeds |
| overlap_pct | least overlap of adjacent bands, in % of the wider band's span |
| f_mid_b0 .. f_mid_b15 | each band at VMID; b0 and b15 worst over nominal and seeds |
| reach_margin_pct | least over adjacent bands of the reach from VMID (down for the faster band, up for the slower) less half the step, 1.6% and 3%; seeds on bands 0 and 1 |
| kvco_band, kvco_ghz_per_v | the band nearest 4 GHz at VMID and its slope over VMID ± 1/12 VDD |
| gain_ratio | least over greatest slope between grid points where that band can lock |
| code_min, code_max | least and greatest pump code over N = 12 to 24 |
| codes_clipped | values of N for which the trim would clip the code |
| settle_ns | EN_RING to within 0.5% of the final frequency, in the power-up sequence |
| power_up_ns | start of the supply ramp to within 0.5% |
| nb_at_ring_enable_pct | NB at EN_RING against its operating point (the abs value has a row) |
| ring_start_pct | the ring's mean frequency over the first band count against the same band at VMID settled (the abs value has a row) |
| ring_vi_mw_6ghz | supply power of vi and ring in the band nearest 6 GHz, at VMID |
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
| fmin_ghz, worst over seeds | at most 3.0 | 2.217 (seed 8) | 2.404 (seed 8) | 2.094 (seed 8) |
| fmax_ghz, worst over seeds | at least 6.0 | 7.979 (seed 3) | 7.541 (seed 3) | 8.414 (seed 3) |
| overlap_pct | at least 10 | 71.9 | 57.3 | 77.3 |
| f_mid_b0, worst over seeds (GHz) | at least 6.24 | 6.566 (seed 3) | 6.727 (seed 3) | 6.548 (seed 3) |
| f_mid_b15, worst over seeds (GHz) | at most 2.885 | 2.694 (seed 8) | 2.696 (seed 8) | 2.730 (seed 8) |
| reach_margin_pct, worst over seeds | at least 0 | 7.97 (seed 8) | 0.27 (seed 8) | 12.74 (seed 8) |
| kvco_band, kvco_ghz_per_v |  | band 6, 5.35 | band 7, 3.08 | band 6, 6.98 |
| gain_ratio | at least 0.8 | 0.956 | 0.851 | 0.930 |
| code_min, code_max | 17 to 58 | 28, 30 | 47, 51 | 21, 22 |
| codes_clipped | 0 | 0 | 0 | 0 |
| settle_ns | at most 32 | 1.28 | 1.41 | 1.23 |
| nb_at_ring_enable_pct | within ±0.5 | -0.001 | +0.000 | +0.000 |
| ring_start_pct (runs below) | within ±1 | +0.017 | -0.001 | +0.154 |
| ring_vi_mw_6ghz |  | 0.857 | 0.831 | 0.965 |
| osc bench CPU minutes | at most 12 | 14.3 | 12.0 | 22.7 |

The power-up through the first band count was run at each corner with the bench of commit
dc9a6ea (`signoff sim signoff/pll.toml osc --corner C --out build/signoff/rs_after_C`, schematic,
no mismatch). Every other figure of those runs reads as in the table above, settle_ns apart
(1.31, 1.41 and 1.09 ns, now from the ring's run on the bias of the supply ramp).

| corner | band | over the first count (GHz) | settled (GHz) | ring_start_pct | at 320 ns (GHz) | CPU minutes, before and after |
|---|---|---|---|---|---|---|
| tt | 6 | 4.09192 | 4.09124 | +0.017 | 4.09257 | 5.32, 7.93 |
| ss | 7 | 3.93982 | 3.93987 | -0.001 | 3.93988 | 4.58, 7.19 |
| ff | 6 | 4.09928 | 4.09297 | +0.154 | 4.10047 | 8.80, 12.64 |

NB is within 0.001% of its operating point at EN_RING at every corner, so what the count sees
is vi's start rather than the bias. At ff the ring creeps up after EN_RING, from the tuning
runs' figure 3.5 ns after it to 0.12% faster at 47 ns (the earlier power-up run) and 0.18% at
320 ns. That is the kind of slow tail that vi_slow_tail in signoff/pending describes, and its
cause at ff has not been looked into. The ring's run costs
2.6 CPU minutes at tt and ss and 3.8 at ff on top of the runs it replaced, since it spans 320 ns
at the 4 ps step (2.4 ps at ff, where the runs go at 0.6 of the step after the first stall).
The before figures are the bench of commit 871e872 run alike (`rs_before_C`), with other
benches sharing the machine in both.

The reach margin at ss is 0.27% on seed 8 against 1.68% nominal. A seed draws its offsets
device by device in netlist order, so once vi's devices changed every seed became a new draw for
vi and for the cells after it, and the worst seeds are not those of the earlier vi. The tt run
made seed 7 again with doubled waits after two windows disagreed, which with the longer
power-up run accounts for its extra CPU time.

With the vi before the noise redesign, `benches/bandbits.py` picked band 6 at tt and band 7 at
ss and ff, and read 39.3, 55.8 and 22.0 MHz/V there (at most 150), with 1.3, 1.2 and 2.7 CPU
minutes (`signoff sim signoff/pll.toml bandbits --corner C`). Its ff run stalls like the osc
bench and goes at a finer step. With the first vi it read 37.0, 65.3 and 23.7 MHz/V in band 7 at
tt, ss and ff. `benches/outbuf.py` at tt read edges of 9.13 ps rising and 9.18 ps falling (at
most 15) with the ring at 6.18 GHz, in 0.3 CPU minutes. With the present vi, bandbits
picks band 6 at tt and ff and band 7 at ss and reads 44.2, 56.6 and 42.0 MHz/V, in 1.3, 1.8 and
2.8 CPU minutes. The ring moved 0.19, 0.95 and 3.69 MHz between its first and last nominal
windows, against the bench's 5 MHz, and the ff figure has not been explained. outbuf at tt reads
9.13 ps rising and 9.18 ps falling with the ring at 6.18 GHz, in 0.4 CPU minutes.

The osc bench shares the machine with other runs, and its CPU time moved by about 10% between
runs of the same deck. At ff every run would stall in the ring's first cycles at the full step,
so all but the first run there go at 0.6 of it, which is why ff takes about 1.7 times the
others. The pump codes are those of `benches/trim.py` as it stands.

The windows are now read from the waveform and a state that fails runs again alone. Run with
that change (`signoff sim signoff/pll.toml osc --corner tt --out build/signoff/osc_tt_final`,
commit 33eb57a), every figure of the tt column reads the same to the digits shown: fmin 2.217
(seed 8), fmax 7.979 (seed 3), overlap 71.9%, band 0 at VMID 6.566 and band 15 2.694 GHz, reach
margin 7.97%, band 6 at 5.35 GHz/V, gain ratio 0.956, codes 28 to 30, settle_ns 1.28.
ring_vi_mw_6ghz reads 0.856 mW against 0.857, since its average now spans the two windows only.
No state ran alone. That run took 5.5 CPU minutes with one other bench of ours beside it, which
does not compare with the table's figure from a fuller machine. An earlier run of the change
(commit c3531aa) read the same figures in 5.2 CPU minutes.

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

The power-up through the first band count was run at that crossing with the bench of commit
dc9a6ea (`signoff sim signoff/pll.toml osc --corner ss --at temp=-40 --at vdd=0.665 --out
build/signoff/rs_cold`, schematic, no mismatch). Band 3 counts 4.11498 GHz over the window
against 4.11641 GHz settled, so ring_start_pct is -0.035% (at most 1% in its row), and it ends
the run at 4.11568 GHz. NB at EN_RING is 0.00006% under its operating point there, and settle_ns
is 1.42. The run took 8.0 CPU minutes and stopped with exit code 1 only for band 0 at VMID
(5.08 GHz against 6.24, listed under crossings in signoff/pending).

With the fault of `tests/faults/band_load_on_bit.patch` applied to a copy and its netlists
rebuilt, the bandbits bench at tt picked band 4 and read 2054 MHz/V on B2 with the first vi, so
the row fails as it should. That run has not been made again since vi changed.

The tuning plots `doc/plots/tuning_tt.png`, `tuning_ss.png` and `tuning_ff.png` are made by
`make plots-tuning` from the osc runs of the run that the datasheet's results name, and each
names its run and commit. Every band shows its three points, and the band nearest 4 GHz its
whole curve.

## Range at the crossings

`make crossings` runs the osc bench at five cases beyond the corners (doc/crossings.md). The
3.0 to 6.0 GHz range is covered at all of them, but the band plan is not. Band 0 at VMID falls
to 5.08 GHz at ss, -40 °C, 0.665 V and to 5.02 GHz at ff with the passives at ×1.2, against
6.24. Band 15 at VMID rises to 3.15 GHz at ff, 125 °C, 0.665 V, to 3.27 GHz at ff, 125 °C,
0.735 V and to 3.07 GHz at ss with the passives at ×0.8, against 2.885. At ss with the passives
at ×0.8 the band nearest 4 GHz has only 1.81 GHz/V, so the trim asks for pump codes 85 to 91
and the logic would flag CAL_FAIL at every N. The gain of that band spans 1.81 to 8.21 GHz/V
over the crossings, against the 4:1 of the code range.

The cause is the ring's fixed current. The bias is a beta multiplier whose N1 and N2 run in
weak inversion, so its current goes as the absolute temperature over RB. At the corners the
two factors cancel, since ss is hot with RB high and ff is cold with RB low. At the crossings
they add. An operating point of bias and vi alone, with VTUNE at VMID and IRING held at 0.5 V
(hand deck, commit 567733c), gives the following ring currents:

| case | ring current at VMID (mA) |
|---|---|
| tt | 0.944 |
| ss | 0.983 |
| ff | 1.000 |
| ss, -40 °C, 0.665 V | 0.592 |
| ff, 125 °C, 0.665 V | 1.495 |
| ff, 125 °C, 0.735 V | 1.660 |
| ss, passives ×0.8 | 1.554 |
| ff, passives ×1.2 | 0.627 |

That is a spread of 2.8 to 1, and band 0 at VMID follows it from 5.02 to 8.27 GHz. To hold
band 0 at 6.24 GHz or more and band 15 at 2.885 GHz or less in every case, band 0 over band 15
within one case would have to be 6.24 / 2.885 times that 1.65, about 3.6, where the plan gives
2.44 at tt. The levers are a ring current that does not follow temperature and RB together, a
wider band plan (more or wider bands, with more gain a band for the reach margin), and a
wider pump code range. Each one changes the architecture and needs its own review, so the
misses are listed in signoff/pending for now.
