"""Phase noise budget at 4.0 GHz: each source's PSD carried through its transfer function."""

import math
from dataclasses import dataclass

import numpy as np

from .control import calibrate_from_table
from .loop import CalibrationFailed, LoopFilter, open_loop

N = 16
F_LOW, F_HIGH = 10e3, 100e6
POINTS = 2001

from .plant import BOLTZMANN, REFERENCE_DBC_HZ

SOURCES = ("reference", "pump", "R1", "R3", "vi", "ring", "divider", "buffer")


@dataclass
class Budget:
    corner: str
    f0_hz: float
    band: int
    code: int
    vtune_v: float
    kvco_hz_v: float
    freq_hz: np.ndarray
    dbc_hz: dict
    jitter_s: dict
    total_dbc_hz: np.ndarray
    total_jitter_s: float


def integrated_jitter(freq, dbc_hz, f0):
    """RMS jitter (s) of single-sideband phase noise L(f) over freq: sqrt(2 int L df) / (2 pi f0)."""
    freq = np.asarray(freq, float)
    level = 10 ** (np.asarray(dbc_hz, float) / 10)
    if freq.ndim != 1 or freq.shape != level.shape or len(freq) < 2:
        raise ValueError("phase noise needs one frequency grid and one level at each point")
    if np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(level)):
        raise ValueError("phase noise grid must ascend and its levels be finite")
    variance = 2 * float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(freq)))
    return math.sqrt(variance) / (2 * math.pi * f0)


def on_grid(freq, table_freq, values, logarithmic=True):
    """A table's noise curve on the analysis grid, interpolated in log-log (or dB-log)."""
    if freq[0] < table_freq[0] * (1 - 1e-9) or freq[-1] > table_freq[-1] * (1 + 1e-9):
        raise ValueError(f"noise grid {table_freq[0]:.3g}..{table_freq[-1]:.3g} Hz does not cover "
                         f"{freq[0]:.3g}..{freq[-1]:.3g} Hz")
    x = np.log(freq)
    if logarithmic:
        return np.exp(np.interp(x, np.log(table_freq), np.log(values)))
    return np.interp(x, np.log(table_freq), values)


def filter_transfers(loop_filter, s):
    """VCTRL per pump current, and per noise voltage in series with R1 and with R3, loop open."""
    r1, c1, c2, r3, c3 = loop_filter.r1, loop_filter.c1, loop_filter.c2, loop_filter.r3, loop_filter.c3
    impedance = loop_filter.impedance(s)

    # R1's voltage drives its own branch's current into the pump node; R3's current runs
    # through C3 and back through the rest of the filter
    rest = 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)))
    return {
        "pump": impedance,
        "R1": impedance / (r1 + 1 / (s * c1)),
        "R3": 1 / (s * c3 * (r3 + 1 / (s * c3) + rest)),
    }


def budget(table, n=N, freq=None):
    """Output phase noise by source at n f_ref, in the band and code the logic picks there."""
    freq = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), POINTS) if freq is None else np.asarray(freq)
    chosen = calibrate_from_table(table, n)
    if chosen.failed:
        raise CalibrationFailed(f"calibration fails at N {n}")
    f0 = n * table.f_ref_hz
    vtune = table.vtune_at(chosen.band, f0)
    kvco = table.gain(chosen.band, vtune)
    icp = chosen.code * table.pump_gain(vtune)
    loop_filter = LoopFilter.of(table)
    noise = table.noise

    # transfer functions to the output phase
    s = 2j * np.pi * freq
    gain = open_loop(freq, icp, kvco, n, loop_filter)
    low_pass = np.abs(gain / (1 + gain)) ** 2
    high_pass = np.abs(1 / (1 + gain)) ** 2
    per_volt = np.abs(2 * np.pi * kvco / s / (1 + gain)) ** 2

    to_vctrl = filter_transfers(loop_filter, s)
    thermal = 4 * BOLTZMANN * (table.temp_c + 273.15)

    # each source as single-sideband L(f) = S_phi / 2
    ssb = {
        "reference": 10 ** (REFERENCE_DBC_HZ / 10) * n ** 2 * low_pass,
        "pump": on_grid(freq, noise.freq_hz, noise.pump_a2_hz) * np.abs(to_vctrl["pump"]) ** 2 * per_volt / 2,
        "R1": thermal * loop_filter.r1 * np.abs(to_vctrl["R1"]) ** 2 * per_volt / 2,
        "R3": thermal * loop_filter.r3 * np.abs(to_vctrl["R3"]) ** 2 * per_volt / 2,
        "vi": on_grid(freq, noise.freq_hz, noise.vi_a2_hz) * noise.ring_hz_per_a ** 2 / freq ** 2 * high_pass / 2,
        "ring": 10 ** (on_grid(freq, noise.freq_hz, noise.ring_dbc_hz, logarithmic=False) / 10) * high_pass,
        "divider": (2 * math.pi * f0 * noise.divider_s_rms) ** 2 / table.f_ref_hz * low_pass,
        "buffer": np.full(len(freq), (2 * math.pi * f0 * noise.buffer_s_rms) ** 2 / f0),
    }
    floor = 1e-300
    dbc = {name: 10 * np.log10(np.maximum(level, floor)) for name, level in ssb.items()}
    total = 10 * np.log10(np.maximum(sum(ssb.values()), floor))
    jitter = {name: integrated_jitter(freq, value, f0) for name, value in dbc.items()}
    return Budget(table.corner, f0, chosen.band, chosen.code, vtune, kvco, freq, dbc, jitter, total,
                  integrated_jitter(freq, total, f0))


@dataclass
class ErrorBudget:
    freq_hz: np.ndarray
    sigma_s: dict
    total_sigma_s: float
    density_s2_hz: dict

    def total_density(self):
        """The one-sided PSD of the whole random error (s^2/Hz) on freq_hz."""
        missing = [name for name in SOURCES if name not in self.density_s2_hz]
        if missing:
            raise ValueError(f"the error budget has no density for {', '.join(missing)}")
        return sum(np.asarray(self.density_s2_hz[name], float) for name in SOURCES)


def pfd_error(table, n=N):
    """The random part of the phase error at the PFD (FB minus REF, s rms) by source, and its
    one-sided PSD by source.

    A source inside the loop moves FB as it moves the output, so its error has the output's
    timing noise, S_e = 2 L(f) / (2 pi f0)^2, taken up to the top of the table's noise grid.
    REF's and the divider's white edge jitter reach the error through E = 1/(1+L) (REF's with
    the opposite sign), S_e = |E|^2 2 sigma^2 / f_ref over the sampled band up to f_ref/2, and
    their densities are zero above it. The buffer comes after the loop.
    """
    freq = np.logspace(math.log10(F_LOW), math.log10(table.noise.freq_hz[-1]), POINTS)
    result = budget(table, n, freq)
    f0 = result.f0_hz
    loop_filter = LoopFilter.of(table)
    gain = open_loop(freq, result.code * table.pump_gain(result.vtune_v), result.kvco_hz_v, n, loop_filter)
    high_pass = np.abs(1 / (1 + gain)) ** 2

    def sigma(density, top=np.inf):
        inside = freq <= top
        return math.sqrt(float(np.sum((density[inside][1:] + density[inside][:-1]) / 2 * np.diff(freq[inside]))))

    densities, sigmas = {}, {}
    for name in ("pump", "R1", "R3", "vi", "ring"):
        densities[name] = 2 * 10 ** (result.dbc_hz[name] / 10) / (2 * math.pi * f0) ** 2
        sigmas[name] = sigma(densities[name])
    level = 10 ** (REFERENCE_DBC_HZ / 10)
    edges = {"reference": math.sqrt(level * table.f_ref_hz) / (2 * math.pi * table.f_ref_hz),
             "divider": table.noise.divider_s_rms}
    sampled = table.f_ref_hz / 2
    for name, jitter in edges.items():
        density = high_pass * 2 * jitter ** 2 / table.f_ref_hz
        sigmas[name] = sigma(density, sampled)
        densities[name] = np.where(freq <= sampled, density, 0.0)
    densities["buffer"] = np.zeros(len(freq))
    sigmas["buffer"] = 0.0
    return ErrorBudget(freq, sigmas, math.sqrt(sum(value ** 2 for value in sigmas.values())), densities)


def folded(freq, density, period, cycles):
    """A one-sided PSD as a sample taken once a period sees it, on the FFT's bins k / (cycles
    period) from 0 to 1 / (2 period): every image |f + m/period| adds in. Zero off the grid."""
    freq = np.asarray(freq, float)
    density = np.asarray(density, float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise ValueError("a noise density needs one frequency grid and one value at each point")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("a noise density's frequency grid must be positive and ascend")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("a noise density that is not a finite number of zero or more")
    if cycles < 4 or cycles % 2:
        raise ValueError(f"a series of {cycles} cycles: the FFT needs an even count of at least 4")
    rate = 1 / period
    bins = np.arange(cycles // 2 + 1) * rate / cycles
    result = np.zeros(bins.size)
    for image in range(int(freq[-1] // rate) + 1):
        for shifted in (image * rate + bins, (image + 1) * rate - bins):
            result += np.interp(shifted, freq, density, left=0.0, right=0.0)
    return bins, result


def gaussian_series(freq, density, period, cycles, seed):
    """A stationary Gaussian series, one value a period, whose one-sided PSD is density folded
    into 0..1/(2 period); zero mean, and periodic over its length, as an FFT makes it."""
    bins, level = folded(freq, density, period, cycles)
    step = bins[1]
    rng = np.random.default_rng(seed)

    # the inverse FFT turns bin j into (2/cycles) Re(X_j e^(2 pi i j k / cycles)), so X_j =
    # (cycles/2) sqrt(S_j step) (a + ib) gives that bin's share S_j step; the Nyquist bin is
    # real and half as wide
    spectrum = cycles / 2 * np.sqrt(level * step) * (rng.standard_normal(bins.size) + 1j * rng.standard_normal(bins.size))
    spectrum[0] = 0.0
    spectrum[-1] = cycles * math.sqrt(level[-1] * step / 2) * rng.standard_normal()
    return np.fft.irfft(spectrum, n=cycles)


def plot(result, path, note=None, dpi=90):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7.5, 4.8))
    for name in SOURCES:
        axes.semilogx(result.freq_hz, result.dbc_hz[name],
                      label=f"{name} ({result.jitter_s[name] * 1e12:.2f} ps)")
    axes.semilogx(result.freq_hz, result.total_dbc_hz, color="black", linewidth=2,
                  label=f"total ({result.total_jitter_s * 1e12:.2f} ps)")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    top = float(np.max(result.total_dbc_hz))
    axes.set_ylim(top - 80, top + 10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    axes.text(0.99, 0.97, f"integrated jitter {result.total_jitter_s * 1e12:.2f} ps rms\n(random jitter, estimate)",
              transform=axes.transAxes, ha="right", va="top", fontsize=8)
    axes.set_title(f"Phase noise by source at {result.f0_hz / 1e9:.1f} GHz, {result.corner}: "
                   "model estimate, rms jitter 10 kHz to 100 MHz", fontsize=10)
    if note:
        figure.text(0.01, 0.005, note, fontsize=6.5, color="0.3")
    figure.tight_layout(rect=(0, 0.02 if note else 0, 1, 1))
    figure.savefig(path, dpi=dpi)
    plt.close(figure)
