# Model parameter fits

import cmath
import math

import numpy as np

from mallard.errors import MallardError


def _finite(name, values):
    values = np.asarray(values, dtype=complex if np.iscomplexobj(values) else float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MallardError(f"{name} is empty or not finite")
    return values


def _at(freq, values, at):
    # interpolate a complex response on a log frequency axis
    freq = _finite("frequency", freq).real
    if at < freq.min() or at > freq.max():
        raise MallardError(f"{at:g} Hz lies outside the sweep, {freq.min():g} to {freq.max():g} Hz")
    axis = np.log(freq)
    return complex(np.interp(math.log(at), axis, values.real), np.interp(math.log(at), axis, values.imag))


def _short_circuit(freq, v_open, z_out, at):
    v_open, z_out = _finite("open-circuit voltage", v_open), _finite("output impedance", z_out)
    if v_open.shape != z_out.shape or v_open.shape != np.shape(freq):
        raise MallardError("frequency, open-circuit voltage and impedance differ in length")
    return _at(freq, v_open, at) / _at(freq, z_out, at)


def transconductance(freq, v_open, z_out, at):
    """Short-circuit Gm at one frequency, from the open-circuit voltage per input volt and Zout."""
    return abs(_short_circuit(freq, v_open, z_out, at))


def delay(freq, v_open, z_out, at):
    """Delay of the short-circuit Gm, from its phase lag at one frequency."""
    lag = -cmath.phase(_short_circuit(freq, v_open, z_out, at))
    if not 0 <= lag < math.pi / 2:
        raise MallardError(f"Gm at {at:g} Hz has a phase of {-math.degrees(lag):.3g} deg, not a lag below 90 deg")
    return lag / (2.0 * math.pi * at)


def output_shunt(freq, z_diff, low, high):
    """R and C of each output: 2 R || C/2 across the outputs, R read at low, C at high."""
    z_diff = _finite("output impedance", z_diff)
    if low >= high:
        raise MallardError("the resistive point must lie below the capacitive point")
    conductance = (1.0 / _at(freq, z_diff, low)).real
    susceptance = (1.0 / _at(freq, z_diff, high)).imag
    if conductance <= 0 or susceptance <= 0:
        raise MallardError(f"output admittance is not R || C (G = {conductance:g} S, B = {susceptance:g} S)")
    return 1.0 / (2.0 * conductance), 2.0 * susceptance / (2.0 * math.pi * high)


def _odd_part(vin, iout, span, points):
    # odd part on a symmetric grid, so offset and even order drop out
    vin, iout = _finite("sweep voltage", vin), _finite("sweep current", iout)
    if vin.shape != iout.shape or vin.size < 4:
        raise MallardError("the DC sweep is shorter than four points or its vectors differ in length")
    if np.any(np.diff(vin) <= 0):
        raise MallardError("the DC sweep must rise")
    if span <= 0 or vin[0] > -span or vin[-1] < span:
        raise MallardError(f"the DC sweep from {vin[0]:g} to {vin[-1]:g} V does not cover +-{span:g} V")
    grid = np.linspace(-span, span, points)
    return grid, (np.interp(grid, vin, iout) - np.interp(-grid, vin, iout)) / 2.0


def odd_cubic(vin, iout, span, points=41):
    """a1 and a3 of the odd part of iout(vin) over |vin| <= span, by least squares."""
    grid, odd = _odd_part(vin, iout, span, points)
    basis = np.column_stack([grid, grid ** 3])
    (a1, a3), *_ = np.linalg.lstsq(basis, odd, rcond=None)
    return float(a1), float(a3)


def compliance(vdiff, iout, voutp, voutn, drop=0.01):
    """Output voltages where |iout| first falls by drop from its value at the sweep's start."""
    vdiff, iout = _finite("differential output voltage", vdiff), _finite("output current", iout)
    voutp, voutn = _finite("outp voltage", voutp), _finite("outn voltage", voutn)
    if not (vdiff.shape == iout.shape == voutp.shape == voutn.shape) or vdiff.size < 2:
        raise MallardError("the compliance sweep is shorter than two points or its vectors differ in length")
    if abs(vdiff[0]) > 1e-9:
        raise MallardError("the compliance sweep must start at zero differential output voltage")
    if iout[0] == 0:
        raise MallardError("the compliance sweep starts with no output current")

    # first point below the threshold, then interpolate back to the crossing
    ratio = np.abs(iout) / abs(iout[0])
    below = np.nonzero(ratio < 1.0 - drop)[0]
    if below.size == 0:
        raise MallardError(f"the current never falls by {100 * drop:g} %, so the sweep ends inside compliance")
    n = below[0]
    fraction = (ratio[n - 1] - (1.0 - drop)) / (ratio[n - 1] - ratio[n])
    blend = lambda values: float(values[n - 1] + fraction * (values[n] - values[n - 1]))
    return blend(vdiff), blend(voutp), blend(voutn)


def output_range(limits):
    """Compliance range of one output from (vdiff, voutp, voutn) at each polarity's limit."""
    if len(limits) < 2:
        raise MallardError("compliance needs a limit of each polarity")
    highs = [max(voutp, voutn) for _, voutp, voutn in limits]
    lows = [min(voutp, voutn) for _, voutp, voutn in limits]
    low, high = max(lows), min(highs)
    if not low < high:
        raise MallardError(f"the compliance range is empty ({low:g} V to {high:g} V)")
    return low, high
