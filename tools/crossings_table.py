#!/usr/bin/env python3
# ==============================================================================
# crossings_table.py : worst figure of each row at each crossing
# ==============================================================================
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ["signoff/mixer.limits.toml", "signoff/mixer.toml",
          "signoff/mixer_core.limits.toml", "signoff/mixer_core.toml"]
CORNERS = ["signoff/mixer.limits.toml", "signoff/crossings/mixer_crossings.toml"]
COLUMNS = ["row", "where", "value", "unit", "netlist"]


class TableError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def limits(paths):
    """Each row's bounds, from the [[spec]] tables of the configurations."""
    found = {}
    for path in paths:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            found[spec["name"]] = (spec.get("min"), spec.get("max"), bool(spec.get("stretch")))
    return found


def corners(paths):
    """Each corner's process, supply, temperature and passives."""
    found = {}
    for path in paths:
        for corner in tomllib.loads(Path(path).read_text()).get("corner", []):
            found[corner["name"]] = corner
    return found


def values(path):
    """(row, where, value) of every figure in one run's values.csv."""
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise TableError(f"{path}: the header is {header}, not {COLUMNS}")
        rows = []
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(COLUMNS):
                raise TableError(f"{path}: line {number} has {len(fields)} fields")
            try:
                value = float(fields[2])
            except ValueError:
                raise TableError(f"{path}: line {number} holds {fields[2]!r}, which is no number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}: line {number} holds a value that is not finite")
            rows.append((fields[0], fields[1], value))
    if not rows:
        raise TableError(f"{path}: no figure")
    return rows


# ------------------------------------------------------------------------------
# Worst values
# ------------------------------------------------------------------------------
def crossing(where, known):
    """The crossing that a place names, without its RF common mode, driver
    offset or sample: 'ff_hot rfcm=1.15 temp=85.0 vdd=1.71' is ff, 85 C,
    1.71 V with the passives of ff_hot."""
    kept = [word for word in where.split() if not re.match(r"(rfcm|rfdc)=|sample$|\d+$", word)]
    if not kept or kept[0] not in known:
        raise TableError(f"no known corner in {where!r}")
    corner = dict(known[kept[0]])
    corner.update(word.split("=") for word in kept[1:])
    passives = f"R {corner.get('res', 'typical')}, C {corner.get('cap', 'typical')}"
    return f"{corner['process']}, {float(corner['vdd']):.2f} V, {float(corner['temp']):g} C, {passives}"


def margin(value, bounds):
    """Distance inside the nearer bound; negative outside."""
    low, high, _ = bounds
    distances = [value - low] if low is not None else []
    distances += [high - value] if high is not None else []
    if not distances:
        raise TableError("a row with no bound")
    return min(distances)


def worst(entries, bounds, known):
    """{(row, crossing): value nearest to or furthest past its bound}."""
    table = {}
    for row, where, value in entries:
        if row not in bounds:
            raise TableError(f"row {row} has no bound in the configurations")
        key = (row, crossing(where, known))
        if bounds[row][:2] == (None, None):
            # printed rows with no limit: the range over the crossing's runs
            low, high = table.get(key, (value, value))
            table[key] = (min(low, value), max(high, value))
        elif key not in table or margin(value, bounds[row]) < margin(table[key], bounds[row]):
            table[key] = value
    return table


def missing_cells(table):
    """Rows that one run gave at some of its crossings and not at others,
    which is a run that failed."""
    rows = dict.fromkeys(row for row, _ in table)
    places = dict.fromkeys(place for _, place in table)
    return [(row, place) for row in rows for place in places if (row, place) not in table]


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def render(table, bounds):
    rows = list(dict.fromkeys(row for row, _ in table))
    places = list(dict.fromkeys(place for _, place in table))
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {place}" for place in places]
    for row in rows:
        low, high, stretch = bounds[row]
        limit = " to ".join(f"{bound:g}" for bound in (low, high) if bound is not None)
        if (low, high) == (None, None):
            limit = "no limit"
        elif high is None or low is None:
            limit = f"at least {low:g}" if high is None else f"at most {high:g}"
        lines += [f"   * - {row}" + (" (stretch)" if stretch else ""), f"     - {limit}"]
        for place in places:
            value = table.get((row, place))
            if value is None:
                lines.append("     -")
            elif isinstance(value, tuple):
                lines.append(f"     - {value[0]:.4g} to {value[1]:.4g}")
            else:
                miss = " (missed)" if margin(value, bounds[row]) < 0 else ""
                lines.append(f"     - {value:.4g}{miss}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 2:
        print("usage: crossings_table.py RUN_FOLDER ...", file=sys.stderr)
        return 2
    try:
        bounds = limits([ROOT / path for path in LIMITS])
        known = corners([ROOT / path for path in CORNERS])
        table = {}
        for folder in argv[1:]:
            found = worst(values(Path(folder) / "spec" / "values.csv"), bounds, known)
            missing = missing_cells(found)
            if missing:
                raise TableError(f"{folder}: no value for {', '.join(f'{row} at {place}' for row, place in missing)}")
            table.update(found)
        print(render(table, bounds), end="")
    except (OSError, TableError, tomllib.TOMLDecodeError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
