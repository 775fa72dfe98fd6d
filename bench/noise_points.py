# Output noise figures

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mallard.errors import MallardError  # noqa: E402
from mallard.rawfile import read_raw  # noqa: E402

POINTS = (("noise_1k_pa", 1e3), ("noise_100k_pa", 1e5), ("noise_1meg_pa", 1e6))
BAND = (100.0, 10e6)


def density_at(frequency, density, hertz):
    # interpolate on log axes, the spectrum being smooth there
    if not frequency[0] <= hertz <= frequency[-1]:
        raise MallardError(f"{hertz:g} Hz is outside the run's {frequency[0]:g} Hz to {frequency[-1]:g} Hz")
    return float(np.exp(np.interp(np.log(hertz), np.log(frequency), np.log(density))))


def main(path):
    plot = read_raw(path)
    if plot.names[0].lower() != "frequency" or plot.complex:
        raise MallardError(f"{path} is not a real spectrum against frequency")
    frequency = plot.axis
    density = plot.vector("onoise_spectrum")
    if np.any(density <= 0):
        raise MallardError(f"{path}: onoise_spectrum is not positive everywhere")
    for name, hertz in POINTS:
        print(f"{name} = {density_at(frequency, density, hertz) * 1e12:.6g}")

    # noise current over the band, in rms
    low, high = BAND
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MallardError(f"{path} does not cover {low:g} Hz to {high:g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    total = np.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside]))
    print(f"noise_total_na = {total * 1e9:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: noise_points.py RAW")
    try:
        main(sys.argv[1])
    except MallardError as error:
        print(f"noise_points: error: {error}", file=sys.stderr)
        sys.exit(1)
