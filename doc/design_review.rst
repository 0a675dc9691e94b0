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

Review of the first loop
------------------------

The first transistor loop was read against the specification by a reviewer with no part in
it, and its netlists and runs were read beside it. DR-9 was confirmed by simulation; the
others were estimates from the netlists and the recorded figures, each shown by its test below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-9
     - The loop closed on a pump at 2 to 90% of its current: iref's 1 pF CG charged from about 5 uA, and Icp arrived 85 ns (tt) to 130 ns (ss) after the supply.
     - high
     - iref rebuilt around a two-stage amplifier and a follower, so the pump current is within 1% 23 to 51 ns after EN_BIAS. Every deck of the loop bench starts from the whole deck's operating point with both enables high, as the IP stands when the loop closes, and the bench checks the pump current at closing from the same operating point.
     - pfdcp: startup_ns, row pump_startup (at most 128 ns). loop: icp_closing_error_pct, row icp_at_closing (at most 1%).
   * - DR-10
     - The locked run could start off frequency and report the loop's settling as deterministic jitter.
     - high
     - The locked run starts from the settling run's filter state and static error and an open-loop frequency refined toward a few ppm, with the ring held at a logic state for the operating point rather than enabled in the run (raising EN_RING in the run left vi's mirror filter recovering for over 100 ns and the run drifted 4.8 ps at ff); a run that drifts withholds ratio, spur and jitter.
     - loop: drift_ps (row lock_drift, at most 1 ps), closing_ppm (rows lock_closing_frequency_low and _high, 5 ppm).
   * - DR-11
     - The settling run stopped at a fifth of 5·R1·C1 and CI needed about 300 CPU-minutes.
     - high
     - The two-run form: a settling run of at least 5·R1·C1 with a fitted phase-accumulating oscillator in place of vi, ring, lvlbuf and divider, and a short locked run on the whole transistor deck ending with a REF step.
     - loop: lock_error_ps from the settling run, fb_count and step_correction_ps (rows lock_count, lock_correction) from the locked run. .ci/run prints the CPU time of the signoff run.
   * - DR-12
     - Each band bit was a second tuning input (about 2.2 GHz/V from a high bit in the 4 GHz band).
     - high
     - Band loads are nmos gate loads whose channels are switched to VSS; a bit drives only a switch gate. Benches drive the band word through a logic output stage.
     - bandbits bench: sensitivity_mhz_per_v, row band_bit_sensitivity (at most 150 MHz/V); the fault band_load_on_bit must fail it.
   * - DR-13
     - The trim's code fell under the floor of 15 at ff.
     - high
     - Iu re-centred to 0.9 uA (Iu = 0.3 VDD/(16 Rb)) and K set to match in the trim rule.
     - osc: code_min, code_max, codes_clipped (rows pump_code_min, pump_code_max, pump_code_clipped) for every N from the bench's own curves.
   * - DR-14
     - iref's G needed about 0.64 V under a 0.665 V rail at ss and -40 C.
     - medium
     - G now sits one gate-source drop above X.
     - pfdcp at ss, -40 C, 0.665 V: Icp 31.8 uA against 31.9 uA at ss (crossing run; the crossing's seed 2 lost its operating point, see doc/failures.md).
   * - DR-15
     - One EN started the bias and the ring together; the first count read 6.9% slow at ss.
     - high
     - EN_BIAS and EN_RING on pll_top; the sequencer raises EN_RING 96 reference cycles after EN_BIAS (NB needs about 300 ns at ss with the larger bias devices).
     - osc: nb_at_ring_enable_abs_pct (row bias_settled_at_ring_enable, at most 0.5%) and the power-up time from the supply ramp.
   * - DR-16
     - outbuf took the ring's reduced swing, while its bench drove it rail to rail.
     - medium
     - outbuf takes the lvlbuf output beside the divider.
     - outbuf bench driven by the ring through lvlbuf (row outbuf_edges); loop and power rerun on the new pll_top.
   * - DR-17
     - The osc bench lost its operating point at ss, -40 C, 0.665 V, and band 0 missed 6.24 GHz there.
     - high
     - The shorted-terminal band loads are gone (DR-12); every run starts from rest.
     - osc at ss, -40 C, 0.665 V (crossing run, recorded in doc/oscillator.md).
   * - DR-18
     - Mismatch spreads the phase window about 2 ps either way, past 17 to 20 ps.
     - high
     - Four times the fins behind a buffer on UP and DN, bottom-plate trim loads, and
       pwd_replica with replica_div, which the logic counts against REF at power-up
       (WCYCLES 128, WTARGET 108).
     - pfdcp applies the calibration at each seed and brackets each edge to 0.25 ps: window_max
       is met at tt, ss and ff, window_min at tt and ff and missed at ss (15.69 ps, in
       signoff/pending).
   * - DR-19
     - The ring's fixed current was a 20x copy of a 2-fin diode and spread -66% to +52% over ten seeds.
     - high
     - Bias devices at 32 to 768 fins and 880 nm, N3 and N4 degenerated, vi's NF at 160 fins; the spread is now -11% to +3% (tt), -8% to +5% (ss), -14% to +8% (ff), short of the few percent aimed at.
     - osc: fmin, fmax, band 0 and 15 at VMID and the reach margin as the worst over ten seeds.
   * - DR-20
     - vi_settle was measured with the bias already running.
     - medium
     - The bench raises EN_RING after the sequencer's wait from EN_BIAS.
     - osc: settle_ns (row vi_settle) from EN_RING in the power-up sequence; NB at EN_RING from the same sequence.
   * - DR-21
     - Static phase error was taken at code 32 and VDD/2 only; code 15 at ff gave -16.7 ps.
     - high
     - Pump switches make before break, long mirror devices, a compensated replica loop and wider cpamp loads.
     - pfdcp: spe_ps, the worst over ten seeds, the trim's codes and VCTRL of 0.25, 0.5 and 0.75 VDD with vforce attached and idle (row static_phase_error).
   * - DR-22
     - The pump current spread -28% to +36% over ten seeds, which the trim cannot see.
     - high
     - iref's amplifier on a 128-fin pair, the pump's unit diode 128 fins at 1 um, sources mirrored from it directly.
     - pfdcp: icp_dev_pct, row pump_current_spread (at most 6%, what the bandwidth rows leave after the trim's step).

Review of the repaired design
-----------------------------

The changes above (separate enables, band loads on VSS, bias, vi and iref resized, outbuf on
the restored swing, the loop bench's two runs) were read by a reviewer with no part in them,
who worked cases with decks of its own (bias, iref, cpamp and vi from a 50 ns supply ramp;
the ring with lvlbuf, outbuf and a divider cell at the corners and crossings; all seed-free).
Not checked in that round: loop stability and peaking, pump mismatch and static error, the
phase window, seeds at the crossings, spur, jitter, power and the doubled wire load.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R3-1
     - With EN_RING 32 reference cycles after EN_BIAS, the ring current is 23% (tt), 49% (ss)
       and 67% (ss, -40 C, 0.665 V) low when EN_RING rises and 10% to 43% low when the first
       band count starts, one to two band steps. The slow load is vi's CF charged from NB
       through RF, not the bias's N2.
     - high
     - The sequencer waits 96 reference cycles (384 ns): the ring current is then 0.03%,
       0.4% and 0.7% low. Charging CF from a branch of its own is not done.
     - osc: nb_at_ring_enable_abs_pct at 384 ns (row bias_settled_at_ring_enable), and the
       ring's frequency over the first count in R3-2's row ring_start_error.
   * - R3-2
     - The row on NB at EN_RING is about ten times less sensitive than the ring current: at ss
       NB 0.48% low goes with the ring current 4.9% low, over the 3% reserve of the band reach.
     - medium
     - A row on the ring frequency over the first count window, at the corners and the cold
       crossing.
     - osc: ring_start_abs_pct, the ring's mean over the first band count (64 to 320 ns after
       EN_RING, bias from the supply ramp) against the same band settled (row
       ring_start_error, at most 1%), met at the corners, and -0.035% at ss, -40 C, 0.665 V
       (Oscillator, Results).
   * - R3-3
     - Band 0 at VMID is 5.65 GHz at ss, -40 C, 0.665 V (target 6.24) and band 15 at VMID is
       3.10 GHz at ff, 125 C, 0.665 V and 3.19 GHz at ff, 125 C, 0.735 V (target 2.885). The
       3.0 to 6.0 GHz range is still covered (VHI 7.01 GHz, VLO 2.66 GHz there).
     - medium
     - Re-centre the band ladder against the crossings, with ff, 125 C, 0.735 V among them.
     - osc at the cold crossing (run recorded in doc/oscillator.md); make crossings, listed
       in signoff/pending.
   * - R3-4
     - The benches' own CPU figures add up to about 290 CPU-minutes for a whole signoff run,
       against 180.
     - medium
     - Cut the pfdcp window search and the loop bench's runs, or move seed sweeps to recorded
       make targets.
     - .ci/run prints the CPU time; the miss is listed in signoff/pending (ci_cpu_budget).
   * - R3-5
     - The pfdcp start-up figure leaves out vi's CF on NB: at the cold crossing 16·Iu is 44%
       low 90 ns after EN_BIAS and settles near 190 ns, against the 50.5 ns the bench prints.
     - low
     - Put vi on NB in the pfdcp start-up run and start from the supply ramp.
     - Not built: listed in signoff/pending (pump_startup_load).

Changes since the plan
----------------------

Three changes to the architecture came with the first transistor loop. The review of the
repaired design did not take them up, so they have still not been through a round of their own.

- ``pwd`` has the trim input W5..W0, and ``pll_top`` brings it out after FBCLK.
- The divider's extension gate and output flop are leaves of their own (``div_extend``,
  ``div_retime``), so ``div`` is four ``div23`` cells and these two.
- ``cp`` sets its DN current with a replica of the closed paths held at DUMP by an amplifier
  of its own, besides ``cpamp``.

Review of the window calibration
--------------------------------

The first change above came back with its calibration: larger delay devices in ``pwd``,
``pwd_replica`` and ``replica_div`` in ``pll_top``, the logic's search (``wincal``) and the
same rule in the pfdcp bench. It was reviewed with short decks of single cells, seed-free
unless a seed is named. The replica was run as the pfdcp bench builds it (bits and EN
through the logic's output stage, the ring's second period after EN) through the whole search
at every corner and at the two crossings. The window was measured on the PFD and ``pwd`` alone,
with REF and FB from 50 ohm sources with 20 ps edges, 1 fF on each PFD output in place of the
pump, and 74 consecutive 4 ns cycles with FB stepped by 0.25 ps from 13 to 24 ps on either
side. The pump is missing from that deck, so its edges sit up to 1 ps from the bench's, and
only differences between corners are used below. Each edge lies in a 0.25 ps bracket, and
the count is 512 ns over eight ring periods before it is rounded.

.. list-table::
   :header-rows: 1

   * - Corner
     - Word picked
     - Count at the word, at the word + 1
     - FB early (ps)
     - FB late (ps)
   * - tt, 25 C, 0.7 V
     - 23
     - 110.42, 106.40
     - 19.25 to 19.5
     - 17.25 to 17.5
   * - ss, 125 C, 0.665 V
     - 12
     - 111.02, 104.56
     - 19.0 to 19.25
     - 15.25 to 15.5
   * - ff, -40 C, 0.735 V
     - 44
     - 110.88, 108.89
     - 19.5 to 19.75
     - 18.25 to 18.5
   * - ff, -40 C, 0.735 V
     - 45
     - 108.89, 106.91
     - 19.75 to 20.0
     - 18.5 to 18.75
   * - ss, -40 C, 0.665 V
     - 14
     - 113.49, 107.76
     - 20.0 to 20.25
     - 16.5 to 16.75
   * - ff, 125 C, 0.665 V
     - 33
     - 109.73, 107.08
     - 18.75 to 19.0
     - 17.25 to 17.5

The counts at tt, ss and ff agree with the pfdcp note's within one count. Some things were
checked and showed no fault. The ring does not drift over a count window: at ff, word 45, its
mean period from 16 to 540 ns after EN is 587.71 ps against 587.76 ps for the second period,
and at ss, -40 C, 0.665 V, word 15, 593.87 ps from 16 to 300 ns against 593.92 ps. So the
bench's short replica runs stand for the logic's 512 ns counts. ``replica_div`` divides by
exactly 8 at the fastest word any search tries (word 8 at ss and at the slow cold crossing,
ring periods 425.6 and 376.2 ps). Near the picked words the period grows by 19.8 to 21.9 ps
per LSB at tt, and the 23 to 24 carry is the heavier step, so the search stays monotonic
there. The calibration ends by cycle 915, before the close of the normal sequence (cycle 1024),
so it adds nothing to the lock time. With EN_REPLICA low the ring and its divider
stand still, so nothing toggles on W5..W0 or the supply while the loop runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R4-1
     - The bench's rule is not the logic's. The bench takes the floor of the ideal count,
       but the logic counts WCLK edges in 512 ns, which gives the floor or the ceiling
       depending on the phase. At ff the seed-free count at word 45 is 108.89, so the logic
       keeps W0 and picks 45 on about 89% of power-ups, where the bench measured 44. The two
       seeds that set tw_max_ps count 108.54 (seed 2) and 108.94 (seed 9) at word 45. At
       word 44 they read 18.06 / 19.69 and 18.19 / 19.69 ps (FB early / FB late), as the bench
       printed, and at word 45 18.44 / 19.81 and 18.56 / 19.81 ps (the bench's own window
       search on the seeded deck, run by hand). So the widest window the logic can set at ff
       is 0.12 ps wider than the row's figure, and the margin to 20 ps is 0.19 ps, not 0.31.
       ``model/control.py`` takes the floor too.
     - medium
     - Where a word's ideal count lies between WTARGET and WTARGET + 1, the bench follows both
       outcomes of the search and holds the rows at the worst word that can result. The model
       rule should do the same.
     - pfdcp at ff: the words each seed can end on, with tw_min_ps and tw_max_ps taken over
       all of them (not built).
   * - R4-2
     - The count-to-window relation moves with temperature as well as with process. At the
       picked word, the mean of the two edges in the table is about 17.3 ps at ss and 18.4 ps
       at ss, -40 C, 0.665 V (same process and supply). It is 19.0 ps at ff and 18.1 ps at
       ff, 125 C, 0.665 V (which also has the lower supply). Hot corners read 0.9 to 1.1 ps
       narrower for the same count, which is most of the ss-to-ff error that the pfdcp note
       leaves unexplained. At the slow cold
       crossing the FB-late edge is 0.75 ps earlier than at tt in the same deck, and the
       FB-early edge 0.75 ps later. Moved by that much, the worst tt seeds (17.19 and
       19.19 ps) become about 16.4 and 19.9 ps, so window_min is expected to miss at that
       crossing as it does at ss, with window_max 0.1 ps inside. The
       pfdcp bench has not been run at either crossing since the change.
     - high
     - Make the replica follow the window over temperature, then set WTARGET again. One lead
       to follow: the off bits still carry 8.6% of the ring's period at ss, word 12, and 7.2%
       at the slow cold crossing, word 14 (off capacitors removed by hand). Their floating
       bottom plates see the same 0.15 fF wire load in ``pwd`` as in the replica against a
       quarter of the capacitor, so the off-bit share differs between the two. A skew load
       on DN that scales like the pump's load on UP, as in the pfdcp note.
     - pfdcp at ss, -40 C, 0.665 V and at ff, 125 C, 0.665 V, in ``make crossings`` (listed
       in signoff/pending, crossings). window_min stays in signoff/pending.
   * - R4-3
     - The pfdcp bench drives ``pwd``'s W5..W0 from the supply rails, while the replica's bits
       come through the logic's output stage, as the pfdcp note says every static input does. In
       ``pll_top`` both share one set of W nets. Seed-free at ss, word 12, the replica with
       ideal bit and EN sources runs at 584.2 ps against 576.5 ps through the output stages,
       1.3% or about one and a half counts. So the drivers do not explain the 10% between
       the ring alone and the bench's deck. The ideal-driver periods in the note's calibration
       table (565 ps at ss, word 13.3) were not reproduced with the netlist as committed.
     - low
     - Drive ``pwd``'s bits through the logic's output stage in the window runs. Take the
       calibration table again from the committed netlist, or remove it.
     - pfdcp window runs, with the trim bits through ``logic_out``.
   * - R4-4
     - The logic note gives the window search's target as WTARGET = 111. The register table,
       the package, the model and the bench use 108.
     - low
     - Correct the logic note.
     - None needed beyond the register table's generated package.
   * - R4-5
     - The fastest WCLK that a search meets is 332 MHz, at ss, -40 C, 0.665 V on word 8
       (ring 376.2 ps, WCLK 3.009 ns). The pfdcp note gives 290 MHz at ss. The WCLK counter
       and its Gray register in ``count_cross`` must close timing at that rate.
     - low
     - Constrain WCLK at 3.0 ns or faster in the logic's flow.
     - WCLK is timed at 1.0 ns; the flow's slack rows are met in the flow bench run flowrun of
       commit a13c553 (doc/flow.md).

Third review: the loop's bandwidth, the model and CI
----------------------------------------------------

Four readers took the landed logic and model: one on the loop as built, one on the model, one
on the logic, one on the CPU of CI. The findings on the loop's bandwidth, the model's timing
and noise, and CI's cost are answered here. DR-28 to DR-32, DR-36 to DR-38 and DR-40 (lock
detection, the window's recount, the pump's UP/DN match and REF's receiver) are answered in the
section on lock detection below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-23
     - The bandwidth rows carried e^(-sT/2), a sample-and-hold's delay, which a charge pump
       does not have. Without it the least bandwidth was 8.32, 8.12 and 7.93 MHz, and the
       transistors' settling run gave 8.28, 8.08 and 8.77 MHz at tt, ss and ff.
     - high
     - The rows take the closed loop of the impulse-sampled loop, G(z) the continuous open
       loop summed over its aliases (``model.loop.sampled_response``). The filter was
       re-centred (R1 5.6 kΩ, C1 27 pF, C2 0.67 pF, R3 7.9 kΩ, C3 0.22 pF).
     - tests/test_model_loop.py: within 2% of the plant's response to a 1 ps REF step, and
       known-answer second-order loops with Icp doubled. loop: ``transistor_bw_mhz`` and
       ``transistor_peaking_db`` from the settling run beside ``model_bw_mhz``, rows
       loop_bandwidth_agreement (at most 5%) and loop_peaking (at most 2 dB). blocks: the
       bandwidth rows.
   * - DR-24
     - The pump gain was the mean of UP and DN, where with the reset overlap only the smaller
       side's pulse moves with the error.
     - medium
     - The blocks bench measures UP and DN apart at 0.25, 0.5 and 0.75 VDD over the trim's
       codes (``blocks.pump_units``). The model takes min(UP, DN) at each control voltage.
     - tests/test_blocks_measure.py (unequal UP and DN in both orders, a missing level).
       tests/test_model_params.py (``pump_gain``). The bandwidth rows.
   * - DR-25
     - The sweep followed the trim's floor count, while the logic's edge count can give either
       neighbour, which allowed codes 48 to 50 at ss, N 13.
     - medium
     - ``model.loop.calibrations`` runs the band search and the trim on every count the logic
       can hold (either neighbour of a fraction, one either side of an integer).
     - tests/test_model_loop.py: a count placed exactly on a code boundary gives both codes.
   * - DR-26
     - The model closed the loop at cycle 1000 where the logic closes at 1024, so the lock
       time at ss was 5.19 µs, not 5.32.
     - medium
     - Every count, wait and latency is a constant of the register table, and the model's
       pins follow the RTL's cycle for cycle.
     - tests/test_model_timing.py runs pll_ctrl in Icarus around the plant and holds the
       model's pins equal to the RTL's in every cycle up to LOCK. The logic bench checks the
       close cycle at every N and corner.
   * - DR-27
     - The ring's flicker terms of opposite ISF sign cancelled between the rising and falling
       edges, 18.8 dB too little 1/f³ noise.
     - low
     - ``stage_noise`` writes each device's share and ``phase_noise`` adds the devices'
       flicker terms in power. The plots were remade from the new tables.
     - tests/test_blocks_measure.py: two devices of opposite sensitivity add in power. At tt
       the ring's L at 10 kHz rose by 9.7 dB and the integrated jitter from 2.425 to 2.433 ps
       (blocks bench, tt).
   * - DR-33
     - CI spent its CPU on runs that no row needs: the loop bench's whole block table, the iref
       fault's blocks run at every corner, a whole tuning walk rerun for one state.
     - medium
     - The loop bench measures its own loop table (filter, UP and DN, reset delay and static
       error from a four-cycle deck, its band's curve from a one-band walk). The iref fault is
       judged on the row bandwidth_low_typical, one blocks run at tt. A walk state that fails
       runs again alone. The divider's fmax grid moved to ``make crossings``. Every bench prints
       ``bench_cpu_minutes``, and CI lists them.
     - loop at tt: the model comparison's figures equal to 0.001% against the full table, the
       table in 0.28 minutes against 5.6. CI's per-bench CPU list.
   * - DR-34
     - At a cold crossing the tuning walk counted edges of the next state, and the retry with
       longer holds failed alike.
     - medium
     - Each state is counted on its own edges from the waveform, inside its own time, and a
       state that fails runs again alone from its own operating point with windows sized from
       its measured period. The blocks bench first runs band 7 at VMID alone and lowers every
       guess when the ring runs slower than they allow.
     - blocks at ss, -40 C, 0.665 V completed with no state re-run (328 CPU-s). The loop bench
       no longer walks all bands. The loop bench at the crossings was not run (signoff/pending,
       crossings).
   * - DR-35
     - No loop gain put every case inside 8.5 to 11.5 MHz, and three VTUNE points a band hid
       gain (0.907 where seven show 0.851 at ss).
     - medium
     - Seven VTUNE points a band in the tables, Icp at both ends of the pump spread row, the
       rows taken over the VTUNE interval where the band can lock, R1 at the cases' geometric
       middle. The pump's spread stays at the row's 6% until the pump reaches the 3% the design
       wants: a larger unit diode and iref amplifier gave 3.91, 2.81 and 4.81% but left the ff
       settling run without an operating point, and were taken back.
     - The bandwidth rows: 7.55 to 12.52 MHz at ss with Icp at 6%, a ratio of 1.66 against the
       window's 1.50, so both rows stand in signoff/pending with their figures. The pump's spread
       is 4.76, 3.43 and 5.85% (signoff/pending, pump_spread_target).
   * - DR-39
     - The CPU plan did not add up: the loop bench without its table and pfdcp were already
       over the budget, and CI on two cores took 100 of its 120 minutes before the flow.
     - high
     - The cuts of DR-33. The budget is judged by CI's time on two cores.
     - The clean-clone CI run on two cores in the README's run-time table.

Review of the re-centred loop
-----------------------------

The change above (the filter re-centred, the pump's unit diode and iref resized, since taken
back, the model's sampled bandwidth over the cases) was reviewed by a reader with no part in it, who worked the
model on the committed tables through its own functions and ran hand DC decks of the pump over
ten mismatch draws (not the pfdcp bench's seeds). The sampled-response formula agreed with an
independent discrete state-space loop to four decimals, the count outcomes and band search
followed the RTL's rules, the filter's shape, total capacitance and 5·R1·C1 were within the
plan, the trim's codes stayed two or more under 60, and the iref fault patch still applied and
pulled the tt bandwidth to 5.5 to 6.7 MHz.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R5-1
     - The sweep takes Icp at ±3%, but pfdcp measures 3.91, 2.81 and 4.81% at tt, ss and ff.
       With the measured spread ff reached 12.06 MHz on the model of that review.
     - high
     - The rows take Icp at the pump spread row's limit, which stays at 6% (met: 4.76, 3.43 and
       5.85%) until the pump reaches 3%. The spread is the pump's own (unit diode and down
       pair), for its redesign (DR-36).
     - pfdcp: icp_dev_pct, row pump_current_spread (signoff/pending).
   * - R5-2
     - The lock interval took half the step to the slower band on both sides, but the steps
       are uneven, so the high end of even bands was cut short and a real lock point (ff,
       N 15, band 8, 0.397 V) fell outside it.
     - high
     - Each end of the interval takes its own neighbour's step, in the model and in the osc
       bench's gain ratio. The least bandwidth at ss fell to 7.82 MHz with Icp at 3%, 7.55 MHz
       at 6% (signoff/pending, bandwidth_low).
     - tests/test_model_loop.py: a band with steps of 300 and 100 MHz either side, and every
       lock point the logic can reach inside its band's interval. tests/test_osc_measure.py:
       the same for osc.gains.
   * - R5-3
     - The model rows were never run at the passives-against-transistors crossings. Moving
       only the passives, the cases spanned 7.91 to 12.58 MHz over the corners and both
       crossings, a ratio of 1.59.
     - high
     - Not mended: the crossings' block tables wait for ``make crossings`` (signoff/pending,
       crossings).
     - The model rows on the crossings' block tables, recorded.
   * - R5-4
     - Central differences over seven points read Kvco 1 to 3.4% low where the curve is
       steepest, and the plant stepped on segment slopes that differed from the sweep's gain by
       about ±5%.
     - medium
     - Each band's tuning curve is a cubic spline through its seven points, and the plant and
       the rows take its slope. The largest bandwidth rose to 12.15 to 12.27 MHz with Icp at
       3%, 12.52 to 12.65 MHz at 6% (signoff/pending, bandwidth_high).
     - tests/test_model_params.py: a known cubic curve's slope within 0.5%.
   * - R5-5
     - The spread row measures the mean of UP and DN, but the loop runs on the smaller. On ten
       hand draws at ff the mean's worst was −3.56% where min(UP, DN) fell to −5.31%.
     - medium
     - Not mended: pfdcp's spread figure is to take min(UP, DN) at each level with the
       pump's redesign (signoff/pending, pump_spread_measure).
     - A pfdcp measurement test with equal mean and a 10% UP/DN split (not built).
   * - R5-6
     - The settling run's fitted oscillator took the slope of the quadratic through VLO, VMID
       and VHI, 8 to 12% under the seven-point curve's, and the model comparison took the
       same slope.
     - medium
     - The fitted oscillator takes the whole deck's own gain at closing, the secant of the
       open-loop runs nearest the kept VTUNE (4.81 GHz/V at tt where the quadratic gave
       4.26), and the bandwidth comparison takes it too. With the quadratic's slope the
       model settled 20.3% apart from the transistors at tt (limit 20).
     - tests/test_loop_bench.py: the secant's choice of runs and the refit. loop:
       ``kvco_whole_ghz_per_v``, settling_diff_pct and bw_diff_pct at every corner.
   * - R5-7
     - A part calibrated hot and cooled by about 85 C walks VTUNE to VHI while still locked,
       where the bandwidth falls to 6.0 MHz at ss and ff peaks 1.86 dB.
     - medium
     - Not mended. Recalibrating the pump code when VTUNE leaves its lock interval (a window
       on VTUNE read by the logic) or stating the allowed temperature change after calibration
       in the datasheet are the two ways (signoff/pending, bandwidth_drift).
     - A logic bench case with VTUNE drifting out of the interval (not built).
   * - R5-8
     - No loop bench run on the new filter, which passes 4.4 dB more ripple at 250 MHz; spur
       and deterministic jitter were estimated to rise toward −57 dBc and 1.6 ps.
     - medium
     - The loop bench was run on the new filter at tt (spur −64.9 dBc, deterministic jitter
       0.79 ps, drift 0.31 ps, transistors' bandwidth 10.81 MHz against the model's 10.88,
       single-bench run at commit 5ee51da) and at ff with the first cut's pump (spur −66.9 dBc,
       0.79 ps, drift 0.05 ps, 11.60 against 11.66 MHz, single-bench run at commit 548125b).
       The ripple the estimate feared did not show. Every corner runs in CI.
     - loop: ref_spur, det_jitter, bw_diff_pct at every corner.
   * - R5-9
     - With R3 at 7.9 kΩ the resistors give 1.56 ps at tt against their 0.95 ps share, and
       the random phase error at the PFD is 2.28 to 2.32 ps, over the plan's 1.98 to 2.23.
     - low
     - Not mended: the integrated jitter stays inside its row (1.96 ps at ss). The lock
       window's margin is to be worked with 2.3 ps (signoff/pending, noise_budget_share).
     - The model's jitter by source.
   * - R5-10
     - Notes and schematic comments described R1 5.8 kΩ.
     - low
     - Corrected with the figures of the committed filter and tables.
     - None needed.

Lock detection
--------------

The findings of the third review on lock and loss of lock, the window's calibration and the
static error are answered here. Figures are schematic unless marked model; the runs are named
in each row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-28
     - Lock and loss of lock ignored the phase error's random part. With 4 misses in 16 and
       1.6σ between the static error and the window's edge, a locked loop dropped lock 1309
       times in 1.6 ms.
     - high
     - Loss of lock after LOL_RUN (8) misses in a row (``lockdet``, ``control.LockWatch``).
       A project row lock_margin (pfdcp, at least 10 ps): each seed's window edge on the
       static error's side less that error, over the trim's codes and 0.35 to 0.65 VDD, REF's
       slow edge included. The model's row false_lock_loss runs the rule on a synthesised error
       series with the budget's spectrum, the static error 10 ps inside either edge.
     - model: ``false_lol_events`` 0 at tt, ss and ff (eight runs of 2^20 cycles a corner, σ
       2.29, 2.01 and 2.29 ps, an estimate). Logic bench: no LOL over 1024 locked cycles after
       each of the 39 calibrations on the plant with every noise source. pfdcp: lock_margin
       stands in signoff/pending with its figures (the row is missed at tt and ss, see DR-36).
   * - DR-29
     - The window was trimmed only at power-up, so a part calibrated cold and heated had its
       FB-early edge near 21 ps.
     - high
     - While locked the logic recounts the replica every RECOUNT_CYCLES (4096), on its own word
       WR: W moves down one when its own count is at or under WTARGET, up one when the word
       above still counts over it. INWIN is ignored for WIN_BLANK cycles after a move. The
       replica runs through the loop bench's locked run and the power bench.
     - Logic bench: the replica drifting 5% down and back at ff moves W 45, 44, 43, 42 and back
       one word a recount, LOCK held, no LOL, each recount equal to the model's rule. Loop bench
       with the replica running at the calibrated word: every row met at tt, ss and ff (doc/loop.md).
   * - DR-30
     - The window's calibration never failed: with WCLK dead it ended on word 0, with the
       replica too fast on 63, and LOCK was declared.
     - medium
     - The search counts word 0 once more when it ends there, and fails when that count is at
       or under WTARGET, or when it ends on 63 with 63 still over it. The sequencer parks with
       CAL_FAIL.
     - Logic bench: WCLK dead and the replica three times too fast both raise CAL_FAIL, park
       and never raise LOCK.
   * - DR-31
     - irq was combinational on the state.
     - low
     - irq is the OR of its own flop and the REF-loss detector's output, which is a flop ANDed
       with the flop that heeds it a cycle after reset (R6-6). Each input of the OR moves on
       its own edge, so irq does not glitch. read_slang takes one asynchronous control a flop,
       so irq cannot be one flop with both the reset and the loss.
     - ``tests/test_irq_powerup.py``; logic bench REF-stopped case. The flow's netlist is not
       built yet.
   * - DR-32
     - A write of N reached the divider a cycle before the loop opened.
     - medium
     - The sequencer takes N for the divider only while the loop is open.
     - Logic bench: on a write of N while locked, N's pin moves one cycle after RSTN falls.
   * - DR-36
     - A 7 ps static error needs a pump change: 10.5% UP/DN mismatch at ss, +4.5 ps from the UP
       source's headroom at 0.75 VDD.
     - high
     - The pump is judged over 0.35 to 0.65 VDD, where every band the logic picks can lock
       (0.385 to 0.633 VDD at ss on the committed tables, a test holds it). Replica 1:1, up
       bank at 2 µm, down pair at 384 fins, 1 µm, 600 Ω, replica amplifier inputs at 16 fins,
       larger cpamp. A project row pump_match (at most 4%).
     - pfdcp runs in doc/pfdcp.md: pump_match met at tt, ss and ff. lock_margin missed at tt
       and ss: the seed-free error at 0.65 VDD and cpamp's offset remain (signoff/pending,
       three attempts in doc/failures.md).
   * - DR-37
     - The recount holds the replica's count, not the window, which still moves about 1 ps
       over temperature.
     - medium
     - The recount ends on the word a fresh search would pick at that temperature, so the
       window rows are judged at the word the calibration picks at each corner, seed by seed,
       as the pfdcp bench does.
     - pfdcp at tt, ss and ff. The crossings are not run (signoff/pending, crossings).
   * - DR-38
     - A detector clocked by REF cannot see REF stop.
     - high
     - ``refloss`` counts REF's edges in a 3-bit Gray counter, read in FBCLK's domain; 8 FB
       edges without a change clear LOCK and set LOL and irq through an asynchronous path, read
       over the bus without REF. A loss while calibrating restarts the sequence when REF is
       back (R6-3).
     - Logic bench: REF stopped with FB running, LOL and irq after 10 FB edges; REF stopped in
       the trim. ``tests/test_refloss.py``: a 1-bit count aliases at half REF's rate, the 3-bit
       count only at an eighth.
   * - DR-40
     - The static error moved 3.4 ps with REF's edge at 80 ps.
     - medium
     - ``clkrx``, two inverters with the first tripping at 0.43 VDD, in front of both PFD
       inputs. pfdcp takes each seed's static error with REF at 20 ps and, at its worst
       point, at 80 ps.
     - pfdcp: ``spe_edge_shift_ps`` seed-free (doc/pfdcp.md). Slower edges and the crossings:
       R6-2.

Review of lock detection
------------------------

The lock detection change (loss of lock after eight misses in a row, the REF-loss detector on
FBCLK, the window's recount on the replica's own word WR, CAL_FAIL at either end of the window
search, N through the sequencer, the registered irq, and the clock receivers in front of the
PFD) was read by a reader with no part in it, against the specification, the plan's lock
detection and logic sections and DR-28 to DR-32 and DR-36 to DR-40. The RTL was read for the
cases below. The model's own functions were run on the committed tables (the false loss-of-lock
check at other margins, the recount with both outcomes of a count), the logic's rules were run
in short numpy scripts on synthesised error series (slow slips, a tristate PFD at rational
ratios), and hand ngspice decks drove clkrx alone at five process, supply and temperature points.
No bench was run. Cases worked without a fault: a tristate PFD with FB at 9/8, 8/7 or 10/9 of
REF never reports INWIN, so a real loss cannot alias into the window and LOL falls on the eighth
miss; with REF stopped, DN stays on and VTUNE falls by Icp·R1 (about 0.23 V at ss) within
R1·C2 and then about 1 mV/ns, but vi's fixed current keeps the ring running, so FBCLK reaches
its ten edges; REF at half rate is caught by the lock detector rather than by the REF-loss
detector; irq does not glitch when REF returns, as irq_held is set on REF's first edge back; N
reaches its pin one REF cycle after RSTN falls.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R6-1
     - The false loss-of-lock check places the static error 10 ps inside each window edge,
       the margin DR-28 asks for, not the margin the plant has. With the pfdcp bench's worst
       seed (seed 7, −10.15 ps at tt against edges of 17.81 and 17.94 ps, −11.18 ps at ss
       against 17.44 and 16.81 ps) the margin is 7.7 ps at tt and 5.6 to 6.3 ps at ss. The
       same check at those margins gives 2 false LOL events at tt and 9 to 44 at ss in eight
       runs of 2^20 cycles (44 is one every 0.76 ms), while the row prints 0.
     - high
     - The check takes each corner's least margin from the pfdcp bench's seeds (static error
       against the window edge on its side, at the word the recount settles on) and prints it
       beside the events, so that the row follows the pump's redesign (DR-36) instead of
       assuming it.
     - ``lockloss.false_losses`` at margins of 10, 7.7, 6.3, 5.6 and 4.5 ps on the tt and ss
       tables: 0, 2, 31, 211, 1876 events at tt and 0, 0, 9, 44, 799 at ss (σ 2.29 and
       2.01 ps).
   * - R6-2
     - clkrx makes REF's arrival at the PFD match FB's only near the edge it was sized at. The
       first stage trips at 0.43 VDD, so a slower edge arrives early. Shift of the receiver's
       delay from REF's 20 ps edge (10 to 90%) to 80, 160 and 320 ps: −0.45, −4.14 and
       −14.42 ps at tt, −0.13, −4.01 and −15.21 ps at ss, −1.31, −5.60 and −16.45 ps at ff,
       +2.86, +2.93 and −0.74 ps at ss, −40 °C, and −2.34, −8.35 and −22.93 ps at ff,
       125 °C, 0.665 V. Every picosecond moves the static error and comes out of R6-1's margin,
       and no document states which REF edge the IP accepts.
     - medium
     - The datasheet states REF's edge at the pin (at most 80 ps, 10 to 90%, through 50 Ω),
       and the pfdcp bench's slow-edge static error runs at the crossings. A slower reference
       needs a receiver whose delay does not follow the edge, which the present two inverters
       cannot give.
     - Hand decks of clkrx alone from a 50 Ω source into a 4-fin inverter and the wire load,
       rising edges, delay from REF's mid-swing at the pin to the output's mid-swing.
   * - R6-3
     - REF lost or paused during calibration does not restart it. The REF-loss detector only
       resets the lock detector, and the band search, trim and window counts then hold FB or
       WCLK edges from the whole pause. At tt (code 29, Δcount 103) a pause of 64 ns adds
       about 16 counts to one trim count and gives code 25 or 34, 128 ns gives 22 or 42, with
       no CAL_FAIL. LOL is set, but LOCK follows on the wrong code, and a pause under ten FB
       edges (about 40 ns) sets nothing.
     - medium
     - A REF loss seen in REF's domain in any state but RUN and FAIL is held in a flop, and
       the REF cycle after the synchroniser releases it restarts the sequence from BIAS, as a
       write of START does (``pll_ctrl``). LOL stays set. In RUN nothing changes. A pause too
       short for the REF-loss detector (under about 40 ns) still restarts nothing.
     - ``control.trim_code`` with Δcount moved by 1 to 250 counts. Logic bench case "REF
       stopped in the trim" (``signoff sim signoff/pll.toml logic``, run logic_fix): REF held
       for 26 FB edges of 4.92 ns (128 ns) halfway through the trim's window at N = 16 on the
       tt table, BIAS 7 cycles after REF's return, then band 6, code 28 and window word 23 as
       the rule picks from the table, RSTN in cycle 1024 as in the model, LOCK after 1183
       cycles, no CAL_FAIL, LOL held. All 410 checks passed, reset_unknowns 0.
   * - R6-4
     - At ff the recount makes W alternate between words 44 and 45 while locked. Word 45
       counts 108.89 seed-free, so the logic reads 109 on about 89% of recounts and 108 on the
       rest: from 44 the recount moves up, from 45 it moves down whenever it reads 108. A
       move comes every 5.2 recounts, about every 85 µs, each with five blanked cycles and a
       0.35 ps step of the FB-late edge (19.12 to 19.47 ps). What a move does to the locked
       loop is not run (DR-29).
     - medium
     - One count of hysteresis in the recount: W moves down only on a count at or under
       WTARGET − 1, and up only when the word above counts over WTARGET, as now. At ff it then
       stays on 45, where the search also ends on most power-ups.
     - ``control.window_recount`` on the ff table, 20,000 recounts with the count floor or
       ceiling at random by its fraction: 3871 moves, 89% of the time on 45.
   * - R6-5
     - A loop that slips slowly, as one with VTUNE at the end of its band's range does,
       brings its error back through the window once a beat, and LOCK returns each time.
       With a slip of 10^-5 of the reference period a cycle, LOCK is set for 367 cycles
       (1.5 µs) of every 100,000 (400 µs), at 2·10^-5 for 156 of 50,000. LOL is set on the
       first pass, but bring-up code that waits for LOCK alone can take such a pass for a
       lock.
     - low
     - Bring-up code and the datasheet treat LOCK as valid only with LOL clear, and clear
       LOL once after calibration before waiting for LOCK.
     - The lock detector's rule on a wrapped linear error with the ss window (−17.9 to
       16.9 ps), slips of 10^-4 down to 10^-5.
   * - R6-6
     - At power-up the REF-loss synchroniser's two flops are not reset, because its reset is
       the REF-loss flop, which is held low. If they power up low and REF starts after rst_n
       is released, they rise on REF's second edge together with the reset synchroniser's,
       and irq, which takes the AND of the two, can show a pulse of their clock-to-output skew.
     - low
     - The synchroniser's flops take the pin rst_n as well as the loss, so they are never
       unknown and leave reset on the same REF edge as the logic. The loss is heeded through
       a flop that rises one REF cycle after the logic's reset, so the AND's two inputs never
       move on the same edge.
     - ``tests/test_irq_powerup.py`` (Icarus): REF starting 0.3, 3 and 17 ns after rst_n's
       release, the synchroniser's flops forced to 0 or to 1 at power-up. irq is 0 from reset
       on and never x, and the mask rises 4 ns after the synchroniser in every case. The test
       passes on the old logic too for irq, since a zero-delay simulation can't show the
       pulse. The netlist with delays was not run.
   * - R6-7
     - The two receivers' own noise is in neither the noise budget nor the false loss-of-lock
       check's spectrum. For a 2-fin first stage driven by an 80 ps edge, kT/C on about 1 fF
       gives roughly 0.2 ps a REF edge, of which about 0.07 ps falls inside the loop's
       bandwidth (estimate).
     - low
     - The receivers' noise from ``.noise`` at the edge's bias points joins the budget's
       reference term.
     - Hand estimate, not simulated.

Of these, R6-3 and R6-6 were built as written above. The others stand as follows.

- R6-1: the false loss-of-lock row keeps the lock margin's limit, 10 ps, as its static error,
  and the row lock_margin is what holds the plant to it. While lock_margin is missed, its line in signoff/pending gives the false loss-of-lock events the model finds at the
  margins the pfdcp bench measures.
- R6-2: the crossings item in signoff/pending carries REF's slow-edge static error at the
  crossings, and the datasheet states REF's edge at the pin (20 to 80 ps).
- R6-4: not changed. Both words are outcomes of the search itself at ff, and a move blanks
  five cycles. Listed in signoff/pending as recount_dither with the hysteresis proposed.
- R6-5: doc/logic.md says that LOCK counts only with LOL clear, and the bring-up code
  (doc/bringup.md) clears LOL once after calibration, takes LOCK only with LOL clear and then
  polls 256 times more, each with LOCK and LOL clear.
- R6-7: added to noise_budget_share in signoff/pending.

Fourth review: margins, crossings and the bandwidth's spread
------------------------------------------------------------

Three readers worked on clones of commit bf41697: one on the pump, the receivers, the window
and the lock logic (hand decks of clkrx, pfd and pwd), one on the bandwidth's spread (the phase
model on the committed tables) and one on the ring's bias over the crossings (operating points of
bias and vi). A fresh reader then checked the revised plan against the specification by
arithmetic, which gave DR-44 to DR-48. DR-43, DR-46 and DR-48 and the lesser notes are answered
in the design as it stands. DR-41, DR-42, DR-44, DR-45 and DR-47 change the architecture (the
ring's range word, the band choice's aim, the filter and the pump levels) and are built with the
re-centring, so for now they stand as open items.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-41
     - The ring's fixed current follows T/RB. At VMID it spans 0.59 mA (ss, −40 °C) to 1.66 mA
       (ff, 125 °C) over the crossings against 0.94 to 1.00 mA at the corners, so band 0 at VMID
       falls to 5.02 GHz (at least 6.24) and band 15 rises to 3.27 GHz (at most 2.885).
     - high
     - A 3-bit range word on vi's fixed current, picked by one count before the band search
       (DR-44), with a bypass that the sequencer holds after each change (DR-45). Not built yet.
     - ``make crossings`` (doc/crossings.md); listed in signoff/pending under crossings.
   * - DR-42
     - At ss the model's bandwidth cases span 7.36 to 12.35 MHz, a ratio of 1.68, because the
       pump spread, Kvco over the lock interval, min(UP, DN) and the trim's step all peak at
       the top of a band's lock interval.
     - high
     - The band search aims about 3% above its target, the filter is scaled to R1 about
       5.25 kΩ and the pump spread row tightened to 5%. Not built yet.
     - bandwidth_low and bandwidth_high in signoff/pending, with their figures.
   * - DR-43
     - The lock margin took each seed's static error with REF at 80 ps edges against window
       edges measured with REF at 20 ps, so the slow edge was counted against the margin
       though both move with it.
     - medium
     - pfdcp sets each static error only against the window measured at the same REF edge;
       the 80 ps error stays in the static error row. The lock margin is now 10.05, 6.43 and
       11.67 ps at tt, ss and ff (9.58, 6.43 and 10.80 before).
     - ``tests/test_pfdcp_measure.py`` (the pairing, both edges, garbled input); pfdcp runs
       pfdcp_tt_new, pfdcp_ss_new and pfdcp_ff_new (doc/pfdcp.md). Running the bench's own
       deck with REF at 80 ps showed that the window narrows by 1.6 to 1.9 ps at ss instead of
       shifting, so the review's hand-deck result does not hold there (ref_edge_window in
       signoff/pending).
   * - DR-44
     - A range search of three counts takes about 280 cycles and the lock time 6.48 µs.
     - high
     - One count of a fixed band at a fixed N against seven thresholds from the register
       table. Not built yet.
     - The model's lock time, with the re-centring.
   * - DR-45
     - vi's filtered gate (RFP·CFP up to 28.8 µs at ss) cannot follow a change of the range
       word, so the ring creeps by up to 13% after the loop closes.
     - high
     - A bypass input on vi held by the sequencer from the change until its settle ends. Not
       built yet.
     - A row on the filtered gate's residual at release, with the re-centring.
   * - DR-46
     - Warming speeds the ring and walks VCTRL down, toward the side the band choice's aim
       uses, so a part calibrated cold and warmed can lose lock.
     - medium
     - The model prints each corner's warm-up and cool-down tolerance after calibration
       (drift_warm_k, drift_cool_k: 80.0 and 114.7 K at tt, 43.4 and 74.1 K at ss, 100.1 and
       106.7 K at ff on the committed tables, before the aim). The datasheet states them with
       the rule to recalibrate after 40 K of drift or on LOL. A VCTRL monitor is the next
       step, and a ring current with zero temperature coefficient would remove the drift.
     - ``tests/test_model_drift.py``; ``python -m model`` and ``python -m model.drift`` on the
       committed tables and the far-temperature tables in model/tables/temperature
       (doc/model.md); bandwidth_drift in signoff/pending.
   * - DR-47
     - With the aim, the lock intervals at ss reach down to 0.328 VDD, below the pump levels
       pfdcp judges (0.35 to 0.65 VDD), and the model holds min(UP, DN) flat below them.
     - medium
     - The pump judged at each corner's lock-interval ends and VMID, with the model
       interpolating between them and failing outside. Not built yet.
     - With the re-centring.
   * - DR-48
     - The settling run placed REF on FB's computed edge and then settled away from it (+1.1
       ps in its first cycles to −0.48 ps at its end at tt, N 16), and that walk entered the
       step response: overshoot and settling read 11.5% and 7.7% from the model's, 3.8% and
       3.4% less a no-step run of the same deck.
     - medium
     - A three-cycle deck of the same kind, with the loop open and CPOUT held through an
       ammeter, finds REF's offset where the pump's charge balances the filter's leakage, and
       the settling run starts there and closes after one cycle. At tt the phase error before
       the step is now −0.18 to −0.23 ps (was +0.87 to +1.11), and the rows read 0.23% and
       1.59% (was 11.52% and 7.71%). At ff about 0.7 ps of drift before the step remains,
       because the start deck's filter levels are used only on its own way to the operating
       point.
     - ``tests/test_loop_bench.py`` (the charge balance and the cycle's charge); single-bench
       loop runs loop_tt_base and loop_tt_start at tt, loop_ss_start and loop_ff_keep at ss
       and ff, every row met (doc/loop.md); the loop bench's comparison rows at every corner in
       CI.

The lesser notes were answered as follows.

- A write of the window word's override moved W without the lock detector's blanking. The
  lock detector now blanks on any change of W, whether a recount or an override made it. The
  logic bench writes the override while locked and checks that LOCK holds with no LOL; on the
  earlier RTL the same case dropped LOCK and set LOL (doc/failures.md).
- The loop closed 8 cycles after the trim's code step, and the pump's settling after a step was
  simulated nowhere. pfdcp now steps the code from its reset value to each end of the corner's
  code range: UP settles to 1% in 31.2, 79.8 and 26.2 ns at tt, ss and ff, so the close wait is
  now 32 cycles (128 ns) and the row pump_code_step holds the figure to it.
- A floating REF leaves clkrx's first stage mid-rail. The datasheet asks that REF stops at a
  rail, or that REF gets a weak pull.
- refloss bounded FB at a tenth of REF while its 3-bit count aliases at REF/8. The comment and
  doc/logic.md now give the bound the count allows. A running REF can read as lost only with FB
  near REF/8 or its multiples, and the slowest FB in calibration (band 15 at VLO, N 24) is
  0.26 to 0.38 of REF at the corners and crossings, so it stays clear of that.

Found after the fourth review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - iref
     - ff, NK2's threshold 20 mV higher: iref's loop oscillates near 40 MHz, 400 mV on G.
     - high
     - A 25 kΩ nulling resistor with the Miller capacitor, at least 46° of phase margin in
       every case worked.
     - pfdcp rows iref_ringing and pump_gate_ringing.
