#!/usr/bin/env python3
# ==============================================================================
# netlist_probe.py : loop probes placed at a device found by its nets
# ==============================================================================
# Extraction renumbers instances and keeps only labelled net names, so a probe
# finds its device by the nets on its terminals, never by its instance name.
import re
from dataclasses import dataclass

from ngspice_log import BenchError

# The kit's MOS models only. A generator's wrapper (nfet_01v8_lvt_VRLGA9 in a
# hierarchical extraction) orders its ports its own way, so it is no device here.
MOS_MODEL = re.compile(r"^(?:sky130_fd_pr__)?([np])fet_(?:01v8|01v8_lvt|01v8_hvt|03v3_nvt|05v0_nvt|g5v0d10v5)$",
                       re.IGNORECASE)
COMMENT   = re.compile(r"(?:^|\s)\$.*$")


@dataclass
class Statement:
    first: int
    last: int
    words: list


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    polarity: str
    statement: Statement


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------
def statements(lines):
    """Statements with their '+' continuations joined, as the span of lines
    they take and their words. Comment lines inside a statement are skipped."""
    found = []
    for number, raw in enumerate(lines):
        line = COMMENT.sub("", raw).strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s*=\s*", "=", line)
        if line.startswith("+"):
            if not found:
                raise BenchError(f"line {number + 1} continues nothing")
            found[-1].last = number
            found[-1].words += line[1:].split()
        else:
            found.append(Statement(number, number, line.split()))
    return found


def subcircuit(found, name):
    """The statements of one subcircuit, without those of any subcircuit
    defined inside it."""
    starts = [index for index, statement in enumerate(found)
              if statement.words[0].lower() == ".subckt" and len(statement.words) > 1
              and statement.words[1].lower() == name.lower()]
    if len(starts) != 1:
        raise BenchError(f"the netlist defines {name} {len(starts)} times, not once")
    inside, depth = [], 0
    for statement in found[starts[0] + 1:]:
        keyword = statement.words[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            if depth == 0:
                return inside
            depth -= 1
        elif depth == 0:
            inside.append(statement)
    raise BenchError(f"{name} has no .ends")


def transistors(found):
    """The MOS devices among statements, as X calls of the kit's subcircuits
    or as M lines."""
    devices = []
    for statement in found:
        words = statement.words
        if words[0][0] not in "XxMm":
            continue
        positional = next((index for index, word in enumerate(words) if "=" in word), len(words))
        nodes, model = words[1:positional - 1], words[positional - 1]
        match = MOS_MODEL.match(model)
        if match and len(nodes) == 4:
            devices.append(Device(words[0], *nodes, model, match[1].lower(), statement))
    return devices


# ------------------------------------------------------------------------------
# Device search
# ------------------------------------------------------------------------------
def find_mos(netlist, cell, gate, diffusion=None, polarity=None):
    """The one MOS device of cell whose gate is on net gate and, if given,
    whose drain or source is on net diffusion. None or several fail."""
    # Magic writes either diffusion first and merge_fingers.py orders them by
    # name, so the drain is looked for at both ends of the channel.
    found = []
    for device in transistors(subcircuit(statements(netlist.splitlines()), cell)):
        if device.gate.lower() != gate.lower():
            continue
        if diffusion and diffusion.lower() not in (device.drain.lower(), device.source.lower()):
            continue
        if polarity and device.polarity != polarity:
            continue
        found.append(device)

    if len(found) != 1:
        kind = f"{polarity}fets" if polarity else "MOS devices"
        wanted = f"{kind} with gate {gate}" + (f" and drain {diffusion}" if diffusion else "")
        names = f" ({', '.join(device.name for device in found)})" if found else ""
        raise BenchError(f"{cell} holds {len(found)} {wanted}{names}, not exactly one")
    return found[0]


# ------------------------------------------------------------------------------
# Probe insertion
# ------------------------------------------------------------------------------
def insert_probe(netlist, device, node):
    """The netlist with a series voltage source and a shunt current source
    between the device's gate and its old net. The device's lines become one
    line with only its gate changed."""
    lines = netlist.splitlines()
    words = device.statement.words[:]
    words[2] = node
    probe = [" ".join(words),
             f"Vprobe {node} {device.gate} dc 0 ac {{probe_v}}",
             f"Iprobe 0 {node} dc 0 ac {{probe_i}}"]
    lines[device.statement.first:device.statement.last + 1] = probe
    return "\n".join(lines) + "\n"
