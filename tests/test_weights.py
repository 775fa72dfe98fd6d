# Weight set spectrum and search

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import weights  # noqa: E402

CHOSEN = [7, 20, 33, 44, 54, 61, 67, 69]


def test_chosen_set_figures():
    result = weights.figures(CHOSEN)
    assert result["units"] == 710
    assert result["thd_dbc"] == pytest.approx(-75.4, abs=0.05)
    assert result["h3_dbc"] == pytest.approx(-80.3, abs=0.05)
    assert result["h10_29_max_dbc"] < -71
    assert result["h31_dbc"] == pytest.approx(-29.8, abs=0.05)
    assert result["h33_dbc"] == pytest.approx(-30.4, abs=0.05)


def test_ideal_weights_cancel_below_31st():
    ideal = weights.ideal_weights(70.0)
    fundamental = weights.harmonic(ideal, 1)
    for order in range(2, 31):
        assert weights.dbc(weights.harmonic(ideal, order) / fundamental) < -200, order
    assert weights.figures(ideal)["h31_dbc"] == pytest.approx(-20 * math.log10(31), abs=1e-6)


def test_doubled_weight_raises_thd():
    doubled = weights.parse_weights(CHOSEN)
    doubled[4] *= 2
    assert weights.figures(doubled)["thd_dbc"] > weights.figures(CHOSEN)["thd_dbc"] + 20


def test_swapped_weights_raise_thd():
    swapped = weights.parse_weights(CHOSEN)
    swapped[2], swapped[3] = swapped[3], swapped[2]
    assert weights.figures(swapped)["thd_dbc"] > weights.figures(CHOSEN)["thd_dbc"] + 10


@pytest.mark.parametrize("values", [
    CHOSEN[:7],
    CHOSEN + [70],
    [],
    [7, 20, 33, -44, 54, 61, 67, 69],
    [7, 20, 33, 44, 54, 61, 67, 0],
    [7, 20, "many", 44, 54, 61, 67, 69],
    [7, 20, 33, 44, None, 61, 67, 69],
    [7, 20, 33, 44, float("nan"), 61, 67, 69],
])
def test_malformed_set_raises(values):
    with pytest.raises(weights.WeightError):
        weights.figures(values)


def test_search_finds_committed_set():
    assert weights.search(710) == CHOSEN + CHOSEN[::-1]
    lines = (ROOT / "model" / "weights.txt").read_text().splitlines()
    assert lines[0].startswith("# written by model/weights.py:")
    assert [int(word) for word in lines[1].split()] == CHOSEN + CHOSEN[::-1]


def test_command_line_rejects_bad_set():
    done = subprocess.run([sys.executable, str(ROOT / "model" / "weights.py"), "check", *"7 20 x 44 54 61 67 69".split()],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "weights: error: weight 2 is not a number" in done.stderr
