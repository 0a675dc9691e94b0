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
- Transient aborted at low VTUNE. Symptom: "timestep too small, trouble with node vtune" from
  band 8 upward at VTUNE = 0.25 VDD with 5 ps steps (osc bench, tt). Cause: trap steps of the
  BSIM-CMG devices at that bias; a 1 pF load on VTUNE did not help. Fix: the time step is held at
  2 ps or less and VTUNE is fed through 1 kOhm, which is the filter's order of output impedance.
- Singular first op. Symptom: "singular matrix" warnings at each operating point, recovered by
  gmin stepping (osc bench, tt). Cause: the band-load pmos devices have drain, source and bulk on
  one net, so their internal nodes float at the first iteration. Fix: the osc bench does not
  treat that warning as fatal; a failed operating point still ends the run.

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
- **Window too wide and not trimmable.** Symptom: the window was 19.4 ps at tt and 20.6 to 21.1 ps
  at ss with no trim load, against 17 to 20 ps. Cause: the flop and the delay line's fixed stages
  add to the trimmed delay. Fix: a two-inverter delay in the data path cancels part of the fixed
  delay, and a 6-bit switched load (W5..W0) spans 13.6 ps (ss, code 0) to 23.9 ps (ff, code 63).
  Runs: pfdcp, tt, ss and ff, seed-free.
- **Pump UP/DN mismatch over VCTRL not met.** Symptom: 25% (tt) and 41% (ss) worst mismatch over
  0.25..0.75 VDD at code 32, 5% at VMID. Cause: at 0.7 V the stacked sources and switch leave
  under 0.18 V across the UP source at 0.75 VDD (and the DN source at 0.25 VDD), so each leaves
  saturation at its end. Not fixed: a replica branch with an amplifier setting the DN gate, so
  that DN follows UP at the output voltage, is the planned change. Run: pfdcp, tt and ss, DC sweep.

## Bias, forcing and output buffer (bias, vforce, outbuf)

**bias: second branch near triode at ss.** With a 1:8 pair the resistor took 126 mV and
N2 was left 80 mV of drain-source voltage under the PB diode at 0.665 V, so the two branches
differed by 14%. The 1:8 ratio put too much of the supply across RB. Fix: a 1:3 pair and
RB = 6.1k, which leaves N2 about 140 mV at ss. Shown by an operating-point sweep of RB at ss.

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

## Measurements (measure)

- A clock of 16.5 edges a reference cycle went through the spur extractor as N = 16. The check
  on the edge count allowed 5% off an integer, and half a count at N = 16 is only 3%. It now
  allows 1%, which still takes a ratio of 15.98. Shown by `make test`
  (test_spur_rejects_a_clock_not_a_multiple_of_the_reference).
