import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import make_docs  # noqa: E402


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_lower_bound(order):
    assert make_docs.worst({"name": "gain", "min": 12}, [21.4, 20.3, 23.5][::order]) == 20.3


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_an_upper_bound(order):
    assert make_docs.worst({"name": "stress", "max": 1.8}, [1.64, 1.73, 1.60][::order]) == 1.73


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_window_takes_the_nearer_bound(order):
    row = {"name": "vg2_ratio", "min": 0.595, "max": 0.605}
    assert make_docs.worst(row, [0.6003, 0.5962, 0.6031][::order]) == 0.5962
    assert make_docs.worst(row, [0.6003, 0.6041, 0.5962][::order]) == 0.6041


def test_worst_without_a_limit_fails():
    with pytest.raises(ValueError):
        make_docs.worst({"name": "free"}, [1.0, 2.0])


def test_limit_text_of_a_window():
    assert make_docs.limit_text({"min": 0.595, "max": 0.605}) == "≥ 0.595 and ≤ 0.605"


def cells_file(tmp_path, extracted):
    lines = []
    for name in ("predriver", "divider", "core"):
        if name in extracted:
            lines.append(f"* {name}, extracted by the project")
        lines += [f".subckt {name} a b", f".ends {name}"]
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_block_views_tell_extracted_from_schematic(tmp_path):
    views = make_docs.block_views(cells_file(tmp_path, {"core", "divider"}))
    assert views == {"core": "extracted", "predriver": "schematic", "divider": "extracted"}


def test_block_views_missing_file_or_block_fails(tmp_path):
    with pytest.raises(ValueError):
        make_docs.block_views(tmp_path / "cells.spice")
    path = tmp_path / "cells.spice"
    path.write_text(".subckt core a b\n.ends core\n")
    with pytest.raises(ValueError):
        make_docs.block_views(path)


def test_block_views_of_the_assembled_ip(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* pinstack, extracted by the project\n.subckt pinstack a b\n.ends pinstack\n")
    assert make_docs.block_views(path) == {"pinstack": "extracted"}
    assert make_docs.views_sentence({"pinstack": "extracted"}).startswith("The IP is its assembled layout")
    path.write_text(".subckt pinstack a b\nxcore a b core\n.ends pinstack\n")
    with pytest.raises(ValueError):
        make_docs.block_views(path)


def test_views_sentence():
    every = {"core": "extracted", "predriver": "extracted", "divider": "extracted"}
    assert make_docs.views_sentence(every) == \
        "The core, the pre-driver and the divider are their extracted layouts."
    mixed = {"core": "extracted", "predriver": "schematic", "divider": "schematic"}
    assert make_docs.views_sentence(mixed) == \
        "The core is its extracted layout, and the pre-driver and the divider are schematics."


def test_layout_checks_in_words(tmp_path):
    (tmp_path / "report.json").write_text(
        '{"checks": {"drc": {"status": "pass"}, "lvs": {"status": "pass"}, "lef": {"status": "pass"}}}')
    assert make_docs.layout_checks(tmp_path) == "DRC, LVS and the LEF check"
    (tmp_path / "report.json").write_text(
        '{"checks": {"drc": {"status": "pass"}, "lvs": {"status": "pass"}, "lef": {"status": "n/a"}}}')
    assert make_docs.layout_checks(tmp_path) == "DRC and LVS"


def test_layout_checks_without_a_report_fails(tmp_path):
    with pytest.raises(SystemExit):
        make_docs.layout_checks(tmp_path)
    (tmp_path / "report.json").write_text('{"checks": {"drc": {"status": "fail"}}}')
    with pytest.raises(SystemExit):
        make_docs.layout_checks(tmp_path)
