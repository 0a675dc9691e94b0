# Loop measurements

The loop bench reads its waveforms from ngspice and reduces them to the figures that sign-off
judges. The code is the `measure` package at the repository root, and `make test` runs its
tests in `tests/`. All times are in seconds and phases in radians. The bench converts them to
the units of its rows.

## Waveforms and edges

A deck writes its vectors with `wrdata` after `set wr_singlescale`, `set wr_vecnames` and
`set numdgt=12`, so the file holds one time column, one column a vector and a header line of
names. With fewer digits, two time points less than a femtosecond apart at several hundred
nanoseconds print the same time, and the reader rejects the file. It also rejects an empty
file, a missing header, repeated names (a file written without `wr_singlescale`), a requested
vector that is not there, and any row that is short, long or not a finite number. A node can be
asked for as `ckout` or `v(ckout)`.

An edge is the time at which a waveform crosses a level (normally VDD/2), interpolated linearly
between the two time points around it. Rising and falling edges are asked for separately. A
hysteresis band can be given so that ringing at the level counts as one edge.

## Lock error and ratio

The phase error of a reference cycle is t_FB - t_REF, with each REF rising edge paired with the
nearest FB rising edge, so it is positive when FB lags. Only REF edges that have FB edges on
both sides are used, because at the end of a run the FB edge belonging to the last REF edge may
not have come yet. The lock error is the phase error of largest magnitude, with its sign, over
the 17 REF edges that bound the last 16 reference cycles.

The ratio is the number of ring (or CKOUT) cycles in the same 16 reference cycles, divided by
16. The ring's cycle count at the first and last REF edge of the window is interpolated
linearly between its own rising edges, so a ratio of 15.98 reads as 15.98 and not as 16.

## Drift, count and correction

The drift tells whether a locked run started settled. It is the mean phase error over the last
four REF edges of the judged window less the mean over the first four, sign kept, so a run whose
FB falls further behind REF reads positive. A run that starts off frequency or off its static
phase error shows it here rather than in the deterministic jitter. For example, errors rising
0.5 ps a cycle over ten cycles give a drift of 3.5 ps.

The count is the number of ring (CKOUT) rising edges in each interval between two consecutive
FB rising edges, the first edge excluded and the second included. A divider by 16 gives 16 in
every interval, and a slipped cycle shows as 15 or 17 in one of them.

The correction is the phase error one or more REF edges after a given REF edge, less the error
at that edge. When REF steps late, FB leads by the step at that edge, and a loop that corrects
in the right direction takes some of it back, so the correction is positive.

## Time-interval error, spur and deterministic jitter

The time-interval error (TIE) of the output is taken over the last 16 × N rising edges, which
span exactly 16 reference periods at N = 16. Each edge time is compared with a straight line
t0 + kT that removes the frequency offset. We fit that line to the mean edge time of every run
of N consecutive edges rather than to the edges themselves. A mean over one reference period
cancels the reference frequency and all its harmonics, whereas a plain fit tilts with the spur
and widens the peak-to-peak by about 5% over 16 cycles. As a phase, the error of edge k is
theta_k = 2 pi TIE_k / T.

The spur comes from the Fourier component of theta at f_ref over the whole window,
c = (2/K) Σ theta_k exp(-j 2 pi f_ref t_k) for K edges. For a small sinusoidal phase modulation
of amplitude A = |c|, each sideband is A/2 of the carrier, so the spur is 20 log10(A/2) dBc. The
same sum at 2 f_ref to 4 f_ref gives the largest harmonic, which is reported on its own.

Deterministic jitter is the peak-to-peak TIE over the same window. The devices are silent in an
ngspice transient, so everything the TIE shows in such a run is deterministic (reference
feedthrough, supply coupling and any settling that is left). It is never reported as random
jitter.

The tests check these extractors against a clock with sinusoidal phase modulation of known
index beta at f0 = 4 GHz and f_ref = 250 MHz. The spur must come within 0.3 dB of 20 log10(beta/2)
and the peak-to-peak within 2% of beta/(pi f0), also with a frequency offset of 3 × 10⁻⁴.

## Simulator time

`ms_per_step` reads the last `rusage` report of a log (`rusage all`, or `.option acct` in batch
mode) and divides "Transient analysis time" by "Accepted timepoints". ngspice adds both up over
every run of one circuit until a `reset`, so the last report covers the same runs in both
numbers. The loop bench prints it, which is how a corner's run length is planned.
