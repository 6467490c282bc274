from dataclasses import dataclass

import numpy as np


class SpurError(ValueError):
    pass


def _signal(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.ndim != 1:
        raise SpurError(f"{name}: both vectors must be one-dimensional")
    if len(x) != len(y):
        raise SpurError(f"{name}: {len(y)} values against {len(x)} points")
    if len(x) < 2:
        raise SpurError(f"{name}: {'is empty' if len(x) == 0 else 'has one point'}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise SpurError(f"{name}: holds NaN or infinity")
    return x, y


def _positive(value, name):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise SpurError(f"{name} must be positive and finite, not {value}")
    return value


# RIPPLE

def _window(time, values, frequency, start, cycles, name, points_per_cycle):
    time, values = _signal(time, values, name)
    frequency = _positive(frequency, "frequency")
    if int(cycles) != cycles or cycles < 1:
        raise SpurError(f"{name}: cycles must be a whole number of 1 or more, not {cycles}")
    if np.any(np.diff(time) <= 0):
        raise SpurError(f"{name}: time does not increase")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1]:
        raise SpurError(
            f"{name}: {cycles} cycles from {start * 1e9:.4f} ns run past the record "
            f"({time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns)")
    count = int(cycles) * points_per_cycle
    grid = start + (np.arange(count) + 0.5) / (points_per_cycle * frequency)
    return grid, np.interp(grid, time, values)


def phasor(time, values, frequency, start, cycles, order=1, *, name="signal", points_per_cycle=20000):
    """Complex peak amplitude P of harmonic order over whole periods from start.

    The record then holds Re(P exp(j order 2 pi frequency (t - start))) at that
    harmonic. Order 0 gives the mean.
    """
    grid, sampled = _window(time, values, frequency, start, cycles, name, points_per_cycle)
    if order == 0:
        return complex(np.mean(sampled))
    phase = 2 * np.pi * order * frequency * (grid - start)
    return complex(2 * np.mean(sampled * np.exp(-1j * phase)))


def fundamental(time, values, frequency, start, cycles, *, name="signal", points_per_cycle=20000):
    """Peak amplitude of the component at frequency over cycles whole periods from start.

    The record is taken as piecewise linear between its points, as a transient
    solution is, and sampled evenly. With two cycles or more, a straight line
    through the mean of each cycle is taken off first, so that a drift from charge
    left over in each cycle does not add the fundamental of a sawtooth.
    """
    grid, sampled = _window(time, values, frequency, start, cycles, name, points_per_cycle)
    cycles = int(cycles)
    if cycles > 1:
        means = sampled.reshape(cycles, points_per_cycle).mean(axis=1)
        middles = start + (np.arange(cycles) + 0.5) / frequency
        slope = np.polyfit(middles, means, 1)[0]
        sampled = sampled - slope * (grid - middles.mean())
    phase = 2 * np.pi * frequency * (grid - start)
    return float(2 * np.abs(np.mean(sampled * np.exp(-1j * phase))))


def fm_spur_dbc(kvco, amplitude, fref):
    """Reference sideband of narrowband FM, 20 log10(Kvco A1 / (2 fref)), with Kvco in Hz/V."""
    kvco = _positive(kvco, "kvco")
    amplitude = _positive(amplitude, "amplitude")
    fref = _positive(fref, "fref")
    return float(20 * np.log10(kvco * amplitude / (2 * fref)))


# STATIC OFFSET

def zero_crossing(errors, charges):
    """Error at which the charge a cycle is zero, from two runs, by a straight line through both."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != (2,) or charges.shape != (2,):
        raise SpurError("zero_crossing takes exactly two errors and two charges")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise SpurError("zero_crossing: an error or a charge is NaN or infinite")
    if errors[0] == errors[1]:
        raise SpurError("zero_crossing: both runs have the same error")
    slope = (charges[1] - charges[0]) / (errors[1] - errors[0])
    if slope == 0:
        raise SpurError("zero_crossing: the charge does not change with the error")
    return float(errors[0] - charges[0] / slope)


# OSCILLATOR

@dataclass(frozen=True)
class TankWaveform:
    frequency: float  # Hz
    mean: float  # V, of both nodes
    peak: float  # V, fundamental of each node
    second: float  # V, second harmonic that both nodes share
    second_deg: float  # phase of that harmonic, see tank_waveform


def tank_waveform(time, positive, negative, cycles=2):
    """Mean, fundamental and shared second harmonic of a tank over its last whole cycles.

    With psi the phase of the fundamental, zero at the rising crossing of the
    difference, the nodes are mean + peak sin(psi) + second cos(2 psi + second_deg)
    and mean - peak sin(psi) + second cos(2 psi + second_deg).
    """
    time, positive = _signal(time, positive, "positive")
    time, negative = _signal(time, negative, "negative")
    half = (positive - negative) / 2
    common = (positive + negative) / 2
    low = half[:-1] < 0
    rising = np.flatnonzero(low & (half[1:] >= 0))
    if len(rising) < cycles + 1:
        raise SpurError(f"tank: {len(rising)} rising crossings, {cycles + 1} are needed")
    t0, t1 = time[rising], time[rising + 1]
    edges = t0 - half[rising] * (t1 - t0) / (half[rising + 1] - half[rising])
    start = edges[-1 - cycles]
    frequency = cycles / (edges[-1] - start)
    first = phasor(time, half, frequency, start, cycles, 1, name="tank difference")
    mean = phasor(time, common, frequency, start, cycles, 0, name="tank mean").real
    second = phasor(time, common, frequency, start, cycles, 2, name="tank mean")
    degrees = np.degrees(np.angle(second) - 2 * np.angle(first) - np.pi)
    degrees = (degrees + 180) % 360 - 180
    return TankWaveform(float(frequency), float(mean), abs(first), abs(second), float(degrees))


# OSCILLATOR GAIN

def cycle_frequencies(time, differential, control):
    """Frequency of each cycle between rising zero crossings, and the control voltage at its middle."""
    time, differential = _signal(time, differential, "differential")
    time, control = _signal(time, control, "control")
    low = differential[:-1] < 0
    rising = np.flatnonzero(low & (differential[1:] >= 0))
    if len(rising) < 3:
        raise SpurError(f"differential: {len(rising)} rising zero crossings, at least 3 are needed")
    t0, t1 = time[rising], time[rising + 1]
    v0, v1 = differential[rising], differential[rising + 1]
    edges = t0 - v0 * (t1 - t0) / (v1 - v0)
    middles = (edges[1:] + edges[:-1]) / 2
    return 1 / np.diff(edges), np.interp(middles, time, control)


def local_slope(x, y, centre, half_width, least=5):
    """Slope and value at centre of a straight line fitted to the points within half_width of it."""
    x, y = _signal(x, y, "local_slope")
    near = np.abs(x - centre) <= half_width
    below = np.count_nonzero(near & (x < centre))
    above = np.count_nonzero(near & (x > centre))
    if below < least or above < least:
        raise SpurError(
            f"local_slope: {below} points below and {above} above {centre:.4g} "
            f"within {half_width:.4g}, {least} are needed on each side")
    slope, intercept = np.polyfit(x[near] - centre, y[near], 1)
    return float(slope), float(intercept)


@dataclass(frozen=True)
class LockPoint:
    band: int
    vctrl: float
    frequency: float  # Hz
    kvco: float  # Hz/V


def acceptable_points(sweeps, vctrl_window, frequency_window, step, half_width):
    """Lock points on a vctrl grid whose frequency lies in the window, with their local Kvco.

    sweeps maps each band to its cycle frequencies and control voltages. Every
    grid point from the low to the high end of vctrl_window (both included) is
    tried in every band, with the frequency and slope of a straight line fitted
    over half_width either side.
    """
    low, high = vctrl_window
    fmin, fmax = frequency_window
    count = int(round((high - low) / step)) + 1
    grid = low + step * np.arange(count)
    points = []
    for band, (frequencies, controls) in sweeps.items():
        for vctrl in grid:
            kvco, frequency = local_slope(controls, frequencies, vctrl, half_width)
            if fmin <= frequency <= fmax:
                points.append(LockPoint(int(band), float(vctrl), frequency, kvco))
    return points


def greatest_kvco(points):
    if not points:
        raise SpurError("no acceptable lock point")
    return max(points, key=lambda point: point.kvco)
