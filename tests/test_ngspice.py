# Reader tests on raw files that ngspice writes

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from mallard import MallardError, impedance, impedance_at, read_raw, thd

DECK = """\
* mallard reader check
vin in 0 dc 0 sin(0 0.5 100k)
bdist outp 0 v = v(in) + 0.1*v(in)*v(in) + 0.2*v(in)*v(in)*v(in)
vref outn 0 dc 0.2
rload outp sense 1k
vsense sense 0 dc 0
itest n p dc 0 ac 1
rz p n 10k
cz p n 10p
rn n 0 1meg
.control
tran 10n 60u 0 10n
write {folder}/tran.raw time v(outp) v(outn) vsense#branch
ac dec 10 1k 100meg
write {folder}/ac.raw frequency v(p) v(n)
set filetype=ascii
write {folder}/ac_ascii.raw frequency v(p) v(n)
setplot tran1
write {folder}/tran_ascii.raw time v(outp) v(outn) vsense#branch
quit
.endc
.end
"""

# y = x + 0.1 x^2 + 0.2 x^3 for x = 0.5 sin(wt)
AMPLITUDE = 0.5
FUNDAMENTAL = AMPLITUDE + 0.75 * 0.2 * AMPLITUDE ** 3
HD2 = 0.1 * AMPLITUDE ** 2 / 2
HD3 = 0.2 * AMPLITUDE ** 3 / 4
THD_DBC = 20 * math.log10(math.hypot(HD2, HD3) / FUNDAMENTAL)


@pytest.fixture(scope="module")
def ngspice_folder(tmp_path_factory):
    """Run the deck once in ngspice, single-threaded."""
    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on PATH, and these tests need it")
    folder = tmp_path_factory.mktemp("ngspice")
    deck = folder / "check.cir"
    deck.write_text(DECK.format(folder=folder))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    completed = subprocess.run([executable, "-b", str(deck)], cwd=folder, env=env,
                               capture_output=True, text=True, timeout=300)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    for name in ("tran.raw", "tran_ascii.raw", "ac.raw", "ac_ascii.raw"):
        assert (folder / name).is_file(), f"ngspice wrote no {name}"
    return folder


@pytest.mark.parametrize("name", ["tran.raw", "tran_ascii.raw"])
def test_ngspice_transient_thd(name, ngspice_folder):
    plot = read_raw(ngspice_folder / name)
    assert plot.names == ["time", "v(outp)", "v(outn)", "i(vsense)"]
    result = thd(plot.vector("time"), plot.signal("v(outp)", "v(outn)"), 100e3)
    assert result.thd_dbc == pytest.approx(THD_DBC, abs=0.02)
    assert result.fundamental == pytest.approx(FUNDAMENTAL, rel=5e-4)
    assert result.levels_dbc[2] == pytest.approx(20 * math.log10(HD2 / FUNDAMENTAL), abs=0.02)
    assert result.levels_dbc[3] == pytest.approx(20 * math.log10(HD3 / FUNDAMENTAL), abs=0.02)

    # check the phase, a sine being a cosine at -90 degrees
    assert result.phase_deg == pytest.approx(-90.0, abs=0.05)

    # compare the branch current through 1k with the voltage
    current = thd(plot.vector("time"), plot.vector("vsense#branch"), 100e3)
    single = thd(plot.vector("time"), plot.vector("v(outp)"), 100e3)
    assert current.thd_dbc == pytest.approx(single.thd_dbc, abs=1e-6)
    assert current.fundamental == pytest.approx(single.fundamental / 1e3, rel=1e-6)


def test_ngspice_binary_and_ascii_agree(ngspice_folder):
    for binary_name, ascii_name in (("tran.raw", "tran_ascii.raw"), ("ac.raw", "ac_ascii.raw")):
        binary = read_raw(ngspice_folder / binary_name)
        ascii = read_raw(ngspice_folder / ascii_name)
        assert binary.names == ascii.names
        for name in binary.names:
            assert np.allclose(binary.vector(name), ascii.vector(name), rtol=1e-12, atol=1e-300)


@pytest.mark.parametrize("name", ["ac.raw", "ac_ascii.raw"])
def test_ngspice_impedance(name, ngspice_folder):
    plot = read_raw(ngspice_folder / name)
    assert plot.complex
    z = impedance(plot.vector("v(p)"), plot.vector("v(n)"), 1.0)
    for at in (1e3, 1e6, 2e6):
        expected = 10e3 / (1 + 2j * math.pi * at * 10e3 * 10e-12)
        measured = impedance_at(plot.axis, z, at)
        assert abs(measured) == pytest.approx(abs(expected), rel=1e-3)
        assert np.angle(measured) < 0
        assert math.degrees(np.angle(measured)) == pytest.approx(math.degrees(np.angle(expected)), abs=0.2)


def test_ngspice_cli_with_signoff_dir(ngspice_folder, cli):
    result = cli("thd", "tran.raw", "--signal", "v(outp)", "--minus", "v(outn)", "--freq", "100k",
                 "--print-fundamental", "thd_dbc_fund", signoff_dir=ngspice_folder)
    assert result.returncode == 0, result.stderr
    assert result.figures["thd_dbc"] == pytest.approx(THD_DBC, abs=0.02)
    assert result.figures["thd_dbc_fund"] == pytest.approx(FUNDAMENTAL, rel=5e-4)

    result = cli("impedance", "ac.raw", "--plus", "v(p)", "--minus", "v(n)",
                 "--point", "zdiff_1meg_kohm:1e6:1e3", signoff_dir=ngspice_folder)
    assert result.returncode == 0, result.stderr
    expected = 10.0 / math.hypot(1.0, 2 * math.pi * 1e6 * 10e3 * 10e-12)
    assert result.figures["zdiff_1meg_kohm"] == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("name", ["tran.raw", "tran_ascii.raw", "ac.raw"])
def test_ngspice_file_cut_in_half_fails(name, ngspice_folder, tmp_path, cli):
    blob = (ngspice_folder / name).read_bytes()
    cut = tmp_path / name
    cut.write_bytes(blob[: len(blob) // 2])
    with pytest.raises(MallardError):
        read_raw(cut)
    cli("thd", cut, "--signal", "v(outp)", "--freq", "100k").assert_failed()
