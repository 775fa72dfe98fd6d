# Measurement command line

import argparse
import logging
import math
import re
import sys

from mallard.errors import MallardError
from mallard.measures import impedance, impedance_at, step_overshoot, thd, worst
from mallard.rawfile import read_raw

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """Parse a float with an optional SPICE scale suffix (100k, 1meg, 2.5u)."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def checked_name(text):
    if not NAME.fullmatch(text):
        raise argparse.ArgumentTypeError(f"'{text}' is not a valid figure name")
    return text


def orders(text):
    try:
        values = [int(field) for field in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of harmonic orders") from None
    if not values or min(values) < 2:
        raise argparse.ArgumentTypeError(f"'{text}' needs orders of 2 or more")
    return values


def point(text):
    fields = text.split(":")
    try:
        name, freq, scale = fields
        value = (checked_name(name), number(freq), number(scale))
    except (ValueError, argparse.ArgumentTypeError):
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME:FREQ:SCALE") from None
    if value[1] <= 0 or value[2] == 0:
        raise argparse.ArgumentTypeError(f"'{text}' needs FREQ > 0 and SCALE != 0")
    return value


def run_thd(args):
    plot = read_raw(args.file)
    result = thd(
        plot.vector("time"),
        plot.signal(args.signal, args.minus),
        args.freq,
        periods=args.periods,
        harmonics=args.harmonics,
        interpolation=args.interpolation,
        extra=args.image or (),
    )
    figures = [(args.name, result.thd_dbc)]
    if args.print_fundamental:
        figures.append((args.print_fundamental, result.fundamental))
    if args.image:
        figures.append((args.image_name, max(result.levels_dbc[order] for order in args.image)))
    return figures


def run_impedance(args):
    plot = read_raw(args.file)
    z = impedance(plot.vector(args.plus), plot.vector(args.minus), args.current)
    freq = plot.vector("frequency")
    return [(name, abs(impedance_at(freq, z, at)) / scale) for name, at, scale in args.point]


def run_step(args):
    plot = read_raw(args.file)
    results = step_overshoot(plot.vector("time"), plot.signal(args.signal, args.minus), args.edge)
    return [(args.name, worst([result.overshoot_pct for result in results], "max"))]


def parser():
    top = argparse.ArgumentParser(prog="python3 -m mallard", description="Measure ngspice raw files.")
    commands = top.add_subparsers(dest="command", required=True)

    # thd
    command = commands.add_parser("thd", help="coherent THD of a transient")
    command.add_argument("file")
    command.add_argument("--signal", required=True)
    command.add_argument("--minus")
    command.add_argument("--freq", type=number, required=True)
    command.add_argument("--periods", type=int, default=4)
    command.add_argument("--harmonics", type=int, default=9)
    command.add_argument("--interpolation", choices=("linear", "cubic"), default="linear")
    command.add_argument("--name", type=checked_name, default="thd_dbc")
    command.add_argument("--print-fundamental", type=checked_name, metavar="NAME")
    command.add_argument("--image", type=orders, metavar="N,M",
                         help="print the larger level of these harmonics, in dBc, as --image-name")
    command.add_argument("--image-name", type=checked_name, default="image_dbc")
    command.set_defaults(run=run_thd)

    # impedance
    command = commands.add_parser("impedance", help="|Z| of an AC sweep at given frequencies")
    command.add_argument("file")
    command.add_argument("--plus", required=True)
    command.add_argument("--minus", required=True)
    command.add_argument("--current", type=number, default=1.0)
    command.add_argument("--point", type=point, action="append", required=True,
                         metavar="NAME:FREQ:SCALE")
    command.set_defaults(run=run_impedance)

    # step
    command = commands.add_parser("step", help="worst step overshoot in percent")
    command.add_argument("file")
    command.add_argument("--signal", required=True)
    command.add_argument("--minus")
    command.add_argument("--edge", type=number, action="append", required=True)
    command.add_argument("--name", type=checked_name, default="overshoot_pct")
    command.set_defaults(run=run_step)
    return top


def main(argv=None):
    args = parser().parse_args(argv)

    # Keep spicelib's log lines off stderr, so a failure reads as one line.
    logging.getLogger("spicelib").setLevel(logging.CRITICAL)
    try:
        figures = args.run(args)
        if len({name for name, _ in figures}) != len(figures):
            raise MallardError("figure names repeat")
        for name, value in figures:
            if not math.isfinite(value):
                raise MallardError(f"{name} is not a finite number ({value})")
    except MallardError as error:
        message = " ".join(str(error).split())
        print(f"mallard: error: {message}", file=sys.stderr)
        return 1

    # print only once every figure is known
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
