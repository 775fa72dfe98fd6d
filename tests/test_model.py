# Model testbench against planted model bugs

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/mallard_drive.sv", "model/mallard_drive_tb.sv"]


def run_testbench(folder):
    # compile and run in folder, returning the exit code and the log
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", *SOURCES],
                              cwd=folder, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    done = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def copy_of_model(tmp_path):
    shutil.copytree(ROOT / "model", tmp_path / "model")
    return tmp_path


def test_model_passes(tmp_path):
    code, log = run_testbench(copy_of_model(tmp_path))
    assert code == 0, log
    assert "every check passed" in log


@pytest.mark.parametrize("bug, message", [
    ("model_swapped_sign", "current at the input peak"),
    ("model_unguarded_short", "unknown output"),
])
def test_model_bug_fails(tmp_path, bug, message):
    folder = copy_of_model(tmp_path)
    patch = ROOT / "tests" / "faults" / f"{bug}.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    code, log = run_testbench(folder)
    assert code != 0
    assert message in log
