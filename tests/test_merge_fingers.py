# ==============================================================================
# test_merge_fingers.py : joining of extracted MOS fingers
# ==============================================================================
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))

import merge_fingers  # noqa: E402

CASES = HERE / "cases"


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("XF"):
            fields = line.split()
            found[tuple(fields[1:6])] = found.get(tuple(fields[1:6]), []) + [
                dict(item.split("=") for item in fields[6:])]
    return found


def test_fingers_of_one_device_are_joined_with_their_junctions():
    text, (fingers, count) = merge_fingers.merge((CASES / "extracted_fingers.spice").read_text())
    assert (fingers, count) == (4, 2)
    joined = devices(text)[("A", "G", "B", "VSS", "sky130_fd_pr__nfet_01v8_lvt")]
    long = next(device for device in joined if device["L"] == "0.5")
    assert float(long["W"]) == pytest.approx(30.0)
    assert long["nf"] == "3"
    # X1 runs from B to A, so its drain junction lands on A's side
    assert float(long["ad"]) == pytest.approx(1 + 5 + 7)
    assert float(long["as"]) == pytest.approx(2 + 3 + 11)
    assert float(long["pd"]) == pytest.approx(4 + 12 + 14)
    assert float(long["ps"]) == pytest.approx(6 + 8 + 20)


def test_other_length_stays_apart_and_suffixes_are_read():
    text, _ = merge_fingers.merge((CASES / "extracted_fingers.spice").read_text())
    joined = devices(text)[("A", "G", "B", "VSS", "sky130_fd_pr__nfet_01v8_lvt")]
    short = next(device for device in joined if device["L"] == "0.35")
    assert float(short["ad"]) == pytest.approx(1000.0)
    assert short["nf"] == "1"


def test_passives_and_capacitors_pass_unchanged():
    text, _ = merge_fingers.merge((CASES / "extracted_fingers.spice").read_text())
    assert "X4 A B sky130_fd_pr__res_high_po_5p73 l=2.24" in text
    assert "Cw0 A VSS 2.5e-15" in text
    assert text.index(".subckt") < text.index("XF0") < text.index(".ends")


def test_wide_groups_split_under_the_model_bins():
    lines = [".subckt wide A B G VSS"]
    lines += [f"X{i} A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=11.25 l=0.5" for i in range(264)]
    lines += [".ends wide"]
    text, (fingers, count) = merge_fingers.merge("\n".join(lines))
    widths = [float(device["W"]) for device in devices(text)[("A", "G", "B", "VSS", "sky130_fd_pr__nfet_01v8_lvt")]]
    assert (fingers, count) == (264, 3)
    assert widths == pytest.approx([990.0, 990.0, 990.0])


def test_garbled_size_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge((CASES / "extracted_garbled.spice").read_text())


def test_missing_ends_fails():
    text = (CASES / "extracted_fingers.spice").read_text().replace(".ends mixer_core", "")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
