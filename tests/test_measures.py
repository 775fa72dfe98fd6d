# Measure tests on the generated cases

import math

import numpy as np
import pytest

from mallard import MallardError, impedance, impedance_at, read_raw, step_overshoot, thd, worst

# thd case, written by make_cases.py
FUNDAMENTAL = 200e-6
PHASE_DEG = 30.0
LEVELS_DBC = {2: -46.0, 3: -52.0, 5: -60.0}

# impedance case
RESISTANCE = 10e3
CAPACITANCE = 10e-12

# tolerances, far inside the 6 dB of a factor of 2 in any amplitude
THD_TOLERANCE_DB = 0.02
FUNDAMENTAL_TOLERANCE = 5e-4
PHASE_TOLERANCE_DEG = 0.05


def closed_form_thd(levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


def parallel_rc(freq):
    return RESISTANCE / (1 + 2j * math.pi * freq * RESISTANCE * CAPACITANCE)


def thd_of(case, name, plus="i(vsensep)", minus="i(vsensen)", **options):
    plot = read_raw(case(name))
    return thd(plot.vector("time"), plot.signal(plus, minus), 100e3, **options)


@pytest.mark.parametrize("name", ["thd_binary.raw", "thd_ascii.raw"])
def test_thd_known_harmonics(name, case):
    result = thd_of(case, name)
    assert result.thd_dbc == pytest.approx(closed_form_thd(LEVELS_DBC.values()), abs=THD_TOLERANCE_DB)
    assert result.fundamental == pytest.approx(FUNDAMENTAL, rel=FUNDAMENTAL_TOLERANCE)
    assert result.phase_deg == pytest.approx(PHASE_DEG, abs=PHASE_TOLERANCE_DEG)
    for order in range(2, 10):
        if order in LEVELS_DBC:
            assert result.levels_dbc[order] == pytest.approx(LEVELS_DBC[order], abs=THD_TOLERANCE_DB)
        else:
            assert result.levels_dbc[order] < -100.0


def test_thd_swapped_sign_is_caught(case):
    result = thd_of(case, "thd_binary.raw", plus="i(vsensen)", minus="i(vsensep)")
    assert result.fundamental == pytest.approx(FUNDAMENTAL, rel=FUNDAMENTAL_TOLERANCE)
    assert result.phase_deg != pytest.approx(PHASE_DEG, abs=PHASE_TOLERANCE_DEG)
    assert result.phase_deg == pytest.approx(PHASE_DEG - 180.0, abs=PHASE_TOLERANCE_DEG)


def test_thd_cubic_interpolation(case):
    result = thd_of(case, "thd_binary.raw", interpolation="cubic")
    assert result.thd_dbc == pytest.approx(closed_form_thd(LEVELS_DBC.values()), abs=1e-3)
    assert result.fundamental == pytest.approx(FUNDAMENTAL, rel=1e-6)
    assert result.phase_deg == pytest.approx(PHASE_DEG, abs=1e-4)


def test_thd_harmonic_count(case):
    result = thd_of(case, "thd_binary.raw", harmonics=3)
    assert result.thd_dbc == pytest.approx(closed_form_thd([-46.0, -52.0]), abs=THD_TOLERANCE_DB)
    assert sorted(result.levels_dbc) == [2, 3]


def test_thd_extra_harmonics(case):
    # levels beyond the THD's own are read, and the THD keeps its own range
    result = thd_of(case, "thd_binary.raw", harmonics=3, extra=(5, 31))
    assert result.thd_dbc == pytest.approx(closed_form_thd([-46.0, -52.0]), abs=THD_TOLERANCE_DB)
    assert result.levels_dbc[5] == pytest.approx(-60.0, abs=THD_TOLERANCE_DB)
    assert result.levels_dbc[31] < -100.0
    with pytest.raises(MallardError, match="2nd"):
        thd_of(case, "thd_binary.raw", extra=(1,))


def test_thd_uses_last_periods(case):
    # keep the start-up burst of the first period out of a 4-period window
    four = thd_of(case, "thd_binary.raw", periods=4)
    six = thd_of(case, "thd_binary.raw", periods=6)
    assert abs(six.thd_dbc - four.thd_dbc) > 1.0
    with pytest.raises(MallardError, match="periods"):
        thd_of(case, "thd_binary.raw", periods=7)


def test_thd_refuses_coarse_steps(case):
    plot = read_raw(case("thd_binary.raw"))
    time = plot.vector("time")[::40]
    signal = plot.signal("i(vsensep)", "i(vsensen)")[::40]
    with pytest.raises(MallardError, match="too coarse"):
        thd(time, signal, 100e3)


def test_thd_cli(case, cli):
    result = cli("thd", case("thd_binary.raw"), "--signal", "i(vsensep)", "--minus", "vsensen#branch",
                 "--freq", "100k", "--print-fundamental", "thd_dbc_fund")
    assert result.returncode == 0, result.stderr
    figures = result.figures
    assert list(figures) == ["thd_dbc", "thd_dbc_fund"]
    assert figures["thd_dbc"] == pytest.approx(closed_form_thd(LEVELS_DBC.values()), abs=THD_TOLERANCE_DB)
    assert figures["thd_dbc_fund"] == pytest.approx(FUNDAMENTAL, rel=FUNDAMENTAL_TOLERANCE)

    image = cli("thd", case("thd_binary.raw"), "--signal", "i(vsensep)", "--minus", "i(vsensen)",
                "--freq", "100k", "--image", "3,5")
    assert image.returncode == 0, image.stderr
    assert list(image.figures) == ["thd_dbc", "image_dbc"]
    assert image.figures["image_dbc"] == pytest.approx(-52.0, abs=THD_TOLERANCE_DB)

    named = cli("thd", case("thd_ascii.raw"), "--signal", "i(vsensep)", "--minus", "i(vsensen)",
                "--freq", "1e5", "--periods", "4", "--harmonics", "3", "--name", "thd_hd23_dbc")
    assert named.returncode == 0, named.stderr
    assert list(named.figures) == ["thd_hd23_dbc"]
    assert named.figures["thd_hd23_dbc"] == pytest.approx(closed_form_thd([-46.0, -52.0]), abs=THD_TOLERANCE_DB)


@pytest.mark.parametrize("name", ["impedance_binary.raw", "impedance_ascii.raw"])
def test_impedance_parallel_rc(name, case):
    plot = read_raw(case(name))
    z = impedance(plot.vector("v(outp)"), plot.vector("v(outn)"), 1.0)
    freq = plot.axis

    # check on grid points and between them
    for at, tolerance in ((1e6, 1e-9), (1e3, 1e-9), (2e6, 1e-3), (3.3e5, 1e-3)):
        measured = impedance_at(freq, z, at)
        expected = parallel_rc(at)
        assert abs(measured) == pytest.approx(abs(expected), rel=tolerance)
        assert math.degrees(np.angle(measured)) < 0
        assert math.degrees(np.angle(measured)) == pytest.approx(math.degrees(np.angle(expected)), abs=0.2)

    # check that exchanged terminals turn the phase by 180 degrees
    swapped = impedance_at(freq, impedance(plot.vector("v(outn)"), plot.vector("v(outp)")), 1e6)
    assert abs(swapped) == pytest.approx(abs(parallel_rc(1e6)), rel=1e-9)
    assert math.degrees(np.angle(swapped)) > 90.0


def test_impedance_refuses_extrapolation(case, cli):
    plot = read_raw(case("impedance_binary.raw"))
    z = impedance(plot.vector("v(outp)"), plot.vector("v(outn)"))
    for at in (500.0, 2e8):
        with pytest.raises(MallardError, match="outside the swept range"):
            impedance_at(plot.axis, z, at)
    cli("impedance", case("impedance_binary.raw"), "--plus", "v(outp)", "--minus", "v(outn)",
        "--point", "zdiff_1meg_kohm:1e6:1e3", "--point", "zdiff_200meg_kohm:200meg:1e3").assert_failed()


def test_impedance_cli(case, cli):
    result = cli("impedance", case("impedance_ascii.raw"), "--plus", "v(outp)", "--minus", "v(outn)",
                 "--current", "1", "--point", "zdiff_1meg_kohm:1e6:1e3", "--point", "zdiff_1k_kohm:1k:1k")
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == ["zdiff_1meg_kohm", "zdiff_1k_kohm"]
    assert result.figures["zdiff_1meg_kohm"] == pytest.approx(abs(parallel_rc(1e6)) / 1e3, rel=1e-5)
    assert result.figures["zdiff_1k_kohm"] == pytest.approx(abs(parallel_rc(1e3)) / 1e3, rel=1e-5)

    halved = cli("impedance", case("impedance_ascii.raw"), "--plus", "v(outp)", "--minus", "v(outn)",
                 "--current", "2", "--point", "zdiff_1meg_kohm:1e6:1e3")
    assert halved.figures["zdiff_1meg_kohm"] == pytest.approx(abs(parallel_rc(1e6)) / 2e3, rel=1e-5)


def test_step_rising_and_falling(case):
    plot = read_raw(case("step_ascii.raw"))
    results = step_overshoot(plot.vector("time"), plot.signal("v(outp)", "v(outn)"), [10e-6, 30e-6])
    rise, fall = results
    assert (rise.initial, rise.final) == (pytest.approx(0.1, abs=1e-6), pytest.approx(0.9, abs=1e-6))
    assert (fall.initial, fall.final) == (pytest.approx(0.9, abs=1e-6), pytest.approx(0.1, abs=1e-6))
    assert rise.overshoot_pct == pytest.approx(12.0, abs=0.01)
    assert fall.overshoot_pct == pytest.approx(7.0, abs=0.01)
    assert rise.extreme == pytest.approx(0.9 + 0.12 * 0.8, abs=1e-4)
    assert fall.extreme == pytest.approx(0.1 - 0.07 * 0.8, abs=1e-4)


def test_step_without_overshoot_is_zero(case):
    plot = read_raw(case("step_ascii.raw"))
    for result in step_overshoot(plot.vector("time"), plot.vector("v(slow)"), [10e-6, 30e-6]):
        assert 0.0 <= result.overshoot_pct < 1e-4


def test_step_refuses_edges_outside(case):
    plot = read_raw(case("step_ascii.raw"))
    for edges in ([10e-6, 60e-6], [], [10e-6, 10e-6]):
        with pytest.raises(MallardError):
            step_overshoot(plot.vector("time"), plot.vector("v(slow)"), edges)


def test_step_cli(case, cli):
    arguments = ("--signal", "v(outp)", "--minus", "v(outn)")
    forward = cli("step", case("step_ascii.raw"), *arguments, "--edge", "10u", "--edge", "30u")
    backward = cli("step", case("step_ascii.raw"), *arguments, "--edge", "30e-6", "--edge", "10e-6",
                   "--name", "overshoot_pct")
    assert forward.returncode == 0, forward.stderr
    assert list(forward.figures) == ["overshoot_pct"]
    assert forward.figures["overshoot_pct"] == pytest.approx(12.0, abs=0.01)
    assert backward.figures == forward.figures


def test_worst_ignores_order():
    values = [3.5, -1.25, 7.0, 0.5]
    for sense, expected in (("max", 7.0), ("min", -1.25)):
        assert worst(values, sense) == expected
        assert worst(list(reversed(values)), sense) == expected
        assert worst(sorted(values), sense) == expected


def test_worst_refuses_bad_input():
    for values, sense in (([], "max"), ([1.0, math.nan, 2.0], "max"), ([1.0, 2.0], "largest"),
                          (["high"], "min")):
        with pytest.raises(MallardError):
            worst(values, sense)
