# Waveform measures

import math
from dataclasses import dataclass

import numpy as np

from mallard.errors import MallardError

SAMPLES_PER_PERIOD = 256


@dataclass
class ThdResult:
    thd_dbc: float
    fundamental: float
    phase_deg: float
    amplitudes: dict
    levels_dbc: dict


@dataclass
class EdgeResult:
    time: float
    initial: float
    final: float
    extreme: float
    overshoot_pct: float


def _as_real(name, values):
    values = np.asarray(values)
    if np.iscomplexobj(values):
        raise MallardError(f"{name} is complex, a transient vector is expected")
    return values.astype(float)


def _increasing(time, values):
    # drop repeated time points, keeping the later value
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], values[keep]


def _cubic(time, values, grid):
    # interpolate with four-point Lagrange weights
    if len(time) < 4:
        raise MallardError("cubic interpolation needs at least 4 points")
    first = np.clip(np.searchsorted(time, grid, side="right") - 2, 0, len(time) - 4)
    nodes = [time[first + offset] for offset in range(4)]
    result = np.zeros_like(grid)
    for j in range(4):
        weight = np.ones_like(grid)
        for m in range(4):
            if m != j:
                weight *= (grid - nodes[m]) / (nodes[j] - nodes[m])
        result += weight * values[first + j]
    return result


def thd(time, values, freq, periods=4, harmonics=9, interpolation="linear", extra=()):
    """Coherent THD over the last whole periods of a transient, with the levels of
    any extra harmonics above the THD's own."""
    time = _as_real("time", time)
    values = _as_real("signal", values)
    if freq <= 0 or periods < 1 or harmonics < 2:
        raise MallardError("THD needs freq > 0, periods >= 1 and harmonics >= 2")
    highest = max([harmonics, *extra])
    if min(extra, default=2) < 2:
        raise MallardError("extra harmonics start at the 2nd")
    if 2 * highest >= SAMPLES_PER_PERIOD:
        raise MallardError(f"at most {SAMPLES_PER_PERIOD // 2 - 1} harmonics can be resolved")
    if len(time) != len(values) or len(time) < 2:
        raise MallardError("time and signal differ in length or are too short")
    time, values = _increasing(time, values)

    # place the window on the last whole periods
    period = 1.0 / freq
    stop = time[-1]
    start = stop - periods * period
    if start < time[0] - 1e-9 * period:
        span = (stop - time[0]) / period
        raise MallardError(f"transient covers {span:.3f} periods, {periods} are needed")
    start = max(start, time[0])
    inside = (time >= start) & (time <= stop)
    largest_step = np.max(np.diff(time[inside])) if np.count_nonzero(inside) > 1 else stop - start
    if largest_step > period / (2 * highest):
        raise MallardError(
            f"time step {largest_step:.3g} s is too coarse for harmonic {highest} of {freq:g} Hz"
        )

    # resample onto a uniform grid and transform
    samples = SAMPLES_PER_PERIOD * periods
    grid = start + np.arange(samples) * (stop - start) / samples
    if interpolation == "linear":
        uniform = np.interp(grid, time, values)
    elif interpolation == "cubic":
        uniform = _cubic(time, values, grid)
    else:
        raise MallardError(f"unknown interpolation '{interpolation}'")
    spectrum = np.fft.rfft(uniform)

    # read the harmonic bins
    amplitudes = {}
    phases = {}
    for order in sorted(set(range(1, harmonics + 1)) | set(extra)):
        bin_value = spectrum[order * periods]
        amplitudes[order] = 2.0 * abs(bin_value) / samples
        phases[order] = np.angle(bin_value) - 2.0 * math.pi * order * freq * start
    fundamental = amplitudes[1]
    if fundamental == 0:
        raise MallardError("fundamental amplitude is zero")
    distortion = math.sqrt(sum(amplitudes[order] ** 2 for order in range(2, harmonics + 1)))
    levels = {
        order: 20.0 * math.log10(amplitudes[order] / fundamental) if amplitudes[order] > 0 else -math.inf
        for order in amplitudes if order > 1
    }
    thd_dbc = 20.0 * math.log10(distortion / fundamental) if distortion > 0 else -math.inf

    # Phase is that of a cosine referred to t = 0, wrapped to (-180, 180].
    phase = math.degrees(phases[1]) % 360.0
    if phase > 180.0:
        phase -= 360.0
    return ThdResult(thd_dbc, fundamental, phase, amplitudes, levels)


def impedance(vplus, vminus, current=1.0):
    """Complex impedance (V_plus - V_minus) / I_test."""
    if current == 0:
        raise MallardError("test current is zero")
    return (np.asarray(vplus) - np.asarray(vminus)) / current


def impedance_at(freq, z, at):
    """Complex Z at one frequency, log-log in magnitude and log-linear in phase."""
    freq = np.real(np.asarray(freq)).astype(float)
    z = np.asarray(z, dtype=complex)
    if len(freq) != len(z) or len(freq) < 1:
        raise MallardError("frequency and impedance differ in length or are empty")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MallardError("frequency axis is not positive and increasing")

    # Allow a relative slack of 1e-9 because ngspice writes 1e6 as 999999.9999999.
    slack = 1e-9
    if at < freq[0] * (1 - slack) or at > freq[-1] * (1 + slack):
        raise MallardError(
            f"{at:g} Hz is outside the swept range {freq[0]:g} to {freq[-1]:g} Hz"
        )
    at = min(max(at, freq[0]), freq[-1])
    magnitude = np.abs(z)
    if np.any(magnitude == 0):
        raise MallardError("impedance is zero at a swept point")

    # interpolate on a log frequency axis
    log_freq = np.log(freq)
    log_magnitude = np.interp(math.log(at), log_freq, np.log(magnitude))
    phase = np.interp(math.log(at), log_freq, np.unwrap(np.angle(z)))
    return complex(math.exp(log_magnitude) * np.exp(1j * phase))


def _window_mean(time, values, start, stop):
    # weight by time, since ngspice steps are not uniform
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(
        ([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)])
    )
    area = np.sum(0.5 * (window_values[1:] + window_values[:-1]) * np.diff(window_time))
    return float(area / (stop - start))


def step_overshoot(time, values, edges, settle_fraction=0.2):
    """Overshoot of each step edge, in percent of the step size."""
    time = _as_real("time", time)
    values = _as_real("signal", values)
    edges = sorted(float(edge) for edge in edges)
    if not edges:
        raise MallardError("no edge times given")
    if len(set(edges)) != len(edges):
        raise MallardError("edge times repeat")
    if edges[0] <= time[0] or edges[-1] >= time[-1]:
        raise MallardError(
            f"edges must lie inside the transient, {time[0]:g} to {time[-1]:g} s"
        )
    time, values = _increasing(time, values)

    # Initial level uses the settled end of the preceding interval, the same
    # window the previous edge takes as its final level.
    bounds = [time[0]] + edges + [time[-1]]
    results = []
    for number, edge in enumerate(edges):
        before = bounds[number]
        after = bounds[number + 2]
        initial = _window_mean(time, values, edge - settle_fraction * (edge - before), edge)
        final = _window_mean(time, values, after - settle_fraction * (after - edge), after)
        size = final - initial
        if size == 0:
            raise MallardError(f"no step at edge {edge:g} s")

        # search the interval after the edge
        inside = (time >= edge) & (time <= after)
        segment = values[inside]
        if size > 0:
            extreme = float(segment.max())
            excess = extreme - final
        else:
            extreme = float(segment.min())
            excess = final - extreme
        overshoot = max(0.0, 100.0 * excess / abs(size))
        results.append(EdgeResult(edge, initial, final, extreme, overshoot))
    return results


def worst(values, sense="max"):
    """Largest or smallest of the values, independent of their order."""
    try:
        data = np.array([float(value) for value in values])
    except (TypeError, ValueError):
        raise MallardError("worst-case values must be numbers") from None
    if data.size == 0:
        raise MallardError("no values to pick the worst case from")
    if np.any(np.isnan(data)):
        raise MallardError("worst-case values contain NaN")
    if sense == "max":
        return float(data.max())
    if sense == "min":
        return float(data.min())
    raise MallardError(f"sense must be 'max' or 'min', not '{sense}'")
