import re
from pathlib import Path

from pinstack import post

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"


def saved_nodes(deck):
    text = re.sub(r"\n\+", " ", deck.read_text())
    found = re.search(r"set device_nodes = \(([^)]*)\)", text)
    assert found, "the deck sets no device_nodes"
    return set(found[1].split())


def test_every_device_terminal_is_saved():
    devices = post.read_devices(BENCHES / "core_stress_devices.txt")
    nodes = saved_nodes(BENCHES / "core_stress.sp")
    for name, terminals in devices.items():
        missing = [node for node in terminals if node != "0" and node not in nodes]
        assert not missing, f"{name}: {missing} not saved"


def test_stack_devices_are_listed_for_the_shares():
    devices = post.read_devices(BENCHES / "core_stress_devices.txt")
    assert {"m1p", "m2p", "m3p", "m1n", "m2n", "m3n", "rm1", "rm2"} <= set(devices)


def test_generators_run_in_antiphase_through_equal_resistors():
    text = (BENCHES / "core_stress.sp").read_text()
    plus = re.search(r"(?m)^bdrivep drivep 0 v = (.*)$", text)[1]
    minus = re.search(r"(?m)^bdriven driven 0 v = (.*)$", text)[1]
    assert minus == "-" + plus
    assert re.search(r"(?m)^rdrivep drivep inp \{rdrive\}$", text)
    assert re.search(r"(?m)^rdriven driven inn \{rdrive\}$", text)
