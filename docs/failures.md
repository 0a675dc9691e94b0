# Design failures

Each failure met while designing, with its symptom, cause, fix and the run that showed it.

## Oscillator (vi, ring_stage, lvlbuf)

## Divider (div23, div)

## PFD, pump and phase window (pfd, cp, cpamp, lf, pwd, iref)

## Bias, forcing and output buffer (bias, vforce, outbuf)

## Loop (pll_top)

## Measurements (measure)

- A clock of 16.5 edges a reference cycle went through the spur extractor as N = 16. The check
  on the edge count allowed 5% off an integer, and half a count at N = 16 is only 3%. It now
  allows 1%, which still takes a ratio of 15.98. Shown by `make test`
  (test_spur_rejects_a_clock_not_a_multiple_of_the_reference).
