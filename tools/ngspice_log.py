#!/usr/bin/env python3
# ==============================================================================
# ngspice_log.py : bench decks, ngspice runs and their logs
# ==============================================================================
import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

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


def gain_code(text):
    """The GAIN code of a bench parameter as signoff passes it ("3" or
    "3.0"). Anything but a whole number from 0 to 3 fails."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"GAIN code {text!r} is not a number") from None
    if value not in (0.0, 1.0, 2.0, 3.0):
        raise BenchError(f"GAIN code {text!r} is not 0, 1, 2 or 3")
    return int(value)


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------
def deck_text(name, lines_before, tones=None, lets=None, swaps=None):
    """A bench deck with lines_before in front and its includes made absolute.
    tones sets values on its .param lines, lets the values of its control
    lets, and swaps replaces whole lines. A name or line that the deck does
    not hold fails."""
    body = (BENCHES / name).read_text().splitlines()
    text = [f"* {name} at corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}"] + lines_before
    tones, lets, swaps = dict(tones or {}), dict(lets or {}), dict(swaps or {})
    found = set()
    for line in body[1:]:
        include = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        let = re.match(r"let\s+(\w+)\s*=", line)
        if line in swaps:
            found.add(line)
            line = swaps[line]
        elif include:
            line = f'.include "{(BENCHES / include[1]).resolve()}"'
        elif line.lower().startswith(".param") and tones:
            fields = []
            for field in line.split()[1:]:
                key, _, value = field.partition("=")
                if key in tones:
                    value = f"{tones[key]:.6g}"
                    found.add(key)
                fields.append(f"{key}={value}")
            line = ".param " + " ".join(fields)
        elif let and let[1] in lets:
            line = f"let {let[1]} = {lets[let[1]]:.6g}"
            found.add(let[1])
        text.append(line)
    missing = (set(tones) | set(lets) | set(swaps)) - found
    if missing:
        raise BenchError(f"{name} sets no {', '.join(sorted(missing))}")
    return "\n".join(text) + "\n"


def logic_include(folder, include="logic_block.spice"):
    """The swap that points a deck's include of the logic block (or of
    logic_static.spice, which includes it) at a copy in folder, with the
    project's root written in, which signoff does only for its own decks."""
    block = Path(folder) / "logic_block.spice"
    block.write_text((BENCHES / "logic_block.spice").read_text().replace("$ROOT", str(ROOT)))
    if include == "logic_block.spice":
        return {".include logic_block.spice": f'.include "{block}"'}
    if include != "logic_static.spice":
        raise BenchError(f"{include} is not an include of the logic block")
    static = Path(folder) / "logic_static.spice"
    static.write_text((BENCHES / "logic_static.spice").read_text()
                      .replace(".include logic_block.spice", f'.include "{block}"'))
    return {".include logic_static.spice": f'.include "{static}"'}


def run_deck(folder, deck_name, text):
    """Runs a deck in folder and returns its log, which is kept beside it.
    A non-zero exit or a line that voids the run fails."""
    deck = Path(folder) / deck_name
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / (deck.stem + ".log")).write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck_name}")
    if found := trouble(log):
        raise BenchError(f"{deck_name}: {found[0]}")
    return log
