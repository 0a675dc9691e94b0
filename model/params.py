"""Block table of one corner: what the block simulations measured, as the model reads it."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

BANDS = 16
TRIM_WORDS = 64

# forced levels of VTUNE, in VDD
LEVELS = (0.25, 0.5, 0.75)
LEVEL_TOLERANCE = 0.02

# what a loop table may leave out
LOOP_OPTIONAL = ("window_trim", "window_lo_s", "window_hi_s", "replica_hz", "vi_settle_s", "noise")


@dataclass(frozen=True)
class Noise:
    freq_hz: np.ndarray
    pump_a2_hz: np.ndarray
    vi_a2_hz: np.ndarray
    ring_hz_per_a: float
    ring_dbc_hz: np.ndarray
    divider_s_rms: float
    buffer_s_rms: float


@dataclass(frozen=True, eq=False, repr=False)
class Table:
    """band_hz holds a row for each of bands. A loop table holds the loop bench's band alone and
    may leave out LOOP_OPTIONAL, which then reads as a ValueError naming the field."""

    corner: str
    generator: str
    vdd_v: float
    temp_c: float
    f_ref_hz: float
    vtune_v: np.ndarray
    bands: tuple
    band_hz: np.ndarray
    iu_a: float
    pump_levels_v: np.ndarray
    iu_up_a: np.ndarray
    iu_dn_a: np.ndarray
    r1_ohm: float
    c1_f: float
    c2_f: float
    r3_ohm: float
    c3_f: float
    pfd_reset_s: float
    static_error_s: float
    window_trim: np.ndarray
    window_lo_s: np.ndarray
    window_hi_s: np.ndarray
    replica_hz: np.ndarray
    vi_settle_s: float
    noise: Noise

    def __getattribute__(self, name):
        value = object.__getattribute__(self, name)
        if value is None and name in LOOP_OPTIONAL:
            raise ValueError(f"block table of corner {self.corner}: field {name} is missing (a loop table)")
        return value

    def has(self, name):
        return object.__getattribute__(self, name) is not None

    def curve(self, band):
        """The band's frequencies at the VTUNE points."""
        if band not in self.bands:
            raise ValueError(f"block table of corner {self.corner}: field band_hz holds no band {band} "
                             f"(bands {', '.join(map(str, self.bands))})")
        return self.band_hz[self.bands.index(band)]

    @property
    def t_ref(self):
        return 1.0 / self.f_ref_hz

    def level(self, sel):
        """VTUNE forced by S1 S0 (0 VLO, 1 VMID, 2 or 3 VHI)."""
        return LEVELS[min(sel, 2)] * self.vdd_v

    def tuning(self, band):
        """The band's tuning curve: a not-a-knot cubic spline through the VTUNE points, so that its
        slope follows the curve's bend between them (central differences on seven points read the
        slope 1 to 3% low where the band is steepest)."""
        splines = self.__dict__.setdefault("_splines", {})
        if band not in splines:
            splines[band] = CubicSpline(self.vtune_v, self.curve(band))
        return splines[band]

    def frequency(self, band, vtune):
        """Ring frequency of a band on its tuning curve, and along the curve's end slopes beyond
        the VTUNE points, since the loop can carry VTUNE a little past VLO or VHI."""
        v, spline = self.vtune_v, self.tuning(band)
        vtune = min(max(vtune, 0.0), self.vdd_v)
        end = min(max(vtune, v[0]), v[-1])
        return float(spline(end) + (vtune - end) * spline(end, 1))

    def vtune_at(self, band, frequency):
        """VTUNE at which a band runs at frequency, by bisection on the table."""
        low, high = 0.0, self.vdd_v
        if not self.frequency(band, low) <= frequency <= self.frequency(band, high):
            raise ValueError(f"band {band} does not reach {frequency / 1e9:.4f} GHz")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.frequency(band, middle) < frequency:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def gains(self, band):
        """Kvco of a band at each VTUNE point, in Hz/V: the tuning curve's slope there."""
        return self.tuning(band)(self.vtune_v, 1)

    def gain(self, band, vtune):
        """Kvco of a band at vtune, the tuning curve's slope, held at the end slopes beyond it."""
        v = self.vtune_v
        return float(self.tuning(band)(min(max(vtune, v[0]), v[-1]), 1))

    def pump_gain(self, vtune):
        """Small-signal pump current per code at the pump output vtune: the smaller of UP and DN,
        since with the reset overlap only the longer pulse, that of the smaller current, moves
        with the phase error. Linear between the pump levels, held beyond them."""
        up = np.interp(vtune, self.pump_levels_v, self.iu_up_a)
        down = np.interp(vtune, self.pump_levels_v, self.iu_dn_a)
        return np.minimum(up, down) if np.ndim(vtune) else float(min(up, down))

    def window(self, word):
        """INWIN's lower and upper edge in phase error at a trim word."""
        lo = float(np.interp(word, self.window_trim, self.window_lo_s))
        hi = float(np.interp(word, self.window_trim, self.window_hi_s))
        return lo, hi

    def replica(self, word):
        """Window replica frequency at a trim word; None while there is no replica."""
        if len(self.replica_hz) == 0:
            return None
        return float(np.interp(word, self.window_trim, self.replica_hz))


def load(path):
    """The block table in a JSON file; ValueError naming the field where one is unusable."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: not a readable JSON block table ({error})") from error
    return parse(data, str(path))


def parse(data, source="block table"):
    if not isinstance(data, dict):
        raise ValueError(f"{source}: not a JSON object")
    fields = Fields(data, source)

    vdd = fields.positive("vdd_v")
    vtune = fields.array("vtune_v")
    if len(vtune) < 3 or np.any(np.diff(vtune) <= 0):
        fields.fail("vtune_v", "must hold at least three ascending points")
    for name, fraction in (("VLO", LEVELS[0]), ("VMID", LEVELS[1]), ("VHI", LEVELS[2])):
        if np.min(np.abs(vtune - fraction * vdd)) > LEVEL_TOLERANCE * vdd:
            fields.fail("vtune_v", f"has no point at {name} ({fraction} VDD)")
    if abs(vtune[0] - LEVELS[0] * vdd) > LEVEL_TOLERANCE * vdd or abs(vtune[-1] - LEVELS[2] * vdd) > LEVEL_TOLERANCE * vdd:
        fields.fail("vtune_v", "must run from VLO to VHI")

    loop = "bands" in data
    if loop:
        listed = fields.get("bands")
        if not isinstance(listed, list) or not listed or not all(
                isinstance(b, int) and not isinstance(b, bool) and 0 <= b < BANDS for b in listed):
            fields.fail("bands", f"must list bands within 0..{BANDS - 1}")
        if len(set(listed)) != len(listed):
            fields.fail("bands", "lists a band twice")
    else:
        listed = list(range(BANDS))
    rows = fields.get("band_hz")
    if not isinstance(rows, list) or len(rows) != len(listed):
        fields.fail("band_hz", f"must hold {len(listed)} lists")
    band_hz = np.array([fields.array(f"band_hz[{row}]", rows[row], len(vtune), positive=True)
                        for row in range(len(listed))])

    # UP and DN per code at each pump level
    levels = fields.array("pump_levels_v", positive=True)
    if np.any(np.diff(levels) <= 0):
        fields.fail("pump_levels_v", "must ascend")
    up = fields.array("iu_up_a", length=len(levels), positive=True)
    down = fields.array("iu_dn_a", length=len(levels), positive=True)

    # a loop table may leave out what the step response does not need
    present = {name: name in data or not loop for name in LOOP_OPTIONAL}
    trim_words = window_lo = window_hi = replica = None
    if present["window_trim"] or present["window_lo_s"] or present["window_hi_s"]:
        trim_words = fields.array("window_trim")
        if np.any(np.diff(trim_words) <= 0) or trim_words[0] < 0 or trim_words[-1] >= TRIM_WORDS:
            fields.fail("window_trim", f"must ascend within 0..{TRIM_WORDS - 1}")
        window_lo = fields.array("window_lo_s", length=len(trim_words))
        window_hi = fields.array("window_hi_s", length=len(trim_words))
        if np.any(window_hi <= window_lo):
            fields.fail("window_hi_s", "must lie above window_lo_s at every word")
    if present["replica_hz"]:
        replica = fields.array("replica_hz", positive=True, empty=True)
        if len(replica) not in (0, len(trim_words) if trim_words is not None else 0):
            fields.fail("replica_hz", "must be empty or hold a value at each window_trim word")
    settle = fields.number("vi_settle_s", least=0.0) if present["vi_settle_s"] else None
    noise = parse_noise(fields, source) if present["noise"] else None

    return Table(
        corner=fields.text("corner"),
        generator=fields.text("generator"),
        vdd_v=vdd,
        temp_c=fields.number("temp_c"),
        f_ref_hz=fields.positive("f_ref_hz"),
        vtune_v=vtune,
        bands=tuple(listed),
        band_hz=band_hz,
        iu_a=fields.positive("iu_a"),
        pump_levels_v=levels,
        iu_up_a=up,
        iu_dn_a=down,
        r1_ohm=fields.positive("r1_ohm"),
        c1_f=fields.positive("c1_f"),
        c2_f=fields.positive("c2_f"),
        r3_ohm=fields.positive("r3_ohm"),
        c3_f=fields.positive("c3_f"),
        pfd_reset_s=fields.number("pfd_reset_s", least=0.0),
        static_error_s=fields.number("static_error_s"),
        window_trim=trim_words,
        window_lo_s=window_lo,
        window_hi_s=window_hi,
        replica_hz=replica,
        vi_settle_s=settle,
        noise=noise,
    )


def parse_noise(fields, source):
    noise_data = fields.get("noise")
    if not isinstance(noise_data, dict):
        fields.fail("noise", "must be an object")
    noise_fields = Fields(noise_data, source, "noise.")
    freq = noise_fields.array("freq_hz", positive=True)
    if np.any(np.diff(freq) <= 0):
        noise_fields.fail("freq_hz", "must ascend")
    return Noise(
        freq_hz=freq,
        pump_a2_hz=noise_fields.array("pump_a2_hz", length=len(freq), positive=True),
        vi_a2_hz=noise_fields.array("vi_a2_hz", length=len(freq), positive=True),
        ring_hz_per_a=noise_fields.positive("ring_hz_per_a"),
        ring_dbc_hz=noise_fields.array("ring_dbc_hz", length=len(freq)),
        divider_s_rms=noise_fields.number("divider_s_rms", least=0.0),
        buffer_s_rms=noise_fields.number("buffer_s_rms", least=0.0),
    )


MISSING = object()


class Fields:
    """Typed reads from one JSON object, each failure naming its field."""

    def __init__(self, data, source, prefix=""):
        self.data = data
        self.source = source
        self.prefix = prefix

    def fail(self, name, why):
        raise ValueError(f"{self.source}: field {self.prefix}{name} {why}")

    def get(self, name):
        if name not in self.data:
            self.fail(name, "is missing")
        return self.data[name]

    def text(self, name):
        value = self.get(name)
        if not isinstance(value, str) or not value.strip():
            self.fail(name, "must be a non-empty string")
        return value

    def number(self, name, value=MISSING, least=None):
        value = self.get(name) if value is MISSING else value
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(name, f"must be a finite number, not {value!r}")
        if least is not None and value < least:
            self.fail(name, f"must be at least {least}, not {value!r}")
        return float(value)

    def positive(self, name):
        value = self.number(name)
        if value <= 0:
            self.fail(name, f"must be positive, not {value!r}")
        return value

    def array(self, name, value=MISSING, length=None, positive=False, empty=False):
        value = self.get(name) if value is MISSING else value
        if not isinstance(value, list) or (not value and not empty):
            self.fail(name, "must be a non-empty list of numbers")
        if length is not None and len(value) != length:
            self.fail(name, f"must hold {length} values, not {len(value)}")
        for index, item in enumerate(value):
            self.number(f"{name}[{index}]", item)
            if positive and item <= 0:
                self.fail(f"{name}[{index}]", f"must be positive, not {item!r}")
        return np.array(value, dtype=float)
