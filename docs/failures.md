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

## PFD, pump and phase window (pfd, cp, cpamp, lf, pwd, iref)

## Bias, forcing and output buffer (bias, vforce, outbuf)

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

## Measurements (measure)

- A clock of 16.5 edges a reference cycle went through the spur extractor as N = 16. The check
  on the edge count allowed 5% off an integer, and half a count at N = 16 is only 3%. It now
  allows 1%, which still takes a ratio of 15.98. Shown by `make test`
  (test_spur_rejects_a_clock_not_a_multiple_of_the_reference).
