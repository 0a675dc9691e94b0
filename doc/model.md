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

prints `bw_min_mhz`, `bw_max_mhz`, `peaking_db`, `jitter_rms_ps` and `lock_time_us` as
`name = value` lines, with `model:` lines that say which N, band, code, VTUNE and end of the
pump spread set each worst figure. `--png` writes the phase noise by source. `--step` prints only the step response's
`step_overshoot_pct` and `step_settling_ns` (below), at the band and code the logic picks at
N 16 unless `--band` and `--code` are given. A table it cannot use, or a calibration that
fails at some N, ends it with exit code 1. It takes about 7 CPU-seconds a corner, nearly all of
it in the thirteen bring-ups.

## The plant

`model.plant.Plant` is the analog part as the logic sees it. Each call of `cycle(controls)`
runs from one REF rising edge to the next and returns the FBCLK edges of that cycle, the INWIN
that the phase window latched, and the replica's clock edges.

**Ring.** Band b runs at f_b(VTUNE), linear between the table's VTUNE points and along the end
segments beyond them. While CAL is high VTUNE is the forced level (0.25, 0.5 or 0.75 VDD) and
the frequency is constant over the cycle. In the closed loop VTUNE is VCTRL, and the ring is
linearised about the cycle's starting VCTRL v0:

    f(t) = f_b(v0) + K0 (v_ctrl(t) - v0),    K0 = df_b/dv at v0

so the ring's phase over a stretch of the cycle is f_b(v0) h + K0 (∫v_ctrl dt - v0 h), with the
integral taken exactly from the filter's state (below). The ring counts only once EN_BIAS and
EN_RING have both been high for `vi_settle_s`. The ring's white-FM floor is added as a random
phase step each cycle, of variance c·t over the t the ring ran, with
c = min over the table's grid of L(f)·f²/f0² (fixed seed, off for the step response).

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

**Phase window.** INWIN is high when the error of the last PFD pair, FB minus REF, lies
between `window_lo_s` and `window_hi_s` at the trim word (linear between the table's words).
Pairs close near REF edges on either side, so the latch takes the last pair closed between the
middle of the previous cycle and the middle of this one, and the plant returns that error
beside INWIN (`error`, None when no pair closed). The replica clock runs at `replica_hz` at the
trim word while EN_BIAS and EN_REPLICA (`en_replica`, high unless driven) are high.

## The logic's copy

`model.control` holds the band search, the pump trim and the window search as generators that
ask for a count and take it back. `Logic` drives them one reference cycle at a time around the
plant, with the sequencer's waits, the lock watch (64 consecutive INWIN, then 4 misses in any
16 for loss of lock) and the park on CAL_FAIL. INWIN reaches the lock watch two cycles late,
as through the two flops of its crossing. A count is the number of FBCLK edges over its window
of reference cycles. `calibrate_from_table` runs the same rules on counts taken as the logic's
counter would hold them for the table's frequencies (the floor of edges over the window), and
the noise budget takes its band and code from it. The bandwidth rows take every band and code
that the counts can give (below). The trim's constant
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
it gives 9.37 MHz where the sampled loop gives 8.58 (model, a hand run of both forms). The noise budget still uses that form of L.

**Pump gain.** With the reset overlap, UP and DN are both on for the reset width, and the side
whose edge came first stays on for the phase error as well. In lock the loop settles where the
side with the smaller current carries the longer pulse, and only that pulse's width moves with
the error, so the small-signal gain is the smaller of UP and DN (DR-24). The blocks bench
measures both per code at the pump levels 0.25, 0.5 and 0.75 VDD (`pump_levels_v`, `iu_up_a`,
`iu_dn_a`), and `Table.pump_gain(v)` is the smaller of the two, each linear between the levels
and held beyond them. The bandwidth rows take Icp = code × `pump_gain(VTUNE)`, and the plant
takes the same gain at its pump node, so its step response and the rows agree. `iu_a`, the
mean at VMID, is kept for the noise budget.

**Cases.** The figures are the worst over every N from 12 to 24, every band and code the logic
can pick at N, every VTUNE point of the band (Kvco the table's local slope there, since the
lock point can sit anywhere between VLO and VHI), and Icp at 0.97 and 1.03 of its nominal
value, the ends of the pump current spread row (`PUMP_SPREAD`). The logic counts FBCLK edges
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

Each N from 12 to 24 is brought up on the plant from reset release, with start-up, band search,
trim, closing from VMID and the lock watch. The figure is the slowest N, from reset release to
the end of the cycle in which LOCK rises. A run that has not locked after 3000 cycles (12 µs)
prints that horizon as a lower bound and says which N did not lock.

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

## Results

The committed block tables were written before the blocks bench measured UP and DN apart,
so the model refuses them (field `pump_levels_v` is missing) until `make tables` writes them
again, and no bandwidth or peaking is given here. The figures below are from `make model`,
which runs `python -m model` and `python -m model --step` on those tables, as it ran before the
sampled bandwidth and the pump's two sides (blocks bench runs with the split vi and the window
replica; each table's `generator` field names its run), with the pump gain then the mean of UP
and DN. The step response is at N 16 in the band and code that the logic picks there.

| figure (model) | tt | ss | ff | limit |
|---|---|---|---|---|
| integrated jitter at 4.0 GHz, 10 kHz to 100 MHz (ps rms, estimate) | 2.43 | 2.14 | 2.47 | at most 4, ss only |
| lock time from reset release, worst N (µs) | 4.86 | 5.19 | 4.62 | at most 6 |
| step response: overshoot (%) | 13.5 | 12.8 | 16.7 | |
| step response: settling to 5% (ns) | 244 | 273 | 210 | |

Integrated jitter and lock time met the specification at every corner. vi is still the
largest noise source: at ss it gives 1.40 of the 2.14 ps, then the ring 1.12, R3 0.87, R1 0.72,
the pump 0.24 and the reference 0.10. Before vi's fixed current got its own filtered mirror, vi gave 10.7 ps at ss
(doc/failures.md, "vi output noise").

![Phase noise by source at ss, model estimate](plots/noise_ss.png)

The lock time hardly depends on the phase at which the loop closes. With the divider's phase
shifted by each sixteenth of a cycle at closing, at N 12, 16 and 24, a hand run of the plant
and the logic's copy on the tables of the earlier vi (before its split) gave 4.38 to 4.84 µs at
tt, 4.89 to 5.11 at ss and 4.42 to 4.66 at ff.

The model takes about 5 CPU-seconds a corner for its figures, of which the thirteen
bring-ups take about 4, and under a second for the step response.
