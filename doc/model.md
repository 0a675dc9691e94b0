# The phase model and the noise budget

The model in `model/` runs the loop one reference cycle at a time from what the block
simulations measured at a corner. It closes the loop around the same calibration and lock rule
as the logic, gives bandwidth, peaking and lock time, and carries each noise source through its
transfer function to the output. Its only input is the corner's block table, written by the
blocks bench and read by `model.params.load`, which refuses a table with a field missing, of
the wrong length or not a finite number, and names that field.

    python -m model TABLE.json [--png FILE]

prints `bw_min_mhz`, `bw_max_mhz`, `peaking_db`, `jitter_rms_ps` and `lock_time_us` as
`name = value` lines, with `model:` lines that say which N, band, code and VTUNE set each worst
figure. `--png` writes the phase noise by source. `--step` prints only the step response's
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
code × Iu while only UP is high and the same negative while only DN is high. The overlap at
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
the loop analysis and the noise budget take their band and code from it. The trim's constant
K, its count window and its code range come from `benches/trim.py`.

## Bandwidth and peaking

The loop gain is

    L(s) = Icp/2π · Z(s) · 2π Kvco/s · 1/N · e^(-sT/2)
    Z(s) = [1 / (s C2 + 1/(R1 + 1/sC1) + 1/(R3 + 1/sC3))] / (1 + s R3 C3)

with the PFD's sampling as half a reference period of delay. The closed-loop response is
H = L/(1 + L). The bandwidth is the first frequency above the peak where |H| falls to
1/√2 (interpolated in log frequency on a grid of 500 points a decade), and the peaking is the
largest |H| in dB. For every N from 12 to 24 the band and code are those the logic picks at N,
and Kvco takes the table's local slope at every VTUNE point of that band, since the band's
lock point can sit anywhere between VLO and VHI. The figures are the worst over all of these.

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

Model figures from `make model`, which runs `python -m model` and `python -m model --step` on
the committed block tables (blocks bench runs with the split vi and the window replica; each
table's `generator` field names its run). The step response is at N 16 in the band and code
that the logic picks there.

| figure (model) | tt | ss | ff | limit |
|---|---|---|---|---|
| bandwidth, least (MHz) | 9.09 | 8.72 | 8.62 | at least 8 |
| bandwidth, largest (MHz) | 9.58 | 10.01 | 9.81 | at most 12 |
| peaking (dB) | 1.30 | 1.08 | 1.79 | at most 2 |
| integrated jitter at 4.0 GHz, 10 kHz to 100 MHz (ps rms, estimate) | 2.43 | 2.14 | 2.47 | at most 4, ss only |
| lock time from reset release, worst N (µs) | 4.86 | 5.19 | 4.62 | at most 6 |
| step response: overshoot (%) | 13.5 | 12.8 | 16.7 | |
| step response: settling to 5% (ns) | 244 | 273 | 210 | |

The worst bandwidth and peaking sit at the ends of a band's VTUNE range, where its local gain
is furthest from the average gain that the trim measures:

| corner | least bandwidth (and largest peaking) | largest bandwidth |
|---|---|---|
| tt | N 17, band 5, code 27, VHI, Kvco 5.10 GHz/V, 1.30 dB | N 20, band 3, code 28, VLO, 6.06 GHz/V |
| ss | N 12, band 11, code 47, VMID, 2.10 GHz/V, 1.08 dB | N 17, band 6, code 51, VLO, 3.13 GHz/V |
| ff | N 12, band 11, code 21, 0.55 V, 4.25 GHz/V, 1.79 dB | N 24, band 1, code 21, VLO, 9.57 GHz/V |

Over N 12 to 24 the trim picks codes 27 to 29 at tt, 47 to 51 at ss and 21 to 22 at ff, inside
its range of 15 to 60 (the `model:` lines of the same runs).

Bandwidth, peaking, integrated jitter and lock time meet the specification at every corner,
with ff's peaking the closest (1.79 dB against 2). vi is still the largest noise source: at ss
it gives 1.40 of the 2.14 ps, then the ring 1.12, R3 0.87, R1 0.72, the pump 0.24 and the
reference 0.10. Before vi's fixed current got its own filtered mirror, vi gave 10.7 ps at ss
(doc/failures.md, "vi output noise").

![Phase noise by source at ss, model estimate](plots/noise_ss.png)

The lock time hardly depends on the phase at which the loop closes. With the divider's phase
shifted by each sixteenth of a cycle at closing, at N 12, 16 and 24, a hand run of the plant
and the logic's copy on the tables of the earlier vi (before its split) gave 4.38 to 4.84 µs at
tt, 4.89 to 5.11 at ss and 4.42 to 4.66 at ff.

The model takes about 5 CPU-seconds a corner for its figures, of which the thirteen
bring-ups take about 4, and under a second for the step response.
