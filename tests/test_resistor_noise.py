# Thermal noise of the kit's poly resistors

import math
import os
import re
import shutil
import subprocess

import pytest

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

# Each resistor for the noise runs sits alone on its node, fed from a 1 pS
# transconductor, so the node's noise is the open-circuit thermal noise of that
# resistor, sqrt(4kTR). It carries no current, so the model's flicker noise is zero.
DECK = """\
* poly resistor noise check
.lib {kit}/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27

* resistance at 1 V
vp dcp 0 dc 1
xrp dcp 0 0 rppd w=0.5e-6 l=20e-6 b=0
vh dch 0 dc 1
xrh dch 0 0 rhigh w=0.5e-6 l=20e-6 b=0

* noise nodes
vin in 0 dc 0 ac 1
gp np 0 in 0 1e-12
xnp np 0 0 rppd w=0.5e-6 l=20e-6 b=0
gh nh 0 in 0 1e-12
xnh nh 0 0 rhigh w=0.5e-6 l=20e-6 b=0

.control
op
let rppd_ohm = -1/i(vp)
let rhigh_ohm = -1/i(vh)
print rppd_ohm rhigh_ohm
noise v(np) vin dec 10 100 10meg
setplot noise1
let rppd_1k = onoise_spectrum[10]
let rppd_1meg = onoise_spectrum[40]
let rppd_1k_hz = frequency[10]
print rppd_1k rppd_1meg rppd_1k_hz
noise v(nh) vin dec 10 100 10meg
setplot noise3
let rhigh_1k = onoise_spectrum[10]
let rhigh_1meg = onoise_spectrum[40]
print rhigh_1k rhigh_1meg
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """Run the deck once in ngspice with the kit's resistor models."""
    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on PATH, and this test needs it")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not os.path.isdir(os.path.join(pdk_root, "ihp-sg13g2")):
        pytest.fail("PDK_ROOT must hold ihp-sg13g2 for this test")
    kit = os.path.join(pdk_root, "ihp-sg13g2")
    osdi = os.path.join(kit, "libs.tech", "ngspice", "osdi", "r3_cmc.osdi")
    assert os.path.isfile(osdi), f"missing {osdi}"

    # own .spiceinit and HOME, so no other start-up file loads
    folder = tmp_path_factory.mktemp("resistor_noise")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{osdi}'\n")
    deck = folder / "resistor_noise.sp"
    deck.write_text(DECK.format(kit=kit))
    env = dict(os.environ, HOME=str(folder), OMP_NUM_THREADS="1")
    print("running ngspice on", deck)
    completed = subprocess.run([executable, "-b", str(deck)], cwd=folder, env=env,
                               capture_output=True, text=True, timeout=300)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    values = {name: float(value) for name, value in FIGURE.findall(completed.stdout)}
    for name in ("rppd_ohm", "rhigh_ohm", "rppd_1k", "rppd_1meg", "rppd_1k_hz", "rhigh_1k", "rhigh_1meg"):
        assert name in values, f"ngspice printed no {name}\n{completed.stdout}{completed.stderr}"
    return values


def thermal(ohm):
    return math.sqrt(4 * BOLTZMANN * KELVIN * ohm)


def test_resistances(figures):
    # 20 um by 0.5 um: about 40 squares of 260 Ohm and 1360 Ohm, heads included
    assert figures["rppd_ohm"] == pytest.approx(10.3e3, rel=0.05)
    assert figures["rhigh_ohm"] == pytest.approx(65.1e3, rel=0.05)
    assert figures["rppd_1k_hz"] == pytest.approx(1e3)


@pytest.mark.parametrize("device", ["rppd", "rhigh"])
@pytest.mark.parametrize("frequency", ["1k", "1meg"])
def test_thermal_noise(figures, device, frequency):
    expected = thermal(figures[f"{device}_ohm"])
    found = figures[f"{device}_{frequency}"]
    print(f"{device} at {frequency}Hz: {found * 1e9:.3f} nV/rtHz, 4kTR gives {expected * 1e9:.3f} nV/rtHz")
    assert found == pytest.approx(expected, rel=0.01)
