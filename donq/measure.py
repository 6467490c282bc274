from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    pass


# INPUT CHECKS

def _signal(time, values, name):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.ndim != 1:
        raise MeasureError(f"{name}: time and values must be one-dimensional")
    if len(values) != len(time):
        raise MeasureError(f"{name}: {len(values)} values against {len(time)} time points")
    if len(time) < 2:
        raise MeasureError(f"{name}: waveform is empty" if len(time) == 0 else f"{name}: waveform has one point")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{name}: waveform holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{name}: time does not increase")
    return time, values


def _cycles(cycles, name):
    if cycles < 1:
        raise MeasureError(f"{name}: cycles must be 1 or more, not {cycles}")


def _need(edges, count, what, name):
    if len(edges) < count:
        raise MeasureError(f"{name}: needs at least {count} {what}, has {len(edges)}")


# EDGES

def crossings(time, values, level, edge="rise", *, name="signal"):
    """Times at which values cross level, by linear interpolation.

    A sample at or above level counts as high, so rising and falling
    crossings always alternate.
    """
    time, values = _signal(time, values, name)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"{name}: edge must be rise or fall, not {edge!r}")
    if values.min() == values.max():
        raise MeasureError(f"{name}: waveform is flat at {values[0]:.6g}")

    high = values >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    if len(index) == 0:
        raise MeasureError(
            f"{name}: no {edge} crossing of {level:.6g} "
            f"(range {values.min():.6g} to {values.max():.6g})")

    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rising_count(time, values, level, *, name="signal"):
    """Rising crossings of level, 0 for a waveform that never rises through it."""
    time, values = _signal(time, values, name)
    high = values >= level
    return int(np.count_nonzero(~high[:-1] & high[1:]))


def frequency(time, values, level, cycles, *, name="signal"):
    """Mean frequency over the last cycles periods between rising crossings."""
    _cycles(cycles, name)
    rises = crossings(time, values, level, "rise", name=name)
    _need(rises, cycles + 1, "rising edges", name)
    return float(cycles / (rises[-1] - rises[-1 - cycles]))


# DUTY

def duty_cycles(time, values, level, *, name="signal"):
    """High time over period in percent, one value for each rising edge that has a next one."""
    rises = crossings(time, values, level, "rise", name=name)
    falls = crossings(time, values, level, "fall", name=name)
    _need(rises, 2, "rising edges", name)
    following = falls[np.searchsorted(falls, rises[:-1], side="right")]
    return 100 * (following - rises[:-1]) / np.diff(rises)


def mean_duty(time, values, level, cycles, *, name="signal"):
    _cycles(cycles, name)
    duties = duty_cycles(time, values, level, name=name)
    _need(duties, cycles, "whole cycles", name)
    return float(np.mean(duties[-cycles:]))


# QUADRATURE

def pulse_centres(time, values, level, *, name="signal"):
    """Midpoints of each rising crossing and the falling crossing after it."""
    rises = crossings(time, values, level, "rise", name=name)
    falls = crossings(time, values, level, "fall", name=name)
    following = np.searchsorted(falls, rises, side="right")
    whole = following < len(falls)
    _need(rises[whole], 1, "whole pulses", name)
    return (rises[whole] + falls[following[whole]]) / 2


@dataclass(frozen=True)
class Quadrature:
    clk0_clk90: float  # degrees
    clk180_clk270: float  # degrees

    @property
    def worst(self):
        if abs(self.clk180_clk270) > abs(self.clk0_clk90):
            return self.clk180_clk270
        return self.clk0_clk90


def quadrature_error(time, clk0, clk90, clk180, clk270, level, cycles):
    """Quadrature error in degrees of both phase pairs, averaged over the last cycles pulses.

    Each pair reads the delay from a pulse centre of the leading phase to the next
    pulse centre of the other, as a fraction of the leading phase's period, in
    degrees modulo 360, less 90. Q ahead of I reads 180.
    """
    _cycles(cycles, "clk0")
    return Quadrature(
        _pair_error(time, clk0, clk90, level, cycles, ("clk0", "clk90")),
        _pair_error(time, clk180, clk270, level, cycles, ("clk180", "clk270")),
    )


def quadrature_settling(time, clk0, clk90, clk180, clk270, level, cycles):
    """Quadrature error over the last cycles pulses, and over the cycles pulses before those.

    The two agree once the phases have settled, so their difference is the drift
    still left at the end of the record.
    """
    _cycles(cycles, "clk0")
    waves = (("clk0", clk0), ("clk90", clk90), ("clk180", clk180), ("clk270", clk270))
    results = []
    for skip in (0, cycles):
        pairs = [_pair_error(time, lead, lag, level, cycles, (lead_name, lag_name), skip=skip)
                 for (lead_name, lead), (lag_name, lag) in (waves[0:2], waves[2:4])]
        results.append(Quadrature(*pairs))
    return tuple(results)


def _pair_error(time, lead, lag, level, cycles, names, skip=0):
    lead_centres = pulse_centres(time, lead, level, name=names[0])
    lag_centres = pulse_centres(time, lag, level, name=names[1])

    starts = lead_centres[:-1]
    periods = np.diff(lead_centres)
    following = np.searchsorted(lag_centres, starts)
    usable = following < len(lag_centres)
    _need(starts[usable], cycles + skip, f"pulses with a later {names[1]} pulse", names[0])
    chosen = slice(len(starts[usable]) - cycles - skip, len(starts[usable]) - skip)
    starts = starts[usable][chosen]
    periods = periods[usable][chosen]
    delays = lag_centres[following[usable][chosen]] - starts

    late = delays >= periods
    if late.any():
        raise MeasureError(
            f"{names[1]}: no pulse within one period after the {names[0]} pulse "
            f"centred at {starts[late][0] * 1e9:.4f} ns")

    # Average on the circle so that cycles on both sides of the wrap do not cancel.
    angles = 2 * np.pi * delays / periods
    mean = np.degrees(np.arctan2(np.sin(angles).mean(), np.cos(angles).mean())) % 360
    return float(mean - 90)


# PHASE ERROR AND LOCK

def phase_errors(time, ref, fb, level):
    """Reference rising edges and the signed phase error at each, in seconds.

    Each reference edge is paired with the nearest feedback rising edge, and the
    error is the feedback edge less the reference edge, so a late feedback reads
    positive. The partner must lie within half a reference period (half the
    median spacing of the reference edges), and each feedback edge in the
    measured span must partner exactly one reference edge. Anything else raises
    MeasureError. A reference edge less than half a period before the end of the
    record is left out, because its partner may come after the record ends.
    """
    ref_edges = crossings(time, ref, level, "rise", name="ref")
    fb_edges = crossings(time, fb, level, "rise", name="fb")
    _need(ref_edges, 2, "rising edges", "ref")
    half = np.median(np.diff(ref_edges)) / 2
    ref_edges = ref_edges[ref_edges + half <= time[-1]]
    _need(ref_edges, 1, "rising edges half a period before the end", "ref")

    after = np.searchsorted(fb_edges, ref_edges).clip(0, len(fb_edges) - 1)
    before = (after - 1).clip(0, len(fb_edges) - 1)
    nearer_after = np.abs(fb_edges[after] - ref_edges) < np.abs(fb_edges[before] - ref_edges)
    partners = np.where(nearer_after, after, before)
    errors = fb_edges[partners] - ref_edges

    far = np.abs(errors) > half
    if far.any():
        edge = np.flatnonzero(far)[0]
        raise MeasureError(
            f"fb: no rising edge within {half * 1e12:.0f} ps of the ref edge at "
            f"{ref_edges[edge] * 1e9:.4f} ns (nearest {errors[edge] * 1e12:+.0f} ps)")

    shared = partners[1:] == partners[:-1]
    if shared.any():
        edge = partners[1:][shared][0]
        raise MeasureError(f"fb: the edge at {fb_edges[edge] * 1e9:.4f} ns partners two ref edges")

    span = (fb_edges >= ref_edges[0] - half) & (fb_edges <= ref_edges[-1] + half)
    unpaired = np.setdiff1d(np.flatnonzero(span), partners)
    if len(unpaired):
        raise MeasureError(
            f"fb: the edge at {fb_edges[unpaired[0]] * 1e9:.4f} ns has no ref edge "
            f"within {half * 1e12:.0f} ps")

    return ref_edges, errors


@dataclass(frozen=True)
class Lock:
    edges: np.ndarray  # reference rising edges, s
    errors: np.ndarray  # feedback less reference, s
    vctrl: np.ndarray  # vctrl sampled ahead of each edge, V
    in_lock: np.ndarray

    @property
    def held(self):
        """Consecutive cycles in lock at the end of the run."""
        out = np.flatnonzero(~self.in_lock)
        return len(self.in_lock) if len(out) == 0 else int(len(self.in_lock) - 1 - out[-1])


def lock_cycles(time, ref, fb, vctrl, level, window=25e-12, settle=2e-3, lead=100e-12):
    """Lock state of each reference cycle.

    A cycle is in lock when its phase error is within window and vctrl, sampled
    lead before the reference edge, moved no more than settle since the sample of
    the cycle before. The first cycle has no earlier sample and counts as out of lock.
    """
    edges, errors = phase_errors(time, ref, fb, level)
    time, vctrl = _signal(time, vctrl, "vctrl")
    _need(edges, 2, "measured reference cycles", "ref")
    if edges[0] - lead < time[0]:
        raise MeasureError(f"vctrl: the sample ahead of the first ref edge at {edges[0] * 1e9:.4f} ns is before the record")

    samples = np.interp(edges - lead, time, vctrl)
    in_lock = np.zeros(len(edges), dtype=bool)
    in_lock[1:] = (np.abs(errors[1:]) <= window) & (np.abs(np.diff(samples)) <= settle)
    return Lock(edges, errors, samples, in_lock)
