#!/usr/bin/env python3
# ==============================================================================
# ngspice_log.py : figures and faults in an ngspice log
# ==============================================================================
import math
import re

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
TROUBLE = re.compile(r"^\s*(?:error\b|fatal\b)|\bfailed!|Transient op|simulation\(s\) aborted|Timestep too small",
                     re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------
def figures(text, wanted):
    """The last value printed as 'name = number' for each wanted name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1].lower() in wanted:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise BenchError(f"the log prints {match[1]} as {match[2]!r}, which is no number") from None
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"the log prints no value for {', '.join(missing)}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"the log prints a value that is not finite for {', '.join(bad)}")
    return found


def trouble(text):
    """Lines of an ngspice log that void its results."""
    return [line.strip() for line in text.splitlines() if TROUBLE.search(line)]
