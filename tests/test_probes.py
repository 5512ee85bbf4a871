# ==============================================================================
# test_probes.py : bench probe devices against the core's devices
# ==============================================================================
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "cells" / "mixer_core.spice"
PROBES = ROOT / "benches" / "probes.spice"
BENCHES = ROOT / "benches"

SIZES = ["w", "l", "nf", "ad", "as", "pd", "ps"]


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------
def logical_lines(text):
    """Lines with '+' continuations joined and '$' or '*' comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Transistors of each subcircuit, as (name, nodes, model, parameters)."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = []
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            models = [k for k, word in enumerate(words) if word.lower().startswith("sky130_fd_pr__") and "fet" in word]
            if not models:
                continue
            index = models[0]
            parameters = {}
            for word in words[index + 1:]:
                key, equals, value = word.partition("=")
                if not equals:
                    raise ValueError(f"unreadable parameter {word!r} in {line!r}")
                parameters[key.lower()] = float(value)
            nodes = [node.lower() for node in words[1:index]]
            if len(nodes) != 4:
                raise ValueError(f"a transistor needs four nodes: {line!r}")
            found[current].append((words[0].lower(), nodes, words[index].lower(), parameters))
    return found


@pytest.fixture(scope="module")
def core():
    devices = subcircuits(CORE.read_text()).get("mixer_core")
    assert devices, f"no transistors found in subcircuit mixer_core of {CORE}"
    return devices


@pytest.fixture(scope="module")
def probes():
    found = subcircuits(PROBES.read_text())
    assert found, f"no probe subcircuits found in {PROBES}"
    return found


# ------------------------------------------------------------------------------
# Each probe against the core devices it copies
# ------------------------------------------------------------------------------
# Core devices are found by their nets, which the layout labels, and the count
# is what the benches assume (ip3 adds two quad currents on each gm node).
def follows_gm(nodes):
    return nodes[0] in ("gm_p", "gm_n") and nodes[1] in ("gate_p", "gate_n")


def follows_quad(nodes):
    return nodes[2] in ("gm_p", "gm_n")


def follows_tail(nodes):
    return nodes[0] == "tail" and nodes[2] == "vss"


def follows_bleed(nodes):
    return nodes[0] in ("out_p", "out_n") and nodes[1] == "bleed"


COPIES = {
    "probe_gm":    (follows_gm,    2),
    "probe_quad":  (follows_quad,  4),
    "probe_tail":  (follows_tail,  None),
    "probe_bleed": (follows_bleed, 2),
}


def test_every_probe_is_checked(probes):
    assert sorted(probes) == sorted(COPIES)


@pytest.mark.parametrize("probe", sorted(COPIES))
def test_probe_equals_core_device(core, probes, probe):
    follows, count = COPIES[probe]
    assert len(probes[probe]) == 1, f"{probe} must hold exactly one transistor"
    _, _, model, parameters = probes[probe][0]
    copied = [device for device in core if follows(device[1])]
    assert copied, f"no device of mixer_core sits on the nets that {probe} follows"
    if count is not None:
        assert len(copied) == count, f"{probe} expects {count} core devices, mixer_core has {len(copied)}"
    for name, _, core_model, core_parameters in copied:
        assert core_model == model, f"{probe} is {model}, core device {name} is {core_model}"
        for key in SIZES:
            assert parameters.get(key) == pytest.approx(core_parameters.get(key)), \
                f"{probe} {key}={parameters.get(key)} differs from core device {name} {key}={core_parameters.get(key)}"


# ------------------------------------------------------------------------------
# Benches read labelled nets only
# ------------------------------------------------------------------------------
def core_nets(text):
    nets = set()
    inside = False
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == "mixer_core":
            inside = True
            nets.update(word.lower() for word in words[2:])
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            nets.update(word.lower() for word in words[1:]
                        if "=" not in word and not word.lower().startswith("sky130_fd_pr__"))
    return nets


def decks():
    found = sorted(BENCHES.glob("*.sp"))
    assert found, f"no bench decks in {BENCHES}"
    return found


def test_benches_probe_no_core_device():
    for deck in decks():
        assert not re.search(r"@\w*\.xmixer\.xcore\.", deck.read_text(), re.IGNORECASE), \
            f"{deck.name} reads a device inside the core, which extraction renumbers"


def test_benches_name_only_core_nets():
    nets = core_nets(CORE.read_text())
    for deck in decks():
        for net in re.findall(r"xmixer\.xcore\.(\w+)", deck.read_text(), re.IGNORECASE):
            assert net.lower() in nets, f"{deck.name} names xmixer.xcore.{net}, which is no net of mixer_core"
