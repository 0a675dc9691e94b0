# Design failures

Each failure met while designing, with its symptom, cause, fix and the run that showed it.

## Oscillator (vi, ring_stage, lvlbuf)

- Ring far too fast. Symptom: a three-stage ring of 8-fin inverters ran at 29 to 35 GHz on
  0.1 mA (exploration deck, tt, 25 C). Cause: about 1.4 fF per node, so ideal band capacitors
  would have set the frequency and spread it by the corner's cscale (±20%). Fix: 192-fin
  inverters loaded only by pmos gate capacitance switched by B0..B3, so no band spreads with
  cscale.
- Band 0 too slow. Symptom: with a fixed 400-fin pmos load per node, band 0 topped out at 5.9 GHz
  with the mirror output in triode (exploration deck, tt). Cause: the fixed load halved the
  range left for band 0. Fix: the fixed load was removed, band 0 is the inverters alone.
- Transient stalls near VTUNE. Symptom: "timestep too small, trouble with node vtune" at one
  point in a hundred (band 8 at VTUNE = 0.25 VDD with 5 ps steps, bands 3 to 5 with 4 ps; osc
  bench, tt). Cause: trap steps of the BSIM-CMG devices on VTUNE; the failing point moved with
  the source resistance (50 Ohm to 1 mOhm), a 1 pF load and the step, so it is numerical. Fix:
  xmu = 0.4 damps trap, each band is its own deck, and a band whose step stalls is run again at
  1.5 ps, then 0.75 ps.
- Singular first op. Symptom: "singular matrix" warnings at each operating point, then "gmin
  stepping failed" and a recovered source stepping (osc bench, tt and ss). Cause: the band-load
  pmos devices have drain, source and bulk on one net, so their internal nodes float at the
  first iteration. Fix: gmin stepping is skipped (gminsteps = 0, rshunt = 1 GOhm) and the osc
  bench does not treat the warning as fatal; a failed operating point still ends the run.
- Op fails at the fast corner. Symptom: "source stepping failed" at VTUNE = 0.25 VDD, and with
  all three ring nodes set, at 0.42 and 0.31 VDD in band 0 (osc bench, ff; the ss crossing at
  -40 C likewise). Cause: an operating point with the ring held away from its balance point
  does not always converge. Fix: every run starts from rest with EN low, and EN starts the
  ring, as it does in the chip.
- Op still fails at the fast corner. Symptom: with EN low at the operating point, band 8 at
  VTUNE = 0.42 VDD fails with "source stepping failed" (osc bench, ff, after bands 0 to 7
  passed). Cause: not found yet; the failing points move with the circuit's start state. Not
  fixed: the osc bench does not complete at ff.
- Tuning range too narrow at the slow corner. Symptom: band 0 spanned only -6.6% to +6.4% at ss
  with 20 kOhm degeneration, against +-10% needed (osc exploration, ss). Cause: the tuning
  current scales with 1/R while the fixed part from NB does not, and NTN and NTP ran out of
  headroom at the ends, NTP draining into the mirror's gate node. Fix: 13 kOhm, a 96-fin mirror
  input for more headroom on PG, and NTP's current steered through NDN and NSUB out of IRING.
  The cost is Kvco about 1.7 times the target at tt and 2.3 times at ff.
- Start-up after EN stuck slow. Symptom: the ring ran at 0.91 GHz for 100 ns after EN and had not
  settled by 300 ns (osc bench, ss). Cause: EN low grounded the filter capacitor, and the pmos
  bypass switch barely conducts at NB (0.37 V), so the capacitor charged through RF. Fix: EN now
  turns the mirror and the tuning branches off and leaves the capacitor on NB, so the fixed part
  is settled when EN rises; the bypass is a transmission gate.
- Bypass loads the bias start-up. Symptom: with bias and vi enabled by one EN, NB stayed at
  0.22 V for 60 ns and the ring was 12% slow at 150 ns (settle deck, ss). Cause: the bypass puts
  CF (1 pF) on NB while the beta multiplier is starting. Not fixed in vi: the sequencer must
  enable the bias before the ring, as the architecture orders it; the osc bench measures that
  order.

## Divider (div23, div)

- **Third cell's output gained an extra edge at N = 24.** Symptom: at 12 GHz input, tt, the
  output alternated 24 and 20 input cycles, and the third cell's CKOUT showed an edge 5.2 input
  cycles after the previous one. Cause: in the prescaler flop's first stage the MODOUT-gated
  nmos sat next to the stage node fs1. With P = 0, fs1 floats low while the clock is high,
  and MODOUT's rising edge, which comes in the same cycle as CKOUT's fall, coupled fs1 up to
  0.25 V, so the evaluating stage half-discharged and CKOUT rose. Fix: the P-gated nmos is
  placed next to fs1 and the MODOUT-gated one next to VSS, so the edge lands on the inner
  node. Run: first-cut divider deck, 12 GHz, N = 24, tt (before the bench existed).

## PFD, pump and phase window (pfd, cp, cpamp, lf, pwd, iref)

- **PFD has no operating point.** Symptom: ngspice found no DC solution with RSTN high (NaN on every
  PFD node). Cause: with both inputs low the output node Y of each flop floats, and the reset loop
  through UP, DN and RST has no stable state. Fix: the bench holds RSTN low from time zero and
  releases it 0.5 ns before the first edge, as calibration does. Run: pfdcp, tt, first transient.
- **Trim varactors stop the operating point.** Symptom: the pwd's MOS varactors (gate on the delay
  node, drain and source on the trim bit) gave singular-matrix warnings and no DC solution. Cause:
  ten drain-source-shorted devices on two nodes; each alone converged. Fix: an NMOS switch in series
  with an ideal capacitor per bit. Run: pfdcp, tt, operating point.
- **Pump amplifier starved at mid-rail.** Symptom: DUMP sat 50 mV under IN at VMID and drifted over
  the first cycles, so the pump charge per cycle did not follow the offset. Cause: with nfin 4
  input pairs both tails were in triode at 0.35 V. Fix: nfin 8 pairs in weak inversion and 10 uA
  tails; the unloaded offset is now within 6 mV over 0.25..0.75 VDD. Run: pfdcp, tt, DC sweep.
- **Reference current 9% low.** Symptom: X settled 16 mV above its 3/4 VDD reference. Cause: as a
  PMOS follower the output device put the amplifier output at 0.29 V, with the input pair in
  triode. Fix: an NMOS device with its drain at X, so the amplifier output sits near 0.52 V; the
  error is now 5 mV (Iu 3% low). Run: pfdcp, tt, operating point.
- **Reference current oscillates.** Symptom: IU, the pump gate lines and DUMP swung by 150 mV
  with a 3.6 ns period, so the pump charge per cycle changed from cycle to cycle and the first
  seed read a 21 ps static phase error. Cause: the Miller-compensated loop crossed near 500 MHz,
  above the pole of the pump's diode node IU (64 fins of mirror gates on 1.5 uA). Fix: 1 pF from
  the amplifier output to VSS, so the loop crosses near 20 MHz. Run: pfdcp, tt, seed 1 and
  seed-free transients.
- **Pump switches eat the headroom.** Symptom: 160 mV across the idle PMOS switch and 110 mV
  across the NMOS one at VMID, and 25% UP/DN mismatch over VCTRL. Cause: nfin 4 switches with
  under 0.5 V of gate drive at mid-rail. Fix: nfin 16 switches and nfin 4 PFD output stages;
  the seed-free mismatch fell to 13% over 0.25..0.75 VDD and 3% at VMID. Run: pfdcp, tt, DC sweep.
- **Window too wide and not trimmable.** Symptom: the window was 19.4 ps at tt and 20.6 to 21.1 ps
  at ss with no trim load, against 17 to 20 ps. Cause: the flop and the delay line's fixed stages
  add to the trimmed delay. Fix: a delay in the data path cancels the fixed part of the clock
  path, and a 6-bit switched load (W5..W0) sets the rest. Runs: pfdcp, tt, ss and ff, seed-free.
- **Window steps unevenly with the code.** Symptom: from code 28 to 30 the tt window moved 3 ps
  (17.75 to 20.75 ps), and at ss from code 20 to 22 by 3.5 ps; the secant search then chose a code
  1.5 ps off, and at ss code 63 the window never opened. Cause: the loaded node drove the flop's
  clock through one inverter, so the clock edge slowed with the load and the single-phase flop's
  sampling point moved with the slope; at the largest load the delayed edge came after the
  other pulse had ended. Fix: three inverters restore the clock edge, the data path has four to
  match, and the bench finds the code bit by bit. Runs: pfdcp, tt and ss, trim search.
- **Window narrower on one side.** Symptom: over the tt and ss seeds the FB-leading edge sat about
  2 ps inside the REF-leading one (13.4 and 17.6 ps at tt, seed 1), and the trim search, reading
  one side only, could not see it. Cause: UP drives the nfin 16 idle switch while DN drove only a
  nfin 2 inverter, so DN rose earlier. Fix: the DN delay inverter at nfin 4 loads DN like the
  switch loads UP (nfin 8 overshot to 15.5 against 19.0 ps); the seed-free window at tt, code 30,
  is 16.9 ps on both sides, and the trim search now averages both. Run: pfdcp, tt, seeds and
  seed-free.
- **Window spreads with mismatch.** Symptom: at tt with the seed-free window at 17.75 ps, the ten
  seeds gave 14.8 to 20.8 ps. Cause: nfin 1 and 2 devices in the delay line, data path and flop
  inputs. Fix: twice the fins in the delay line and data path (loads doubled), nfin 4 flop inputs.
  Run: pfdcp, tt, seeds 1 to 8.
- **Pump UP/DN mismatch over VCTRL.** Symptom: 25% (tt) and 41% (ss) worst mismatch over
  0.25..0.75 VDD at code 32, 5% at VMID. Cause: at 0.7 V the stacked sources and switch leave
  under 0.18 V across the UP source at 0.75 VDD (and the DN source at 0.25 VDD), so each leaves
  saturation at its end, and the DN mirror's diode sits at its own VGS, not at the output's
  voltage. Fix: wider switches (above) and a 1:4 replica of the closed UP and DN paths whose node
  an amplifier holds at DUMP by setting the DN gate; the seed-free mismatch is now 2.0% worst
  at tt (1.0% ff, 6.6% ss, where the UP source leaves saturation near 0.75 VDD). Run: pfdcp, DC sweep.
- **Switch timing sets a 4 ps static phase error.** Symptom: with matched currents the pump still
  delivered +0.19 fC a cycle at zero offset (seed-free, tt). Cause: UPB lags UP, so the UP pair
  breaks before it makes at the rising edge, while DNB lags DN, so the DN pair makes before it
  breaks; the UP source's stored charge lands on OUT and part of the DN current comes from DUMP.
  Fix: two inverters in the pump delay the DN out switch behind DNB, so both pairs switch the same
  way; the charge at zero offset fell to +0.044 fC (about 1 ps). Run: pfdcp, tt, seed-free.
- **Static DC test starved DUMP.** Symptom: with the replica loop, DN read 12% low. Cause: the DC
  test held UP closed alone, so the UP current left DUMP for good and the amplifier's 10 uA could
  not hold it; the replica then followed a DUMP at the rail. Fix: the bench measures UP alone
  and then UP and DN together, whose output current is the mismatch with DUMP at rest.
  Run: pfdcp, tt, DC sweep.
- **No operating point with mismatch.** Symptom: at ff, seed 1, source stepping failed and the
  run stopped before its first step. Cause: the 1 Gohm shunts that give the dynamic nodes a DC
  path were too weak once the thresholds moved. Fix: 100 Mohm shunts; the one at the pump output
  draws 3.5 nA through the charge ammeter, so the bench adds it back. Run: pfdcp, ff, seed 1.
- **Pump current spread over seeds.** Symptom: the UP current at code 32 spread from -28% to
  +36% over ten seeds (design review). Cause: a 1-fin unit diode mirrored into up to 32 fins, a
  2-fin amplifier in iref, all in weak inversion. Fix: iref sinks 16 Iu from a 128-fin, l = 1 um
  PMOS diode that the code-switched up sources mirror directly, and the amplifier has 128-fin
  inputs. Run: hand operating points at tt, ten seeds: -2.6% to +3.1% at code 32.
- **iref amplifier out of range.** Symptom: X sat at 0.07 V against a 0.175 V reference. Cause:
  a single PMOS-input stage cannot drive the follower's gate above its own tail node. Fix: a
  second stage (NMOS common source at the load's density, so no built-in offset) with Miller
  compensation. Run: hand operating point, tt.
- **iref input pair in triode at ss.** Symptom: X 10 mV under REFV at ss (Iu 6% low). Cause: with
  REFV at VDD/4 the mirror load's VGS at 125 C left the input pair 12 mV of drain-source voltage.
  Fix: REFV at 0.3 VDD and a 64-fin load. Run: hand operating point, ss.
- **Replica loop oscillates.** Symptom: with UP and DN held on, the pump output current swung by
  4 uA with a 12 ns period and never settled. Cause: the long DN sources make the replica node R
  high-impedance and NG heavy, two low poles in one loop. Fix: Miller compensation from R to NG
  (300 fF with a 4k zero-nulling resistor) and 500 nm DN sources. Run: pfdcp start-up, tt.
- **Static phase error from the simulator.** Symptom: 10.9 ps at tt without mismatch, charge
  falling through the whole idle part of each cycle. Cause: trap rang on the current through the
  charge ammeter for the rest of the cycle (plus or minus 8 uA), and the 100 Mohm shunts drew up
  to 48 nA out of vforce's nodes, which read as leakage. Fix: Gear integration and 10 Gohm
  shunts, with gmin stepping no longer skipped so the operating point still converges; the idle
  current is now under 0.2 nA. Run: pfdcp, tt, seed-free transient.
- **Static phase error at the ends of the control range.** Symptom: seed-free, code 15: -14 ps at
  0.25 VDD and +23 ps at 0.75 VDD. Causes: each out switch closed after its idle switch opened, so
  the source node charged in the gap and dumped that charge on the filter, worst where the switch
  has little gate drive; and cpamp held DUMP 6 to 8 mV off the filter at the two ends, which
  moves charge through the sources' large drain capacitance. Fix: make before break on both
  sides (UP's idle switch opens two inverters late, DN's out switch closes on DN itself), 8-fin
  switches, and 96-fin cpamp loads (DUMP within 2.3 mV at tt); 2.7, -0.6 and 2.9 ps. Wider
  switches (32 fins) and transmission gates both read worse. Run: pfdcp transients, tt, code 15.
- **No operating point at the slow cold crossing.** Symptom: pfdcp at ss, -40 C, 0.665 V stopped
  at seed 2, code 58, VCTRL 0.75 VDD: gmin and source stepping both failed, with 10 Gohm and with
  1e8 ohm shunts. Seed 1 had run through every code and level. Not mended yet; the DC deck's
  first failures of this kind (ff, seeds 5 and 7) were mended by trying three shunt values.
  Run: `signoff sim signoff/pll.toml pfdcp --corner ss --at temp=-40 --at vdd=0.665`.
- **Enable edge stops ff.** Symptom: "timestep too small" on EN at ff in the start-up run. Cause:
  a 50 ohm source into the small EN node with Gear. Fix: EN through the logic's output stage.
  Run: pfdcp start-up, ff.

## Bias, forcing and output buffer (bias, vforce, outbuf)

**bias: second branch near triode at ss.** With a 1:8 pair the resistor took 126 mV and
N2 was left 80 mV of drain-source voltage under the PB diode at 0.665 V, so the two branches
differed by 14%. The 1:8 ratio put too much of the supply across RB. Fix: a 1:3 pair and
RB = 6.1k, which leaves N2 about 140 mV at ss. Shown by an operating-point sweep of RB at ss.

**bias: nearly off under mismatch.** With the 1:3 pair, one of ten mismatch seeds at tt
(N1 +17 mV, N2 -13 mV) left 1.3 uA in a branch instead of 10 uA. RB took only 64 mV, and the
two-fin NB diode inside the loop has an 8.5 mV offset of its own. Fix: a 1:6 pair (N2 twelve
fins) and RB = 9k, so RB takes 94 mV at tt and 112 mV at ss while N2 keeps 120 mV of
drain-source voltage. The worst of the same ten seeds is now 4.9 uA. Shown by an
operating-point run of the bias alone over seeds 0 to 9 at tt.

**vforce: leakage into the loop filter in lock.** With CAL and PRE low the precharge midpoint
and the ladder taps floated to within 60 mV of VDD, because the wide head switches leak more
than the foot switches. The off transmission gates then saw almost no gate-source bias and
leaked about 190 nA out of IN, C1N and VCTRL at ss, worth some 16 ps of static phase error
against a 48 uA pump. Fix: 200k keepers hold the ladder ends and the precharge midpoint near
their levels, so every off gate sits at least 160 mV below its source. The leak is now under
13 nA at ss over the whole control range. Shown by a DC leakage deck at ss with the filter
nodes held at 0.25, 0.5 and 0.75 VDD.

**vforce: VTUNE settled in 1.06 ns at ss.** With 4k ladder segments and 30 fF of vi input,
VTUNE reached 1 mV of VMID 1.06 ns after the select edge. Fix: 2.5k segments, with the end
switches widened in proportion so the taps stay within 1 mV. Shown by the forcing deck at ss.

**outbuf: 18.5 ps rise at ss.** A 3/9/27/80-fin taper was too weak for 50 fF at 0.665 V and
125 C. Fix: 3/11/38/128 fins (pmos 4/3 of each), 13.3 ps at ss. Shown by the outbuf deck at ss.

## Loop (pll_top)

**Calibration operating point fails at VLO (behavioural loop, tt).** ngspice reported gmin and
source stepping failed in the first forced run at VLO. With CAL high and the pump idle, the
filter nodes had no DC path at all. The pump view now carries 1 GOhm of off-state leakage on
its output, as the transistor pump does through its off switches. Run: forced band-8 run of
the behavioural loop, tt.

**Divider output stuck at half supply (behavioural loop, tt).** The loop slipped cycles
(phase error swinging over ±1.5 ns, VTUNE running to 0.65 V). Two faults in the behavioural
views: the bridges had thresholds 20 mV apart, so every clock edge passed through an unknown
state that the flops then stored; and the divider's bridge outputs for the N word had the same
names as its ports, so the word was read as unknown. Single thresholds at VDD/2 and separate
names fixed both. Run: behavioural loop with the 50 ps REF step, tt.

**Five picoseconds of phase error from the divider view (behavioural loop, tt).** Bridges sample
only at time points, so FB carried one time step (5 ps at 50 steps a ring cycle) of jitter and
the lock error read 4.7 ps where the loop had settled to under 1 ps. The divider view now gates
the analog CKIN with an enable that changes while CKIN is low, so FB's edge is the ring's edge.
Run: behavioural loop, 210 reference cycles, tt.

**No operating point for the whole deck (transistor loop, tt).** With every block on
transistors the first calibration run stopped at "Transient op failed, timestep too small";
gmin and source stepping failed too. The divider's TSPC latches and the ring have no single DC
state at full supply. Every whole-deck run now starts from a 100 ps supply ramp, which leaves the
divider's dynamic nodes defined, as the divider bench does. Run: forced band-8 run, tt.

**Ring far below speed after the supply ramp (oscillator on transistors, tt).** The supply drew
80 uA and CKOUT barely toggled in 12 ns. With EN high from the start, vi's start-up bypass never
fires, so its 160 ns mirror filter charged from zero. The filter node now starts at NB. Run:
forced band-8 run with bias, vi, ring and lvlbuf on transistors, tt.

**Open-loop frequency 2 to 3% under the forced curve (transistor loop, tt).** At the same VTUNE
the ring fell from 4.12 to 3.85 GHz over 18 ns, so the preset missed by 23000 ppm. Under the
gate load of iref, cpamp and vi the bias took over 20 ns to settle, and a preset PB was carried
up by its capacitor to VDD during the ramp. NB and PB now start at the levels of a run of the
bias alone, PB lowered by VDD so the ramp brings it to its level. Run: open-loop runs, tt.

**Behavioural buffers blind to a weak band (oscillator on transistors, tt).** The output buffer
view switched at 0.25 V, above the 0.22 V swing of the transistor ring in band 8, so no output
edge was seen. The buffer views now switch at 0.1 V. Run: forced band-8 run, tt.

**Settling run stopped at 64 ns (loop bench, tt).** With the oscillator and divider behavioural
and a 5 ps step (50 a ring cycle), the run ended at "timestep too small" at the PFD's first
resets; a transistor PFD behind behavioural pump views had done the same at 72 ns. BSIM-CMG on
trap needs steps of 2 ps or less here, as the oscillator bench found for the ring. Every
whole-deck run now holds its step at 2 ps or less, which puts the settling run at about
420 000 steps. Run: loop bench, settling run, tt.

**Run A read its own settling (loop bench, tt).** Started with REF on FB, the locked run drifted
from -0.6 to -10.9 ps over 18 cycles as the loop moved to the pump and detector's static phase
error, so the ratio read 16.0026 and the deterministic jitter 2.58 ps. The bench now does the
settling run first and starts run A and the ten-cycle check at the static error it leaves.
Run: loop bench, run A, tt.

**Presets lost at ff (loop bench, ff).** The first forced run at ff showed no output edge. At
zero supply gmin and source stepping failed, the transient op that followed ignored the preset
nodes, and vi's filter started at 0.12 V instead of 0.36 V, so the ring ran weak. Whole-deck
runs now skip the operating point (uic): every node starts at 0 V with the supply, except the
preset ones. Run: loop bench, forced band-8 run, ff.

**Run B stalled at ff at the delayed REF edge (loop bench, ff, CI run).** ngspice stopped with
"timestep too small" on node REF at 28.5 ns, the first REF edge after the 50 ps step, at the
2 ps ceiling. The REF edge lands inside the PFD's reset pulse there. The bench now runs a
stalled whole-deck run once more at half the step; run B at ff then takes about twice as long.

**osc and pfdcp lost their operating point at ff (CI run).** The osc bench failed at band 8
after earlier runs in the same session, and pfdcp failed on seed 1, both with source stepping
alone (gmin stepping is skipped in both decks). Run by hand with gmin stepping, both decks
converged, so each bench now runs a deck with a failed operating point once more with gmin
stepping.

**osc timed out at ff under load (CI run).** With eight benches running side by side, the ff
sweep, which reruns many bands at a finer step, passed the 40-minute time-out in its last run.
The time-out is now 90 minutes; the sweep's length is set by its band and point count.

**Deterministic jitter 4.11 ps at tt (loop bench, run A, CI run).** Run A starts at the static
error that run B leaves (-6.6 ps), yet its phase error reaches -17 ps within the 18 cycles,
about 10 ps in 72 ns, so the run is not at rest and that drift counts as jitter. Not fixed and
its cause not found; the filter state that the presets give (every filter node at the VTUNE
preset) is the first suspect.

**Output buffer fed from the reduced ring swing (design review of pll_top, not simulated).**
pll_top drives outbuf from the ring node, whose high level is the IRING node, below VDD, so
outbuf's first pmos never turns fully off; the outbuf bench drives it rail to rail, so its edge
row does not see this. Not mended yet: outbuf is to take the lvlbuf output, and the loop and
power benches must then be run again.

**Loop bench presets stall at the bias start-up (pump path deck, tt).** The pump path, settled
from the supply ramp at steps of up to 0.2 ns, stopped at 2.45 ns with "timestep too small"
(trouble at NB), in the same run at every step limit over 0.1 ns. The beta multiplier's start-up
edge fell inside a long step. Fix: the bias settles alone first (100 ns at 10 ps) and the pump
path starts from its levels. Run: loop bench, tt, first pass.

**Enables through the logic's output stage stall the pump path (pump path deck, tt).** With
EN_RING driven by `logic_out` the run stopped at EN_RING's edge (128 ns), on trap and on gear;
with the enable from a source it ran through. The enables are not among the codes the logic
drives at closing, so they now come from sources. Run: pump path deck by hand, tt.

**vi's mirror filter a millivolt short after 600 ns (pump path deck, tt).** NBF still moved
0.13 mV in the last 20 ns. The start-up bypass leaves its own charge on CF, which then leaks
away through RF (160 ns at tt). Fix: NBF starts at NB, its DC level, and the settled check on
every bias node is 0.05 mV over 20 ns. Run: pump path deck, tt.

**Band 8 five percent fast for 5 ns (oscillator path, forced VMID, tt).** With the band word
through the logic's output stage, B3 took about 4 ns to reach its level under the band loads,
and the ring ran from 3.72 down to 3.35 GHz. Fix: the band bits start at their driven levels,
as they are after the band search in the chip. Run: forced band-8 run, 16 ns, tt.

**Pump check and settling run stall at PFD edges (tt).** With UP turned on by the PFD, or with
REF and FB edges under steps of up to 50 ps, runs stopped with "timestep too small" at RSTN's
release, at REF's edge or at FB's falling edge, on trap and on gear, with the PFD bench's
tolerances too. Fix: the pump check drives the pump's switches through the logic's output
stage, and the settling run keeps 6 ps breakpoints about every REF and FB edge; FB of the
fitted oscillator stays high for half its cycle, so its falling edge is apart from REF's rising
one. Run: settling run, 30 cycles, tt, by hand.

**Locked run 111 ppm off at closing, drifting 4 ps (loop bench, tt).** The last open-loop run read
+55 ppm from 2.5 ns up to its FB edge, yet the locked run counted +111 ppm from 2.5 ns to RSTN's
release, 2 ns earlier, and its phase error fell 4.1 ps over the ten judged cycles, which also
turned the 20 ps step's correction negative. The ring is still slowing down when the loop
closes. Starting the band bit nets at their mean level with the ring running (they are a tuning
input, DR-12) did not change it: the next run read +1.5 ppm open loop and +119.5 ppm in the
locked run, drift -4.6 ps at tt, and +5.8 against +238.5 ppm, drift -16.9 ps at ff. Not fixed:
the slow nodes are the bias and vi's mirror filter (next note). The same runs showed that the first FB edge after 6 ns moved by
almost a nanosecond for a 4 mV change of VTUNE, so no FB edge is predicted for a VTUNE that was
not run. Runs: loop bench, tt and ff.

**The bias and NBF start away from their presets (pump path deck by hand, tt).** Started from
its own settled levels on the supply ramp, the pump path still had NB 33 mV high and NBF 27 mV
high at 6 ns, and NB 13 mV and NBF 25 mV high at 11 ns. Moving each start by what the node
still missed at 2.5 ns or at 6 ns and running again, eight times, did not converge: PB swung
between 6 and 170 mV off, and NB was still 0.1 to 1 mV off after the aim time, against the tens
of microvolts that 100 ppm of ring frequency needs. With the supply at full from the start and
every node preset, the devices' internal nodes too, NB was already 142 mV high at the first
time point and NBF 26 mV high at 20 ns. Cause: under uic the first time point is solved and
moves the bias well off the presets, and NB, PB and NBF return over tens of nanoseconds (NBF
through RF and CF). Not fixed in the bench yet.

An operating point of the whole deck with EN_RING low converges with rshunt at 1 GΩ (it failed
at 1 TΩ, at the ring's band loads), and a transient from it without uic, EN_RING raised at
10 ps, kept NB within 21 µV and PB within 16 µV of that point over 40 ns (whole deck by hand,
band 6, code 19, VTUNE 0.35 V, tt). NBF still dropped 65 µV when the ring started and came back
to 25 µV over 37 ns, and the ring, counted over whole divider periods, sped up steadily by
196 ppm over 30 ns while VTUNE leaked down 67 µV. That tail of NBF through RF and CF is the
slow node left. In the chip it has settled long before the loop closes, since EN_RING leads the
band search by many reference cycles.

**The trim clips with the 9 kΩ vi (loop bench, tt).** The band search settled on band 4, whose
forced runs gave 2.53 GHz at VLO and 5.25 GHz at VHI, and the trim's code came out near 10,
under 15, so the bench stopped with CAL_FAIL. Cause: with vi's tuning resistors at 9 kΩ the
band's gain over VLO to VHI is about 7.8 GHz/V, three times the trim's design point of 2.5
GHz/V. Fixed by the pump's merge, whose unit current of 0.9 µA raises the codes: the next run
picked band 4 with code 17 (Kvco 7.9 GHz/V at VTUNE 0.341 V).

**The pump path presets no longer settle after the pump's merge (loop bench, tt and ff).** At tt
the second pump path run, 200 ns at the fitted VTUNE, ended with NBF moving 0.09 mV over its
last 20 ns, and at ff the first run ended with the pump's CS2 moving 0.95 mV over the last 20 ns
of 384 ns, against 0.05 mV. Cause: not looked into. Fix at tt: the second run lasts 400 ns, and
every judged node then moves less than 1 µV over its last 20 ns (loop bench, tt). Not fixed at
ff, which was not run again.

**Icp far from settled at closing after the pump's merge (loop bench, tt).** The pump check gave
5.32 µA at the closing time (6 ns) against 15.19 µA at 66 ns, still moving 0.18% over the last
20 ns, and the bench stopped there. The presets carry the new iref and cp through the supply
ramp far from their settled state. Cause: not looked into. Not fixed.

## Measurements (measure)

- A clock of 16.5 edges a reference cycle went through the spur extractor as N = 16. The check
  on the edge count allowed 5% off an integer, and half a count at N = 16 is only 3%. It now
  allows 1%, which still takes a ratio of 15.98. Shown by `make test`
  (test_spur_rejects_a_clock_not_a_multiple_of_the_reference).

## Oscillator, bias and band loads (repairs of the design review)

- Band bits tuned the ring. Symptom: the pmos band loads had channel and bulk on their bit, so a
  high bit's level moved the load's C-V curve, about 2.2 GHz/V in the 4 GHz band (design review,
  DR-12). Fix: nmos gate loads whose channel side is switched to VSS by an nmos on the bit, so
  the bit drives only a gate. Shown by the bandbits bench.
- Ideal band capacitors spread apart. Symptom: with ideal capacitors for the fixed and band
  loads, band 0 at VMID was 5.06 GHz at ss and 8.50 GHz at ff (hand deck of bias, vi and ring,
  ideal nmos-switched capacitors). Cause: cscale moves the capacitors the same way as the
  devices' speed. Fix: nmos gate loads, which give more capacitance where the devices are fast;
  band 0 at VMID then stayed within 6.5 to 7.3 GHz over the three corners (same deck).
- Unused band loads drifted. Symptom: in a run from rest, band 0 read 9.7 GHz at VHI and fell
  by 0.4% between two windows 1 ns apart, against 7.8 GHz from an operating point (osc bench,
  tt). Cause: with its switch off, a load's channel node floated and moved on gate leakage.
  Fix: a 2-fin pmos on the bit holds the node at IRING, where the load is never inverted.
- Fixed current spread with mismatch. Symptom: ring current at VMID from -66% to +52% over ten
  seeds (DR-19). Attempts, each by operating points of bias and vi over seeds 1 to 10 at tt:
  N1..N4 with 8 times the fins and length, -25.6% to +16.1%; 16 times, 7.9% one sigma by a
  device-by-device sensitivity run, led by N1 (5.1%) and N3, N4 (3.5% each); then N2 at 24
  times N1, RB 14k and 10k degeneration under N3 and N4, -10.8% to +3.1% (ss -8.3% to +4.9%,
  ff -14.3% to +8.4%). Not met: ±5% needs about four times the fins again on N1, N3 and N4,
  several picofarads on NB. The osc rows that bound the range run over the seeds.
- The ring's start pulled NB. Symptom: after EN_RING the ring took over 25 ns to come within
  0.5% of its final frequency, with NB 9 mV low and recovering through the bias (hand run of
  band 8 from an operating point, tt). Cause: NF switched at its source, and the bypass of RF
  put NF's turn-on charge onto NB. Switching NF at its drain instead kicked NBF up by 7 mV
  through its gate-drain capacitance. Fix: NF's current is steered between PG (NENF) and VDD
  (NDUMP), so NF never changes state, the bypass is gone and RF is 20k. The same run then
  settled within 6 ns with NB unmoved.
- Singular matrices at the operating point remain. Symptom: "singular matrix" warnings on the
  internal nodes of the new gate loads during source stepping, which then completes (osc
  bench, tt). Cause: at rest every terminal of a load sits on one node. Not removed: the osc
  bench keeps skipping gmin stepping and does not treat that warning as fatal. Presetting
  bias and vi from their own operating point and starting the ring with uic avoided it, but
  the internal device nodes then started at 0 V and NB jumped by 70 mV.
- Stalled step on a fast supply edge. Symptom: "timestep too small" on the band-bit run at a
  20 ps move of a bit driver's supply (bandbits, tt). Fix: the supply moves in 0.3 ns.
- Band-bit windows crept. Symptom: the two nominal windows of the band-bit run differed by
  1.1 MHz, a third of the effect measured (bandbits, tt). Fix: a straight line through the
  nominal windows is taken out before the sensitivity is read.
- The bias starts too slowly for the sequencer. Symptom: from a 50 ns supply ramp and EN_BIAS at
  60 ns, NB is 1.9% under its operating point at 188 ns, when EN_RING rose 32 reference cycles
  after EN_BIAS (osc bench, power-up run, tt), and 6.1% at ss (bias deck cut from that run).
  Cause: vi's filter capacitor CF (1 pF) charges from NB through RF while the bias starts; the
  design review's decks showed that with CF cut to 1 fF NB is settled in time, so N2's gate,
  first suspected, is not what sets it. Fix: the sequencer waits 96 reference cycles (384 ns),
  where NB is within 0.09% at ss; the row bias_settled_at_ring_enable holds it. Charging CF
  from a branch of its own is not done.
- The power-up run stalled at EN_RING. Symptom: "timestep too small, trouble with node vtune"
  at the EN_RING edge in a run from 0 V, with trap and with gear, with 20 and 200 ps edges, and
  with VTUNE's wire load added (osc bench, tt). Cause: not found. Fix: two runs, the bias from
  the supply ramp up to EN_RING, and EN_RING from the operating point.
- A VTUNE point unsettled at ss. Symptom: "band 5 at VTUNE 0.443 V has not settled: 4.9589 then
  4.9692 GHz" with 1 ns at each point (osc bench, ss). Cause: the mirror gate PG follows a VTUNE
  step more slowly hot and at 0.665 V. Fix: 1.5 ns at each point.
- The osc bench is over its CPU share. Symptom: 21.1 CPU minutes at tt against 12, with 16 bands
  stepped through seven points, ten seeds on seven states and two power-up runs (osc bench,
  tt). Cause: about 150 devices at roughly 40 steps a cycle, and a step stall near VTUNE now
  and then that makes a run again at half the step. Not fixed.

## Found in the clean-clone CI run after the repairs

- The osc bench stopped at ff. Symptom: "seed03: band 0 at VTUNE 0.184 V has not settled:
  3.3241 then 3.3088 GHz", after the run had been made again with the hold doubled twice (CI run
  of commit 080a8fa, osc, ff). Cause: band 0 at VLO is the first state of a seed run, and the
  retry lengthens the hold of every state but the first, whose 4 ns follow the ring's start
  (FIRST_NS). Not fixed in that run: every osc row is unmeasured at ff, and the retry must
  lengthen the first state's hold as well. Fixed later: the retry doubles every hold, the
  first's too, and the runs start at VMID (see the oscillator notes below).
- The loop and power benches stopped at ff in their presets. Symptom: "the pump path has not
  settled: xpll.xcp.cs2 moves 0.95 mV over the last 20 ns" (CI run, loop and power, ff). Cause:
  CS2 is the source of a code branch whose switch is off (code 20 leaves T2 low), so it floats
  and drifts on leakage, slowest at -40 C; it carries no current. Not fixed: the preset check
  judges every node of the pump, where an off branch's source should be left out or the pump
  judged by its current alone. Fixed later twice over: the pump's off sources are now tied by
  one-fin devices, and the benches take the pump path from the operating point, so no preset
  check remains (see "Loop and power benches from an operating point").
- The pump check stopped the loop and power benches at tt. Symptom: "Icp still moves 0.18% at
  the end of the pump check" (CI run, loop and power, tt), and at ss Icp at closing was 31% of
  its settled value. Cause: the pump path presets come from separate decks corrected for what
  the supply ramp adds to each node, which leaves the new iref and pump far from their settled
  state under uic. Fix so far: the loop bench no longer stops there but skips the locked run and
  keeps the settling run's figures, and the power bench, whose figure does not hang on tens of
  microamps of pump current, no longer checks it (single-bench power run at tt: 1.114 mW). The
  presets themselves are not mended: an operating point of the whole deck with EN_RING low is the
  start that held NB within 21 uV over 40 ns in a hand run at tt. Fixed later: every deck starts
  from its operating point, and Icp at closing is within 0.01% of its settled value at tt, ss
  and ff (single-bench loop runs).
- The power bench at ff gives no output edge. Symptom: "power_forced_b0_lo_mid_hi: 0 output
  edges at lo, 5 needed" (single-bench power run at ff after the change above). Cause: not looked
  into beyond the uic start. Fixed later by the operating-point start: 1.468 mW at ff
  (single-bench power run).

## Loop and power benches from an operating point

- The loop bench's presets ran the ring about 19% slow. Symptom: the loop bench's forced run of
  band 4 at VMID gave 4.07 GHz and the loop locked band 4 with code 17, where the osc bench gives
  band 4 at VMID 4.86 GHz and picks band 7 for 4 GHz (CI run of commit 080a8fa, loop and osc,
  tt). Cause: the forced runs started under uic from vi's nodes as the pump path deck left them,
  with a 500 Ω load in place of the ring, and the ring current never reached its level in the
  few nanoseconds of each run. Fix: every deck of the loop and power benches starts from its
  operating point with EN_RING low, and the ring is enabled 0.1 ns into the run, as in the osc
  bench. The same forced run then gives band 7 at VMID 3.961 GHz against the osc bench's 3.984,
  and the loop picks band 7 and code 26 (single-bench loop run, tt).
- The operating point failed with the filter held at VTUNE. Symptom: "Transient op failed,
  timestep too small" after dynamic gmin, true gmin and source stepping had all failed, with
  singular matrices on vforce's internal nodes beside VTUNE (single-bench loop run, tt, first
  open-loop run of band 7). Cause: `.ic` on VTUNE and VCTRL as well as on CPOUT and C1N; a plain
  operating point of the same deck converges. Fix: only the two capacitor nodes CPOUT and C1N are
  held, and VCTRL and VTUNE follow through R3 and vforce (hand runs of that deck: holding CPOUT
  and C1N converges, any set holding VTUNE fails).
- The locked run drifted at ff. Symptom: the phase error moved from +0.29 to -5.88 ps over the
  judged cycles (drift 4.77 ps against 1) while VTUNE fell 145 µV and the ring still sped up by
  375 ppm (single-bench loop run, ff, EN_RING raised 0.1 ns into every deck). Cause: the enable's
  step pulls vi's mirror filter NBF down by about 60 µV and it recovers over more than 100 ns, so
  the ring's current creeps up through the whole locked run (hand runs of the whole deck at ff:
  500 ppm over 40 ns). A cascode on vi's NF halves the step but leaves the tail (hand run of the
  pump path deck). In the chip EN_RING rises microseconds before the loop closes. Fix: every
  deck starts from its operating point with EN_RING high and the ring's three nodes held at a
  logic state for that operating point only; the ring then runs within about 30 ppm of its final
  frequency from 5 ns on (hand run, ff).
- With EN_RING high in the operating point and nothing held, the ring's balanced point defeats
  gmin stepping, source stepping and ngspice's transient fallback at ff, with more iterations or
  a 100 MΩ shunt as well (hand runs). Holding the three ring nodes at a logic state converges.
## Pump bench after the CI run

- **Static phase error 16.5 ps at ff came from the bench's fallback shunt.** Symptom: pfdcp at ff
  gave 16.5 ps (CI run), against 6.1 ps at tt. Cause: where the transient's operating point
  failed at rshunt 1e10, the bench ran the deck again with 1e8 ohm on every node, which moves
  the pump's charge per cycle by up to about 400 aC. Seed 2, code 17, 0.75 VDD read 22.0 ps
  that way and -0.33 ps with 1e10 (pfdcp runs at ff, before the ties in cp). The RSTN
  edge through 50 ohm also stopped some runs on "timestep too small". Fix: RSTN through the
  logic's output stage, and a failed operating point is run again at other gmin stepping
  factors, never with a changed circuit. Run: `signoff sim signoff/pll.toml pfdcp --corner ff`.
- **pfdcp took 30 to 38 CPU-minutes a corner.** Cause: the window trim ran six transients of 21
  cycles, each seed's window 23 cycles, and the static error three codes at 40 ps largest
  step. A cycle costs about 200 steps at 13 ms, most of them in the 60 ps after the REF edge
  where the PFD resets and the switches move, and an operating point costs about 1200 Newton
  iterations, since direct Newton diverges from zero and dynamic gmin stepping is needed. Fix:
  a 400 ps largest step and reltol 1e-3 (up to +0.34 ps on a static error against a 5 ps step),
  runs that end 1.6 ns after their last REF edge, trim bins of 1 ps about 18.5 ps (five cycles
  a word), a seed window that starts from the seed-free edges in 2 ps brackets and reuses its
  runs for the static error at VMID, and the static error at the two ends of the code range the
  trim uses. Run: `signoff sim signoff/pll.toml pfdcp` at tt, ss and ff.
- **Replica amplifier at its floor at ss, 0.75 VDD.** Symptom: seed-free static error of +8.2 ps
  at code 34, and 13.9 ps worst over the seeds (pfdcp, ss). Cause: with the PMOS pair off near
  the top of the range, NG cannot fall below the NMOS pair's tail, which rides one gate-source
  drop under DUMP; NG stopped 4 mV above that tail and R sat 50 mV under DUMP, so the down
  current ran high. Fix: 4-fin NMOS inputs, whose larger gate-source drop lowers the tail
  (seed-free +4.5 ps). Runs: pfdcp transients by hand at ss, then `signoff sim` at tt, ss, ff.
## Oscillator at every corner

- The ff stop above, looked into. A probe run of the seed 3 deck at ff, band 0 held at VLO from
  the ring's start for 40 ns, shows NB, NBF, PG and IRING settled within 3 ns of the start,
  while the frequency falls from 4.2 to 3.31 GHz over the first 6 ns and then creeps up by 0.15%
  over the next 35 ns. The slow node is the band node Yk of every unselected load. At -40 C,
  with the ring current of that seed 14% low, IRING sits at 0.35 V and the 2-fin pmos NHk that
  should lift Yk to IRING is nearly off, so Yk settles near 0.12 V and the loads invert at the
  top of the swing. Band 0 then runs near 3.3 GHz where about 4.0 GHz is expected. The 4 ns
  first hold was simply shorter than the start, and the retry never lengthened it. Fix in the
  bench: the retry doubles every hold, the first one too, and every run starts at VMID as the
  band search does in the IP. There, and after a band switch at VLO, the band nodes charge within
  a few nanoseconds (ff, nominal: band 15 to band 0 at VMID and at VLO gave 6.8968 and
  4.8353 GHz against 6.8975 and 4.8354 GHz from a start at VHI). Not fixed in the circuit: an
  8-fin NHk holds Yk near IRING but puts the unused loads' whole gate capacitance on the ring
  node, which slowed band 0 at ff from 8.75 to 7.90 GHz at VHI. The level of a band node at VLO
  and cold therefore still depends on how the ring got there.
- Step stalls at ff are not tied to the step. Symptom: "timestep too small, trouble with node
  vtune" at 1.8997 ns, the ring's first cycles, at every step from 1.5 to 3.3 ps with trap, and
  at 12.08 ns with gear (probe deck of band 7 at ff). Adding 20 or 200 fF on VTUNE, itl4 of 50
  and 100, KLU, or a slower EN_RING edge did not move it. Cause: not found. The bench keeps its
  rerun at half the step, which is what costs the ff run its extra time.
- Band 7 at VMID read 0.08% low in a pair run at ss. Symptom: 3.92916 GHz where the run that
  started in that band read 3.93155 GHz and the power-up run, settled for 18 ns, 3.9322 GHz,
  which moved gain_ratio from 0.859 to 0.871 (osc bench, ss, two runs of the same circuit). At
  the cold crossing the same kind of state failed its windows, "seed09: band 1 at VTUNE 0.499 V
  has not settled: 6.1991 then 6.2235 GHz", two states after the switch from band 0. Cause: after
  a band switch IRING moves, and the unselected band nodes follow it only through their 2-fin
  holds, which is slower than vi's own settling and passes the two-window check when the
  residue is under 0.2%. Fix: a state entered by a band switch waits at least 2.5 ns (band 15 to
  band 0 at ff was 0.04% off after 2 ns and 0.01% after 3 ns in a probe run).
- The slow cold crossing lost band 0 at VMID. Symptom: band 0 at VMID 5.40 GHz nominal and
  5.01 GHz on seed 3 at ss, -40 C, 0.665 V, against the 6.24 GHz target, while band 0 at VHI
  still reaches 6.61 GHz on the worst seed (hand run of the osc bench at that crossing, commit
  c892344). The first vi gave 5.63 GHz there on seed 1. Cause: the reshaped vi weights the pmos
  branch half as much as the nmos branch, so it offsets less of the nmos branch's VGS rise from
  hot to cold, and the lower fixed current adds to it. Not fixed: the crossing is a hand check,
  and the range from 3 to 6 GHz is still covered there.
- A seed's last state ran out of time at ff. Symptom: "seed03: meas tran tc6 ... failed!", band
  15 at VLO on seed 3, with each state timed for five cycles at 90% of the nominal frequency (osc
  bench, ff). Cause: seed 3 runs band 15 at VLO 14% under nominal there (1.618 against
  1.872 GHz), and the first edge after the wait can come a whole cycle late. Fix: seed states are
  timed from 80% of nominal.
- The ring ran 29 ppm slow at closing at ff. Symptom: closing_ppm -29.43 against ±5 (clean-clone
  CI run of commit 1a767c2, loop, ff), after open-loop runs at +3886, -606 and -26.5 ppm. Cause:
  the secant keeps the slope of its first two runs, and between two VTUNEs a few hundred
  microvolts apart the ring moves by about half of it (single-bench loop runs at ff gave the same
  pattern, -109 then -61 ppm). Not fixed; the locked run still settled (drift 0.27 ps). A longer
  count window or a fourth run would cost about 3 CPU-minutes a run.

## Blocks bench

- The tuning walk stalled at a larger step. Symptom: "timestep too small, trouble with node
  vtune" at 1.9 to 2.9 ns with a 6.8 ps step, with trap and with gear, through 50 Ohm or 1 kOhm
  and with 0.35 pF on VTUNE (blocks bench, tt, first cut). Cause: the same BSIM-CMG stall that
  the osc bench meets. Fix: the walk's step is capped at the osc bench's 4 ps, where tt runs
  through at once.
- A state of the walk had not settled at ss. Symptom: band 0 at VHI read 7.548 then 7.619 GHz in
  its two windows (blocks bench, ss). Cause: the hold after the step from VMID to VHI was set from
  a guessed jump of 15%, which is smaller than the real one. Fix: the holds take a jump of 30%
  from VMID to VHI, while the state's length still comes from the lower guess.
- The walk's waveform repeated a time point. Symptom: "walk.txt, row 12675: time does not
  increase" (blocks bench, tt). Cause: the sources' breakpoints. Fix: the walk's CK is linearized
  before it is written; it only serves vi's settling time.
- Icp was not linear in the code at ss. Symptom: "Icp strays 4.7% from code x Iu" over codes 16,
  32 and 48, with 0.731, 0.705 and 0.691 uA a code (blocks bench, ss). Cause: the pump's output
  compresses as the code rises. Fix: Iu is taken over the codes the trim uses at the corner.
- The phase detector deck spent most of its time in the operating point. Symptom: 3541 of 7695
  Newton iterations in the operating point of a seven-cycle run, 8 of 20 CPU-s (tt). Cause: direct
  Newton diverges from zero on this deck and gmin stepping takes the rest. Fix: the operating
  point is found once and handed to every later run as `.nodeset`, which converges in four
  iterations.
- The window did not open at word 63. Symptom: INWIN low at zero offset at word 63 while it is
  high at words 0 and 32 (blocks bench, tt, ss and ff). Cause: the pwd's longest delay exceeds
  the 46 ps of the pump pulses, so the delayed edge misses the other pulse. Not fixed here; the
  table leaves out a word whose window does not open, since the model holds open windows only.
- The ISF's kicks covered two thirds of the cycle. Symptom: kick phases from 0.20 to 0.83 of the
  cycle (probe run of ring_isf, tt). Cause: the kicks were timed from the walk's frequency, which
  was 0.28% off the ISF run's because the unselected band nodes had another history, and over
  120 cycles that drifted them by a third of a cycle. Fix: the kicks step through one and a half
  cycles of phase.
- The retiming flop had no rising edge at DC. Symptom: the driver sank 0.11 mA with the output
  held at VDD/2 and D and the clock high (blocks bench, tt). Cause: the flop is dynamic, so its
  inner node floats at DC with the clock at a rail and settles low. Fix: the clock is held at
  VDD/2, where the precharge holds that node high and Q's pmos drives.
- vi's noise sets the jitter. Symptom: 13.6 ps rms integrated jitter at 4 GHz, 13.5 ps of it
  from vi (model on the tt block table of the blocks bench). Cause: at 1 MHz, IRING's noise is
  3.5e-10 A/rtHz, led by the thermal noise of vi's 20 kOhm filter resistor RF (2.0e-10), then the
  bias's N1, RS4, RS3 and RB; the RF-CF pole at 8 MHz leaves the resistor's own noise and the
  bias's below it unfiltered. Not fixed here: vi's fixed-current path needs its noise filtered
  well under the loop bandwidth.
- The window search ran out of runs at ss. Symptom: "window edges still open after 24 runs"
  (blocks bench at ss, commit 05293b4), with word 32's FB-late edge probed 2 ps further out in
  each run from 24 to 46 ps. Cause: a word off the calibration's path was guessed on the line
  through the two measured words nearest it, for word 32 words 12 and 63, and word 63's FB-late
  edge (18 ps) lies inside word 32's (43 ps). A wrong end then moved only by the bracket's 2 ps.
  Fix: the guesses come from word 0 and the calibrated word, and a wrong end moves twice as far
  each time (commit be4621c).
- One unsettled state made the whole walk run again. Symptom: "walk: band 4 at point 3 has not
  settled: 4.7126 then 4.7294 GHz; run again with every hold doubled", and the walk took 192 of
  the bench's 334 CPU-s (blocks bench at tt, commit a469225, `--out build/signoff/blocks_tt_before`).
  Cause: the retry doubled every hold of every state, although one had failed. Fix: a state
  that fails runs again alone from its own operating point (DR-33).
- The walk's windows ran into the next state at the cold crossing. Symptom: DR-34's case, where
  the walk's settle check failed on one band (5.578 then 5.649 GHz) at a cold crossing and the
  retry with doubled holds failed alike. Cause: the windows' length came from a guess with 15%
  to spare while the ring ran up to 30% under it there, so the counted edges fell in the next
  state, and a `meas` whose start fell on an edge took that edge as its first. Fix: the windows
  are read from the waveform's edges, from the first edge after the hold, must end before the
  next state starts, and a state that runs short is retried alone with windows sized from the
  period it showed.
- A state alone read 0.3% high at first. Symptom: band 0 at VHI read 8.208 GHz alone against
  8.182 GHz in a run of VMID and VHI at the step of the run it came from (scratch runs of the
  osc deck at tt). Cause: the state alone took its step from its own, lower guess, 3.5 ps
  against the run's 2.0 ps, and the ring's frequency moves by about 0.1% with the step. Fix: a
  state alone keeps the step of its run, and then reads 8.183 GHz.
- A walk started from rest read band 0 low. Symptom: band 0 at its second VTUNE point read
  4.3869 GHz against 4.4469 GHz in a walk led by the settling state, 1.4% apart, while the other
  states agreed within 0.02% (blocks bench at the cold crossing, commits faea9c3 and b00a2e8).
  Cause: the walk had moved the settling state to a run of its own and started at band 0 from
  rest, most likely with the band nodes still following IRING. Fix: the walk keeps the settling
  state at its head, and the first look is a run of its own.
- The UP and DN fits failed at ss. Symptom: "Icp strays 4.5% from code x Iu" (blocks bench at
  ss, commit 8d43fe9). Cause: toward the rails UP or DN loses headroom and compresses with the
  code, UP at 0.75 VDD from 600 to 559 nA a code and DN at 0.25 VDD from 715 to 670 nA a code
  over codes 34 to 54, against 2.5% for the mean at VMID. Fix: the fits at 0.25 and 0.75 VDD are
  held to 6% and VMID's to 3% as before. The compression itself is the pump's (DR-36).
- The first seven-point run stopped at the table check. Symptom: "iu_up_a and iu_dn_a need one
  current at every pump level" (blocks bench at tt, commit c3531aa). Cause: the pump levels were
  held in a name that the ring's ISF step reused for its node levels later in the bench. Fix: the
  pump levels keep a name of their own (commit 69c6b37).

## Phase model

- REF went unseen with no static error. Symptom: "no PFD pair at REF edge 0 of the step
  response" with `static_error_s` set to 0, while ±3 ps ran (hand run of
  `model.loop.step_response` on the made-up test table). Cause: the pump's REF edge sat at the
  cycle's start, and the plant only acted on edges after it. Fix: the pump's REF edge is kept
  inside (0, T], at the cycle's end when FB is to lead, and an FB edge that falls on the end is
  left to the next cycle.
- INWIN dropped for one cycle in lock. Symptom: a cycle with no phase error while the error
  crossed zero after a step (hand run of the plant on the made-up test table), which would
  restart the 64-cycle lock count. Cause: the latch took the pair closed inside the cycle, and a
  pair closing just past the cycle's end belonged to neither. Fix: the latch takes the last pair
  closed between the middles of the previous cycle and this one.
- Integrated jitter misses at ss. Symptom: 10.8 ps rms at 4 GHz against the specification's
  4 ps, with 13.5 ps at tt and ff, of which vi gives 10.7, 13.4 and 13.4 ps (model, `make model`
  on the committed block tables). Cause: vi's IRING noise, as in the blocks bench's note above.
  Not fixed.
- Bandwidth read high (DR-23). Symptom: at N 16 in the band and code the logic picks, at the
  plant's lock point, the rows' form gave 9.46, 8.82 and 9.56 MHz at tt, ss and ff where the
  plant's own response to a 1 ps REF step gives 8.66, 8.21 and 8.75 (model, hand run on the
  committed tables with UP and DN both the mean). Cause: the open loop carried e^(-sT/2), a
  sample-and-hold's delay, but the pump puts its charge in at the REF edge and holds nothing.
  Fix: the rows take the closed loop of the impulse-sampled loop, the continuous open loop
  summed over its aliases, which gives 8.66, 8.22 and 8.76 MHz in the same run.
- Pump gain and trim code taken too kindly (DR-24, DR-25). Symptom: with the sampled loop, the
  least bandwidth falls from 8.34, 8.13 and 7.97 MHz (tt, ss, ff, the trim's floor count, Icp
  nominal) to 8.00, 7.72 and 7.72 MHz once every count outcome and Icp at 0.97 are taken, with
  UP and DN both still the mean (hand run of `model.loop.sweep` on the committed tables), and
  the smaller of UP and DN will lower it further. Cause: the rows took the mean of UP and DN,
  where only the smaller side's pulse moves with the error, and only the count the floor gives,
  where the logic can get either neighbour. Fix in the model: the pump gain is min(UP, DN) at
  each VTUNE, and the sweep takes every band and code the counts allow and both ends of the
  pump spread. The loop itself is not yet fixed: its gain must rise to clear 8 MHz.
- Lock time 0.13 µs short (DR-26). Symptom: the model closed the loop in cycle 1001 where the
  logic closes in cycle 1024, and gave 5.19 µs at ss where the logic's latencies give 5.32
  (`python -m model` on the committed ss table against the pins of pll_ctrl around the same
  plant in Icarus). Cause: the model's copy of the sequence left out the three cycles each
  count takes through its crossing and output flop (COUNT_LATENCY), the cycle between the band
  search's result and the trim's first level, the trim's divide step, the eight cycles by which
  the window search started early, and it took INWIN one cycle later than its falling-edge
  flops deliver it. Fix: every wait and latency is a constant of the register table, and
  `tests/test_model_timing.py` compares the model's pins with the RTL's in every cycle of a
  bring-up.
- Ring flicker too low (DR-27). Symptom: the ring's L at 10 kHz rose by 9.7 dB, and its
  flicker corner moved from about 6.5 kHz to about 140 kHz, when the stage's devices were taken
  apart (blocks bench, tt, commit 09cd449). Cause: the budget formed one mean of h √Sf from the stage's whole noise, so the
  pmos's term on the rising edge and the nmos's on the falling edge, of opposite h, cancelled.
  Fix: `stage_noise` writes each inverter device's share of the spectrum, and `phase_noise`
  adds the devices' flicker terms in power.
- Plant too quiet (DR-28). Symptom: the plant's phase error in lock had a σ of about 1.1 ps
  where the budget gives 2.2 to 2.5 ps at the PFD (`model.loop.locked_errors` on the committed
  tables). Cause: the plant carried only the ring's white frequency noise. Fix: the plant
  carries every source of the budget from seeded series, and its σ is held within 15% of the
  budget's by a test.

## Logic

- Close held VMID for 9 cycles. Symptom: S went to VMID one cycle before the sequencer's
  CLOSE state began, so the loop closed 9 cycles after VMID instead of CLOSE_WAIT (the pins
  of one calibration at N = 16, logged cycle by cycle in the cocotb harness on the model's
  test table). Cause: the trim set its own level to VMID when its second count ended, while
  the sequencer took over one cycle later. Fix: the trim holds VHI until the sequencer
  drives VMID.
- Every case ran at N = 16. Symptom: the trim counts were the same at every N (307 at VHI
  where 409.6 was due at N = 12), and the count check failed for all N but 16 (logic bench on
  the model's test table). Cause: the bench wrote N in the first cycle after rst_n rose, while
  the logic was still held by its two-flop reset sync, so the write was lost. Fix: the bench
  waits out the reset sync, and the logic note warns bring-up code of the same two cycles.
- LOL and irq on flops set by the REF loss would not synthesise. Symptom: read_slang stopped
  with "multiple asynchronous loads unsupported" on the LOL and irq flops, each with the reset
  and the REF loss as asynchronous controls (Yosys with read_slang on rtl/sources.f). Cause:
  the front end takes one asynchronous control a flop. Fix: each is the OR of a flop on the
  reset alone, set in the two REF cycles that release the loss, and the loss synchroniser's
  output.
- irq unknown in the first cycle. Symptom: the logic bench's "pins known in every cycle" check
  failed with one cycle of x (logic bench, first run with the REF-loss detector). Cause: the
  REF-loss synchroniser has no reset of its own, so its output was x until REF had clocked it
  twice, and irq took it while the logic was still in reset. Fix: the synchroniser is heeded
  only out of reset, which needs the same two REF edges.
- A REF pause during calibration left a wrong code. Symptom: REF stopped inside the trim's
  count window stretched the window by the pause, so the count held every FB edge of the pause
  and the code moved by several steps with no CAL_FAIL (design review, Review of lock
  detection). Cause: the REF loss only reset the lock detector. Fix: a loss seen outside RUN and
  FAIL restarts the sequence once REF is back. Run: logic bench, runs logic_nofix (the restart
  check failed) and logic_fix (0 failures).
- irq could pulse at power-up. Symptom: with REF starting after rst_n's release, the REF-loss
  synchroniser and the logic's reset sync rose on the same REF edge, and the AND between them
  could pass their skew to irq (design review, Review of lock detection). Cause: the
  synchroniser had no reset. Fix: it takes rst_n as well, and the loss is heeded from one REF
  cycle after the reset's release. Run: tests/test_irq_powerup.py.
- A write of the window override could drop LOCK. Symptom: with the override turned on one
  word away, its word moved once more and the override turned off under a locked loop at tt and
  N = 20, INWIN forced low for 12 cycles from the cycle after each write dropped LOCK and set LOL
  all three times, where the 5 cycles of a recount's blank and 7 misses must keep it (the logic
  bench's window override case run alone in Icarus on pll_ctrl and wincal of commit bf41697).
  Cause: only the recount's own move pulsed the lock detector's blank, while the override's mux
  moved W with no pulse. Fix: the lock detector blanks on any change of W, taken as the word about
  to go out differing from the pin, and wincal's move pulse is gone. Run: logic bench, run logic1
  (all six checks of the case pass).

## Phase window and its calibration (pwd, pwd_replica, replica_div)

- **Window spread by mismatch, and no calibration.** Symptom: 14.5 to 20.5 ps over the ten
  seeds at tt, each edge ±1 ps, with the word picked by the bench from the seed-free window; a
  word that gives 18.5 ps at tt gives about 28 ps at ss and 12 ps at ff. Cause: 4-fin devices
  in the paths (1.8 ps per edge, 1 σ) and nothing that follows the corner. Fix: four times the
  fins behind a buffer on UP and DN, and a replica ring that the logic counts at power-up. Run:
  `signoff sim signoff/pll.toml pfdcp --corner tt` before the change.
- **Replica divider without an operating point.** Symptom: "Transient op failed, timestep too
  small" on the first replica deck with four toggle flops. Cause: with EN low each single-phase
  flop's dynamic nodes form a loop with no defined state. Fix: EN low holds each flop's Y low,
  so QB is high and the output low. Run: replica deck at tt, by hand.
- **The trim load looks different at ss.** Symptom: seed-free window at ss 14.3 ps at word 14 and
  22.4 ps at word 20 (1.4 ps per LSB, 0.74 at tt), and the replica at the words that give
  18.5 ps ran 206, 249 and 214 ps apart over ff, ss and tt. Cause: the NMOS switch between the
  node and its capacitor conducts weakly near the switching point at ss, where VDD − V is close
  to Vt, so the window's falling edge sees less of the load there than the ring does. Fix: the
  switch grounds the capacitor's bottom plate instead. Runs: pfd and pwd deck and replica deck at
  tt, ss and ff, seed-free, by hand.
- **Replica's fixed part outweighs the window's.** Symptom: with pwd's own trim load on each of
  its stages, the ring at the words that give 18.5 ps ran at 191 (tt), 207 (ss) and 180 ps (ff).
  Cause: the restoring inverters and the NAND make a larger share of the ring's period than the
  window's fixed part is of τw, and the two shares move apart with the corner. Fix: four times
  pwd's trim load on each replica stage; the three corners then agree within 0.7% (562, 565 and
  558 ps). Runs: replica deck at tt, ss and ff, by hand.
- **Window's centre 1.25 ps late on UP.** Symptom: seed-free window at tt, word 22, in the bench's
  deck: 16.7 ps with FB early, 19.2 ps with FB late. Cause: UP drives more of the pump than DN
  does, so its edge reaches pwd later. Fix: 0.6 fF on DN's first buffer; 1.2 fF turned it to
  18.7 and 17.2 ps at tt, and 0.75 fF gave 19.2 and 17.7 ps at ss (word 13). Runs: the bench's
  window runs, seed-free, by hand.
- **Replica counts apart between ss and ff in the bench's deck.** Symptom: with the bits and EN
  through the logic's output stages, the counts at the words that give 18.5 ps are about 103 (ss)
  and 113 (ff), where the ring alone with ideal bit drivers agreed within 0.7%. Cause: not found;
  a local buffer for each bit inside the replica moved the counts by one at most. Fix: none yet;
  WTARGET 108 shares the error between ss (seed-free 17.4 ps) and ff (19.0 ps). Runs: the bench's
  replica deck at tt, ss and ff, by hand, and `signoff sim signoff/pll.toml pfdcp --corner tt`
  with WTARGET 111 (stopped after four seeds: 16.19 to 19.19 ps).
- **Window too narrow at ss after calibration.** Symptom: `tw_min_ps` 15.69 ps at ss (seed 5, FB
  late), with every seed at word 12; tt 17.19 to 19.19 ps. Cause: word 12 gives 17.3 ps on average
  at ss, since the replica's count at the 18.5 ps words runs about 10% apart between ss and ff in
  the bench's deck, and the 0.6 fF skew load, sized at tt, moves DN by more at ss than the pump
  moves UP, so the FB-late edge sits 1.2 ps inside the other. Attempts on the window rows:
  (1) four times the fins, the replica and WTARGET 111 (tt stopped after four seeds, 16.19 to
  19.19 ps, centre 1.25 ps late); (2) bottom-plate switching and four times the replica's load,
  which brought the ring-alone corners within 0.7%; (3) the skew load and WTARGET 108 (tt met,
  ss missed). Fix: not found in time; a skew load that copies the pump's load on UP and a replica
  that agrees between ss and ff in the bench's deck are next. Runs: `signoff sim
  signoff/pll.toml pfdcp --corner tt` and `--corner ss`.
## vi output noise

- vi set the integrated jitter. Symptom: 13.5 ps of the model's 13.6 ps rms at tt came from vi
  (blocks bench at tt, the table of commit dfcc60c), with vi's output noise about 1.3e-19 A^2/Hz
  up to 3 MHz and 8e-21 above 60 MHz. Cause: the whole ring current came through one 1:20 mirror,
  so every input-side source reached IRING 400 times over. Below the corner of RF and CF on NF's
  gate (near 5 MHz), RF's own noise and the bias's (N1, RS3, RS4, RB) made up about 85% of it at 1 MHz,
  and above it NPD and NF set a floor of about 7e-21 (per-device `.noise` of bias and vi at tt
  and ss, run while sizing). Fix: the fixed part through its own mirror with the filter on the
  output gate, and the tuning part through a low-ratio mirror (below).
- First redesign short of the aim. Symptom: with the fixed part filtered on PGF (1 MOhm, 5 pF)
  and the tuning through a 1:5 mirror (NSUB still 1:10), vi's noise fell to 1.1e-21 at 10 MHz and
  8.2e-21 at 1 MHz (tt), but the model still gave 2.65 ps from vi (the tt table of commit dfcc60c
  with its vi spectrum replaced by the new one, run by hand). Cause: NPDT (3.1e-22) and NDN
  (2.2e-22), whose share grows with their mirror ratio at a given gain, and RFP's own noise,
  which was 86% of the total at 1 MHz. Fix: both tuning mirrors at 1:2.5 and RFP and CFP at
  2 MOhm and 10 pF (8 times the R C^2), which gave 5.9e-22 at 10 MHz and 1.58 ps from vi by the
  same hand run.
- The ring started slow and crept up for 20 ns. Symptom: "band 1 at VTUNE 0.333 V has not
  settled: 6.1998 then 6.2280 GHz" in band00_01 (osc bench, ss), and a run of the same deck held
  at band 0 and VMID read -0.23% at 3.6 ns and -0.10% at 12 ns against the frequency at 50 ns.
  Cause: IRING rises about 0.42 V as the ring starts, and NPOF's gate-drain capacitance kicks
  PGF up by about 0.4 mV. Through the bypass NPDF pulls CFP back with a time constant near 20 ns
  at tt, and what is left when the bypass opens stays for the 20 us of RFP and CFP (0.28 mV and
  0.3% slow at tt with a first 10 fF CK). The windows of two cycles agree within 0.2% all along,
  so the bench could take a slow state for a settled one. Fix: CK (18 fF) from PGF to ENB, whose
  fall at EN takes back that charge. The same run of band 0 at VMID then read -0.007% (tt),
  +0.006% (ss) and -0.12% (ff, at 0.6 of the step) at 3.6 ns, and within 0.03% from 10 ns on at
  every corner.

  count window or a fourth run would cost about 3 CPU-minutes a run. Looked into later (see
  "Loop bench run time"): the secant now takes the slope of its last two runs, and the runs count
  over the locked run's own window, but the count scatters by tens of ppm between close VTUNEs,
  which no secant step resolves.

## Loop bench run time

- The settling run stalled with a later edge window. Symptom: "timestep too small, trouble with
  node ref" at 27.97 ns and at 27.83 ns, in the cycle after the 50 ps step, with the breakpoint
  window opening 40 ps and then 80 ps ahead of each REF edge instead of 100 ps (hand runs of the
  settling deck, ff, 150 ns). Cause: just after the step FB leads REF by 49 ps, so FB's edge and
  the PFD's response to it began inside a long step. Fix: the window still opens 100 ps ahead;
  only the breakpoint spacing (6 to 12 ps) and the longest step between windows (50 to 200 ps)
  changed, which moved no phase error of those 150 ns by more than 0.1 ps.
- The closing frequency missed by 54 ppm with a forecast last step. Symptom: the third
  open-loop run read -37.5 ppm, the locked run took the secant's next step of +24.8 uV (slope
  6.05 GHz/V from the last two runs) without a run of its own, and read `closing_ppm` +53.9
  (single-bench loop run at ff, forecast version of the bench). Cause: against the third run,
  the locked run's ring edges came 37 fs/ns earlier over the first 2 ns, as that step should
  give, and then 134 fs/ns over the next 2 ns, though the two decks differ only in the held
  filter levels before RSTN's release. The count over 3 ns to the release therefore scatters by
  tens of ppm between runs a few tens of microvolts apart (the two secant slopes of that run
  were 6.46 and 6.05 GHz/V), and no step below that scatter can be forecast. Its FB edge
  forecast was good: the first judged phase error was 0.08 ps from the static error and the
  drift 0.04 ps. The forecast was dropped, and the open-loop run nearest the target is the one
  the locked run repeats.
- The scatter itself came from Newton's tolerance. Symptom: the third open-loop run at ff and a
  copy of it with CPOUT and C1N held 24.8 uV higher read -37.5 and +53.9 ppm, where the secant
  slope gave 38 ppm apart (hand runs of the whole deck, ff). Cause: at ngspice's default reltol
  of 1e-3 each step's ring edges converge only to within a fraction of a millivolt, and the
  error does not repeat between two runs that differ at all, so their ring edges part at up to
  130 fs a nanosecond. With reltol 1e-4 the same pair read -269.0 and -229.0 ppm, and their
  edges parted at a steady 38 to 40 fs a nanosecond, for 5% more CPU. Note that the tighter
  tolerance also moved the count by -231 ppm, so the default tolerance biased the frequency too.
  Tried: every whole-deck run at reltol 1e-4 (single-bench loop run at ff with band 7 and the
  settling run's state given). The third open-loop run then found no operating point with the
  ring held in its first logic state, with more iterations too, and started from the other,
  whose count differs, so it ended at -38.4 ppm after +3634 and -574. The locked run repeated it
  and drifted 1.16 ps, against the settling run's static error taken at the default tolerance,
  so ratio, spur, jitter and correction went unmeasured. Not kept: the whole deck runs at the
  default tolerance again, and the secant now takes no slope across two ways to the operating
  point (not run since). A tolerance set for the settling run and the whole deck alike, with
  the operating point's ways tried at it, is still to be done.

- The loop table from the forced runs moved the model's step figures. Symptom: with the chosen
  band's curve from the presets' forced runs, the model's overshoot after the 50 ps step came to
  13.65% and its settling time to 248.5 ns, against 13.41% and 240.0 ns on the full block table
  at the same band and code (band 7, code 31; first single-bench loop run at tt of commit
  6121c3e, against the block table of a single-bench blocks run at tt; model). Cause: the
  forced deck, with vforce in VTUNE's path, the whole oscillator's load and 200 steps a ring
  cycle, ran band 7 3.3%, 1.7% and 0.7% faster than the tuning walk's deck at VLO, VMID and VHI,
  so the slope where the model locks fell from 4.43 to 4.24 GHz/V. Fix: the loop table takes the
  band's curve from a walk of that band alone on the walk's deck and step, which came within
  0.01% of the full walk and gave 13.413% and 239.98 ns (hand run of the one-band walk at tt,
  model).

## Integration of the model, logic and window replica

- The loop bench stopped at every corner before its first deck. Symptom: "unknown subckt ...
  pwd_replica" in the blocks measurement's replica run (clean-clone CI run of commit 163a27b,
  loop at tt, ss and ff). Cause: the loop bench calls the blocks bench's measurement, which now
  runs the window replica, but the loop bench's cell list had not gained pwd_replica and
  replica_div. Fix: both leaves are in the loop and power benches' cell lists.
- The power bench stopped at ff. Symptom: "Timestep too small ... trouble with node ref" at
  4.12 ns, REF's first edge, in the locked run (same CI run, power at ff). Cause: trap at the
  2 ps cap on REF's first edge, with the split vi's operating point. Fix: the locked run is
  taken once more at about 1.1 ps when the first attempt fails.
- The loop bench found no operating point for its settling run at ff. Symptom: all four ways
  to the operating point failed ("Dynamic gmin stepping failed ... source stepping failed")
  with band 7 and pump code 24 at ff (clean-clone CI run of commit bb357ad, loop at ff); tt
  and ss went through. Cause: not found. Hand decks of that settling deck, 20 ps of transient
  each, showed that it is the pump code (code 31 goes through, and so does every window word
  tried with code 24) and that a shunt of 5e8 in place of 1e9 goes through, while removing the
  held levels, more iterations, more gmin or source steps and a larger gmin do not. Fix: a
  fifth way with the shunt at 5e8. The settling run at ff has reached its operating point by it
  in every loop bench since (clean-clone CI run of commit 40255f0).
- The loop bench's first open-loop run stalled at ss. Symptom: "Timestep too small; time =
  1.05691e-08 ... trouble with node venr#branch", exactly at the run's stop time, just past the
  foretold FB edge (clean-clone CI run of commit bb357ad, loop at ss, after the settling run and
  the model comparison had passed). Cause: not found. Fix: a run that fails to its first stop is
  made again to the later stop, a whole reference cycle past the closing time. It stalls the
  same way every time at ss and goes through on the retry (clean-clone CI run of commit
  40255f0).
- The ring ended 23 ppm fast at closing at tt. Symptom: open-loop runs at +2675.5, -352.6 and
  +23.2 ppm, `closing_ppm` +23.18 against ±5 (CI run of commit cd33dd5, loop at tt; a second
  corner of that run also read over +5). Cause: at ngspice's default reltol the count scatters by
  tens of ppm between close VTUNEs (see "Loop bench run time"), so the third secant step can
  land anywhere within that scatter. Fix: the loop bench's whole decks run at reltol 1e-4 and
  take up to five open-loop runs. The next single-bench runs read +2587.7, -329.1 and -1.3 ppm
  at tt and +1284.1, -138.2 and +0.7 ppm at ss, and the locked runs read `closing_ppm` -1.33 and
  +0.74.
- The whole deck ran 3.2% fast at ff. Symptom: the first open-loop run read +31596 ppm where
  the earlier CI runs had read +780 to +3900, and the third found no operating point by the last
  way (single-bench loop run at ff with the whole decks at reltol 1e-4). Cause: the way to the
  operating point was handed from the settling run, which at ff needs the 500 MΩ shunt, to the
  whole deck, where that shunt runs the ring faster: band 7 at VMID read 3.9887 GHz at 1 GΩ and
  4.1118 GHz at 500 MΩ, and 1 GΩ from vi's filtered gate PGF to ground alone gave 4.0299 GHz
  (hand runs of the forced deck, ff; reltol 1e-4 moved each by under 0.01%). Fix: each kind of
  deck keeps its own way. The shunt's pull on the ring is a leak sensitivity of vi's 2 MΩ filter
  and stands in the open list.
- The locked run drifted 1.16 ps at tt with the ring within 1.3 ppm. Symptom: phase errors from
  -1.42 ps at closing to +0.33 ps ten cycles later and still rising, drift +1.162 ps against
  1 (single-bench loop run at tt, the whole deck at reltol 1e-4; ss drifted 0.92 ps, and the CI
  run of commit cd33dd5 read 1.04 ps at ff). Cause: the settling run's fitted oscillator drove
  FB with a 20 ps edge (10 to 90%) where the divider drives the PFD with 8 ps, and the PFD's FB
  input does not switch at mid-swing, so the static error read at mid-swing was about 2 ps apart
  between the decks: the settling deck without the step settled at -1.38 ps with the 20 ps edge
  and near +0.7 ps with an 8 ps edge (hand runs, tt, 60 cycles). Fix: the open-loop runs come
  before the settling run and give FB's slew into the PFD, which the fitted oscillator takes.
- The settling run started off frequency once the open-loop runs came first. Symptom: phase
  errors of 7.2 to 13.6 ps over the four cycles before the 50 ps step, overshoot 48.09% against
  the model's 16.74% (single-bench loop run at ff, commit 37585a5). Cause: the open-loop runs
  leave VTUNE at the whole deck's value, 0.45 mV under the fit's at ff (2.1 mV at tt), where the
  fitted oscillator runs about 600 ppm slow, so the loop was still pulling in when REF stepped.
  Fix: the settling run holds the filter at the fit's VTUNE, where the fitted oscillator runs at
  N·f_ref.

## Loop re-centring and pump spread

- The bandwidth cases at ss do not fit the window. Symptom: with the re-centred filter the
  cases at ss span 7.09 to 11.52 MHz, a ratio of 1.62 against the window's 1.50, where tt and ff
  span 1.28 and 1.36 (our analysis of the sampled loop on the committed tables, model). Cause:
  min(UP, DN) at 0.75 VDD at ss is 0.81 of its VMID value, since the UP source leaves
  saturation there (pfdcp DC deck, seed-free, code 54), and the band's gain falls towards VHI as
  well. Taken flat over the control range, the same cases give 8.91 to 11.73 MHz. Fix: none in
  the filter. The pump's current at 0.75 VDD at ss has to hold, which is open.
- The pump's spread is not iref's. Symptom: `icp_dev_pct` 4.76, 3.43 and 5.85% at tt, ss and ff
  against the 3% the bandwidth cases take (pfdcp runs of commit a469225). Cause: with one group's
  mismatch at a time on the bench's seeds, the unit diode NPD and the down pair NNS, NNR give 1.4
  and 1.3% (1 σ) at tt and 1.8 and 1.7% at ff, and iref about 1% (DC deck by hand). Fix, in part:
  the diode at 512 fins with iref sinking 64 Iu, and iref's amplifier at four times its fins,
  which give 3.91, 2.81 and 4.81% (single-bench pfdcp runs). The down pair is left, see the
  pump note.
- Iu rose 16% with the larger diode. Symptom: 1356 nA a code against 1172 at ff with NPD at 512
  fins and iref at 64 Iu (DC deck by hand). Cause: NPDS, the diode's always-on copy of a code
  switch, stayed at 32 fins and carried four times the current, so its drop took the diode's
  source below the bank's. Fix: NPDS at 128 fins, the code switches' 1:4 ratio, and Iu is
  within 0.1% of the first cut.
- A shorter down pair broke DN at ss. Symptom: DN at 0.25 VDD 13% above its VMID value and a
  40% UP/DN mismatch at ss, with NNS and NNR at four times the fins and 125 nm and the replica
  at 1:1 (DC deck by hand). Cause: not worked out, and the change was dropped.
- The static error moved with the larger diode and the filter. Symptom: the worst static error
  11.04 ps at tt against 10.80 (single-bench pfdcp runs before and after), 12.31 against 12.26
  at ss and 8.38 against 8.31 at ff. Cause: seed-free at tt, code 20, 0.75 VDD, the larger diode
  moves the error from -0.22 to +0.14 ps, and the smaller C2 lets IN move more while UP and DN
  overlap, which moves seed 7 at code 31 from -10.80 to -10.90 ps (hand runs of the bench's
  static-error deck with one change at a time). Fix: none. The row keeps 2.7 ps to spare at ss,
  its worst corner.

## Model and loop bench after the re-centring

- Largest bandwidth over 12 MHz with R1 5.8 kΩ. Symptom: the sweep on the seven-point tables gave
  the largest bandwidth 12.3 to 12.6 MHz at every corner (hand run of the sweep on the blocks
  bench's tables, commit b00a2e8, with the re-centred filter). Cause: R1 was chosen on the
  three-point tables, whose central differences read the gain low where a band bends between
  its points. Fix: R1 5.6 kΩ, the geometric middle of the three corners' cases.
- The lock interval cut even bands short. Symptom: a real lock point (ff, N 15, band 8, VTUNE
  0.397 V) lay outside its band's interval (design review R5-2, model on the committed tables).
  Cause: the interval took half the step to the slower band on both sides, and the band steps
  are uneven (band 7 at tt is 227 MHz from band 6 and 284 MHz from band 8). Fix: each end takes
  its own neighbour's step, in the model and in the osc bench's gain ratio. The least bandwidth
  at ss fell from 8.14 to 7.82 MHz, under the row.
- The one-band walk called a function the walk's rework had removed. Symptom: the loop bench at
  tt stopped with NameError: settled (single-bench loop run, commit 3fcb493). Cause: the loop
  table's one-band walk was written against the earlier tuning walk, and the two changes met in
  the merge. Fix: the one-band walk runs on the new walk's states, each counted on its own edges
  and retried alone.
- Model and transistors 20.3% apart in settling at tt. Symptom: settling to 5% 195.9 ns in the
  model against 245.8 ns in the settling run, overshoot 11.68 against 13.94%, while the two
  bandwidths at the run's gain agreed within 0.24% (single-bench loop run at tt, on the bench
  of commit bcdb879). Cause: the settling run's fitted oscillator took the slope of the quadratic through
  the forced VLO, VMID and VHI runs, 4.26 GHz/V, where the open-loop runs of the whole deck give
  4.81 GHz/V at the closing VTUNE and the loop table's seven-point curve 4.93. The model ran on
  the true gain, the transistors on one 11% low. Fix: the fitted oscillator takes the whole
  deck's gain, the secant of the open-loop runs nearest the kept VTUNE, and the model's
  bandwidth at the run's gain takes it too. Settling then came 13.6% apart (195.0 against
  225.8 ns) and overshoot 12.5% apart (single-bench loop run at tt, commit 5ee51da).
- The resized pump left the ff settling run without an operating point. Symptom: with the unit
  diode at 512 fins, iref's amplifier at four times its fins and the re-centred filter, every way
  to the settling run's operating point failed at ff except a 300 MΩ shunt on every node, and the
  locked run then drifted 1.93 ps over its ten judged cycles against a limit of 1 (single-bench
  loop run at ff with the shunt added as a last way). Cause: not found. Each change alone let the
  operating point be found with the 500 MΩ shunt (hand runs of the settling deck), and the
  heavier shunt moved the settling run's static error, on which the locked run starts, by about
  2 ps. Fix: the pump and iref went back to the first cut's sizes, and the spread's 3% stays
  open.

## Clock receiver (clkrx)

- A receiver switching at mid-supply made REF's edge count for more. Symptom: with the first
  stage at mid-supply (NP1 3 fins against NN1 2, 0.35 V at tt) the static error moved by
  +7.84 ps from REF's 20 ps edge to its 80 ps edge, against +3.44 ps with the PFD alone (hand
  runs of the pfdcp bench's static-error deck, seed-free at VMID, tt). Cause: an inverter's delay
  grows with its input's edge time, and two stages add up. Fix: since the PFD reads rising
  edges only, the first stage is skewed to NN1 6 fins against NP1 2 (0.43 VDD), which gives
  +0.12, +0.34 and −1.00 ps at tt, ss and ff (same decks).
- The slow edge first read 40 ps late. Symptom: REF's 80 ps edge gave a static error of +41.6 ps
  (first hand run, tt). Cause: the bench's offsets were taken from the start of each ramp, and a
  100 ps ramp crosses mid-swing 40 ps after a 20 ps one. Fix: every edge is placed so that it
  crosses mid-swing where the 20 ps edge does.
- The settling run stalled on FB's first edge. Symptom: "timestep too small" at 1.85 ns at tt,
  with 12 and with 6 ps breakpoints, long before the first REF edge (single-bench loop run, tt).
  Cause: the fitted oscillator's FB edges before the loop closes had no breakpoints and met
  200 ps steps, and with the receiver on FBCLK trap no longer got through them. The same deck
  with the FB receiver left out ran through, and a fitted oscillator into one receiver alone
  stalled at a 20 ps largest step and not at 5 ps (hand decks). Fix: breakpoint windows of
  ±60 ps about every FB edge before closing.
- One pfdcp operating point failed at every setting. Symptom: seed 3, code 31, 0.75 VDD found
  no operating point at any of the bench's four transient settings with the receivers in
  (single-bench pfdcp run, tt). Cause: gmin stepping on this deck converges at some factors and
  not at others, and the receivers moved it; without them the same deck fails at factors 3 and
  100 too and converges at 10 (hand runs). Fix: a gmin factor of 20 at the first settings as a
  third attempt, which converges there.
- One pfdcp window run stalled at every setting. Symptom: seed 10's second window run at ff
  stopped with "timestep too small" at REF's fifth edge at all five settings (single-bench pfdcp
  run, ff). Cause: numerical, since the same deck ran through with a 5 ps largest step and with
  reltol 2e-4 (hand runs). Fix: reltol 2e-4 at the last setting's factor and step as a sixth
  attempt.

## Pump match and lock margin

- UP/DN mismatch over 4% over the lock range. Symptom: with the pump held at 0.35, 0.5 and
  0.65 VDD, the first cut's worst UP/DN over ten seeds was 5.16, 4.64 and 6.74% at tt, ss and ff
  (the bench's DC deck by hand). Cause: the down pair and both up banks run near weak inversion
  (NNS at 31 /V, the up bank at 18 /V, seed-free at ff), so their threshold mismatch reaches the
  current almost whole, and the replica at 1:2 adds the larger spread of the half-size copy.
  With one group's mismatch at a time at ff, the down pair gave 3.4% rms, the replica up bank
  2.1 and the up bank 1.5. Fix: the replica at 1:1, the up bank and its diode at 2 um, the down
  pair at 384 fins and 1 um each with 600 Ω, and the replica amplifier's NMOS pair at 16 fins.
  Runs: DC by hand, then `signoff sim signoff/pll.toml pfdcp --corner C` (2.80, 3.35 and
  3.92% at tt, ss and ff).
- Longer down sources starve DN at ss. Symptom: with the down pair at 2 um and 1 kΩ, DN at
  0.35 VDD at ss fell 10% under UP at code 54 (12.0% worst over the seeds), and at 4 um with
  2 kΩ and a 4 um up bank 31%. Cause: 46 mV and more across the degeneration on top of the
  longer source's saturation voltage leaves the down source no room at 0.233 V. Fix: 1 um and
  600 Ω with twice the fins instead. Run: DC by hand at ss.
- A 2 um up bank slows the pump's start-up. Symptom: 111 ns at ss against 52 ns with the 1 um
  bank (start-up deck of the bench by hand, row at most 128). Cause: iref settles the unit
  diode's gate with the whole bank and its replica on it. 1.5 um gave 77 ns but 4.30% at ff.
  Fix: none, 2 um is kept as the only length that meets 4% at ff; the slow cold crossing was
  not run.
- cpamp's offset is a static error. Symptom: the worst static error at ss stayed at −14.5 ps
  (seed 7, code 34, 0.65 VDD) with the pump's mismatch at 3.7% (hand transient of the bench's
  static-error deck), where the mismatch times the reset overlap gives about 2.4 ps. Cause: the
  source nodes SU and SD move across DUMP's offset from the filter at every switch edge, about
  1 ps a mV at 0.65 VDD at ss, and seed 7's cpamp moved the error by −4.7 ps alone. Fix: cpamp's
  pairs at 128 fins and its loads at 384 fins, 1.1 mV rms offset over the seeds against 2.2 mV
  (DC by hand at ss). Seed 7 then read −12.1 ps. Run: `signoff sim signoff/pll.toml pfdcp
  --corner ss`.
- Lock margin under 10 ps on seed 7. Symptom: `lock_margin_ps` 8.44 ps at tt and 5.05 ps at ss
  (seed 7, FB-early edge 17.69 and 17.19 ps, errors −9.25 and −12.14 ps at 0.65 VDD), and
  9.35 ps on seed 8 at ss (`signoff sim signoff/pll.toml pfdcp --corner C`). Cause: a seed-free
  error of −3 to −4.6 ps at 0.65 VDD at ss, partly cpamp's systematic offset, plus seed 7's
  charge terms in cp (down pair, replica amplifier, switches) and cpamp, which add in the same
  direction. Fix: none yet. The switches at 16 fins took the seed-free error at ss, code 54,
  0.65 VDD from −4.4 to −9.2 ps, and slvt switches from −4.4 to −5.5 ps (hand transients), so
  neither was kept. The inverters that make UPD at 16 fins in place of 4 moved every error at ss by about
  +2.5 ps (seed-free −3.35 to −0.84 ps at code 34, 0.65 VDD, seed 7 −12.14 to −9.55 ps, seed 8
  −9.34 to −7.22 ps at code 54), and at 8 fins by about +1 ps (hand transients of the
  static-error deck with cpamp resized). They also load UP four times as much as NSDO loads DN:
  in the pfdcp bench the window on seed 1 at tt read 13.69 ps with FB early and 29.19 ps with FB
  late, and at ss the window search found no edges within its eight runs (pfdcp at tt and ss),
  so they were taken back. A size between, with the window's skew load moved to match, is left
  to try.

## Margins: wire loads doubled and the crossings

- Doubled wire load changed nothing. Symptom: `signoff sim signoff/pll.toml outbuf --corner tt
  --at wirex=2` gave the same figures as without it (ring 6.178 GHz, single-bench run of commit
  919c7dd). Cause: signoff's header sets `.param wirex=2` and then includes spice/params.spice,
  whose `.param wirex=1` comes later and wins, since ngspice keeps a parameter's last
  definition (a four-line hand deck with two definitions showed it). Fix: benches/spicerun.py
  sets wirex and cw once more right after the header whenever SIGNOFF_WIREX is set, so every
  deck of every bench takes the run's value; a garbled or non-positive value ends the bench.
  After it the same run gives 6.143 GHz at wirex = 2 (single-bench outbuf runs at tt and ss of
  commit 088ec17). tests/test_wire_loads.py holds the order of the lines.
- Nets without a wire load. Symptom: flattening pll_top through ring, div and every leaf
  netlist found 15 of 369 nets with no {cw} capacitor (tests/test_wire_loads.py). Cause: the
  logic's static control pins (EN_BIAS, EN_RING, B0 to B3, N0 to N4, CAL, PRE, S0, S1) reach
  only transistor gates inside the leaves, and pll_top loaded only the nets between blocks.
  Fix: each has its own {cw} in pll_top; the test fails when one is taken out.
- The osc bench stopped at a crossing. Symptom: at ss with the passives at ×0.8 the bench ended
  with "the trim clips the pump code for every N" and printed no figure at all (make crossings,
  commit 0f8e621). Cause: the band nearest 4 GHz has only 1.81 GHz/V there, so every code the
  trim asks for lies above 60, and the bench gave up where it found no code inside the range.
  Fix: the code rows take the code the trim's rule asks for, clipped ones included, so the
  bench prints every figure and the rows show codes 85 to 91 and 13 values of N clipped (make
  crossings, commit 567733c). The ring current behind it is listed under crossings in
  signoff/pending (doc/oscillator.md).
- The blocks bench stopped at the slow cold crossing. Symptom: "window_op: ngspice exit code 1"
  after gmin and source stepping both failed (ss, -40 °C, 0.665 V, make crossings, commit
  0f8e621). Cause: the phase detector's operating point ran with the first settings only,
  while its transient runs already went through the pump bench's ladder of gmin factor,
  reltol and shunt. Fix: the operating point takes the same ladder and finds its point on the
  second setting (single-bench blocks run at that crossing, commit 4e7d868).
- Benches that stop at the passives crossings, not mended: at ss with the passives at ×0.8 the
  loop and power benches stop at CAL_FAIL (the code for the 4 GHz band and for the 6 GHz band
  lies outside 15 to 60), and the blocks bench stops because the pump current strays 4.2% from
  code times Iu at the codes it must fit. At ff with the passives at ×1.2 the power bench's
  run failed in ngspice, and its retry at 150 steps a ring cycle spans only two reference
  cycles, in which WCLK rises once where its check needs two edges. Its power, 1.775 mW, was
  printed before the check (make crossings, commit 0f8e621; listed under crossings in
  signoff/pending).
- The phase window widens with doubled wire loads. Symptom: the widest window over ten seeds
  reads 20.19 ps at tt and 20.31 ps at ff at wirex = 2, against 19.19 and 19.69 ps at wirex = 1
  (make wire2, pfdcp runs of commit 088ec17 and later). Cause: the calibration keeps word 23 at
  tt, since the replica's count there falls only from 110 to 109, while the window widens by
  about 1 ps. pfdcp runs at tt with one cell's wire loads doubled in a copy of its netlist put
  most of it in pwd's own nets (window 18.31 to 20.06 ps), little in pfd and clkrx (17.81 to
  19.44) or cp and cpamp (17.69 to 19.31). The replica's trimmed stage carries four times pwd's
  trim load but the same single {cw} a node, so it sees a quarter of the wire load's share.
  Attempt 1: the replica's trimmed nodes and trim-capacitor plates carry four times pwd's wire
  load (a hand edit of a netlist copy, pfdcp at tt, ss and ff with wirex = 1 and 2, commit
  2c51ebe). The window then holds 17 to 20 ps at tt (17.31 to 19.06 ps, 17.94 to 19.81 ps with
  wirex = 2, word 22) and ff (18.56 to 19.69, 18.69 to 19.81 ps, word 43), but the replica runs
  about 1.5% slower everywhere, so at ss with wirex = 1 its count at word 12 drops to 107, the
  search takes word 11 and the narrowest window falls from 15.81 to 14.31 ps (lock margin 6.43
  to 4.77 ps). A WTARGET of 106 would restore word 12 at ss but moves ff to word 45, whose window
  reached 19.81 ps at wirex = 1 already. Not kept. Listed under wire2 in signoff/pending.
- A divider start-up period at doubled wire loads. Symptom: at ss with wirex = 2, N = 17 at
  12 GHz gives a 9-cycle period as the third after the supply ramp and 17 cycles after it, so
  the div bench, which skips two, counts one wrong ratio (make wire2, commit 088ec17 and
  later). Cause not found. The N word is set before the supply ramp in the bench, while in the
  IP it reaches the divider through the sequencer with RSTN low. Listed under wire2.

## Drift after calibration (model)

- Temperature law too strong. Symptom: with the ring's whole frequency taken in proportion to
  absolute temperature, as the bias's current goes, the model gave a tolerance of 34.4 K of
  warm-up and 23.8 K of cool-down at ss (`python -m model` on the committed ss table). Cause:
  only part of the ring current follows T, and the frequency follows the current to about the
  power one half. The blocks bench at tt and 125 °C (`--at temp=125`, commit bf41697) put the
  frequency 22 to 24% above the 25 °C table's at VLO and 5 to 7% above it at VHI, where T rose
  34%. Fix: the law (T/T_cal)^g with g from block tables at both ends of the temperature range,
  0.80 at VLO and 0.30 at VHI, which gives 43.4 and 74.1 K at ss.
- Bandwidth at the drift limit unusable. Symptom: Kvco at VLO from the drifted curve's slope came
  out negative for the ss table at -40 °C, so the bandwidth there read 0.22 MHz, and against
  the far tables the drifted slope at VLO and VHI was 0.2 to 2.2 times the measured one. Cause:
  the law is fitted to the frequency at VLO and VHI, while the slope there moves with how the
  tuning branches shift with temperature. Fix: the bandwidth after a drift comes from the
  corner's table and its far table together (`python -m model.drift`), whose curves and slopes
  are both measured, and the single-table law gives only the tolerance.
## Logic flow (flow/)

- The check report stopped the flow's last step. Symptom: `[ERROR STA-0564] report_units
  positional arguments not supported` in 6_report, after routing had finished (first run of
  flow/flow.tcl into build/flow, before commit 4e6fd60). Cause: OpenSTA takes `> file` only on
  the commands that declare it, and report_units does not. Fix: flow/report.tcl captures every
  section through `sta::redirect_string_begin` and writes the file itself.
- INWIN's first flop left untimed. Symptom: `check_setup -unconstrained_endpoints` listed
  `u_inwin_sync.meta/D` on the routed design of that run. Cause: the SDC had a false path from
  INWIN and no input delay on it, so the endpoint had no requirement, and a max delay cannot
  override a false path. Fix: INWIN gets an input delay of 0 on REF and a max delay of 500 ps in
  place of the false path; check_setup then finds nothing (OpenSTA on the same database, then the
  flow bench run flowrun of commit a13c553).
## Pump bench: lock margin, code step and run time

- The lock margin counted REF's slow edge once. Symptom: `lock_margin_ps` 9.58 ps at tt, set by
  seed 7's error with REF at 80 ps (−8.86 ps) against its window at 20 ps (single-bench run
  pfdcp_tt_base of commit bf41697). Cause: the window and the balance point both sit behind the
  clock receivers and move with REF's edge, but the bench set the slow-edge error against the
  fast-edge window. Fix: each error against the window at its own REF edge, and the slow-edge
  error in `spe_ps` only. tt now reads 10.05 ps and ss is unchanged at 6.43 ps (pfdcp_tt_new and
  pfdcp_ss_new of commit f8414a3).
- The window narrows with REF's slow edge. Symptom: at ss, word 12, the window search with REF at
  80 ps gave 17.81 / 16.19 ps seed-free and 17.69 / 15.19 ps on seed 7, against 18.31 / 17.31 and
  17.81 / 16.94 ps at 20 ps, while the balance point moved 1.2 to 2.2 ps toward FB late (window
  searches by hand with the bench's functions, commit f8414a3). Cause not found; a hand deck of
  clkrx, pfd and pwd without the pump showed a plain shift. Not fixed, listed as
  ref_edge_window in signoff/pending.
- The pump is not settled when the loop closes at ss. Symptom: after the trim's code step from 32
  to 54 the up current takes 79.8 ns to settle to 1% and is 9.6% short 32 ns after the step, when
  the sequencer closes the loop (`code_step_ns`, pfdcp_ss_new). Cause: the sections that turn on
  draw their channel charge from IU, and iref's loop restores it as slowly as at start-up.
  Proposed fix: CLOSE_WAIT of 32 cycles (lock time +96 ns in the model); listed as close_wait.
- pfdcp at ff cost half as much again as at tt. Symptom: 19.8 CPU-minutes against 14.9 at tt
  (pfdcp_ff_base, pfdcp_tt_base). Cause: 11 of 30 window transients stopped on "timestep too
  small" at a REF edge and were run again at two more gmin factors, which only move the
  operating point, before the 40 ps step (28 retries), and the replica runs lasted three times
  what the ring at ff needs. Fix: after a transient stops on a timestep, the attempts that differ
  from it in the gmin factor alone wait until every other has failed, and a seed's replica run
  is sized from the seed-free period. Every figure is
  unchanged and the bench costs about 15% less at ff on equal terms (pfdcp_ff_new).
## Ring start in the power-up run

- The ring did not start after a run from 0 V. Symptom: with the supply ramp, EN_BIAS and
  EN_RING in one run from 0 V and the step limited to 100 ps, the buffer's output stayed within
  0.2 mV of ground for 330 ns after EN_RING while vi passed its full current (hand run at tt,
  band 6). Cause: the error control saw no node move after EN_RING and kept the 100 ps step,
  at which the ring's balanced state held. Larger limits on the step than the tuning runs' 4 ps
  stalled on VTUNE's node instead (8 ps with trap, 8 and 12 ps with gear, hand runs at tt). Fix:
  the bias run writes its last state, and the ring's run starts from it as `.ic` presets at the
  tuning step (osc bench, power-up).
## Settling run's start and CI's CPU

- The settling run drifted under its own step. Symptom: with REF placed on the fitted FB edge,
  the phase error read +0.87 to +1.11 ps over the four cycles before the 50 ps step and settled
  to -0.43 ps, so the model comparison read 11.52% (overshoot) and 7.71% (settling) apart
  (single-bench loop run `loop_tt_base` at tt, commit bf41697; schematic and model). Cause: the
  operating point held CPOUT and C1N at the fit's VTUNE, but the filter leaks about 8 nA, so
  VTUNE sat 47 µV low at 1 ns and 76 µV low at closing and FB fell behind its computed edges
  before the loop closed; the pump then balances the leakage with REF a fraction of a
  picosecond behind FB, not on it. Both settled on the loop's own time scale, R1·C1. Fix: a
  three-cycle deck of the same kind, with the loop open and CPOUT held through an ammeter, finds
  REF's offset where the pump's charge balances the leakage and the filter levels that put VTUNE
  on the fit's VTUNE, and the run closes after one cycle instead of two. A 120-cycle run of the
  settling deck without a step then moved 0.29 ps in its first ten cycles and under 0.03 ps
  after them, and the figures of the run with the step read 11.73% and 199.9 ns as read against
  11.74% and 200.2 ns less that run (hand runs of the settling deck at tt on the presets of
  `loop_tt_base`).
- Every window run of the blocks bench at ff stalled three to five times. Symptom: 41 retries
  over 13 window runs, 465 of the bench's 809 CPU-s in the phase detector (single-bench blocks
  run `blocks_ff_base` at ff, commit bf41697). Cause: at ff every run stalls ("timestep too
  small") at the 400 ps steps of the first three attempts and most at reltol 5e-4 too, and the
  attempts that follow a stall with the same reltol, step and shunt differ only in gmin
  stepping, which these decks never reach, so they stalled alike. Fix: after a stall in the
  transient from a direct-Newton operating point, the attempts with the same transient settings
  are skipped. Each run still ends at the attempt it ended at before.
- The settling run's start at ff is measured with another shunt. Symptom: at ff the phase error
  read +0.98, +1.37, +1.66 and +1.87 ps over the four cycles before the step and settled to
  +1.62 ps, and the locked run drifted 0.997 ps against the row's 1 ps (single-bench loop runs
  `loop_ff_start` of commit 8aea26f and `loop_ff_way` of commit b15a64d). Cause: with the
  start's filter levels the settling deck at ff found no operating point short of the 500 MOhm
  shunt, which drains the filter about twice as hard as the start's deck with its 1 GOhm. A
  two-step run of the settling deck with CPOUT and C1N at the fit's VTUNE found its operating
  point on the first way. Tried: that two-step run ahead of the start, to find the settling
  deck's way first; it found the first way and the full run still needed the shunt, so it was
  taken back. Fix: the start's filter levels are kept only on the start deck's own way, and
  otherwise the run holds the fit's VTUNE as before (`loop_ff_keep`, commit 798be9d: settled at +0.46 ps, lock error 0.47 ps, locked drift 0.19 ps, but the run still moves about 0.7 ps before the step).

## iref's regulation loop

- **iref oscillates at ff under mismatch.** Symptom: with the pump idle and its output held,
  G swung 400 to 427 mV and cp's NG 29 to 31 mV peak to peak at about 40 MHz to the end of a
  400 ns run, on seeds 4 and 6 and with NK2 alone at +20 mV |Vth| (pfdcp's idle runs,
  single-bench run pfdcp_ff_idle of commit 9062cd0; every seed settled at tt and ss). None of
  the earlier runs could show it: the DC sweeps have no dynamics, the static-error transients
  last two cycles from an operating point that holds an unstable balance for about 100 ns, and
  the start-up and code-step runs are seed-free. Cause: both amplifier stages run on about
  2.4 µA, so gm(NS2) is about the input pair's gm, and the bare 200 fF Miller capacitor put its
  right-half-plane zero gm(NS2)/CC at the unity-gain frequency. The phase margin was 22°
  seed-free at ff, and a starved second stage (NK2 at one fin) or a strong first (NT at two
  fins) took it below zero (open-loop AC by hand, broken at NA2's gate). Fix: a 25 kΩ·rscale
  nulling resistor in series with CC, about twice 1/gm(NS2) at every corner, which puts the
  zero in the left half-plane: at least 103.7° and 13.7 dB over 20 seeds at tt, ss and ff, and
  46.5° at NK2 +36 mV with NT −25 mV at ff with the passives at ×1.2 (the same AC decks). The
  idle rows then read under 1e-5 mV at every corner (pfdcp_tt_rz, pfdcp_ss_rz, pfdcp_ff_rz of
  commit 4a79803). The start-up fell by 2.3 to 5.7 ns, the code step rose by up to 0.2 ns, and
  every other pump figure moved by 0.002 or less. The loop bench at ff met every row with it, but its
  figures moved (single-bench loop runs loop_ff_base of commit 9062cd0 and loop_ff_rz of commit
  4a79803): the second open-loop run found no operating point with the ring in state 0 and took
  state 1, where the ring runs 0.6% faster at the same VTUNE (band_node_hold), so the loop closed
  at 0.3658 V in place of 0.3695 V. The model's overshoot then read 1.75% apart (was 5.13), its
  settling 0.96% (0.06) and its bandwidth 2.06% (0.39), the locked drift 0.29 ps (0.19) and the
  deterministic jitter 1.06 ps (0.82).
