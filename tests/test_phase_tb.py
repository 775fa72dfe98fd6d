# md_phase testbench against its planted fault

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench" / "phase_tb.py"


def run_bench(tree, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(BENCH), "--root", str(tree)], capture_output=True, text=True, env=env)
    assert done.returncode == 0, done.stderr
    return {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", done.stdout)}


def test_bench_passes(tmp_path):
    figures = run_bench(ROOT, tmp_path)
    assert figures == {"failures": 0, "unknown_outputs": 0}


def test_uninverted_feedback_fails(tmp_path):
    tree = tmp_path / "tree"
    for folder in ("rtl", "model", "bench"):
        shutil.copytree(ROOT / folder, tree / folder)
    patch = ROOT / "tests" / "faults" / "johnson_feedback_uninverted.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tree, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    figures = run_bench(tree, tmp_path / "run")
    assert figures["failures"] > 0
