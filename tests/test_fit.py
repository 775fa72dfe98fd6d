# Model fit tests

import math

import numpy as np
import pytest

from mallard import MallardError
from mallard.fit import compliance, delay, odd_cubic, output_range, output_shunt, transconductance

# a driver with known parameters
GM = 1.0e-3
A3 = -3.0e-5
ROUT = 120e6
COUT = 1.3e-12
FREQ = np.logspace(2, 7, 101)
TOLERANCE = 1e-6


def z_diff(freq=FREQ):
    return 1.0 / (1.0 / (2.0 * ROUT) + 2j * math.pi * freq * COUT / 2.0)


def transfer(vin):
    # offset and an even term, which the odd fit must ignore
    return 2e-6 + GM * vin + 4e-4 * vin ** 2 + A3 * vin ** 3


def test_odd_cubic_known_coefficients():
    vin = np.linspace(-0.35, 0.35, 141)
    a1, a3 = odd_cubic(vin, transfer(vin), 0.3)
    assert a1 == pytest.approx(GM, rel=TOLERANCE)
    assert a3 == pytest.approx(A3, rel=TOLERANCE)


def test_odd_cubic_sign_and_scale():
    vin = np.linspace(-0.35, 0.35, 141)
    a1, a3 = odd_cubic(vin, -2.0 * transfer(vin), 0.3)
    assert a1 == pytest.approx(-2.0 * GM, rel=TOLERANCE)
    assert a3 == pytest.approx(-2.0 * A3, rel=TOLERANCE)


@pytest.mark.parametrize("vin", [np.linspace(-0.2, 0.35, 111), np.linspace(0.35, -0.35, 141)])
def test_odd_cubic_rejects_short_or_falling_sweeps(vin):
    with pytest.raises(MallardError):
        odd_cubic(vin, transfer(vin), 0.3)


def test_odd_cubic_rejects_nan():
    vin = np.linspace(-0.35, 0.35, 141)
    current = transfer(vin)
    current[70] = math.nan
    with pytest.raises(MallardError):
        odd_cubic(vin, current, 0.3)


def test_transconductance_from_norton():
    z = z_diff()
    assert transconductance(FREQ, GM * z, z, 1e3) == pytest.approx(GM, rel=TOLERANCE)


def test_delay_known_lag():
    z = z_diff()
    lagging = GM * np.exp(-2j * math.pi * FREQ * 12e-9) * z
    assert delay(FREQ, lagging, z, 1e6) == pytest.approx(12e-9, rel=TOLERANCE)
    assert transconductance(FREQ, lagging, z, 1e6) == pytest.approx(GM, rel=1e-4)


def test_delay_rejects_lead_and_swapped_sign():
    z = z_diff()
    with pytest.raises(MallardError):
        delay(FREQ, GM * np.exp(2j * math.pi * FREQ * 12e-9) * z, z, 1e6)
    with pytest.raises(MallardError):
        delay(FREQ, -GM * z, z, 1e6)


def test_transconductance_outside_sweep():
    z = z_diff()
    with pytest.raises(MallardError):
        transconductance(FREQ, GM * z, z, 50e6)


def test_output_shunt_known_r_and_c():
    rout, cout = output_shunt(FREQ, z_diff(), 1e3, 1e6)
    assert rout == pytest.approx(ROUT, rel=TOLERANCE)
    assert cout == pytest.approx(COUT, rel=TOLERANCE)


def test_output_shunt_rejects_inductive_output():
    with pytest.raises(MallardError):
        output_shunt(FREQ, np.conj(z_diff()), 1e3, 1e6)


def sweep(limit, sign=1.0):
    # flat 200 uA to the limit, then falling 1 mA/V
    vdiff = sign * np.linspace(0.0, 3.3, 331)
    iout = sign * np.where(np.abs(vdiff) < limit, 200e-6, 200e-6 - 1e-3 * (np.abs(vdiff) - limit))
    return vdiff, iout, 1.65 + vdiff / 2, 1.65 - vdiff / 2


def test_compliance_known_knee():
    # 1 % of 200 uA is lost 2 mV past the knee
    vdiff, voutp, voutn = compliance(*sweep(2.4))
    assert vdiff == pytest.approx(2.402, abs=1e-9)
    assert voutp == pytest.approx(1.65 + 1.201, abs=1e-9)
    assert voutn == pytest.approx(1.65 - 1.201, abs=1e-9)


def test_compliance_falling_polarity():
    vdiff, voutp, voutn = compliance(*sweep(2.0, -1.0))
    assert vdiff == pytest.approx(-2.002, abs=1e-9)
    assert voutp < voutn


def test_compliance_never_reached():
    vdiff, iout, voutp, voutn = sweep(5.0)
    with pytest.raises(MallardError):
        compliance(vdiff, iout, voutp, voutn)


def test_compliance_must_start_at_zero():
    vdiff, iout, voutp, voutn = sweep(2.4)
    with pytest.raises(MallardError):
        compliance(vdiff[5:], iout[5:], voutp[5:], voutn[5:])


@pytest.mark.parametrize("order", [1, -1])
def test_output_range_worst_in_either_order(order):
    rising = (2.4, 2.85, 0.45)
    falling = (-2.2, 0.55, 2.75)
    low, high = output_range([rising, falling][::order])
    assert (low, high) == (0.55, 2.75)


def test_output_range_needs_both_polarities():
    with pytest.raises(MallardError):
        output_range([(2.4, 2.85, 0.45)])
