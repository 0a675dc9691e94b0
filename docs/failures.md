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

## Measurements (measure)

- A clock of 16.5 edges a reference cycle went through the spur extractor as N = 16. The check
  on the edge count allowed 5% off an integer, and half a count at N = 16 is only 3%. It now
  allows 1%, which still takes a ratio of 15.98. Shown by `make test`
  (test_spur_rejects_a_clock_not_a_multiple_of_the_reference).
