# Weights of the sine source's cells

import argparse
import cmath
import itertools
import math
import sys
from pathlib import Path

CELLS = 16
STEPS = 2 * CELLS
LOW_BAND = range(2, 10)
MID_BAND = range(10, 30)
IMAGES = (31, 33)
DEFAULT_OUT = Path(__file__).resolve().parent / "weights.txt"


class WeightError(ValueError):
    pass


def parse_weights(values):
    """Return the 16 weights from 16 values, or from 8 that are mirrored."""
    values = list(values)
    if len(values) == CELLS // 2:
        values = values + values[::-1]
    if len(values) != CELLS:
        raise WeightError(f"a set has {CELLS} weights, or {CELLS // 2} mirrored, not {len(values)}")
    weights = []
    for index, value in enumerate(values):
        if isinstance(value, bool):
            raise WeightError(f"weight {index} is not a number: {value!r}")
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise WeightError(f"weight {index} is not a number: {value!r}") from None
        if not math.isfinite(number) or number <= 0:
            raise WeightError(f"weight {index} must be positive and finite, not {value!r}")
        weights.append(number)
    return weights


def ideal_weights(amplitude=1.0):
    return [amplitude * math.sin((k + 0.5) * math.pi / CELLS) for k in range(CELLS)]


def harmonic(weights, order):
    """Amplitude of one harmonic of the signed sum of the delayed square waves.

    Square wave k is +1 for the first half period and -1 for the second, delayed by
    k/32 of the period. Its odd harmonic n is 4/(pi n) with phase -2 pi n k/32, and
    its even harmonics are zero.
    """
    if order % 2 == 0:
        return 0.0
    phasor = sum(weight * cmath.exp(-2j * math.pi * order * k / STEPS) for k, weight in enumerate(weights))
    return 4.0 / (math.pi * order) * abs(phasor)


def dbc(ratio):
    return 20.0 * math.log10(ratio) if ratio > 0 else -math.inf


def figures(weights):
    weights = parse_weights(weights)
    fundamental = harmonic(weights, 1)
    ratio = {order: harmonic(weights, order) / fundamental for order in range(2, 34)}
    return {
        "thd_dbc": dbc(math.sqrt(sum(ratio[order] ** 2 for order in LOW_BAND))),
        "h3_dbc": dbc(ratio[3]),
        "h10_29_max_dbc": dbc(max(ratio[order] for order in MID_BAND)),
        "h31_dbc": dbc(ratio[31]),
        "h33_dbc": dbc(ratio[33]),
        "units": sum(weights),
    }


def search(units, spread=1, mid_limit_dbc=-71.0):
    """Lowest THD among mirrored integer sets of the given total near A sin((k + 1/2) pi/16).

    A is chosen so that the ideal weights add up to units. A set must also hold every
    harmonic from the 10th to the 29th under mid_limit_dbc, since the image filter
    barely touches them.
    """
    amplitude = units / sum(ideal_weights())
    centre = [round(value) for value in ideal_weights(amplitude)[:CELLS // 2]]
    choices = [range(max(1, value - spread), value + spread + 1) for value in centre]
    best, best_thd = None, math.inf
    for half in itertools.product(*choices):
        if 2 * sum(half) != units:
            continue
        result = figures(half)
        if result["h10_29_max_dbc"] < mid_limit_dbc and result["thd_dbc"] < best_thd:
            best, best_thd = list(half), result["thd_dbc"]
    if best is None:
        raise WeightError(f"no set of {units} units within {spread} of {amplitude:.3f} sin((k + 1/2) pi/16) "
                          f"holds harmonics 10 to 29 under {mid_limit_dbc:g} dBc")
    return best + best[::-1]


def show(weights, stream=sys.stdout):
    weights = parse_weights(weights)
    print("weights = " + " ".join(f"{weight:g}" for weight in weights), file=stream)
    for name, value in figures(weights).items():
        print(f"{name} = {value:.2f}" if name != "units" else f"{name} = {value:g}", file=stream)


def write(weights, path, command):
    lines = [
        f"# written by model/weights.py: {command}",
        " ".join(f"{round(weight)}" for weight in weights),
        *(f"# {name} = {value:.2f}" for name, value in figures(weights).items() if name != "units"),
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Spectrum and search of the cell weights")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check", help="print the spectrum of a set (16 weights, or 8 mirrored)")
    check.add_argument("weights", nargs="+")
    find = commands.add_parser("search", help="search integer sets near A sin((k + 1/2) pi/16)")
    find.add_argument("--units", type=int, default=710, help="total of the 16 weights (even)")
    find.add_argument("--spread", type=int, default=1, help="largest step from the rounded ideal weight")
    find.add_argument("--mid-limit", type=float, default=-71.0, help="dBc bound on harmonics 10 to 29")
    find.add_argument("--write", metavar="FILE", nargs="?", const=str(DEFAULT_OUT))
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "check":
            show(arguments.weights)
            return 0

        # search, then print and optionally write the winner
        print(f"searching {2 * arguments.spread + 1}^{CELLS // 2} mirrored sets of {arguments.units} units",
              file=sys.stderr)
        best = search(arguments.units, arguments.spread, arguments.mid_limit)
        show(best)
        if arguments.write:
            command = (f"python3 model/weights.py search --units {arguments.units} --spread {arguments.spread} "
                       f"--mid-limit {arguments.mid_limit:g} --write")
            write(best, arguments.write, command)
            print(f"wrote {arguments.write}", file=sys.stderr)
    except WeightError as error:
        print(f"weights: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
