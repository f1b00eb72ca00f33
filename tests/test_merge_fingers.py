import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "merge_fingers", Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

SCHEMATIC = """* two ports and a body
.subckt cell a b vss
.ends cell
"""


def extracted(body, ports="vss b a"):
    return f"* from Magic\n.subckt cell {ports}\n{body}\n.ends\n"


def device_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith(("X", "C"))]


def params(words):
    return {k: float(v) for k, v in (w.split("=") for w in words if "=" in w)}


def test_fingers_with_alternating_drains_become_one_device():
    body = "\n".join([
        "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=4 w=5 l=0.15",
        "X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=1 as=0.25 ps=2 w=5 l=0.15",
        "X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=1k ps=0 w=5 l=0.15",
    ])
    lines = device_lines(merge_fingers.merge(extracted(body), SCHEMATIC, "cell"))
    assert len(lines) == 1
    words = lines[0]
    assert words[1:5] == ["a", "g", "b", "vss"]
    values = params(words)
    assert values["w"] == 15 and values["nf"] == 3 and values["l"] == 0.15
    assert "m" not in values
    # summed per net: node a 1 + 0.25 + 0, node b 2 + 0.5 + 1000
    assert values["ad"] == pytest.approx(1.25)
    assert values["as"] == pytest.approx(1002.5)
    assert values["pd"] == pytest.approx(5.0)
    assert values["ps"] == pytest.approx(5.0)


def test_different_finger_widths_stay_apart():
    body = "\n".join([
        "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15",
        "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2.5 l=0.15",
    ])
    assert len(device_lines(merge_fingers.merge(extracted(body), SCHEMATIC, "cell"))) == 2


def test_capacitor_units_keep_plate_order_and_count():
    body = "\n".join([
        "X0 a b sky130_fd_pr__cap_mim_m3_1 l=30 w=30",
        "X1 a b sky130_fd_pr__cap_mim_m3_1 l=30 w=30",
        "X2 b a sky130_fd_pr__cap_mim_m3_1 l=30 w=30",
        "C0 a vss 2.5f $ **FLOATING",
    ])
    lines = device_lines(merge_fingers.merge(extracted(body), SCHEMATIC, "cell"))
    units = {tuple(w[1:3]): params(w).get("m", 1.0) for w in lines if w[0].startswith("X")}
    assert units == {("a", "b"): 2.0, ("b", "a"): 1.0}
    assert ["C0", "a", "vss", "2.5e-15"] in lines


def test_width_named_resistors_become_the_generic_model():
    body = "\n".join([
        "X0 vss a vss sky130_fd_pr__res_high_po_5p73 l=15.66",
        "X1 vss a vss sky130_fd_pr__res_high_po_5p73 l=15.66",
        "X2 a b vss sky130_fd_pr__res_high_po_0p35 l=110",
    ])
    lines = device_lines(merge_fingers.merge(extracted(body), SCHEMATIC, "cell"))
    found = {(w[4], params(w)["w"], params(w)["l"]): params(w).get("m", 1.0) for w in lines}
    assert found == {("sky130_fd_pr__res_high_po", 5.73, 15.66): 2.0,
                     ("sky130_fd_pr__res_high_po", 0.35, 110.0): 1.0}


def test_ports_follow_the_schematic():
    text = merge_fingers.merge(extracted("", ports="vss b a"), SCHEMATIC, "cell")
    assert ".subckt cell a b vss" in text


def test_hierarchical_net_names_are_cleaned():
    body = "X0 xbias/m1_1_2# a sky130_fd_pr__cap_mim_m3_1 l=30 w=30"
    text = merge_fingers.merge(extracted(body), SCHEMATIC, "cell")
    assert "xbias_m1_1_2_ a" in text


@pytest.mark.parametrize("body, ports", [
    ("", "a b"),
    ("X0 a g b vss sky130_fd_pr__nfet_01v8 w=five l=0.15", "vss b a"),
    ("R0 a b 10", "vss b a"),
    ("X0 a g b sky130_fd_pr__nfet_01v8 w=5 l=0.15", "vss b a"),
])
def test_garbled_input_fails(body, ports):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(extracted(body, ports), SCHEMATIC, "cell")


def test_missing_subcircuit_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge("X0 a b sky130_fd_pr__cap_mim_m3_1 l=30 w=30\n", SCHEMATIC, "cell")
