import itertools
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from donq.loop import bandwidth_3db, peaking_db

PUMP_UA = [150, 200, 250, 300]  # cpsel codes 0 to 3, nominal
CHARGE_SLOPE = 1.47  # detector and pump charge per ps of error near zero, as a share of the nominal current
FILTER = {"r": 20e3, "c1": 40e-12, "c2": 0.9e-12, "n": 32}
BW_MHZ = (1.5, 4.5)
PEAKING_DB = 2.0
WINDOW_V = (0.55, 1.15)
LOCK_GHZ = (3.0496, 3.20)
QUARTER = 4  # band codes per PUMP register field
POINT = re.compile(r"^f_b(\d\d)_v(\d{4}) = ([-+0-9.eE]+)")
RECORD = re.compile(r"vco\.(\w+)\.txt$")


def read_points(record):
    bands = {}
    for line in Path(record).read_text().splitlines():
        match = POINT.match(line)
        if match:
            bands.setdefault(int(match[1]), []).append((int(match[2]) / 1000, float(match[3])))
    if sorted(bands) != list(range(16)):
        sys.exit(f"{record}: tuning points of 16 bands expected, found bands {sorted(bands)}")
    for band, points in bands.items():
        inside = [v for v, _ in points if WINDOW_V[0] <= v <= WINDOW_V[1]]
        if len(inside) < 2:
            sys.exit(f"{record}: band {band} has fewer than two points inside {WINDOW_V[0]} to {WINDOW_V[1]} V")
        bands[band] = sorted(points)
    return bands


def lock_slopes(points):
    # Slope (Hz/V) of every grid segment inside the window whose frequencies reach the lock range.
    slopes = []
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if v0 < WINDOW_V[0] or v1 > WINDOW_V[1]:
            continue
        if max(f0, f1) < LOCK_GHZ[0] or min(f0, f1) > LOCK_GHZ[1]:
            continue
        slopes.append((f1 - f0) * 1e9 / (v1 - v0))
    return slopes


def loop_figures(kvco, code):
    icp = CHARGE_SLOPE * PUMP_UA[code] * 1e-6
    return bandwidth_3db(icp, kvco=kvco, **FILTER) / 1e6, peaking_db(icp, kvco=kvco, **FILTER)


def band_cells(slopes):
    # Per code: least and greatest bandwidth and the worst peaking over the band's lock points.
    cells = []
    for code in range(len(PUMP_UA)):
        figures = [loop_figures(kvco, code) for kvco in slopes]
        bandwidths = [bw for bw, _ in figures]
        cells.append((min(bandwidths), max(bandwidths), max(peak for _, peak in figures)))
    return cells


def holds(cell):
    low, high, peak = cell
    return BW_MHZ[0] <= low and high <= BW_MHZ[1] and peak < PEAKING_DB


def miss(cell):
    # Worst excursion outside the rows, in MHz of bandwidth and dB of peaking.
    low, high, peak = cell
    return max(BW_MHZ[0] - low, high - BW_MHZ[1], 0.0), max(peak - PEAKING_DB, 0.0)


def search_tables(corners):
    used = {band for cells in corners.values() for band in cells}
    best = None
    for table in itertools.product(range(len(PUMP_UA)), repeat=16 // QUARTER):
        worst_bw, worst_peak, margin = 0.0, 0.0, float("inf")
        for cells in corners.values():
            for band, per_code in cells.items():
                cell = per_code[table[band // QUARTER]]
                bw_miss, peak_miss = miss(cell)
                worst_bw, worst_peak = max(worst_bw, bw_miss), max(worst_peak, peak_miss)
                margin = min(margin, cell[0] / BW_MHZ[0], BW_MHZ[1] / cell[1])
        key = (worst_bw + worst_peak, -margin)
        if best is None or key < best[0]:
            best = (key, table, worst_bw, worst_peak, margin)
    _, table, worst_bw, worst_peak, margin = best
    return table, worst_bw, worst_peak, margin, used


def corner_lines(record, cells, verdict):
    lines = [
        f"# written by tools/loop_table.py from {record} (loop equations, Kvco from that record)",
        f"# R {FILTER['r'] / 1e3:g} kohm, C1 {FILTER['c1'] * 1e12:g} pF, C2 {FILTER['c2'] * 1e12:g} pF, N {FILTER['n']}, "
        f"pump {'/'.join(str(i) for i in PUMP_UA)} uA nominal times a charge slope of {CHARGE_SLOPE}",
        f"# lock points: vctrl {WINDOW_V[0]} to {WINDOW_V[1]} V and {LOCK_GHZ[0]} to {LOCK_GHZ[1]} GHz; "
        "Kvco is the slope of each grid segment that holds one",
        "# band kvco_min kvco_max (MHz/V) | per code: least bw, greatest bw (MHz), worst peaking (dB)",
    ]
    for band in range(16):
        if band not in cells:
            lines.append(f"b{band:02d} no lock point")
            continue
        slopes, per_code = cells[band]
        inside = ",".join(str(code) for code, cell in enumerate(per_code) if holds(cell)) or "none"
        text = " | ".join(f"{low:.2f} {high:.2f} {peak:.2f}" for low, high, peak in per_code)
        lines.append(f"b{band:02d} {min(slopes) / 1e6:.1f} {max(slopes) / 1e6:.1f} | {text} | codes inside: {inside}")
    return lines + verdict


def main(records):
    corners, slopes_by_corner = {}, {}
    for record in records:
        match = RECORD.search(record)
        if not match:
            sys.exit(f"{record}: a record named runs/vco.CORNER.txt expected")
        bands = read_points(record)
        slopes = {band: lock_slopes(points) for band, points in bands.items()}
        slopes = {band: s for band, s in slopes.items() if s}
        if not slopes:
            sys.exit(f"{record}: no band has a lock point")
        slopes_by_corner[match[1]] = slopes
        corners[match[1]] = {band: band_cells(s) for band, s in slopes.items()}

    table, worst_bw, worst_peak, margin, _ = search_tables(corners)
    names = ", ".join(corners)
    fields = ", ".join(f"bands {QUARTER * k}-{QUARTER * k + QUARTER - 1}: {code}" for k, code in enumerate(table))
    if worst_bw == 0 and worst_peak == 0:
        verdict = [f"# PUMP table ({fields}) holds {BW_MHZ[0]} to {BW_MHZ[1]} MHz and peaking under {PEAKING_DB} dB "
                   f"at every lock point at {names}; least margin to a bandwidth edge {100 * (margin - 1):.0f} %"]
    else:
        verdict = [f"# no PUMP table holds at every lock point at {names}; the nearest ({fields}) misses the bandwidth "
                   f"by {worst_bw:.2f} MHz and the peaking by {worst_peak:.2f} dB"]

    for record in records:
        corner = RECORD.search(record)[1]
        cells = {band: (slopes_by_corner[corner][band], per_code) for band, per_code in corners[corner].items()}
        target = Path("runs") / f"loop_table.{corner}.txt"
        target.write_text("\n".join(corner_lines(record, cells, verdict)) + "\n")
        print(f"wrote {target}")
    print(verdict[0])


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: loop_table.py runs/vco.CORNER.txt ...")
    main(sys.argv[1:])
