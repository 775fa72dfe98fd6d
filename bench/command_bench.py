# Shared pieces of the command benches

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TROUBLE = "error|failed|too small|aborted"


class Bench:
    def __init__(self, name):
        self.name = name

    def say(self, text):
        print(f"{self.name}: {text}", file=sys.stderr, flush=True)

    def fail(self, text):
        self.say(text)
        sys.exit(1)

    def setting(self, key):
        value = os.environ.get(key, "")
        if not value:
            self.fail(f"{key} is not set, so run this bench under signoff")
        return value

    def subcircuit(self, lines, name):
        start = next((n for n, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{name}\s", line)), None)
        if start is None:
            self.fail(f"the netlist holds no subcircuit {name}")
        end = next((n for n in range(start, len(lines)) if re.match(r"(?i)\.ends\b", lines[n])), None)
        if end is None:
            self.fail(f"the subcircuit {name} has no .ends")
        return lines[start:end + 1]

    def top_cell(self):
        return self.subcircuit(lines_of((ROOT / "spice" / "mallard_drive.spice").read_text()), "mallard_drive")

    def run(self, folder, deck, trouble="", allow="", stem=""):
        # write the deck, run ngspice on it, and return its log
        stem = stem or self.name
        name = f"{stem}.sp"
        (folder / name).write_text(deck)
        self.say(f"running ngspice on {name} in {folder}")
        log = folder / f"{stem}.log"
        notes = folder / f"{stem}.stderr.log"

        # Keep ngspice's notes apart from its printed figures, because the two streams
        # interleave mid-line when they share a file.
        with open(log, "w") as stream, open(notes, "w") as errors:
            done = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=stream, stderr=errors)
        text = log.read_text(errors="replace")
        both = text + "\n" + notes.read_text(errors="replace")
        if done.returncode != 0:
            self.fail(f"ngspice exited with {done.returncode}, see {log}")
        words = TROUBLE + (f"|{trouble}" if trouble else "")
        found = re.findall(rf"(?im)^.*(?:{words}).*$", both)
        if allow:
            found = [line for line in found if not re.search(allow, line, re.I)]
        if found:
            self.fail(f"ngspice reported: {found[0].strip()} (see {log} and {notes.name})")
        return both, log

    def report(self, results, digits=5):
        # print every figure once all are known to be finite
        bad = [name for name, value in results.items() if not math.isfinite(value)]
        if bad:
            self.fail(f"figures not finite: {', '.join(bad)}")
        for name, value in results.items():
            print(f"{name} = {value:.{digits}g}")


def lines_of(text):
    # join continuation lines and drop comments and blank lines
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def figures(text):
    return {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+.\deE]+)", text)}
