# Staircase THD of md_sine's cell currents

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
import dac_thd  # noqa: E402

WEIGHTS = list(dac_thd.WEIGHTS)


def test_nominal_weights_give_the_quantization_floor():
    assert dac_thd.thd_dbc(WEIGHTS) == pytest.approx(-75.4, abs=0.05)


def test_scale_does_not_matter():
    scaled = [0.282e-6 * weight for weight in WEIGHTS]
    assert dac_thd.thd_dbc(scaled) == pytest.approx(dac_thd.thd_dbc(WEIGHTS))


def test_even_harmonics_vanish():
    amplitude = dac_thd.harmonics(WEIGHTS)
    assert all(amplitude[order] == 0 for order in (2, 4, 6, 8))


def test_one_cell_alone_is_a_square_wave():
    amplitude = dac_thd.harmonics([1.0] + [0.0] * 15)
    for order in (3, 5, 7, 9):
        assert amplitude[order] == pytest.approx(amplitude[1] / order)


def test_swapped_weights_raise_the_distortion():
    swapped = WEIGHTS[:]
    swapped[2], swapped[3] = swapped[3], swapped[2]
    assert dac_thd.thd_dbc(swapped) > -45
