# Raw file reader tests

import os
import subprocess
import sys

import numpy as np
import pytest

from mallard import MallardError, read_raw

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

BAD_CASES = {
    "truncated_half.raw": "binary section holds",
    "truncated_whole_rows.raw": "binary section holds",
    "truncated_ascii.raw": "ascii section holds",
    "extra_rows.raw": "binary section holds",
    "garbled_count.raw": "garbled variable or point count",
    "garbled_variables.raw": "garbled variable line",
    "garbled_noise.raw": "not a raw file",
    "nan_value.raw": "NaN",
    "time_backwards.raw": "goes backwards",
}
PROMISED_BYTES = {"truncated_whole_rows.raw": 4800, "extra_rows.raw": 3840}


def test_generator_reproduces_cases(tmp_path):
    completed = subprocess.run(
        [sys.executable, os.path.join(CASES, "make_cases.py"), str(tmp_path)],
        capture_output=True,
        text=True,
        timeout=120,
    )
    assert completed.returncode == 0, completed.stderr
    written = sorted(os.listdir(tmp_path))
    committed = sorted(name for name in os.listdir(CASES) if name.endswith(".raw"))
    assert written == committed
    for name in written:
        with open(tmp_path / name, "rb") as fresh, open(os.path.join(CASES, name), "rb") as kept:
            assert fresh.read() == kept.read(), f"{name} differs from the generator output"


def test_binary_and_ascii_agree(case):
    binary = read_raw(case("thd_binary.raw"))
    ascii = read_raw(case("thd_ascii.raw"))
    assert binary.names == ascii.names == ["time", "i(vsensep)", "i(vsensen)"]
    assert binary.points == ascii.points == 1715
    for name in binary.names:
        assert np.allclose(binary.vector(name), ascii.vector(name), rtol=1e-14, atol=0)


def test_complex_vectors(case):
    for name in ("impedance_binary.raw", "impedance_ascii.raw"):
        plot = read_raw(case(name))
        assert plot.complex
        assert plot.plotname == "AC Analysis"
        assert not np.iscomplexobj(plot.axis)
        assert np.iscomplexobj(plot.vector("v(outp)"))
        assert plot.axis[0] == pytest.approx(1e3) and plot.axis[-1] == pytest.approx(1e8)


def test_names_ignore_case_and_branch_spelling(case):
    plot = read_raw(case("thd_binary.raw"))
    reference = plot.vector("i(vsensep)")
    for spelling in ("I(VSENSEP)", "vsensep#branch", "VSENSEP#BRANCH"):
        assert plot.vector(spelling) is reference
    impedance = read_raw(case("impedance_ascii.raw"))
    assert impedance.vector("outp") is impedance.vector("V(OutP)")


def test_signal_is_plus_minus_difference(case):
    plot = read_raw(case("thd_binary.raw"))
    difference = plot.signal("i(vsensep)", "i(vsensen)")
    assert np.array_equal(difference, plot.vector("i(vsensep)") - plot.vector("i(vsensen)"))
    assert plot.signal("i(vsensep)") is plot.vector("i(vsensep)")


def test_missing_vector_fails(case, cli):
    plot = read_raw(case("thd_binary.raw"))
    with pytest.raises(MallardError, match="no vector 'v\\(outp\\)'"):
        plot.vector("v(outp)")
    cli("thd", case("thd_binary.raw"), "--signal", "v(outp)", "--freq", "100k").assert_failed()


@pytest.mark.parametrize("name", ["truncated_half.raw", "truncated_whole_rows.raw", "truncated_ascii.raw"])
def test_truncated_file_fails(name, case, cli):
    with pytest.raises(MallardError, match=BAD_CASES[name]):
        read_raw(case(name))
    cli("thd", case(name), "--signal", "i(vsensep)", "--freq", "100k").assert_failed()


def test_missing_file_fails(tmp_path, cli):
    missing = tmp_path / "absent.raw"
    with pytest.raises(MallardError, match="raw file not found"):
        read_raw(missing)
    cli("thd", missing, "--signal", "i(vsensep)", "--freq", "100k").assert_failed()


@pytest.mark.parametrize("name", ["truncated_whole_rows.raw", "extra_rows.raw"])
def test_point_count_disagreeing_with_header_fails(name, case, cli):
    with pytest.raises(MallardError, match=f"header promises {PROMISED_BYTES[name]} "):
        read_raw(case(name))
    cli("thd", case(name), "--signal", "i(vsensep)", "--freq", "100k").assert_failed()


@pytest.mark.parametrize("name", ["garbled_count.raw", "garbled_variables.raw", "garbled_noise.raw"])
def test_garbled_header_fails(name, case, cli):
    with pytest.raises(MallardError, match=BAD_CASES[name]):
        read_raw(case(name))
    cli("thd", case(name), "--signal", "i(vsensep)", "--freq", "100k").assert_failed()


@pytest.mark.parametrize("name", ["nan_value.raw", "time_backwards.raw"])
def test_bad_values_fail(name, case, cli):
    with pytest.raises(MallardError, match=BAD_CASES[name]):
        read_raw(case(name))
    cli("thd", case(name), "--signal", "i(vsensep)", "--freq", "100k").assert_failed()


def test_two_plots_fail(tmp_path, case):
    with open(case("impedance_binary.raw"), "rb") as handle:
        blob = handle.read()
    doubled = tmp_path / "two_plots.raw"
    doubled.write_bytes(blob + blob)
    with pytest.raises(MallardError, match="binary section holds"):
        read_raw(doubled)


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(MallardError, match="not a raw file"):
        read_raw(empty)


def test_relative_path_uses_signoff_dir(cli):
    arguments = ("--signal", "i(vsensep)", "--minus", "i(vsensen)", "--freq", "100k")
    from_signoff = cli("thd", "thd_binary.raw", *arguments, signoff_dir=CASES)
    from_root = cli("thd", os.path.join("tests", "cases", "thd_binary.raw"), *arguments)
    assert from_signoff.returncode == 0, from_signoff.stderr
    assert from_root.returncode == 0, from_root.stderr
    assert from_signoff.figures == from_root.figures
    cli("thd", os.path.join("tests", "cases", "thd_binary.raw"), *arguments,
        signoff_dir=CASES).assert_failed()
