"""Reading decisions and figures out of an ngspice log of the converter's transistor top."""

import math
import re

MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)")
FAILED = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+).*failed!|^\s*error: measure\s+(\w+)", re.I)
FATAL = re.compile(r"^\s*(Error\b|ERROR\b|Fatal)|Timestep too small|simulation\(s\) aborted|interrupted due to error", re.M)


class ReadoutError(Exception):
    """The log does not hold what the converter should have printed."""


def measures(text, wanted):
    """{name: value} of the measures named in wanted. Any error, failed measure or missing name raises."""
    fatal = [line for line in text.split("\n") if FATAL.search(line) and "osdi" not in line.lower()]
    if fatal:
        raise ReadoutError(f"ngspice failed: {fatal[0].strip()}")
    failed = [match[1] or match[2] for match in map(FAILED.match, text.split("\n")) if match]
    if failed:
        raise ReadoutError(f"the measures {', '.join(failed[:4])} failed")
    found = {}
    for line in text.split("\n"):
        match = MEASURE.match(line.strip())
        if match and match[1].lower() in wanted:
            try:
                value = float(match[2])
            except ValueError:
                raise ReadoutError(f"the measure {match[1]} printed {match[2]!r}, not a number") from None
            if not math.isfinite(value):
                raise ReadoutError(f"the measure {match[1]} is not finite")
            found[match[1].lower()] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise ReadoutError(f"the log has no value for {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    return found


def logic_level(volts, vdd, name=""):
    """0 or 1 for a sampled digital output. A level between 30% and 70% of the supply is an undecided output."""
    if volts < 0.3 * vdd:
        return 0
    if volts > 0.7 * vdd:
        return 1
    raise ReadoutError(f"{name or 'an output'} sat at {volts:.3f} V, between the logic levels of a {vdd:g} V supply")
