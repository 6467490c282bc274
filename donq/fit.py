import re
from dataclasses import dataclass, field

import numpy as np

from donq.measure import MeasureError, crossings


# TIME STEP

def trap_slowdown(freq, step):
    """Share by which the trapezoidal rule runs an LC tank slow at a uniform step."""
    return (2 * np.pi * np.asarray(freq, dtype=float) * step) ** 2 / 12


def effective_step(time):
    """Step that gives the same trapezoidal error as the run's own steps, sqrt(sum h^3 / sum h)."""
    steps = np.diff(np.asarray(time, dtype=float))
    if len(steps) == 0 or np.any(steps <= 0):
        raise MeasureError("time: needs increasing points to find the step")
    return float(np.sqrt(np.sum(steps ** 3) / np.sum(steps)))


def true_frequency(freq, step):
    """Frequency with the time step's slowdown taken out."""
    return np.asarray(freq, dtype=float) / (1 - trap_slowdown(freq, step))


def run_frequency(freq, step):
    """Frequency that a run at this step shows for a true frequency freq."""
    return np.asarray(freq, dtype=float) * (1 - trap_slowdown(freq, step))


# STAIRCASE

@dataclass(frozen=True)
class Stair:
    frequency: np.ndarray  # Hz, one per dwell, as simulated
    remainder: np.ndarray  # Hz, settling still to come, extrapolated from the drift
    charge: np.ndarray     # C delivered by the vctrl source over each dwell, whole cycles


def staircase(time, tank, dwells, tail, current=None):
    """Frequency at the end of each dwell of a vctrl staircase.

    tank is the differential tank voltage and dwells a list of (start, end) times.
    The frequency is read over the last tail seconds of each dwell. The remainder is
    its distance from the final value, found by extrapolating the drift between three
    equal windows of the tail as a geometric series; where the drift does not shrink,
    the last drift is added instead. With current (the
    vctrl source's current), the charge it delivers from a rising crossing before each
    dwell to one at its end is returned too, over whole cycles so the tank's own
    current cancels. A dwell with no crossing before it has no charge (NaN).
    """
    time = np.asarray(time, dtype=float)
    rises = crossings(time, tank, 0.0, "rise", name="tank")
    frequency, remainder, charge = [], [], []
    if current is not None:
        current = np.asarray(current, dtype=float)
        delivered = np.concatenate([[0.0], np.cumsum(-0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    for start, end in dwells:
        if end - tail < start:
            raise MeasureError(f"tank: dwell {start * 1e9:.2f} to {end * 1e9:.2f} ns is shorter than {tail * 1e9:.2f} ns")
        windows = []
        for part in range(3):
            low = end - tail + part * tail / 3
            inside = rises[(rises >= low) & (rises <= low + tail / 3)]
            if len(inside) < 2:
                raise MeasureError(f"tank: under one cycle between {low * 1e9:.3f} and {(low + tail / 3) * 1e9:.3f} ns")
            windows.append((len(inside) - 1) / (inside[-1] - inside[0]))
        inside = rises[(rises >= end - tail) & (rises <= end)]
        frequency.append((len(inside) - 1) / (inside[-1] - inside[0]))
        first, last = windows[1] - windows[0], windows[2] - windows[1]
        ratio = last / first if first != 0 else 1.0
        final = windows[2] + (last * ratio / (1 - ratio) if 0 < ratio < 0.9 else 0.0)
        remainder.append(abs(final - frequency[-1]) + (abs(last) if not 0 < ratio < 0.9 else 0.0))
        if current is not None:
            before = rises[rises < start]
            if len(before):
                span = np.interp([before[-1], inside[-1]], time, delivered)
                charge.append(span[1] - span[0])
            else:
                charge.append(np.nan)
    return Stair(np.array(frequency), np.array(remainder), np.array(charge))


# BAND TABLE

@dataclass(frozen=True)
class Band:
    band: int
    vctrl: np.ndarray      # V, increasing
    frequency: np.ndarray  # Hz, true (time step taken out)
    load: np.ndarray = field(default=None)  # F, vctrl load of each segment

    def __post_init__(self):
        if len(self.vctrl) != len(self.frequency) or len(self.vctrl) < 2:
            raise MeasureError(f"band {self.band}: {len(self.vctrl)} vctrl points against {len(self.frequency)} frequencies")
        if np.any(np.diff(self.vctrl) <= 0):
            raise MeasureError(f"band {self.band}: vctrl points must increase")

    @property
    def slopes(self):
        """Local Kvco of each segment, Hz/V."""
        return np.diff(self.frequency) / np.diff(self.vctrl)

    def at(self, vctrl):
        """Frequency by linear interpolation, continued along the end segments."""
        v, f = self.vctrl, self.frequency
        k = np.clip(np.searchsorted(v, vctrl) - 1, 0, len(v) - 2)
        return f[k] + (f[k + 1] - f[k]) * (vctrl - v[k]) / (v[k + 1] - v[k])

    def vctrl_for(self, freq, low=None, high=None):
        """vctrl at which the band runs at freq, inside low to high (default: the measured span).

        The band must pass freq once there, tuning upward.
        """
        low = self.vctrl[0] if low is None else low
        high = self.vctrl[-1] if high is None else high
        grid = np.unique(np.concatenate([[low, high], self.vctrl[(self.vctrl > low) & (self.vctrl < high)]]))
        values = np.array([self.at(v) for v in grid]) - freq
        upward = np.flatnonzero((values[:-1] <= 0) & (values[1:] > 0))
        downward = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
        if len(upward) != 1 or len(downward):
            raise MeasureError(
                f"band {self.band}: does not tune upward once through {freq / 1e9:.5f} GHz "
                f"between {low:.3f} and {high:.3f} V ({self.at(low) / 1e9:.5f} to {self.at(high) / 1e9:.5f} GHz)")
        k = upward[0]
        return float(grid[k] - values[k] * (grid[k + 1] - grid[k]) / (values[k + 1] - values[k]))

    def load_at(self, vctrl):
        if self.load is None:
            raise MeasureError(f"band {self.band}: no vctrl load was measured")
        k = int(np.clip(np.searchsorted(self.vctrl, vctrl) - 1, 0, len(self.vctrl) - 2))
        return float(self.load[k])

    def table(self, grid):
        """Frequencies on grid, continued along the end segments outside the measured span."""
        return np.array([self.at(v) for v in grid])


@dataclass(frozen=True)
class Extreme:
    band: int
    kvco: float    # Hz/V
    vctrl: float   # V, middle of the acceptable part of the segment
    low: float     # V, acceptable part of the segment
    high: float


def lock_extremes(band, window=(0.55, 1.15), span=(3.0496e9, 3.20e9)):
    """Least and greatest local Kvco over the band's acceptable lock points.

    A lock point is acceptable inside the vctrl window and the frequency span. Each
    segment of the table counts over the part of it that is acceptable. Returns None
    when the band has no acceptable lock point.
    """
    found = []
    for k, slope in enumerate(band.slopes):
        low, high = max(band.vctrl[k], window[0]), min(band.vctrl[k + 1], window[1])
        if low >= high:
            continue
        if slope > 0:
            low = max(low, band.vctrl[k] + (span[0] - band.frequency[k]) / slope)
            high = min(high, band.vctrl[k] + (span[1] - band.frequency[k]) / slope)
        elif not (span[0] <= band.at(low) <= span[1] or span[0] <= band.at(high) <= span[1]):
            continue
        if low < high:
            found.append(Extreme(band.band, float(slope), (low + high) / 2, low, high))
    if not found:
        return None
    return min(found, key=lambda item: item.kvco), max(found, key=lambda item: item.kvco)


# DETECTOR AND PUMP

@dataclass(frozen=True)
class Slope:
    slope: float    # A, charge per second of phase error
    offset: float   # s, phase error at zero charge
    far: float      # A, secant slope over the widest pair of opposite errors


def charge_slope(errors, charges, span=25e-12):
    """Charge slope of the detector and pump near zero error, by least squares within span.

    errors are fb less ref at the detector pins (s), charges the net charge into the
    filter over each reference cycle (C). At least two errors on each side of zero
    must lie within span.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.ndim != 1:
        raise MeasureError("charge: errors and charges must be two lists of equal length")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasureError("charge: NaN or infinity in the points")
    near = np.abs(errors) <= span
    if np.sum(near & (errors > 0)) < 2 or np.sum(near & (errors < 0)) < 2:
        raise MeasureError(f"charge: needs two errors each side of zero within {span * 1e12:.0f} ps")
    slope, intercept = np.polyfit(errors[near], charges[near], 1)
    if slope <= 0:
        raise MeasureError(f"charge: slope near zero is {slope:.4g} A, the pump corrects the wrong way")
    low, high = np.argmin(errors), np.argmax(errors)
    far = (charges[high] - charges[low]) / (errors[high] - errors[low])
    return Slope(float(slope), float(-intercept / slope), float(far))


@dataclass(frozen=True)
class PumpModel:
    current: float   # A, cp_beh code current at the measured code
    boost: float     # extra share of current at the start of each pulse
    tau: float       # s, decay of the extra share


def pump_model(measured, plain, boosted, unit, tau):
    """cp_beh's current and boost that give the measured slopes near zero and at 100 ps.

    plain and boosted are the behavioural detector and pump's slopes at a current of unit
    with boost 0 and 1. Both slopes are linear in current and in current times boost.
    """
    matrix = np.array([[plain.slope, boosted.slope - plain.slope],
                       [plain.far, boosted.far - plain.far]]) / unit
    try:
        current, product = np.linalg.solve(matrix, [measured.slope, measured.far])
    except np.linalg.LinAlgError:
        raise MeasureError("pump model: the behavioural slopes do not separate current and boost") from None
    if current <= 0 or product / current <= -1:
        raise MeasureError(f"pump model: current {current * 1e6:.1f} uA and boost {product / current:.3f} are not physical")
    return PumpModel(float(current), float(product / current), tau)


_PUMP = re.compile(r"localparam\s+logic\s*\[\s*7\s*:\s*0\s*\]\s*PUMP_DEFAULT\s*=\s*8'([bhd])([0-9a-fA-F_]+)\s*;")


def pump_default(text):
    """The PUMP register's reset value from the text of rtl/regs.sv."""
    found = _PUMP.findall(text)
    if len(found) != 1:
        raise MeasureError(f"regs.sv: {len(found)} declarations of localparam logic [7:0] PUMP_DEFAULT, one expected")
    base, digits = found[0]
    value = int(digits.replace("_", ""), {"b": 2, "h": 16, "d": 10}[base])
    if not 0 <= value <= 255:
        raise MeasureError(f"regs.sv: PUMP_DEFAULT {value} does not fit 8 bits")
    return value


def pump_code(pump, band):
    """2-bit pump code of a band: bits 1:0 serve bands 0 to 3, up to bits 7:6 for bands 12 to 15."""
    if not 0 <= band <= 15:
        raise MeasureError(f"band {band} is not a 4-bit code")
    return (pump >> (2 * (band // 4))) & 3


# DIVIDER AND CONVERTERS

def stage_delay(cause, effect):
    """Median delay from each effect edge back to the latest cause edge before it."""
    cause = np.asarray(cause, dtype=float)
    effect = np.asarray(effect, dtype=float)
    effect = effect[effect > cause[0]] if len(cause) else effect
    if len(cause) == 0 or len(effect) == 0:
        raise MeasureError("delay: needs a cause edge before an effect edge")
    latest = cause[np.searchsorted(cause, effect) - 1]
    return float(np.median(effect - latest))


@dataclass(frozen=True)
class DutyLine:
    step: float      # % of duty per code
    at_zero: float   # % at code 0
    worst: float     # % largest distance of a point from the line


def duty_line(codes, duties):
    codes = np.asarray(codes, dtype=float)
    duties = np.asarray(duties, dtype=float)
    if codes.shape != duties.shape or len(codes) < 3:
        raise MeasureError("duty: needs three codes or more, each with a duty")
    step, at_zero = np.polyfit(codes, duties, 1)
    worst = np.max(np.abs(duties - (at_zero + step * codes)))
    return DutyLine(float(step), float(at_zero), float(worst))


# MODEL CARD

def model_card(name, bands, grid, **params):
    """A .model line of qvco.va holding one table row per band on grid, and params."""
    if len(grid) != 11:
        raise MeasureError(f"model: the table takes 11 vctrl points, not {len(grid)}")
    words = [f"vc{k}={v:.6g}" for k, v in enumerate(grid)]
    for band in bands:
        words += [f"f{band.band}_{k}={f:.8e}" for k, f in enumerate(band.table(grid))]
    words += [f"{key}={value:.8g}" if isinstance(value, float) else f"{key}={value}" for key, value in params.items()]
    return "\n".join([f".model {name} qvco"] + [f"+ {' '.join(words[k:k + 6])}" for k in range(0, len(words), 6)])


# LOOP BENCH

def count_error(vco, fb, n, cycles):
    """Worst difference from n of VCO rising edges in each of the first cycles divided cycles.

    A divided cycle runs from one fb rising edge to the next, and holds the VCO edges
    after its start up to and including its end.
    """
    vco = np.asarray(vco, dtype=float)
    fb = np.asarray(fb, dtype=float)
    if len(fb) < cycles + 1:
        raise MeasureError(f"fb: {len(fb)} rising edges, {cycles + 1} needed for {cycles} divided cycles")
    if len(vco) == 0 or vco[-1] < fb[cycles]:
        raise MeasureError("vco: its edges end before the divided cycles do")
    counts = np.diff(np.searchsorted(vco, fb[:cycles + 1], side="right"))
    return int(np.max(np.abs(counts - n))), counts


def edge_errors(ref, fb, count):
    """fb less ref at each of the first count reference edges, each paired with its nearest fb edge.

    Unlike donq.measure.phase_errors this keeps a reference edge near the end of the
    record, as long as its fb partner is in it. Every partner must lie within half a
    reference period.
    """
    ref = np.asarray(ref, dtype=float)
    fb = np.asarray(fb, dtype=float)
    if len(ref) < max(count, 2) or len(fb) == 0:
        raise MeasureError(f"edges: {len(ref)} reference and {len(fb)} fb edges, {count} pairs needed")
    half = np.median(np.diff(ref)) / 2
    ref = ref[:count]
    after = np.searchsorted(fb, ref).clip(0, len(fb) - 1)
    before = (after - 1).clip(0, len(fb) - 1)
    partners = np.where(np.abs(fb[after] - ref) < np.abs(fb[before] - ref), after, before)
    errors = fb[partners] - ref
    far = np.flatnonzero(np.abs(errors) > half)
    if len(far):
        raise MeasureError(f"edges: no fb edge within {half * 1e12:.0f} ps of the reference edge at {ref[far[0]] * 1e9:.4f} ns")
    if len(np.unique(partners)) != count:
        raise MeasureError("edges: one fb edge partners two reference edges")
    return errors


@dataclass(frozen=True)
class StepFigures:
    difference: np.ndarray  # s, stepped less held phase error at each reference edge
    shrink_pct: float       # share of the step gone by the last edge
    agree_pct: float        # worst distance from the model's difference, as a share of the step


def step_figures(held, stepped, model_held, model_stepped, step, cycles):
    """Phase step figures from two runs and their model, each a list of errors at the reference edges.

    The step is taken at the first edge, and the shrink is read cycles edges later. The
    differences cancel any offset or drift that both runs of a pair share.
    """
    runs = [np.asarray(run, dtype=float) for run in (held, stepped, model_held, model_stepped)]
    for run in runs:
        if len(run) < cycles + 1:
            raise MeasureError(f"step: a run has {len(run)} reference edges, {cycles + 1} needed")
        if not np.all(np.isfinite(run[:cycles + 1])):
            raise MeasureError("step: NaN or infinity in a run's errors")
    if step == 0:
        raise MeasureError("step: the step must not be zero")
    difference = runs[1][:cycles + 1] - runs[0][:cycles + 1]
    model = runs[3][:cycles + 1] - runs[2][:cycles + 1]
    if abs(difference[0] - step) > 0.1 * abs(step):
        raise MeasureError(f"step: the runs differ by {difference[0] * 1e12:.1f} ps at the first edge, "
                           f"not by the {step * 1e12:.1f} ps step")
    shrink = 100 * (1 - difference[-1] / difference[0])
    agree = 100 * np.max(np.abs(model - difference)) / abs(step)
    return StepFigures(difference, float(shrink), float(agree))


def mean_power(time, current, vdd, start):
    """Mean supply power from start to the end, with current as ngspice gives it (into the source)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = time >= start
    if np.sum(inside) < 2:
        raise MeasureError(f"supply: under two points after {start * 1e9:.3f} ns")
    span = time[inside][-1] - time[inside][0]
    charge = np.sum(0.5 * (current[inside][1:] + current[inside][:-1]) * np.diff(time[inside]))
    return float(-charge / span * vdd)
