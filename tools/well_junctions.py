#!/usr/bin/env python3
# ==============================================================================
# well_junctions.py : well junctions missing from Magic's extraction
# ==============================================================================
# Magic's SKY130 extraction gives the isolated p-well only an area capacitance
# to deep n-well where p-well is generated, and no junction. Each junction of
# the drawn wells is taken at the kit's diode model, as the benches simulate
# it (the combined library at corner_factor 1, no Monte Carlo), at its drawn
# area, perimeter and DC bias at the three corners. The largest figure is
# compared with the capacitance that the extraction holds between the same
# nets, and a shortfall is added as a capacitor, so one netlist serves every
# corner. The junctions only load the IF pins and the supply, which the
# benches drive from an ideal source, so the largest figure is the safe one.
import ast
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from merge_fingers import spice_number  # noqa: E402

LIBRARY = Path("sky130A/libs.tech/combined/continuous")
DIODES = "models_diodes.spice"
GLOBALS = "models_global.spice"
CORNER_FILE = "parameters_fet_{process}.spice"
KINDS = ("pw2dn", "ps2dn")
PARAMETERS = ("cj", "mj", "pb", "cjsw", "mjsw", "php", "cta", "ctp", "tpb", "tphp")
NOTE = "* added by well_junctions.py: kit junction model less the extracted capacitance"

# The run header of every bench sets these.
SWITCHES = {"corner_factor": 1.0, "process_mc_factor": 1.0, "mismatch_factor": 1.0,
            "mc_pr_switch": 0.0, "mc_mm_switch": 0.0}

# ngspice scales the junctions from its nominal 27 C and ignores the model's
# tref of 30 C. With 27 C the figures below equal an AC run of the kit's
# diodes in ngspice.
NOMINAL_TEMP = 27.0

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# name, model corner, supply, temperature and the IF pins' DC level (if_dc_v
# of bench ifbuf on the schematic)
CORNERS = (
    ("tt",      "tt", 1.80,  27, 0.6587),
    ("ss_cold", "ss", 1.71, -20, 0.4947),
    ("ff_hot",  "ff", 1.89,  85, 0.8281),
)


class JunctionError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def read_wells(path):
    """Junction rows {kind anode cathode area perimeter} of the layout's file."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 5 or fields[0] not in KINDS:
            raise JunctionError(f"{path}:{number}: unexpected line {line.strip()!r}")
        try:
            area, perimeter = float(fields[3]), float(fields[4])
        except ValueError:
            raise JunctionError(f"{path}:{number}: area or perimeter is no number") from None
        if area <= 0 or perimeter <= 0:
            raise JunctionError(f"{path}:{number}: area and perimeter must be positive")
        rows.append({"kind": fields[0], "anode": fields[1], "cathode": fields[2],
                     "area": area, "perimeter": perimeter})
    if not rows:
        raise JunctionError(f"{path}: no junction found")
    return rows


def definitions(path):
    """The name = expression pairs of a kit file's .param and continuation
    lines, names in lower case."""
    values = {}
    for line in Path(path).read_text().splitlines():
        body = line.split(";", 1)[0].strip()
        if body.lower().startswith(".param"):
            body = body[len(".param"):]
        elif body.startswith("+"):
            body = body[1:]
        else:
            continue
        name, equals, value = body.partition("=")
        if equals and name.strip():
            values[name.strip().lower()] = value.strip()
    return values


def evaluate(text, names, where, seen=()):
    """Value of a kit expression such as {0.0003824+corner_factor*8.07e-05}.
    A Monte Carlo draw counts as its mean, and only appears behind a switch
    that is off."""
    source = text.replace("{", "(").replace("}", ")").strip("'\" ")

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp):
            left, right = walk(node.left), walk(node.right)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                          ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                          ast.Pow: lambda: left ** right}
            if type(node.op) in operations:
                return operations[type(node.op)]()
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) \
                and node.func.id.lower() in ("gauss", "agauss"):
            return 0.0
        if isinstance(node, ast.Name):
            name = node.id.lower()
            if name in SWITCHES:
                return SWITCHES[name]
            if name not in names or name in seen:
                raise JunctionError(f"{where}: no value for {node.id} in {text!r}")
            return evaluate(names[name], names, where, seen + (name,))
        raise JunctionError(f"{where}: cannot read {text!r}")

    try:
        return walk(ast.parse(source, mode="eval"))
    except (SyntaxError, ZeroDivisionError):
        raise JunctionError(f"{where}: cannot read {text!r}") from None


def diode_block(path, kind):
    """The parameter lines of the model that the kit's diode subcircuit uses."""
    lines = Path(path).read_text().splitlines()
    subckt = f"sky130_fd_pr__model__parasitic__diode_{kind}"
    start = next((i for i, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", subckt]), None)
    if start is None:
        raise JunctionError(f"{path}: no subcircuit {subckt}")
    end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise JunctionError(f"{path}: {subckt} has no .ends")
    block = lines[start:end]
    device = next((line.split() for line in block if line[:1] in ("D", "d")), None)
    if device is None or len(device) < 4:
        raise JunctionError(f"{path}: {subckt} has no diode line")
    model = device[3].lower()
    head = next((i for i, line in enumerate(block)
                 if line.lower().split()[:2] == [".model", model]), None)
    if head is None:
        raise JunctionError(f"{path}: {subckt} has no model {model}")
    body = []
    for line in block[head + 1:]:
        if line.startswith("+"):
            body.append(line)
        elif line.strip() and not line.startswith("*"):
            break
    return body


def junction_model(kit, kind, process):
    """The capacitance parameters of one diode model at one process corner."""
    folder = kit / LIBRARY
    names = definitions(folder / GLOBALS)
    names.update(definitions(folder / CORNER_FILE.format(process=process)))
    model = {}
    for line in diode_block(folder / DIODES, kind):
        key, equals, value = line[1:].split(";", 1)[0].partition("=")
        if equals:
            model[key.strip().lower()] = value.strip()
    missing = [name for name in PARAMETERS if name not in model]
    if missing:
        raise JunctionError(f"{folder / DIODES}: {kind} has no {', '.join(missing)}")
    return {name: evaluate(model[name], names, f"{folder / DIODES} {kind}") for name in PARAMETERS}


def capacitance(model, area, perimeter, reverse, temp):
    """Small-signal capacitance in farads of a reverse-biased junction, area
    in um2 and perimeter in um, as the kit gives cj per um2 and cjsw per um."""
    delta = temp - NOMINAL_TEMP
    cj = model["cj"] * (1 + model["cta"] * delta)
    cjsw = model["cjsw"] * (1 + model["ctp"] * delta)
    pb = model["pb"] - model["tpb"] * delta
    php = model["php"] - model["tphp"] * delta
    if reverse < 0:
        raise JunctionError(f"junction forward-biased by {-reverse:.3f} V")
    return (cj * area * (1 + reverse / pb) ** -model["mj"]
            + cjsw * perimeter * (1 + reverse / php) ** -model["mjsw"])


def extracted(text, first, second):
    """Sum of the netlist's capacitors between two nets."""
    total = 0.0
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) != 4:
            raise JunctionError(f"line {number}: unexpected capacitor {line.strip()!r}")
        try:
            value = spice_number(fields[3])
        except ValueError:
            raise JunctionError(f"line {number}: {fields[3]!r} is no number") from None
        if {fields[1], fields[2]} == {first, second}:
            total += value
    return total


# ------------------------------------------------------------------------------
# Shortfall
# ------------------------------------------------------------------------------
def bias(net, vdd, if_dc):
    levels = {"VDD": vdd, "VSS": 0.0, "IF_P": if_dc, "IF_N": if_dc}
    if net not in levels:
        raise JunctionError(f"no DC level known for net {net}")
    return levels[net]


def shortfalls(text, wells, kit, corners=CORNERS):
    """One row for each junction: its nets, the extracted and modelled
    capacitance at each corner, and the capacitance to add (farads)."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".ends") for line in lines):
        raise JunctionError("no .ends line")
    header = next((line.split() for line in lines if line.lower().startswith(".subckt")), None)
    if header is None:
        raise JunctionError("no .subckt line")
    rows = []
    for well in wells:
        for net in (well["anode"], well["cathode"]):
            if net not in header[2:]:
                raise JunctionError(f"{net} is no port of {header[1]}")
        modelled = {}
        for name, process, vdd, temp, if_dc in corners:
            model = junction_model(kit, well["kind"], process)
            reverse = bias(well["cathode"], vdd, if_dc) - bias(well["anode"], vdd, if_dc)
            modelled[name] = capacitance(model, well["area"], well["perimeter"], reverse, temp)
        found = extracted(text, well["anode"], well["cathode"])
        rows.append(dict(well, extracted=found, modelled=modelled,
                         added=max(0.0, max(modelled.values()) - found)))
    return rows


def annotate(text, rows):
    """The netlist with each shortfall added before .ends, nothing removed."""
    names = {line.split()[0].upper() for line in text.splitlines() if line.split()}
    added = []
    for row in rows:
        if row["added"] <= 0:
            continue
        index = len(added)
        while f"CJUNCTION{index}" in names:
            index += 1
        names.add(f"CJUNCTION{index}")
        added.append(f"Cjunction{index} {row['anode']} {row['cathode']} {row['added']:.6g}")
    if not added:
        return text
    lines = text.splitlines()
    end = max(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    lines[end:end] = [NOTE] + added
    return "\n".join(lines) + "\n"


def table(rows, corners=CORNERS):
    names = [corner[0] for corner in corners]
    out = ["nets        junction  area_um2  perimeter_um  extracted_fF  "
           + "  ".join(f"{name + '_fF':>10}" for name in names) + "  added_fF"]
    for row in rows:
        out.append(f"{row['anode'] + ' ' + row['cathode']:<11} {row['kind']:<9} {row['area']:>8.1f}  "
                   f"{row['perimeter']:>12.1f}  {row['extracted'] * 1e15:>12.2f}  "
                   + "  ".join(f"{row['modelled'][name] * 1e15:>10.2f}" for name in names)
                   + f"  {row['added'] * 1e15:>8.2f}")
    return "\n".join(out)


def main(argv):
    if len(argv) != 4:
        print("usage: well_junctions.py EXTRACTED.spice WELLS OUTPUT.spice", file=sys.stderr)
        return 2
    source, wells_path, target = (Path(arg) for arg in argv[1:])
    kit = os.environ.get("PDK_ROOT")
    try:
        if not kit:
            raise JunctionError("PDK_ROOT is not set")
        text = source.read_text()
        rows = shortfalls(text, read_wells(wells_path), Path(kit))
    except (OSError, JunctionError) as error:
        print(f"well_junctions: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(annotate(text, rows))
    print(table(rows))
    print(f"well_junctions: {sum(row['added'] > 0 for row in rows)} capacitors added, {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
