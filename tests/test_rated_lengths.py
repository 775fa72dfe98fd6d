# Rated gate lengths of the netlists

import glob
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# shortest rated lengths in um, SG13G2 Process Specification, Sections 2.4 to 2.6
RATED = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}
LENGTH = re.compile(r"\bl=([\d.]+)u\b")


def devices(text):
    for line in text.splitlines():
        words = line.split()
        models = [word for word in words if word in RATED]
        if words and words[0].lower().startswith("x") and models:
            found = LENGTH.search(line)
            assert found, f"no length in um on: {line}"
            yield words[0], models[0], float(found[1])


def short_devices(text):
    return [(name, model, length) for name, model, length in devices(text) if length < RATED[model] - 1e-9]


@pytest.mark.parametrize("path", sorted(glob.glob(os.path.join(ROOT, "spice", "*.spice"))))
def test_every_device_at_its_rated_length(path):
    with open(path) as netlist:
        assert short_devices(netlist.read()) == []


def test_short_devices_are_found():
    text = "xm1 d g s b sg13_hv_nmos w=2u l=0.45u\nxm2 d g s b sg13_hv_pmos w=2u l=0.45u\n" \
           "xm3 d g s b sg13_hv_nmos w=2u l=0.6u\nxm4 d g s b sg13_hv_pmos w=2u l=0.5u\n"
    assert short_devices(text) == [("xm1", "sg13_hv_nmos", 0.45), ("xm2", "sg13_hv_pmos", 0.45)]


def test_a_length_that_cannot_be_read_fails():
    with pytest.raises(AssertionError):
        list(devices("xm1 d g s b sg13_hv_nmos w=2u l=600n\n"))
