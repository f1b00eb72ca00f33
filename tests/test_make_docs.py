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
