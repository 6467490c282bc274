"""Loop bandwidth and peaking from the loop equations at each band's least and greatest local Kvco.

Reads the Kvco figures of a vco bench record (runs/vco.<corner>.txt) and prints, for every band
and pump code, the -3 dB bandwidth at both Kvco extremes and the peaking at the greater one.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from donq.loop import bandwidth_3db, peaking_db

PUMP_UA = [150, 200, 250, 300]  # cpsel codes 0 to 3, runs/cp.tt.md
FILTER = {"r": 20e3, "c1": 40e-12, "c2": 0.9e-12, "n": 32}
BW_MHZ = (1.5, 4.5)
KVCO = re.compile(r"^kvco_(min|max)_b(\d\d) = ([-+0-9.eE]+)")


def main(record):
    kvco = {}
    for line in Path(record).read_text().splitlines():
        match = KVCO.match(line)
        if match:
            kvco.setdefault(int(match[2]), {})[match[1]] = float(match[3]) * 1e6
    if len(kvco) != 16 or any(len(pair) != 2 for pair in kvco.values()):
        sys.exit(f"{record}: Kvco extremes of 16 bands expected")

    print(f"# written by tools/loop_table.py from {record} (model: loop equations, Kvco from the schematic)")
    print(f"# R {FILTER['r'] / 1e3:g} kohm, C1 {FILTER['c1'] * 1e12:g} pF, C2 {FILTER['c2'] * 1e12:g} pF, N {FILTER['n']}, detector gain 1")
    print("# band kvco_min kvco_max | per code: bw at kvco_min, bw at kvco_max, peaking at kvco_max")
    for band in sorted(kvco):
        low, high = kvco[band]["min"], kvco[band]["max"]
        cells = []
        codes_inside = []
        for code, pump in enumerate(PUMP_UA):
            icp = pump * 1e-6
            bw_low = bandwidth_3db(icp, kvco=low, **FILTER) / 1e6
            bw_high = bandwidth_3db(icp, kvco=high, **FILTER) / 1e6
            peak = peaking_db(icp, kvco=high, **FILTER)
            cells.append(f"{bw_low:.2f} {bw_high:.2f} {peak:.2f}")
            if BW_MHZ[0] <= bw_low and bw_high <= BW_MHZ[1]:
                codes_inside.append(str(code))
        inside = ",".join(codes_inside) or "none"
        print(f"b{band:02d} {low / 1e6:.1f} {high / 1e6:.1f} | " + " | ".join(cells) + f" | codes inside {BW_MHZ[0]}-{BW_MHZ[1]} MHz: {inside}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: loop_table.py runs/vco.CORNER.txt")
    main(sys.argv[1])
