# Shared test fixtures

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*) = (\S+)")

# import the package from the checkout, with no install
sys.path.insert(0, ROOT)


class CliResult:
    def __init__(self, completed):
        self.returncode = completed.returncode
        self.stdout = completed.stdout
        self.stderr = completed.stderr

    @property
    def figures(self):
        """Parse stdout, which must hold nothing but name = number lines."""
        values = {}
        for line in self.stdout.splitlines():
            match = FIGURE.fullmatch(line)
            assert match, f"stray line on stdout: {line!r}"
            values[match.group(1)] = float(match.group(2))
        return values

    def assert_failed(self):
        assert self.returncode != 0, f"exit 0 with stdout {self.stdout!r}"
        assert self.stdout == "", f"figures printed on failure: {self.stdout!r}"
        lines = self.stderr.strip().splitlines()
        assert len(lines) == 1, f"stderr is not one line: {self.stderr!r}"
        assert lines[0].startswith("mallard: error: ")


@pytest.fixture
def cli():
    """Run python3 -m mallard from the project root."""

    def run(*args, signoff_dir=None):
        env = dict(os.environ)
        env.pop("SIGNOFF_DIR", None)
        if signoff_dir is not None:
            env["SIGNOFF_DIR"] = str(signoff_dir)
        completed = subprocess.run(
            [sys.executable, "-m", "mallard", *map(str, args)],
            cwd=ROOT,
            env=env,
            capture_output=True,
            text=True,
            timeout=120,
        )
        return CliResult(completed)

    return run


@pytest.fixture
def case():
    """Path of a committed case file."""
    return lambda name: os.path.join(CASES, name)
