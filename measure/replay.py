"""Bring-up register traces and their replay on the RTL: parsing, and every read compared."""

import json
import re
from dataclasses import dataclass, field

from .error import MeasurementError

HEADER = ("table", "seed", "reset", "n", "expect")
ACCESS = re.compile(r"^(\d+) ([RW]) 0x([0-9a-f]{2}) 0x([0-9a-f]{2})$")
END = re.compile(r"^end ([a-z_]+) (\d+)$")
ADDRESSES = 16


@dataclass(frozen=True)
class Access:
    cycle: int
    kind: str
    address: int
    data: int


@dataclass
class Trace:
    header: dict
    accesses: list = field(default_factory=list)
    result: str = ""
    cycles: int = 0

    @property
    def reads(self):
        return [access for access in self.accesses if access.kind == "R"]


@dataclass(frozen=True)
class Mismatch:
    cycle: int
    address: int
    expected: int
    observed: int | None

    def __str__(self):
        seen = "x" if self.observed is None else f"{self.observed:#04x}"
        return f"cycle {self.cycle}, address {self.address:#04x}: model {self.expected:#04x}, RTL {seen}"


def parse_trace(text, where="trace"):
    """A trace as the shim writes it. Every line must parse, the header must be whole, the
    accesses must come one a cycle or later in rising cycles, and the end line must close it at
    its last access's cycle; a trace without it is from a run that ended early."""
    header, trace, ended = {}, None, False
    last = 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        place = f"{where}:{number}"
        if ended:
            raise MeasurementError(f"{place}: a line after the end line")
        words = line.split(" ", 1)
        if words[0] in HEADER:
            if trace is not None or words[0] in header or len(words) != 2:
                raise MeasurementError(f"{place}: header line '{line}' out of place or repeated")
            header[words[0]] = words[1]
            continue
        if trace is None:
            missing = [key for key in HEADER if key not in header]
            if missing:
                raise MeasurementError(f"{place}: the header has no {', '.join(missing)}")
            for key in ("seed", "reset", "n"):
                if not header[key].isdigit():
                    raise MeasurementError(f"{place}: header {key} '{header[key]}' is not a number")
                header[key] = int(header[key])
            trace = Trace(header)
        if match := ACCESS.match(line):
            access = Access(int(match.group(1)), match.group(2), int(match.group(3), 16), int(match.group(4), 16))
            if access.cycle <= last:
                raise MeasurementError(f"{place}: cycle {access.cycle} does not follow cycle {last}")
            if access.address >= ADDRESSES:
                raise MeasurementError(f"{place}: address {access.address:#04x} is outside the bus")
            trace.accesses.append(access)
            last = access.cycle
        elif match := END.match(line):
            trace.result, trace.cycles = match.group(1), int(match.group(2))
            ended = True
        else:
            raise MeasurementError(f"{place}: unreadable line '{line}'")
    if trace is None or not trace.accesses:
        raise MeasurementError(f"{where}: no register access")
    if not ended:
        raise MeasurementError(f"{where}: no end line, so the bring-up run ended early")
    if trace.cycles != last:
        raise MeasurementError(f"{where}: the end line gives {trace.cycles} cycles, the last access is in {last}")
    return trace


def compare(trace, observed):
    """Reads that differ between the trace and the RTL's replay of it. observed holds a
    (cycle, address, value) for every read of the trace, value None where the RTL read an unknown
    bit; a read left out or one the trace does not have means the replay did not run whole."""
    expected = {access.cycle: access for access in trace.reads}
    seen = {}
    for row in observed:
        try:
            cycle, address, value = row
        except (TypeError, ValueError):
            raise MeasurementError(f"replay: garbled read {row!r}") from None
        if cycle in seen or cycle not in expected or expected[cycle].address != address:
            raise MeasurementError(f"replay: read of {address} in cycle {cycle} is not the trace's")
        if value is not None and not isinstance(value, int):
            raise MeasurementError(f"replay: read value {value!r} is not a number")
        seen[cycle] = value
    missing = sorted(set(expected) - set(seen))
    if missing:
        raise MeasurementError(f"replay: {len(missing)} reads of the trace were not replayed, first in cycle {missing[0]}")
    return [Mismatch(cycle, access.address, access.data, seen[cycle])
            for cycle, access in sorted(expected.items()) if seen[cycle] != access.data]


def replay_results(text):
    """The replay bench's results: {trace path: observed reads}. It must be complete and hold
    at least one trace."""
    try:
        data = json.loads(text)
        complete = data["complete"]
        found = {entry["trace"]: [tuple(row) for row in entry["reads"]] for entry in data["traces"]}
    except (ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"replay: garbled results ({error})") from None
    if complete is not True:
        raise MeasurementError(f"replay: the run stopped after {len(found)} traces")
    if not found:
        raise MeasurementError("replay: no trace was replayed")
    return found
