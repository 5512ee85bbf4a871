# ==============================================================================
# test_well_junctions.py : well junction shortfall added to an extraction
# ==============================================================================
import os
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))

import well_junctions  # noqa: E402

CASES = HERE / "cases"
KIT = CASES / "junction_kit"
NETLIST = CASES / "junction_netlist.spice"
WELLS = CASES / "junction_wells.txt"

# Both corners at 1.8 V with the IF pins at 0.6 V. The case kit's junctions
# then sit at half their zero-bias figure. ss doubles the p-well area term
# and both terms of the substrate junction.
CORNERS = (("tt", "tt", 1.8, 27, 0.6), ("ss", "ss", 1.8, 27, 0.6))


def rows():
    text = NETLIST.read_text()
    return text, well_junctions.shortfalls(text, well_junctions.read_wells(WELLS), KIT, CORNERS)


def by_nets(found):
    return {(row["anode"], row["cathode"]): row for row in found}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def test_model_figures_at_each_corner():
    _, found = rows()
    well = by_nets(found)[("IF_P", "VDD")]
    assert well["modelled"]["tt"] == pytest.approx(30e-15)
    assert well["modelled"]["ss"] == pytest.approx(55e-15)
    substrate = by_nets(found)[("VSS", "VDD")]
    assert substrate["modelled"]["tt"] == pytest.approx(13e-15)
    assert substrate["modelled"]["ss"] == pytest.approx(26e-15)


def test_extracted_capacitance_sums_both_orders():
    _, found = rows()
    assert by_nets(found)[("IF_P", "VDD")]["extracted"] == pytest.approx(10e-15)


# ------------------------------------------------------------------------------
# Netlist written
# ------------------------------------------------------------------------------
def test_shortfall_is_added_at_the_largest_corner():
    text, found = rows()
    assert by_nets(found)[("IF_P", "VDD")]["added"] == pytest.approx(45e-15)
    out = well_junctions.annotate(text, found)
    lines = out.splitlines()
    added = [line for line in lines if line.startswith("Cjunction")]
    assert len(added) == 1
    name, first, second, value = added[0].split()
    assert (first, second) == ("IF_P", "VDD")
    assert float(value) == pytest.approx(45e-15)
    assert lines[lines.index(added[0]) - 1] == well_junctions.NOTE
    assert lines.index(added[0]) < lines.index(".ends wells")


def test_nothing_is_removed():
    text, found = rows()
    out = well_junctions.annotate(text, found)
    kept = [line for line in out.splitlines()
            if line != well_junctions.NOTE and not line.startswith("Cjunction")]
    assert kept == text.splitlines()


def test_no_shortfall_adds_nothing():
    text, found = rows()
    assert by_nets(found)[("IF_N", "VDD")]["added"] == 0.0
    assert by_nets(found)[("VSS", "VDD")]["added"] == 0.0
    out = well_junctions.annotate(text, [row for row in found if row["anode"] != "IF_P"])
    assert out == text


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------
def test_missing_wells_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(KIT))
    target = tmp_path / "out.spice"
    code = well_junctions.main(["well_junctions.py", str(NETLIST), str(tmp_path / "none.txt"), str(target)])
    assert code == 1
    assert not target.exists()


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    target = tmp_path / "out.spice"
    assert well_junctions.main(["well_junctions.py", str(NETLIST), str(WELLS), str(target)]) == 1
    assert not target.exists()


def test_garbled_wells_line_fails():
    with pytest.raises(well_junctions.JunctionError, match="unexpected line"):
        well_junctions.read_wells(CASES / "junction_wells_garbled.txt")


def test_missing_corner_file_fails():
    wells = well_junctions.read_wells(WELLS)
    with pytest.raises(OSError):
        well_junctions.shortfalls(NETLIST.read_text(), wells, KIT, (("sf", "sf", 1.8, 27, 0.6),))


def test_junction_on_a_net_that_is_no_port_fails():
    wells = well_junctions.read_wells(WELLS)
    text = NETLIST.read_text().replace(".subckt wells VDD VSS IF_P IF_N G", ".subckt wells VDD VSS OUT_P IF_N G")
    with pytest.raises(well_junctions.JunctionError, match="IF_P is no port"):
        well_junctions.shortfalls(text, wells, KIT, CORNERS)


def test_netlist_without_ends_fails():
    wells = well_junctions.read_wells(WELLS)
    text = NETLIST.read_text().replace(".ends wells", "")
    with pytest.raises(well_junctions.JunctionError, match=".ends"):
        well_junctions.shortfalls(text, wells, KIT, CORNERS)


def test_main_writes_the_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(KIT))
    target = tmp_path / "out.spice"
    assert well_junctions.main(["well_junctions.py", str(NETLIST), str(WELLS), str(target)]) == 0
    assert "Cjunction0 IF_P VDD" in target.read_text()
    assert "IF_P VDD" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# The kit itself
# ------------------------------------------------------------------------------
# Figures of an ngspice AC run of the kit's own diode subcircuits (p-well of
# 398.86 um2 and 80.45 um at 1.1399 V, deep n-well of 1050.52 um2 and
# 142.23 um at 1.71 V).
def test_kit_figures_match_ngspice():
    kit = Path(os.environ["PDK_ROOT"])
    well = well_junctions.junction_model(kit, "pw2dn", "tt")
    assert well_junctions.capacitance(well, 398.8601, 80.45, 1.1399, 27) == pytest.approx(128.7919e-15, rel=1e-4)
    substrate = well_junctions.junction_model(kit, "ps2dn", "ss")
    assert well_junctions.capacitance(substrate, 1050.5183, 142.23, 1.71, -20) == pytest.approx(149.6099e-15, rel=1e-4)
