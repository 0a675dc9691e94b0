# Design failures

Each failure met while designing, with its symptom, cause, fix and the run that showed it.

## Oscillator (vi, ring_stage, lvlbuf)

## Divider (div23, div)

## PFD, pump and phase window (pfd, cp, cpamp, lf, pwd, iref)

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
