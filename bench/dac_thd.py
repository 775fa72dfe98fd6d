# Staircase THD from md_sine's cell currents

import cmath
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from mallard.errors import MallardError  # noqa: E402
from mallard.rawfile import read_raw  # noqa: E402

CELLS = 16
STEPS = 2 * CELLS
WEIGHTS = (7, 20, 33, 44, 54, 61, 67, 69, 69, 67, 61, 54, 44, 33, 20, 7)


def say(text):
    print(f"dac_thd: {text}", flush=True)


def harmonics(currents, highest=9):
    """Harmonic amplitudes of the sum of the cells' square waves.

    Cell k follows ph[k] of the Johnson counter, a square wave delayed by k of the
    32 steps, whose odd harmonic m has the amplitude 4/(pi m). Even harmonics of
    ideal square waves vanish."""
    result = {}
    for order in range(1, highest + 1):
        if order % 2 == 0:
            result[order] = 0.0
            continue
        phasor = sum(current * cmath.exp(-2j * math.pi * order * cell / STEPS) for cell, current in enumerate(currents))
        result[order] = 4 / (math.pi * order) * abs(phasor)
    return result


def thd_dbc(currents):
    amplitude = harmonics(currents)
    distortion = math.sqrt(sum(amplitude[order] ** 2 for order in range(2, 10)))
    return 20 * math.log10(distortion / amplitude[1])


def main():
    if len(sys.argv) != 2:
        raise MallardError("usage: dac_thd.py RAWFILE")
    plot = read_raw(sys.argv[1])
    say(f"reading {CELLS} cell currents from {plot.path}")
    currents = []
    for cell in range(CELLS):
        value = float(plot.vector(f"i(@n.xdut.xc{cell}.nsg13_hv_pmos[ids])")[0])
        if not math.isfinite(value) or value <= 0:
            raise MallardError(f"cell {cell} carries {value} A")
        currents.append(value)

    # Quantization alone, from the nominal weights, as a check of the sum
    reference = thd_dbc(WEIGHTS)
    say(f"THD of the nominal weights {reference:.2f} dBc")
    if not -76.0 < reference < -75.0:
        raise MallardError(f"the nominal weights give {reference:.2f} dBc, not -75.4 dBc")

    units = [current / weight for current, weight in zip(currents, WEIGHTS)]
    mean = sum(units) / CELLS
    spread = max(units) / min(units) - 1
    total = sum(currents)
    print(f"itotal_ua = {1e6 * total:.4f}")
    print(f"unit_ua = {1e6 * mean:.5f}")
    print(f"unit_spread_pct = {100 * spread:.4f}")
    print(f"thd_dbc = {thd_dbc(currents):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MallardError, OSError, IndexError, ValueError) as error:
        print(f"dac_thd: {error}", file=sys.stderr)
        sys.exit(1)
