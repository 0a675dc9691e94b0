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
- Op fails at the fast corner. Symptom: "source stepping failed" at VTUNE = 0.25 VDD (osc
  bench, ff). Cause: the initial condition held two of the three ring nodes, so the third had
  no consistent solution. Fix: all three ring nodes are set.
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

## PFD, pump and phase window (pfd, cp, cpamp, lf, pwd, iref)

## Bias, forcing and output buffer (bias, vforce, outbuf)

## Loop (pll_top)

## Measurements (measure)

- A clock of 16.5 edges a reference cycle went through the spur extractor as N = 16. The check
  on the edge count allowed 5% off an integer, and half a count at N = 16 is only 3%. It now
  allows 1%, which still takes a ratio of 15.98. Shown by `make test`
  (test_spur_rejects_a_clock_not_a_multiple_of_the_reference).
