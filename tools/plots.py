import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from donq.measure import lock_cycles
from donq.waveform import read_raw

VCO_RECORD = Path("runs/vco.tt.txt")
TLOOP_RAW = Path("build/signoff/donq.sim.tloop/spec/tloop/tt/tloop.raw")
POINT = re.compile(r"^f_b(\d\d)_v(\d{4}) = ([-+0-9.eE]+)")
WINDOW_PS = 25


def tuning_curves(record, target):
    bands = {}
    for line in record.read_text().splitlines():
        match = POINT.match(line)
        if match:
            bands.setdefault(int(match[1]), []).append((int(match[2]) / 1000, float(match[3])))
    if len(bands) != 16:
        sys.exit(f"{record}: {len(bands)} bands found, 16 expected")

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band, points in sorted(bands.items()):
        vctrl, frequency = zip(*sorted(points))
        axes.plot(vctrl, frequency, marker=".", linewidth=1, label=str(band))
    axes.axhspan(3.0496, 3.20, color="0.9", zorder=0)
    axes.axvspan(0.55, 1.15, color="0.95", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning curves, 16 bands, tt, schematic (vco bench)", fontsize=10)
    axes.legend(ncol=2, fontsize=6, title="band", title_fontsize=7, loc="upper left", bbox_to_anchor=(1, 1))
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


def lock_transient(raw, target):
    waves = read_raw(raw)
    vdd = 1.8
    lock = lock_cycles(waves.time, waves["v(refp)"], waves["v(fbp)"], waves["v(vctrl)"], vdd / 2)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    top.plot(waves.time * 1e9, waves["v(vctrl)"], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title("All-transistor loop at tt, schematic (tloop bench)", fontsize=10)
    colours = np.where(lock.in_lock, "tab:green", "tab:red")
    bottom.scatter(lock.edges * 1e9, lock.errors * 1e12, c=colours, s=6)
    bottom.axhline(WINDOW_PS, color="0.5", linewidth=0.8, linestyle="--")
    bottom.axhline(-WINDOW_PS, color="0.5", linewidth=0.8, linestyle="--")
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


def main():
    tuning_curves(VCO_RECORD, Path("doc/tuning_curves.png"))
    if not TLOOP_RAW.is_file():
        sys.exit(f"{TLOOP_RAW} is missing; run make loop first")
    lock_transient(TLOOP_RAW, Path("doc/lock_transient.png"))


if __name__ == "__main__":
    main()
