Design review
=============

The plan was reviewed twice before and during the first transistor loop. Each finding is a
failing case worked through the plan, the fix taken, and the test or run in this repository
that answers it. Severity is *high* where the case breaks a binding row and *medium* where it
eats a budget's margin.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - The first filter values peak 3.0 dB at tt and 4.2 dB at ss once the PFD's half-cycle
       sampling delay is counted.
     - high
     - fz near fc/6, fp2 near 6 fc, fp3 near 12 fc, C3 at most C2/3 (lf values in
       ``xschem/lf.sch``).
     - The model's bandwidth and peaking rows (not built yet, listed in signoff/pending).
   * - DR-2
     - Holding Icp·Kvco lets bandwidth follow 1/N and the resistor corner.
     - high
     - Iu = k·VDD/Rb in ``iref``; the trim counts the raw divider difference over 256 cycles.
     - pfdcp bench prints the pump current; the trim and its model rows are not built yet.
   * - DR-3
     - Forcing VCTRL charges C1 through R1 + R3, so the gain is counted before VTUNE settles.
     - high
     - ``vforce`` cuts VTUNE from VCTRL and forces it directly; precharge in parallel.
     - vforce bench: ``vtune_error_mv`` and ``close_step_mv`` at every corner, row
       forced_vtune_error.
   * - DR-4
     - A binary search can end a full band step from the target.
     - high
     - Count the neighbouring band; half-span at least half a step + one count + 3%.
     - osc bench: ``f_mid_b0`` .. ``f_mid_b15`` and row reach_margin.
   * - DR-5
     - A phase window narrower than the allowed static error never declares lock.
     - high
     - Window between 17 and 20 ps at every corner and seed.
     - pfdcp bench: rows window_min and window_max over ten seeds.
   * - DR-6
     - The loop bench measured its own preset drift, not the step response, and ran for
       over 30 minutes a corner.
     - high
     - Presets from an open-loop run of the same deck; run A in lock; the settling run
       apart; time per step measured.
     - loop bench (``ms_per_step`` printed for each run).
   * - DR-7
     - The jitter budget missed R3 and flicker and reached 3.6 to 4.1 ps.
     - high
     - Kvco near 0.45·f/VDD, ring and vi at 5 mW, RC-filtered fixed current in vi.
     - The model's noise budget at ss (not built yet, listed in signoff/pending).
   * - DR-8
     - The oscillator's extremes lie at the crossings, not at the corners.
     - medium
     - Range and divider-rate targets at the crossings; V-to-I offset tracks VGS.
     - ``make crossings`` (not built yet, listed in signoff/pending); div bench prints
       ``fmax_ghz`` at each corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - An untrimmed delay cannot hold the phase window within 17 to 20 ps: an RC delay
       spreads by 2.25 from ss to ff.
     - high
     - ``pwd`` got a 6-bit trim word W5..W0 that loads both delay lines; the calibration that
       sets it is not built, so the bench sets it from the seed-free window. Still open: over
       ten seeds the window spreads about 2 ps either way, which the 17 to 20 ps range can't
       hold.
     - pfdcp bench: rows window_min and window_max (both listed in signoff/pending).
   * - R2-2
     - The band search starts while the V-to-I's filtered current is still 18% low, so the
       search can settle two bands off.
     - high
     - The filter resistor of ``vi`` is bypassed by a gate for a delay after EN rises, and EN
       low keeps the filter charged. The bias must be enabled before vi, since the bypass
       loads NB while the bias starts.
     - osc bench: ``settle_ns``, row vi_settle (at most 32 ns, the cycles before the first
       count); the sequencer that orders the enables is not built.
   * - R2-3
     - The trim corrects the average gain, but bandwidth follows the gain at the lock voltage,
       which may vary 1.5:1 inside one band.
     - medium
     - Bandwidth and peaking are to be evaluated at every VTUNE where a band can lock.
     - osc bench: ``gain_ratio``, row lock_gain_ratio (at least 0.8); the model's bandwidth
       rows over that interval are not built yet.

Changes since the plan
----------------------

Three changes to the architecture came with the first transistor loop. They have not been
through a review round of their own yet.

- ``pwd`` has the trim input W5..W0, and ``pll_top`` brings it out after FBCLK.
- The divider's extension gate and output flop are leaves of their own (``div_extend``,
  ``div_retime``), so ``div`` is four ``div23`` cells and these two.
- ``cp`` sets its DN current with a replica of the closed paths held at DUMP by an amplifier
  of its own, besides ``cpamp``.
