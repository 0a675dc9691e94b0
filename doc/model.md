# The phase model and the noise budget

The model in `model/` runs the loop one reference cycle at a time from what the block
simulations measured at a corner. It closes the loop around the same calibration and lock rule
as the logic, gives bandwidth, peaking and lock time, and carries each noise source through its
transfer function to the output. Its only input is the corner's block table, written by the
blocks bench and read by `model.params.load`, which refuses a table with a field missing, of
the wrong length or not a finite number, and names that field. The loop bench hands the model
a loop table, a block table that holds only its own band (`bands: [b]` and one row of
`band_hz`) and may leave out the window, the replica, `vi_settle_s` and the noise. The step
response runs on it, and anything that needs a field it left out stops with a ValueError that
names the field.

    python -m model TABLE.json [--png FILE]

prints `bw_min_mhz`, `bw_max_mhz`, `peaking_db`, `drift_warm_k`, `drift_cool_k`, `jitter_rms_ps`,
`lock_time_us` and `false_lol_events` as `name = value` lines, with `model:` lines that say which N, band, code,
VTUNE and end of the pump spread set each worst figure, the bandwidth at the drift limits, the slowest N's lock time
step by step, and the random phase error at the PFD from the budget and from the plant in lock. The blocks bench
prints the same figures; the two drift figures have no row. `--png` writes the phase noise by source. `--step` prints
only the step response's `step_overshoot_pct` and `step_settling_ns` (below), at the band and
code the logic picks at N 16 unless `--band` and `--code` are given. A table it cannot use, or a calibration that
fails at some N, ends it with exit code 1. It takes 7 to 9 CPU-seconds a corner, most of it in
the thirteen bring-ups and the 8192 locked cycles.

## The plant

`model.plant.Plant` is the analog part as the logic sees it. Each call of `cycle(controls)`
runs from one REF rising edge to the next and returns the FBCLK edges of that cycle, the INWIN
that the phase window latched, and the replica's clock edges.

**Ring.** Band b runs at f_b(VTUNE), the band's tuning curve (a cubic spline through the
table's VTUNE points, below), carried on along its end slopes beyond them. While CAL is high VTUNE is the forced level (0.25, 0.5 or 0.75 VDD) and
the frequency is constant over the cycle. In the closed loop VTUNE is VCTRL, and the ring is
linearised about the cycle's starting VCTRL v0:

    f(t) = f_b(v0) + Δf_k + K0 (v_ctrl(t) - v0),    K0 = df_b/dv at v0

so the ring's phase over a stretch of the cycle is (f_b(v0) + Δf_k) h + K0 (∫v_ctrl dt - v0 h),
with the integral taken exactly from the filter's state (below) and Δf_k the cycle's frequency
noise (see "Noise in the plant"). The ring counts only once EN_BIAS and EN_RING have both been
high for `vi_settle_s`.

**Divider.** An FBCLK edge comes each time the ring's phase passes N cycles. Inside a stretch
the edge time is found on the cubic through the phase and the frequency at both ends of the
stretch, then the state is carried exactly to that time.

**PFD and pump.** A tristate PFD: the first of REF and FB sets its flop, the second resets
both, and edges within `pfd_reset_s` after a reset are lost. The pump's net current is
code × Iu while only UP is high and the same negative while only DN is high, with Iu the
pump gain at the pump node's voltage at the cycle's start (below). The overlap at
reset carries no net charge, so the reset width sets no charge of its own. The pump sees REF
moved by `static_error_s`, so the loop settles with FB that much late, as the transistors do.
RSTN low holds the PFD in reset.

**Filter.** With the pump node v_in on C2, R1 to C1 (v_c1n) and R3 to C3 (v_ctrl):

    C2 v_in'   = i - (v_in - v_c1n)/R1 - (v_in - v_ctrl)/R3
    C1 v_c1n'  = (v_in - v_c1n)/R1
    C3 v_ctrl' = (v_in - v_ctrl)/R3

that is x' = A x + b i. Over a stretch h with i held,

    x(h) = e^(Ah) x(0) + h φ1(Ah) b i
    ∫v_ctrl = c [h φ1(Ah) x(0) + h² φ2(Ah) b i]

with φ1(z) = (e^z - 1)/z and φ2(z) = (e^z - 1 - z)/z². A is taken apart into its three real
modes once (one at zero, since the filter keeps its charge), so a stretch costs a few small
vector products. A cycle is cut into stretches at the pump's edges: the charge pulse and the
hold are each exact. PRE holds all three nodes at VMID.

**Noise in the plant.** Unless it is built with `noise=False` (as the step response is), the
plant carries every source of the noise budget, each from its own series drawn from the plant's
seed, so a run is reproducible. Cycle k gets:

| source | enters as | one-sided PSD |
|---|---|---|
| ring | Δf_k += f_b(v0) y_k over the time the ring runs | S_y = 2 f² L_ring(f) / f0², f0 = 4.0 GHz |
| vi | Δf_k += `ring_hz_per_a` i_k | S_i = `vi_a2_hz` |
| pump | i_k added to the pump's current while the loop is closed | `pump_a2_hz` |
| R1, R3 | v_k in series with the resistor, held over the cycle | 4kT R |
| reference | the next REF edge moved by x_k, so the cycle lasts T + x_(k+1) - x_k | white, σ = √(L_ref f_ref) / (2π f_ref) |
| divider | each FB edge when the ring's phase passes N + f x, a fresh x each edge | white, σ = `divider_s_rms` |

The buffer comes after the loop and is not in the plant. A held value is the source's mean over
its stretch h. Each source is a white floor and a sum of first-order sections j, each an
Ornstein-Uhlenbeck process of variance σ_j² and corner f_j carried from cycle to cycle exactly:

    x_j[k+1] = a_j x_j[k] + σ_j √(1 - a_j²) w,    a_j = exp(-2π f_j T)
    value_k  = Σ_j x_j[k] + √(S_w / 2h) w

with w independent standard normal draws (the white floor's mean over h has variance S_w / 2h).
Sampled once a cycle, the series has the one-sided PSD

    S(f) = S_w + Σ_j σ_j² 2T (1 - a_j²) / (1 - 2 a_j cos 2πfT + a_j²)

and S_w and σ_j² ≥ 0 are fitted to the source's spectrum between 10 kHz and f_ref/2 by
non-negative least squares on the relative error, with corners three a decade from 1 kHz to
25 MHz. Well below f_ref a section is the Lorentzian (2σ_j² / π f_j) / (1 + (f/f_j)²), so a
1/f part comes out as equal σ_j, and the decade below 10 kHz lets the fit follow vi's steeper
low end. On the committed tables the fit stays within 0.15 dB of every curve over the band.

**Phase window.** INWIN is high when the error of the last PFD pair, FB minus REF, lies
between `window_lo_s` and `window_hi_s` at the trim word (linear between the table's words).
Pairs close near REF edges on either side, so the latch takes the last pair closed between the
middle of the previous cycle and the middle of this one, and the plant returns that error
beside INWIN (`error`, None when no pair closed). The replica clock runs at `replica_hz` at its
own word WR (`wreplica`) while EN_BIAS and EN_REPLICA (`en_replica`, high unless driven) are high.

**Faults.** For the logic bench, a plant can be given faults between cycles: `replica_scale`
scales the replica's frequency (0 stops WCLK) and divides the window's edges by the same factor,
since the replica is built from the window's own stage; `band_forced` runs the ring in another
band than the pins say, and `n_forced` divides by another ratio than N.

## The logic's copy

`model.control` holds the band search, the pump trim and the window search as generators that
ask for a count and take it back. `Logic` drives them one reference cycle at a time around the
plant, with the sequencer's waits, the lock watch (64 consecutive INWIN, then 8 misses in a
row for loss of lock, INWIN blanked after any move of the window pin), the window's recount in lock
and the park on CAL_FAIL, the window's failure included. Its controls are the pins of pll_ctrl as the
analog sees them, cycle for cycle, and every wait and latency is a constant of the register
table (`model/regmap.py`, generated from `rtl/registers.txt` with the RTL's package):

| step | cycles | constants |
|---|---|---|
| reset release to the logic's first cycle | 2 | RESET_SYNC |
| bias, then ring | 96, 8 | BIAS_WAIT, RING_WAIT |
| one band count, setting to next setting | 75 | SETTLE_WAIT + BAND_CYCLES + COUNT_LATENCY |
| band search's result to the trim's first level | 1 | TRIM_GO_LATENCY |
| trim counts at VLO and VHI, then the code | 267 + 267 + 1 | SETTLE_WAIT + TRIM_CYCLES + COUNT_LATENCY, TRIM_DIVIDE_CYCLES |
| VMID before the loop closes | 32 | CLOSE_WAIT |
| one window count | 135 | WIN_WAIT + WCYCLES + COUNT_LATENCY |
| INWIN to the lock detector | 1 | INWIN_LATENCY |
| LOCK's first cycle to the first recount on the pins | 4097 | RECOUNT_CYCLES + 1 |
| between recounts, EN_REPLICA low | 4096 | RECOUNT_CYCLES |
| lock detector cycles blanked after a move of W | 5 | WIN_BLANK + INWIN_LATENCY |

A count is the number of FBCLK edges over its window of reference cycles, which starts
SETTLE_WAIT (or WIN_WAIT) cycles after the setting reaches the analog, and reaches the logic
COUNT_LATENCY cycles after the window ends. The window search starts with the band search and
runs beside it. With five band counts the loop closes in cycle 1024 of the logic.
`tests/test_model_timing.py` runs pll_ctrl in Icarus around the plant at N 16 on the committed
tt table and holds the model's pins equal to the RTL's in every cycle up to LOCK, and on through
the first recount with the replica slowed by 3% from LOCK on, so that W moves one word down.

`model.registers` puts the register block of rtl/regs.sv around `Logic` and the plant, one REF
cycle a bus access, for the bring-up code's shim (doc/bringup.md). It holds N, N_ERR, LOL and
the overrides, restarts the sequence on START or a legal write of N with the RTL's timing, and
drives the band, code and window pins through the overrides' muxes. The logic bench replays its
register traces on the RTL and compares every read. `Logic` alone has no restart (a write of N
or START), so it holds N from its start.

`calibrate_from_table` runs the same rules on counts taken as the logic's counter would hold
them for the table's frequencies (the floor of edges over the window), and the noise budget takes
its band and code from it. The bandwidth rows take every band and code that the counts can
give (below). The trim's constant
K, its count window and its code range come from `benches/trim.py`.

## Bandwidth and peaking

The pump puts its charge into the filter at the REF edges and holds nothing between them, so
the loop is sampled by impulses. At edge k the pump delivers q_k = Icp e_k, with e_k REF less
FB, and FB's shift at the later edges is the impulse response l(t) of T·L(s), where

    L(s) = Icp Kvco Z(s) / (N s)
    Z(s) = [1 / (s C2 + 1/(R1 + 1/sC1) + 1/(R3 + 1/sC3))] / (1 + s R3 C3)

is the continuous open loop with no delay. Sampled at the REF edges, with z = e^(sT),

    G(z) = Σ_{k≥1} l(kT) z^-k = Σ_m L(s + j2πm/T)
    H(z) = G(z) / (1 + G(z))

so the sampled open loop is L summed over its aliases. Z falls as 1/s² (C2, then R3 and C3),
so l(0) = 0: the charge of edge k first moves FB at edge k + 1, and the sum converges. Well
below f_ref/2 the aliases add little and G is close to L. `model.loop.sampled_open_loop`
takes G in closed form from the filter's three modes, Z(s) = g0/s + Σ_j gj/(s − pj) with
p1, p2 real and negative:

    G(z) = K [g0 T z^-1/(1 − z^-1)² + Σ_j (gj/pj)(1/(1 − e^(pj T) z^-1) − 1/(1 − z^-1))]
    K = T Icp Kvco / N

which is also the z-domain loop of the filter as the plant steps it. `sampled_response` gives
the bandwidth, the first frequency above the peak where |H(e^(j2πfT))| falls to 1/√2
(interpolated in log frequency on a grid of 500 points a decade up to f_ref/2), and the
peaking, the largest |H| in dB. The rows once took the PFD's sampling as a hold of half a cycle,
e^(-sT/2) in L, which adds phase lag the pump does not have and reads the bandwidth high
(DR-23): on the committed tt table at N 16 and VMID, with the pump gain the mean of UP and DN,
it gives 9.37 MHz where the sampled loop gives 8.58 (model, a hand run of both forms). The noise budget
carries its sources through the continuous L with no delay, whose aliases matter only near
f_ref/2, with the same pump gain.

**Pump gain.** With the reset overlap, UP and DN are both on for the reset width, and the side
whose edge came first stays on for the phase error as well. In lock the loop settles where the
side with the smaller current carries the longer pulse, and only that pulse's width moves with
the error, so the small-signal gain is the smaller of UP and DN (DR-24). The blocks bench
measures both per code at the pump levels 0.35, 0.5 and 0.65 VDD (`pump_levels_v`, `iu_up_a`,
`iu_dn_a`), and `Table.pump_gain(v)` is the smaller of the two, each linear between the levels
and held beyond them. The bandwidth rows take Icp = code × `pump_gain(VTUNE)`, and the plant
takes the same gain at its pump node, so its step response and the rows agree. `iu_a`, the
mean at VMID, is kept for the noise budget.

**Tuning curve.** Each band's frequency is a not-a-knot cubic spline through its seven VTUNE
points, carried on along its end slopes past VLO and VHI, and Kvco is the spline's slope. The
plant and the bandwidth rows use the same curve. Central differences on seven points read the
slope 1 to 3% low where a band is steepest, and straight segments put steps of about ±5% in it.

**Cases.** The figures are the worst over every N from 12 to 24, every band and code the logic
can pick at N, the VTUNE interval where that band can lock (`lock_interval`: the band search
leaves the band for a slower target past half the step to the slower band and one count under
its VMID frequency, and for a faster one past half the step to the faster band and one count
over it; the sweep takes the interval's ends and the table points inside it), and Icp at 0.94
and 1.06 of its nominal value, the ends of the pump current spread row (`PUMP_SPREAD`, 6%; the
loop design wants 3%, which the pump does not reach yet). The
osc bench's lock_gain_ratio row takes the same interval. The logic counts FBCLK edges
over a window of reference cycles. A ring that gives x edges over the window gives ⌊x⌋ or
⌊x⌋ + 1, whatever its phase, when x is not an integer. When x is an integer both ends of the
window can sit on an edge at once, so it gives x − 1, x or x + 1. `model.loop.calibrations`
runs the band search and the trim on every combination of the counts they ask for, so a band
count that ties within one with its neighbour's gives both bands, and a trim count within one
of a code boundary gives both codes (DR-25). On the made-up test table, for example, N 16 can
end in band 8 with code 24 or band 9 with code 25 (`tests/test_model_loop.py`).

`model.loop.response_at(table, n, code, kvco, vtune)` gives one case, for the loop bench's
comparison with its transistor run. `measure.step_response_figures` measures the same two
figures on a phase error series after a REF step, the transistors' or the plant's: FB's shift
after the step, normalised to settle at 1, is differenced into the loop's impulse response at
the REF edges, and its transform is H. On the made-up test table at N 16, band 8, code 24, the
plant's response to a 1 ps step and `sampled_response` at the plant's own gains agree within
0.01% in bandwidth and peaking (`tests/test_model_loop.py`, model).

## Lock time

Each N from 12 to 24 is brought up on the plant, noise on, from reset release, with start-up,
band search, trim, closing from VMID and the lock watch. The figure is the slowest N, from the
release of the reset pin (so the reset sync's two cycles are in) to the end of the cycle in
which LOCK rises:

    t_lock = T (RESET_SYNC + BIAS_WAIT + RING_WAIT + 5 × 75 + 1 + 2 × 267 + 1 + CLOSE_WAIT
                + acquisition + LOCK_CYCLES + INWIN_LATENCY)

where acquisition counts the closed cycles before the first INWIN of the 64 in a row, and a
band search that ends at band 0 or 15 takes a sixth count. The fixed part is 1114 cycles
(4.456 µs). `python -m model` prints the slowest N's breakdown in these terms. A run that has
not locked after 3000 cycles (12 µs) prints that horizon as a lower bound and says which N did
not lock.

## Step response

`model.loop.step_response` starts the plant in lock at the band, code and N given (by default
those the logic picks at N = 16), makes REF 50 ps late from edge 4 on, as the loop bench's
settling run does, and returns FB minus REF at every REF edge for 5·R1·C1 and one cycle past
the step. `model.loop.step_figures` measures any such series, the model's or the transistors':

- final value: the mean of the last 16 errors;
- overshoot: the largest excursion beyond the final value after the step, in % of the step
  (the final value less the first error after the step);
- settling time: from the stepped edge until the error stays within 5% of the step about the
  final value, interpolated between the cycles on either side.

`model.loop.difference_pct` gives the model's figure against the transistors' in % of the
transistors'. The specification, section 6, asks for agreement within 20%.

## Noise budget

The budget is taken at 4.0 GHz (N = 16) in the band and code the logic picks there, with Kvco
the table's local slope at the VTUNE of 4.0 GHz. Each source is carried to the output phase
and given as single-sideband L(f) from 10 kHz to 100 MHz. With G = L/(1+L) and
E = 1/(1+L):

| source | input | to output phase |
|---|---|---|
| reference | -150 dBc/Hz floor at 250 MHz | N² \|G\|² |
| pump | `pump_a2_hz`, A²/Hz at the pump node | \|Z · 2π Kvco/s · E\|² |
| R1 | 4kT R1 in series with C1, as the current 4kT R1 / \|R1 + 1/sC1\|² into the pump node | as the pump |
| R3 | 4kT R3, reaching VCTRL through 1 / (s C3 (R3 + 1/sC3 + Zrest)), Zrest the pump node's impedance without R3 | \|2π Kvco/s · E\|² |
| vi | `vi_a2_hz` × `ring_hz_per_a`² / f² | \|E\|² |
| ring | `ring_dbc_hz` | \|E\|² |
| divider | white FB jitter σ: (2π f0 σ)² / f_ref | \|G\|² |
| buffer | white output jitter σ: (2π f0 σ)² / f0 | 1 |

The table's noise curves are interpolated in log-log onto the analysis grid, which they must
cover. The rms jitter of each source and of their sum is √(2∫L df) / (2π f0). This is random
jitter estimated from simulated sensitivities and device noise, not measured in a transient.

The ring's curve comes from the blocks bench. With h(θ) the timing sensitivity of a stage's
output node at cycle phase θ and S_d(θ, f) = S_w,d(θ) + S_f,d(θ, f) the noise current that
device d of the stage puts on that node (`.noise` at the cycle's bias points, one device at a
time), three stages give

    L_ring(f) = 3 ω0² [ <h² Σ_d S_w,d> + Σ_d <h √S_f,d>² ] / (2 (2π f)²)

with <·> the mean over the cycle. A device's flicker is slow against the cycle, so each is one
source whose strength follows its own bias, and the devices are uncorrelated, so their terms
add in power. The pmos carries the rising edge and the nmos the falling one, where h has the
other sign, so a single mean of h √S over the stage's whole noise would let the two cancel.

### Phase error at the PFD

The random part of the phase error that INWIN judges is the budget carried to the PFD's error
e = t_FB - t_REF instead of to the output. A source inside the loop moves FB as it moves the
output, so its error is the output's timing noise, 2 L(f) / (2π f0)², integrated up to the
top of the table's grid (1 GHz). REF's white edge jitter reaches the error through -E and the
divider's through E, each as 2σ² / f_ref over the sampled band up to f_ref/2. The buffer does
not reach it. `model.noise.pfd_error` gives σ by source, and `model.loop.locked_errors` runs
the plant in lock with its noise on:

| σ at the PFD at N 16 (ps rms, estimate) | tt | ss | ff |
|---|---|---|---|
| budget through the error transfer | 2.46 | 2.18 | 2.51 |
| plant, 16384 locked cycles, seed 1 (hand run of `model.loop.locked_errors`, commit f478068) | 2.37 | 2.11 | 2.39 |

Run one source at a time on tt, the plant gives 0.93 to 1.01 of the budget's σ for each
(hand run). `tests/test_model_noise.py` holds the two within 15% on the committed tt table.

### False loss of lock

A locked loop must not drop LOCK on its own random error (DR-28). The lock watch drops it
after 8 misses of the window in a row, and the window must hold the static error at least
10 ps inside its edge on the error's side, so the check puts the static error exactly there
and adds the random error the budget predicts. `model.lockloss.false_losses` runs the logic's
rule (`model.control.loss_events`, locked at the start, back in lock after 64 hits in a row)
over 2^20 locked cycles, with the static error 10 ps inside the upper edge (four seeds) and
10 ps inside the lower one (four more seeds). The window's edges are those at the word the
window search ends on with the table's replica counts. Where a count can come out either side,
as at ff (words 44 and 45), the narrower window is taken. `false_lol_events` is the sum of
the eight runs' events, and the false_lock_loss row holds it at 0.

The plant would take minutes a corner for 2^20 cycles (DR-39), so the random error is a
synthesised series with the budget's spectrum instead. `pfd_error` also gives each source's
one-sided PSD at the PFD, the in-loop sources up to 1 GHz and REF and the divider up to
f_ref/2. The PFD samples the error once a cycle, so the sum of those densities is folded into
0..f_ref/2, each image |f + m f_ref| adding in, on the FFT's grid of 2^20 points
(`model.noise.folded`). `model.noise.gaussian_series` then gives every bin a complex Gaussian
amplitude of that bin's power from a fixed seed, and an inverse FFT turns it into the series.
Folding keeps the power, so the series' σ is the budget's. Its lag-1 correlation is 0.86 to
0.88, because half of the error's power lies below 8 MHz, near the loop's bandwidth. A series is periodic over
its length, which is harmless at 2^20 cycles against a correlation time of a few cycles.

`tests/test_model_noise.py` holds the series' σ within 10% of `pfd_error` on each committed
table, a white density's σ within 2% (up to f_ref/2, and folded from up to 2 f_ref), a narrow
band at 225 MHz folded to 25 MHz, and the lag-1 correlation of a slow density and of a white one.
A negative, NaN or missing density raises a ValueError. `tests/test_model_lockloss.py`
checks that the same check, with the static error on the edge, does count losses.

| at N 16 (model, random error an estimate) | tt | ss | ff |
|---|---|---|---|
| window word and edges (ps) | 23: -18.38, 18.13 | 12: -17.88, 16.88 | 44: -18.63, 19.13 |
| static error, upper and lower side (ps) | 8.13, -8.38 | 6.88, -7.88 | 9.13, -8.63 |
| random error at the PFD, budget / series (ps rms) | 2.285 / 2.279 to 2.289 | 2.009 / 2.004 to 2.013 | 2.288 / 2.281 to 2.291 |
| misses in the eight runs of 2^20 cycles | 55 | 3 | 56 |
| most misses in a row | 3 | 2 | 3 |
| LOL events (`false_lol_events`) | 0 | 0 | 0 |

These come from `python -m model` on the committed tables at commit 9ff6a0a, seeds 1 to 4 on
the upper side and 5 to 8 on the lower. The misses are what a Gaussian tail gives at 4.4σ (tt,
ff) and 5.0σ (ss), which expects 51, 3 and 52, and none comes near 8 in a row. The margin has room,
though not much. In a hand run of `false_losses` at the same commit, the first events came
with the static error 8 ps inside the edge at tt and ff (1 event each, 9 misses in a row at
most) and 7 ps at ss (2 events), and 9 ps gave none at any corner. The check takes under
2 CPU-seconds a corner. A blocks run at tt at the same commit (`signoff sim signoff/pll.toml
blocks --corner tt`, 6.3 CPU-minutes) remade the tt table from the schematic and gave the same
model figures, with `false_lol_events` 0 and the false_lock_loss row met. ss and ff were not run
through the blocks bench.

## Drift after calibration

The band and pump code are picked at the temperature where the part is calibrated, and from then
on the loop holds N f_ref with VCTRL alone. The ring's fixed current is a copy of the bias's,
which goes as absolute temperature at a fixed range word (1.71 times from -40 to 125 °C), so a
part that warms runs its ring faster and the loop walks VCTRL down, and a part that cools walks
it up. Once VCTRL passes VLO or VHI the band no longer reaches N f_ref, and lock is lost.
`python -m model` prints how far a part calibrated at the table's temperature can warm
(`drift_warm_k`) and cool (`drift_cool_k`) before that happens, the least over every N from 12
to 24 and every band and code the logic can pick there (`model.drift`).

The ring's frequency at a fixed band and VTUNE is taken to follow absolute temperature as

    f_b(v, T) = f_b(v, T_cal) (T / T_cal)^g(v)

with g falling linearly from 0.80 at VLO to 0.30 at VHI. The fixed current dominates at VLO,
while towards VHI the tuning branches, whose current hardly moves with temperature, carry a
growing share, and the ring's frequency follows its current to a power of about one half. The
values of g come from block tables measured at the far end of the temperature range from each
corner's own (`make temperature-tables`, kept in `model/tables/temperature/`). For every band,
ln(f_other / f_own) / ln(T_other / T_own) at VLO and at VHI gives:

| pair of block tables (blocks bench, schematic) | g at VLO, bands 0 to 15 | g at VHI, bands 0 to 15 |
|---|---|---|
| tt at 25 °C and at 125 °C | 0.689 to 0.738 | 0.173 to 0.224 |
| tt at 25 °C and at -40 °C | 0.756 to 0.773 | 0.231 to 0.265 |
| ss at 125 °C and at -40 °C | 0.677 to 0.709 | 0.198 to 0.240 |
| ff at -40 °C and at 125 °C | 0.714 to 0.745 | 0.158 to 0.208 |

The model takes the largest of these, rounded up, so the law errs on the side of less
tolerance. At the far tables' temperatures it moves the frequency at VLO and VHI further than
those tables show, by 0.7 to 7.9% of the frequency, in every band.
`tests/test_model_drift.py` holds g at or above every measured value and within 0.15 of it.

The corner tables are those of commit 9521397. The far tables were made at commits bf41697
(tt at 125 °C) and 447dd05 (the other three), whose uncommitted changes were in the model and
the documents only, so their circuits are those of the corner tables. The four runs took 30.1
CPU-minutes. The far tables of ss and ff are crossings, where the band plan misses its rows
(see the oscillator note), but the model still calibrates every N on them.

The loop holds N f_ref at the VTUNE v0 where f_b(v0, T) = N f_ref, so with T_cal in kelvin

    warm-up   = T_cal [(N f_ref / f_b(VLO, T_cal))^(1/g(VLO)) - 1]
    cool-down = T_cal [1 - (N f_ref / f_b(VHI, T_cal))^(1/g(VHI))]

At tt, for example, N 17 locks in band 5 at 0.321 V, and band 5 runs at 3.514 GHz at VLO, so
the ring must speed up by 4.25 / 3.514 = 1.209 at VLO before VCTRL reaches it. That takes
298 K × (1.209^(1/0.80) - 1), or 80 K. The least over every case at each table (model,
`make model` on the committed tables, and `python -m model` on the far ones):

| calibrated at | least warm-up to VLO | least cool-down to VHI |
|---|---|---|
| tt, 25 °C | 80.0 K, to 105 °C (N 17, band 5) | 114.7 K, past -40 °C (N 17, band 6) |
| ss, 125 °C | 43.4 K, past 125 °C (N 20, band 3) | 74.1 K, to 51 °C (N 22, band 3) |
| ff, -40 °C | 100.1 K, to 60 °C (N 24, band 1) | 106.7 K, past -40 °C (N 15, band 8) |
| tt, 125 °C | 60.8 K, past 125 °C | 88.0 K, to 37 °C |
| tt, -40 °C | 82.0 K, to 42 °C | 110.1 K, past -40 °C |
| ss, -40 °C | 70.0 K, to 30 °C | 85.4 K, past -40 °C |
| ff, 125 °C | 51.9 K, past 125 °C | 101.2 K, to 24 °C |

The tolerance is set by where the band search leaves the lock point, not by the calibration
temperature as such. A lock point low in its band, as at ss with N 20 in band 3 at 0.273 V, can
sit as low at any temperature, so the least of all, 43 K, applies everywhere. The datasheet
therefore states that the part must be recalibrated (a write of START) when its temperature
has moved by more than 40 K since the last calibration, or when LOL is set. A monitor that
flags VCTRL leaving its band's interval would make the rule the part's own, and a ring current
with a zero temperature coefficient would remove the drift.

The law is fitted to frequency and does not give Kvco after a drift, since the far tables show
the slope at VLO and VHI moving to between about half and twice its value over the temperature
range. For the bandwidth after a drift, `python -m model.drift TABLE FAR` takes the corner's
table and its far one together: every band frequency and pump current at a temperature between
them is a power of absolute temperature through both measured values, so both curves and their
slopes are met at the ends. For every case that the logic can pick on the corner's table it
finds VCTRL where the band gives N f_ref, takes Kvco and the pump gain there, and gives the
bandwidth and peaking at both ends of Icp's spread (`make model` writes
`build/model/drift_*.txt`). At 0 K this covers the lock points only, a narrower set than the
bandwidth rows' lock intervals:

| calibrated at, moving to | 0 K | 20 K | 40 K | 60 K | 80 K | first case past VLO or VHI |
|---|---|---|---|---|---|---|
| tt, 25 °C, warmer | 9.61 to 12.21 MHz | 9.28 to 11.58 | 8.83 to 10.93 | 7.71 to 10.18 | 6.28 to 9.20 | 91 K |
| tt, 25 °C, colder | 9.61 to 12.21 | 9.84 to 13.07 | 9.90 to 13.59 | 9.83 to 13.85 | | none by -40 °C |
| ss, 125 °C, colder | 8.40 to 12.06 | 8.62 to 13.18 | 8.81 to 14.10 | 9.06 to 14.62 | 9.27 to 14.95 | 100 K |
| ff, -40 °C, warmer | 9.59 to 12.43 | 9.45 to 11.95 | 9.24 to 11.47 | 8.85 to 10.83 | 7.80 to 10.24 | 112 K |

Peaking stays at or under 1.71 dB in every entry. The measured curves lose lock later than the
law's 80.0, 74.1 and 100.1 K, so the law is on the safe side by 11 to 26 K. The bandwidth
moves well before lock is lost. The largest is already over 12 MHz at 0 K, as the
bandwidth_high row is missed at every corner, and 40 K of cooling raises it by about 1.4 MHz
at tt and 2 MHz at ss. Warming lowers the least, under 8 MHz after 56 K at tt and 77 K at ff.
Within the 40 K of the rule above lock holds, the bandwidth stays between 8.4 and 14.1 MHz and
the peaking under 1.6 dB.

## Results

The figures below are from `make model`, which runs `python -m model` and `python -m model
--step` on the committed block tables. The blocks bench made those tables at commit 9521397
(seven VTUNE points a band, UP and DN apart, the ring's devices added in power, the pump
measured at 0.35, 0.5 and 0.65 VDD; each table's `generator` field names
its run). The step response is at N 16 in the band and code that the logic picks there.

| figure (model) | tt | ss | ff | limit |
|---|---|---|---|---|
| closed-loop bandwidth, least over the cases (MHz) | 9.14 | **7.36** | 9.35 | at least 8 |
| closed-loop bandwidth, largest over the cases (MHz) | **12.44** | **12.35** | **12.55** | at most 12 |
| peaking, largest over the cases (dB) | 1.13 | 1.03 | 1.50 | at most 2 |
| cases (N, band, code, VTUNE, Icp end) | 150 | 370 | 126 | |
| integrated jitter at 4.0 GHz, 10 kHz to 100 MHz (ps rms, estimate) | 2.25 | 1.98 | 2.25 | at most 4, ss only |
| random phase error at the PFD, budget / plant over 8192 locked cycles (ps rms, estimate) | 2.29 / 2.33 | 2.03 / 2.11 | 2.29 / 2.33 | |
| lock time from reset release, worst N (µs) | 4.89 | 5.23 | 4.71 | at most 6 |
| false loss-of-lock events, eight runs of 2^20 cycles at the lock margin | 0 | 0 | 0 | 0 |
| warm-up after calibration until VCTRL reaches VLO, least (K) | 86.0 | 46.5 | 108.1 | |
| cool-down after calibration until VCTRL reaches VHI, least (K) | 131.7 | 87.1 | 121.3 | |
| step response: overshoot (%) | 11.7 | 11.3 | 14.4 | |
| step response: settling to 5% (ns) | 195 | 217 | 172 | |

Bold figures miss their limit. The bandwidth rows miss at both ends by about 4% with Icp at the
pump spread row's 6%, and the loop note gives the cases and their causes. Integrated jitter,
lock time and peaking are met. vi is still the largest noise source: at ss it gives 1.20 of the
1.98 ps, then the ring 0.99, R3 0.95, R1 0.74, the pump 0.21 and the reference 0.10. R3 rose
from 6 to 7.9 kΩ when the loop was re-centred, and its share rose with it. Before vi's fixed
current got its own filtered mirror, vi gave 10.7 ps at ss (doc/failures.md, "vi output noise").

![Phase noise by source at ss, model estimate](plots/noise_ss.png)

The slowest N's lock time, in reference cycles, breaks down as follows (the `model:` lines of
the same runs). Only the acquisition differs between corners, and it stays inside the 250
cycles that the architecture allows it:

| corner, N | reset sync | bias | ring | band search | hand-over | trim | close | acquisition | lock run | INWIN sync | total |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 13 | 2 | 96 | 8 | 375 | 1 | 535 | 8 | 133 | 64 | 1 | 1223 |
| ss, 20 | 2 | 96 | 8 | 375 | 1 | 535 | 8 | 218 | 64 | 1 | 1308 |
| ff, 23 | 2 | 96 | 8 | 375 | 1 | 535 | 8 | 88 | 64 | 1 | 1178 |

The lock time hardly depends on the phase at which the loop closes. With the divider's phase
shifted by each sixteenth of a cycle at closing, at N 12, 16 and 24, a hand run of the plant
and the logic's copy on the tables of the earlier vi (before its split, and before the model
took the logic's latencies) gave 4.38 to 4.84 µs at tt, 4.89 to 5.11 at ss and 4.42 to 4.66
at ff.

The model takes 7 to 10 CPU-seconds a corner for its figures (commit f478068), and under a
second for the step response.

## Plots

`make plots` runs `python -m model.plots doc/plots` on the committed tt and ss tables and writes
four PNGs, each naming in a footnote the blocks run and commit that made its table:

| plot | what it shows |
|---|---|
| `lock_tt.png`, `lock_ss.png` | bring-up at N 16 from reset release on the plant with its noise on (seed 1, as the lock time): the ring's frequency, VTUNE and the phase error FB − REF once the loop has closed, with the sequence's steps and LOCK marked |
| `noise_tt.png`, `noise_ss.png` | phase noise at 4.0 GHz by source and in total, with each source's integrated jitter from 10 kHz to 100 MHz (random jitter, estimate) |

On the tables of commit 9521397, with the close wait of 32 cycles, the bring-up at N 16 locks
after 4.74 µs at tt and 5.21 µs at ss (`make plots`). The band search's candidates show as
steps of the ring's frequency at VMID, the trim as the two forced levels. The loop closes at
about 4.2 µs, and the phase error then settles into the window, 64 cycles before LOCK.

![Lock from reset release at ss, model](plots/lock_ss.png)
