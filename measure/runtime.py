"""Simulator time per accepted time step, from an ngspice log with `rusage` output."""

import re

from .error import MeasurementError

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
TRANSIENT = re.compile(rf"^\s*Transient analysis time\s*=\s*{NUMBER}\s*$", re.M)
TOTAL = re.compile(rf"^\s*Total analysis time \(seconds\)\s*=\s*{NUMBER}\s*$", re.M)
ACCEPTED = re.compile(rf"^\s*Accepted timepoints\s*=\s*(\d+)\s*$", re.M)


def ms_per_step(log):
    """Milliseconds of analysis per accepted time point, from the log's last rusage report.

    ngspice 45 prints "Transient analysis time = s" and "Accepted timepoints = n" for
    `rusage all` (or `rusage trantime accept`, or `.option acct` in batch mode); both add up
    over the runs of one circuit until a `reset`, so the last pair covers the same runs. Where
    only "Total analysis time (seconds)" is printed, that is used.
    """
    seconds = TRANSIENT.findall(log) or TOTAL.findall(log)
    points = ACCEPTED.findall(log)
    if not seconds or not points:
        raise MeasurementError("the log holds no analysis time and accepted timepoints (rusage all)")
    if int(points[-1]) == 0:
        raise MeasurementError("the log reports no accepted timepoints")
    return 1e3 * float(seconds[-1]) / int(points[-1])
