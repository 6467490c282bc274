import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from donq.command import BenchError, cpu_seconds, deck_parts, environment, run_deck  # noqa: E402

DECK = ROOT / "benches" / "vco.sp"
BANDS = [f"{band:02d}" for band in range(16)]
LEVELS = ("0400", "0550", "0700", "0850", "1000", "1150", "1300")
GRID = (0.4, 0.15)             # V, first level and step
WINDOW = slice(1, 6)           # 0.55 to 1.15 V, the nominal lock window
HALVES = (BANDS[:8], BANDS[8:])
STEP_CAP = 3e-12               # the deck's longest step
IQ_BAND = "08"
FIGURE = re.compile(r"^(\w+) = ([-+]?[0-9][-+0-9.eE]*)\s*$", re.M)


# DECKS

def deck(env, bands, first_step):
    """vco.sp for some of the bands, with the kit and the run's cells in place of its own includes."""
    head, body = deck_parts(env, DECK)
    loops = [k for k, line in enumerate(body) if line.startswith("foreach band ")]
    steps = [k for k, line in enumerate(body) if line.startswith("let step_max = ")]
    if len(loops) != 2 or len(steps) != 1:
        raise BenchError(f"{DECK}: expected two band loops and one first step, found {len(loops)} and {len(steps)}")
    for k in loops:
        body[k] = "foreach band " + " ".join(bands)
    body[steps[0]] = f"let step_max = {first_step!r}"
    return "\n".join([*head, *body]) + "\n"


def read_points(log, bands):
    """{band: [(GHz, remainder MHz, tau ns) at each level]} and the run's other values."""
    values = {name: float(value) for name, value in FIGURE.findall(log)}
    points = {}
    for band in bands:
        row = []
        for level in LEVELS:
            names = [f"{kind}_b{band}_v{level}" for kind in ("f", "rem", "tau")]
            missing = [name for name in names if name not in values]
            if missing:
                raise BenchError(f"the vco deck printed no {missing[0]}")
            row.append(tuple(values[name] for name in names))
        points[band] = row
    others = {}
    for name in ("window_low_v", "window_high_v", "iq_phase_deg"):
        if name not in values:
            raise BenchError(f"the vco deck printed no {name}")
        others[name] = values[name]
    return points, others


# FIGURES

def figures(points, window_low, window_high, iq):
    """Every figure of the bench from the settled reads of all 16 bands, band 0 the highest.

    points holds, for each band, (frequency in GHz, remainder in MHz, tau in ns) at each level
    of the 0.4 to 1.3 V grid. Returns [(name, value)] in print order.
    """
    if sorted(points) != BANDS or any(len(row) != len(LEVELS) for row in points.values()):
        raise BenchError("the vco figures need seven levels in each of the 16 bands")
    freq = [[f for f, _, _ in points[band]] for band in BANDS]
    rem = [r for band in BANDS for _, r, _ in points[band]]
    tau = [t for band in BANDS for _, _, t in points[band]]
    out = [(f"f_b{band}_v{level}", freq[b][k]) for b, band in enumerate(BANDS) for k, level in enumerate(LEVELS)]

    # BANDS
    fmin = [min(row) for row in freq]
    fmax = [max(row) for row in freq]
    wmin = [min(row[WINDOW]) for row in freq]
    wmax = [max(row[WINDOW]) for row in freq]
    slopes = [[1e3 * (row[k + 1] - row[k]) / GRID[1] for k in range(WINDOW.start, WINDOW.stop - 1)] for row in freq]
    rising = sum(all(row[k + 1] > row[k] for k in range(len(LEVELS) - 1)) for row in freq)

    def overlaps(low, high):
        return [(high[b + 1] - low[b]) / min(high[b] - low[b], high[b + 1] - low[b + 1]) for b in range(15)]

    # The last of equal remainders is the worst, as the deck took it.
    worst = max(range(len(rem)), key=lambda p: (rem[p], p))
    out += [
        ("f_low_ghz", min(fmin)), ("f_high_ghz", max(fmax)), ("overlap_min_frac", min(overlaps(fmin, fmax))),
        ("f_low_win_ghz", min(wmin)), ("f_high_win_ghz", max(wmax)),
        ("win_overlap_min_frac", min(overlaps(wmin, wmax))),
        ("rising_bands", rising), ("settle_rem_mhz", rem[worst]), ("settle_tau_ns", tau[worst]), ("iq_phase_deg", iq),
        ("window_low_v", window_low), ("window_high_v", window_high),
    ]

    # ACCEPTED WINDOW
    # Each band is read at the grid levels inside the taps and at both taps, interpolated
    # between their neighbours. A window off the grid prints no figure, so its rows fail.
    top = GRID[0] + GRID[1] * (len(LEVELS) - 1)
    if GRID[0] <= window_low < window_high <= top:
        low_index = int((window_low - GRID[0]) // GRID[1])
        high_index = min(int((window_high - GRID[0]) // GRID[1]), len(LEVELS) - 2)
        low_frac = (window_low - GRID[0]) / GRID[1] - low_index
        high_frac = (window_high - GRID[0]) / GRID[1] - high_index
        amin, amax = [], []
        for row in freq:
            ends = (row[low_index] + low_frac * (row[low_index + 1] - row[low_index]),
                    row[high_index] + high_frac * (row[high_index + 1] - row[high_index]))
            inside = row[low_index + 1:high_index + 1]
            amin.append(min(*ends, *inside))
            amax.append(max(*ends, *inside))
        out += [("f_low_acc_ghz", min(amin)), ("f_high_acc_ghz", max(amax)),
                ("acc_overlap_min_frac", min(overlaps(amin, amax)))]

    for b, band in enumerate(BANDS):
        out += [(f"fmin_b{band}", fmin[b]), (f"fmax_b{band}", fmax[b]),
                (f"kvco_min_b{band}", min(slopes[b])), (f"kvco_max_b{band}", max(slopes[b])),
                (f"settle_rem_b{band}", max(rem[7 * b:7 * b + 7]))]
    return out


# RUN

def main():
    env = environment()

    # The halves run side by side. The second starts at the deck's longest step, which is what
    # the first half's top band gives it as long as that band stays under 3.33 GHz.
    with ThreadPoolExecutor(len(HALVES)) as pool:
        runs = [pool.submit(run_deck, env["folder"], f"half{k}", deck(env, bands, 2.7e-12 if k == 0 else STEP_CAP),
                            error=BenchError) for k, bands in enumerate(HALVES)]
    points, others = {}, []
    for (log, _), bands in zip((run.result() for run in runs), HALVES):
        found, values = read_points(log, bands)
        points |= found
        others.append(values)
    last = HALVES[0][-1]
    if 1 / (100 * max(f for f, _, _ in points[last]) * 1e9) < STEP_CAP:
        raise BenchError(f"band {last} tops {max(f for f, _, _ in points[last]):.3f} GHz, so band {HALVES[1][0]} "
                         f"needs a step under {STEP_CAP * 1e12:g} ps and the halves must run in sequence")
    iq = next(values["iq_phase_deg"] for values, bands in zip(others, HALVES) if IQ_BAND in bands)

    for name, value in figures(points, others[0]["window_low_v"], others[0]["window_high_v"], iq):
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.10e}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"vco: {error}")
