import numpy as np


# FILTER AND LOOP GAIN

def filter_impedance(s, r, c1, c2):
    """Z(s) of R in series with C1, all in parallel with C2."""
    cs = c1 * c2 / (c1 + c2)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * cs))


def open_loop_gain(f, icp, r, c1, c2, n, kvco):
    """G(j2πf) = (Icp / 2π) · Z · (2π Kvco / s) / N, with Kvco in Hz/V."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp * kvco * filter_impedance(s, r, c1, c2) / (n * s)


def closed_loop(f, icp, r, c1, c2, n, kvco):
    """Reference-to-output phase transfer N·G / (1 + G), equal to N at DC."""
    g = open_loop_gain(f, icp, r, c1, c2, n, kvco)
    return n * g / (1 + g)


# FIGURES

_GRID = np.logspace(0, 12, 12001)


def _bisect(function, low, high, count=80):
    # Geometric bisection on a sign change of function between low and high
    for _ in range(count):
        middle = np.sqrt(low * high)
        if (function(middle) > 0) == (function(low) > 0):
            low = middle
        else:
            high = middle
    return np.sqrt(low * high)


def bandwidth_3db(icp, r, c1, c2, n, kvco):
    """Highest frequency (Hz) at which |H / N| is still 1/√2."""
    def excess(f):
        return np.abs(closed_loop(f, icp, r, c1, c2, n, kvco)) / n - np.sqrt(0.5)

    above = np.flatnonzero(excess(_GRID) >= 0)
    if len(above) == 0 or above[-1] == len(_GRID) - 1:
        raise ValueError("no -3 dB point between 1 Hz and 1 THz")
    k = above[-1]
    return _bisect(excess, _GRID[k], _GRID[k + 1])


def peaking_db(icp, r, c1, c2, n, kvco):
    """Largest |H / N| in dB, 0 dB for a response that never rises."""
    response = np.abs(closed_loop(_GRID, icp, r, c1, c2, n, kvco)) / n
    k = int(np.argmax(response))
    fine = np.logspace(np.log10(_GRID[max(k - 1, 0)]), np.log10(_GRID[min(k + 1, len(_GRID) - 1)]), 2001)
    peak = np.max(np.abs(closed_loop(fine, icp, r, c1, c2, n, kvco))) / n
    return max(0.0, 20 * np.log10(peak))


def crossover(icp, r, c1, c2, n, kvco):
    """Frequency (Hz) where |G| = 1."""
    def excess(f):
        return np.abs(open_loop_gain(f, icp, r, c1, c2, n, kvco)) - 1

    above = np.flatnonzero(excess(_GRID) >= 0)
    if len(above) == 0 or above[-1] == len(_GRID) - 1:
        raise ValueError("no unity-gain point between 1 Hz and 1 THz")
    k = above[-1]
    return _bisect(excess, _GRID[k], _GRID[k + 1])


def phase_margin(icp, r, c1, c2, n, kvco):
    """180° plus the phase of G at the crossover, in degrees."""
    fc = crossover(icp, r, c1, c2, n, kvco)
    return 180 + np.degrees(np.angle(open_loop_gain(fc, icp, r, c1, c2, n, kvco)))


# PHASE STEP

def step_error(t, icp, r, c1, c2, n, kvco):
    """Fraction of a reference phase step still seen at the PFD at time t.

    The error is 1 / (1 + G) for a step. With K = Icp·Kvco / (N (C1 + C2)),
    τz = R·C1 and τp = R·C1·C2 / (C1 + C2), its transform is
    s (1 + s τp) / (τp s³ + s² + K τz s + K), inverted here by residues.
    The poles must be distinct.
    """
    k = icp * kvco / (n * (c1 + c2))
    tz = r * c1
    tp = r * c1 * c2 / (c1 + c2)
    numerator = np.array([tp, 1.0, 0.0])
    denominator = np.array([tp, 1.0, k * tz, k])
    poles = np.roots(denominator)
    residues = np.polyval(numerator, poles) / np.polyval(np.polyder(denominator), poles)
    t = np.asarray(t, dtype=float)
    return np.real(np.sum(residues * np.exp(np.multiply.outer(t, poles)), axis=-1))
