"""Measurements on the loop's ngspice waveforms: edges, lock, ratio, step response, spur and jitter."""

from .error import MeasurementError
from .waveform import read_wrdata
from .edges import crossings, rise_slew
from .lock import phase_errors, lock_error, ratio, drift, correction, counts, frequency
from .response import Response, step_response_figures
from .tie import TimeIntervalError, time_interval_error, deterministic_jitter
from .spur import Spur, reference_spur
from .runtime import ms_per_step
from .plot import lock_transient_png

__all__ = ["MeasurementError", "read_wrdata", "crossings", "rise_slew", "phase_errors", "lock_error", "ratio", "drift", "correction", "counts", "frequency",
           "Response", "step_response_figures",
           "TimeIntervalError", "time_interval_error", "deterministic_jitter", "Spur", "reference_spur",
           "ms_per_step", "lock_transient_png"]
