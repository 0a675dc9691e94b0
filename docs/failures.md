# Design failures

Each failure met while designing, with its symptom, cause, fix and the run that showed it.

## Oscillator (vi, ring_stage, lvlbuf)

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

## Bias, forcing and output buffer (bias, vforce, outbuf)

## Loop (pll_top)
