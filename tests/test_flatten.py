# Flattening of the driver for the command benches

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "two_level.spice")
sys.path.insert(0, os.path.join(ROOT, "bench"))

from command_bench import NetlistError, flat_macro  # noqa: E402


def read_case():
    with open(CASE) as netlist:
        return netlist.read()


def test_names_follow_the_instance_path():
    macro = flat_macro(read_case())
    lines = [element.line() for element in macro.elements]
    assert macro.ports == ["in", "out", "vss"]
    assert macro.instances == 2
    assert lines == [
        "xa_xm1 in xa_g vss vss sg13_hv_nmos w=1u l=1u",
        "xa_xr1 xa_g mid vss rppd w=1u l=2u",
        "cxa_c1 in mid 1f",
        "xb_xm1 mid xb_g 0 0 sg13_hv_nmos w=1u l=1u",
        "xb_xr1 xb_g out 0 rppd w=1u l=2u",
        "cxb_c1 mid out 1f",
        "xw mid vss cparasitic c=10f",
    ]


def test_flat_netlist_stays_as_it_is():
    flat = flat_macro(flat_macro(read_case()).text())
    assert flat.instances == 0
    assert [element.line() for element in flat.elements][0] == "xa_xm1 in xa_g vss vss sg13_hv_nmos w=1u l=1u"


def test_missing_top_fails():
    with pytest.raises(NetlistError, match="no subcircuit mallard_drive"):
        flat_macro(read_case().replace("mallard_drive", "other"))


def test_parameters_on_an_instance_fail():
    with pytest.raises(NetlistError, match="passes parameters"):
        flat_macro(read_case().replace("xa in mid vss leaf", "xa in mid vss leaf m=2"))


def test_missing_net_fails_the_bench(tmp_path):
    # the case has no vcmc, so the common-mode loop bench stops before ngspice
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=CASE,
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_CLOAD="1p")
    done = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "cm_loop.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "mallard_drive has no net vcmc" in done.stderr
    assert not (tmp_path / "cm_loop.sp").exists()
