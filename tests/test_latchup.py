# The latch-up check of drawn GDS, layout/latchup.py, on cases with known answers

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "latchup.py")
CASES = os.path.join(ROOT, "tests", "cases", "latchup_cases.py")
VERDICT = re.compile(r"(\w+): LU\.b (met|MISSED), (\d+) parts of N\+Activ over 20 um from a substrate tie")
BOX = re.compile(r"    \((-?[\d.]+), (-?[\d.]+)\) to \((-?[\d.]+), (-?[\d.]+)\)")
MORE = re.compile(r"    and (\d+) more")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    assert shutil.which("klayout"), "klayout is not on PATH"
    folder = tmp_path_factory.mktemp("latchup")
    subprocess.run(["klayout", "-zz", "-rd", f"out={folder}", "-r", CASES], check=True, timeout=120)
    return folder


def check(*paths):
    completed = subprocess.run(["klayout", "-zz", "-rd", "gds=" + " ".join(map(str, paths)), "-r", SCRIPT],
                               capture_output=True, text=True, timeout=120)
    verdicts, boxes = {}, []
    for line in completed.stdout.splitlines():
        found = VERDICT.fullmatch(line) or BOX.fullmatch(line) or MORE.fullmatch(line)
        assert found, f"stray line: {line!r}"
        if found.re is VERDICT:
            verdicts[found[1]] = (found[2], int(found[3]))
        elif found.re is MORE:
            boxes.append(int(found[1]))
        else:
            boxes.append(tuple(float(value) for value in found.groups()))
    return completed.returncode, verdicts, boxes, completed.stderr


def test_a_part_within_20_um_is_met(cases):
    assert check(cases / "near.gds")[:3] == (0, {"near": ("met", 0)}, [])


def test_the_far_part_of_a_shape_that_is_partly_near_is_missed(cases):
    status, verdicts, boxes, _ = check(cases / "far_end.gds")
    assert (status, verdicts) == (1, {"far_end": ("MISSED", 1)})
    assert boxes == [(21.0, 0.0, 25.0, 1.0)]


def test_parts_on_both_sides_are_each_missed(cases):
    status, verdicts, boxes, _ = check(cases / "both_sides.gds")
    assert (status, verdicts) == (1, {"both_sides": ("MISSED", 2)})
    assert boxes == [(-30.0, 0.0, -20.0, 1.0), (21.0, 0.0, 21.5, 1.0)]


def test_a_cell_with_no_tie_is_missed(cases):
    assert check(cases / "no_tie.gds")[:3] == (1, {"no_tie": ("MISSED", 1)}, [(5.0, 0.0, 8.0, 1.0)])


def test_n_activ_in_an_nwell_is_not_held_to_the_rule(cases):
    assert check(cases / "in_nwell.gds")[:3] == (0, {"in_nwell": ("met", 0)}, [])


def test_a_tie_in_an_nwell_does_not_count(cases):
    assert check(cases / "tie_in_nwell.gds")[:2] == (1, {"tie_in_nwell": ("MISSED", 1)})


def test_the_status_counts_the_files_missed(cases):
    status, verdicts, _, _ = check(cases / "far_end.gds", cases / "near.gds", cases / "no_tie.gds")
    assert status == 2
    assert verdicts == {"far_end": ("MISSED", 1), "near": ("met", 0), "no_tie": ("MISSED", 1)}


def test_a_missing_file_fails(cases):
    status, verdicts, _, stderr = check(cases / "near.gds", cases / "absent.gds")
    assert status == 1 and verdicts == {"near": ("met", 0)}
    assert stderr.strip() == f"latchup: error: {cases / 'absent.gds'}: no such file"


def test_a_truncated_layout_fails(cases, tmp_path):
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes((cases / "far_end.gds").read_bytes()[:100])
    completed = subprocess.run(["klayout", "-zz", "-rd", f"gds={truncated}", "-r", SCRIPT],
                               capture_output=True, text=True, timeout=120)
    assert completed.returncode == 1 and not VERDICT.search(completed.stdout)
    assert completed.stderr.startswith(f"latchup: error: {truncated}: ")


def test_a_file_that_is_no_layout_fails(tmp_path):
    text = tmp_path / "text.gds"
    text.write_text("no layout\n")
    status, verdicts, _, stderr = check(text)
    assert status == 1 and verdicts == {}
    assert stderr.startswith(f"latchup: error: {text}: ")


def test_no_file_given_fails():
    completed = subprocess.run(["klayout", "-zz", "-r", SCRIPT], capture_output=True, text=True, timeout=120)
    assert completed.returncode != 0 and completed.stdout == ""
    assert completed.stderr.strip() == "latchup: error: no GDS given (-rd gds=\"FILE ...\")"


def test_the_planted_short_ties_of_md_input_are_missed(tmp_path):
    folder = tmp_path / "copy"
    shutil.copytree(os.path.join(ROOT, "layout"), folder / "layout")
    patch = os.path.join(ROOT, "tests", "faults", "input_ties_short.patch")
    applied = subprocess.run(["patch", "-p1", "-i", patch], cwd=folder, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    gds = folder / "md_input.gds"
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout")
    environment = dict(os.environ, TMPDIR=str(tmp_path), KLAYOUT_PATH=kit)
    drawn = subprocess.run(["klayout", "-zz", "-rd", f"output={gds}", "-r", str(folder / "layout" / "md_input.py")],
                           capture_output=True, text=True, timeout=300, env=environment)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    status, verdicts, boxes, _ = check(gds)
    assert (status, verdicts) == (1, {"md_input": ("MISSED", 18)})
    assert boxes[-1] == 8
    assert {(bottom, top) for _, bottom, _, top in boxes[:-1]} == {(21.0, 21.1)}
