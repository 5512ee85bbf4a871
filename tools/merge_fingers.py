#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py : join extracted MOS fingers into multi-finger devices
# ==============================================================================
# Magic writes every finger of a drawn transistor as a device of its own, which
# made one transient of the whole mixer about 30 times slower than the
# schematic. Fingers that share model, gate, body, length, width and the pair
# of drain and source nets are joined into one device with nf fingers, so each
# device is evaluated once. Parasitic capacitors, resistors and MIMs pass
# through unchanged. A joined device stays under the 1010 um top of the
# model bins, as the schematic's devices do.
import math
import re
import sys
from collections import OrderedDict
from pathlib import Path

MAX_WIDTH = 990.0
MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
KEYS = ("ad", "pd", "as", "ps", "w", "l")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------
def spice_number(text):
    """A SPICE number with its scale suffix (3.3316k is 3331.6)."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    suffix = match[2].lower() if match[2] else None
    return float(match[1]) * SCALE[suffix]


def parse_mos(fields, number):
    """Terminals, model and sizes of one extracted MOS line."""
    if len(fields) != 12:
        raise NetlistError(f"line {number}: a MOS line needs 12 fields, found {len(fields)}")
    name, drain, gate, source, body, model = fields[:6]
    sizes = {}
    for item in fields[6:]:
        key, _, value = item.partition("=")
        if key.lower() not in KEYS or not value:
            raise NetlistError(f"line {number}: unexpected parameter {item!r}")
        try:
            sizes[key.lower()] = spice_number(value)
        except ValueError:
            raise NetlistError(f"line {number}: {item!r} is no number") from None
    if set(sizes) != set(KEYS):
        raise NetlistError(f"line {number}: {name} lacks {', '.join(sorted(set(KEYS) - set(sizes)))}")
    if sizes["w"] <= 0 or sizes["l"] <= 0:
        raise NetlistError(f"line {number}: {name} has no positive w and l")
    return drain, gate, source, body, model, sizes


# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------
def merge(text):
    """The netlist with its parallel MOS fingers joined, and a count of
    (fingers read, devices written)."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends line")

    groups = OrderedDict()
    head, tail = [], []
    fingers = 0
    seen_subckt = False
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if line.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not expected")
        if fields and fields[0][0] in "Xx" and len(fields) > 5 and MOS_MODEL.match(fields[5]):
            drain, gate, source, body, model, sizes = parse_mos(fields, number)
            # A finger's drain and source are interchangeable: order them by
            # name and carry the junctions along.
            if source < drain:
                drain, source = source, drain
                sizes["ad"], sizes["as"] = sizes["as"], sizes["ad"]
                sizes["pd"], sizes["ps"] = sizes["ps"], sizes["pd"]
            key = (model, drain, gate, source, body, sizes["l"], sizes["w"])
            groups.setdefault(key, []).append(sizes)
            fingers += 1
        elif not seen_subckt or not groups:
            head.append(line)
            seen_subckt = seen_subckt or line.lower().startswith(".subckt")
        else:
            tail.append(line)

    devices = []
    for (model, drain, gate, source, body, length, width), parts in groups.items():
        per_device = max(1, math.floor(MAX_WIDTH / width + 1e-9))
        count = math.ceil(len(parts) / per_device)
        size = math.ceil(len(parts) / count)
        for start in range(0, len(parts), size):
            chunk = parts[start:start + size]
            total = {key: sum(part[key] for part in chunk) for key in ("ad", "pd", "as", "ps")}
            devices.append(f"XF{len(devices)} {drain} {gate} {source} {body} {model} "
                           f"W={width * len(chunk):.6g} L={length:.6g} nf={len(chunk)} "
                           f"ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g}")
    note = f"* {fingers} extracted MOS fingers joined into {len(devices)} devices by merge_fingers.py"
    out = head[:]
    insert = next(i for i, line in enumerate(out) if line.lower().startswith(".subckt")) + 1
    out[insert:insert] = [note] + devices
    return "\n".join(out + tail) + "\n", (fingers, len(devices))


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice OUTPUT.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text, (fingers, devices) = merge(source.read_text())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    if fingers == 0:
        print(f"merge_fingers: {source}: no MOS device found", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"merge_fingers: {fingers} fingers into {devices} devices, {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
