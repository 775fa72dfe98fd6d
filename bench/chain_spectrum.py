# Output current spectrum of a chain run

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mallard.errors import MallardError  # noqa: E402
from mallard.measures import thd  # noqa: E402
from mallard.rawfile import read_raw  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Amplitude, THD and images of the chain's output current.")
    parser.add_argument("file")
    parser.add_argument("--freq", type=float, required=True)
    args = parser.parse_args()

    # The images at the 31st and 33rd harmonic would add several percent to a
    # peak-to-peak reading, so the amplitude is twice the fundamental's.
    try:
        plot = read_raw(args.file)
        result = thd(plot.vector("time"), plot.signal("i(vsense)"), args.freq, periods=1, harmonics=9,
                     interpolation="cubic", extra=(31, 33))
    except MallardError as error:
        print(f"chain_spectrum: error: {error}", file=sys.stderr)
        return 1
    print(f"iout_pp_ua = {2 * result.fundamental * 1e6:.6g}")
    print(f"thd_dbc = {result.thd_dbc:.6g}")
    print(f"image_dbc = {max(result.levels_dbc[31], result.levels_dbc[33]):.6g}")
    for order in (2, 3, 5, 31, 33):
        print(f"h{order}_dbc = {result.levels_dbc[order]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
