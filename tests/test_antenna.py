import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(log, *extra):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "antenna.py"), str(log), *extra],
                            capture_output=True, text=True)
    return result.returncode, result.stdout.splitlines()


def test_violation_reported_with_net_and_count():
    code, lines = run(CASES / "antenna_violation.log")
    assert code == 1
    assert lines == [
        "antenna_m1: gate_m1 metal1 ratio 2320.35 > limit 400 (5.8x)",
        "antenna_m1: 1 antenna violation, 1 transistor on 1 gate net",
    ]


def test_clean_log_passes():
    code, lines = run(CASES / "antenna_clean.log")
    assert code == 0
    assert lines[-1].startswith("antenna_m1small: 0 antenna violations")


def test_planted_net_expected():
    assert run(CASES / "antenna_violation.log", "--expect", "gate_m1")[0] == 0
    assert run(CASES / "antenna_violation.log", "--expect", "gate_m4")[0] == 1
    assert run(CASES / "antenna_clean.log", "--expect", "gate_m1")[0] == 1


def cut_inside_violation(path):
    lines = (CASES / "antenna_violation.log").read_text().splitlines(keepends=True)
    end = next(i for i, line in enumerate(lines) if line.startswith("Effective antenna ratio"))
    path.write_text("".join(lines[:end]))


def magic_error(path):
    text = (CASES / "antenna_clean.log").read_text()
    path.write_text(text.replace("antenna done antenna_m1small",
                                 "antenna error: no build/layout/core/mag/core.mag"))


@pytest.mark.parametrize("make", [
    lambda path: None,
    lambda path: path.write_text(""),
    cut_inside_violation,
    magic_error,
], ids=["missing", "empty", "truncated", "magic error"])
def test_check_that_did_not_run_fails(tmp_path, make):
    log = tmp_path / "antenna.log"
    make(log)
    code, lines = run(log)
    assert code == 2
    assert len(lines) == 1 and lines[0].startswith("antenna check did not run:")


def test_scaled_listing_never_passes(tmp_path):
    log = tmp_path / "antenna.log"
    text = (CASES / "antenna_clean.log").read_text()
    log.write_text(text.replace("antenna gates", "antenna ratios divided by 0.001\nantenna gates"))
    code, lines = run(log)
    assert code == 2
    assert "not a check" in lines[-1]
