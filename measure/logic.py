"""Results of the logic bench: the reset test's log and the cocotb bench's checks."""

import json
import re

from .error import MeasurementError

UNKNOWN = re.compile(r"^unknown (\S+) at (\d+)$")
SAMPLES = re.compile(r"^samples (\d+)$")
TOTAL = re.compile(r"^unknown bits (\d+)$")
FINISH = re.compile(r"\$finish called at \d+")


def reset_unknowns(text):
    """Output bits of the reset test that were ever x or z, from its log.

    The log must have run to $finish, sampled at least once and list every unknown bit it
    counts; anything else it prints is a fault of the test.
    """
    names, samples, totals, finished = set(), [], [], False
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("VCD info"):
            continue
        if FINISH.search(line):
            finished = True
        elif match := UNKNOWN.match(line):
            names.add(match.group(1))
        elif match := SAMPLES.match(line):
            samples.append(int(match.group(1)))
        elif match := TOTAL.match(line):
            totals.append(int(match.group(1)))
        else:
            raise MeasurementError(f"reset test: unexpected line '{line}'")
    if not finished:
        raise MeasurementError("reset test: the simulation did not reach $finish")
    if len(samples) != 1 or samples[0] == 0:
        raise MeasurementError("reset test: no count of samples")
    if len(totals) != 1:
        raise MeasurementError("reset test: no count of unknown bits")
    if totals[0] != len(names):
        raise MeasurementError(f"reset test: {totals[0]} unknown bits counted, {len(names)} listed")
    return totals[0]


def bench_failures(text):
    """Failed checks of the cocotb bench's results file, and the checks themselves.

    The file must be complete (the bench wrote its last check) and hold at least one check.
    """
    try:
        data = json.loads(text)
        complete = data["complete"]
        checks = data["checks"]
        failures = 0
        for check in checks:
            if not isinstance(check["name"], str) or not isinstance(check["passed"], bool):
                raise TypeError(check)
            failures += not check["passed"]
    except (ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"logic bench: garbled results ({error})") from None
    if complete is not True:
        raise MeasurementError(f"logic bench: the run stopped after {len(checks)} checks")
    if not checks:
        raise MeasurementError("logic bench: no check ran")
    return failures, checks
