import os
import sys
from pathlib import Path

import numpy as np

# Put the project root on the path, because signoff runs this file by path and donq may not be installed.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from donq.measure import MeasureError, frequency, quadrature_error, quadrature_settling
from donq.waveform import WaveformError, read_raw

TARGETS = {"low": "qbuf_low.raw", "high": "qbuf_high.raw"}
CYCLES = 4
# Differential nodes of I and Q at the tanks and at the buffer outputs
STAGES = {"tank": ("ip", "in", "qp", "qn"), "buffer": ("cip", "cin", "cqp", "cqn")}


class SetupError(Exception):
    pass


def _environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise SetupError(f"{name} is not set")
    return value


def read_cases(path):
    """Band, offset, tank capacitance, end of each hold, band moves and largest time step of each target."""
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise SetupError(f"{path}: cannot be read ({error.strerror})") from None
    cases = {}
    for fields in lines:
        if len(fields) != 8 or fields[0] not in TARGETS:
            raise SetupError(f"{path}: garbled line {' '.join(fields)!r}")
        try:
            band, offset, tank, q_end, i_end, moves, step = (float(field) for field in fields[1:])
        except ValueError:
            raise SetupError(f"{path}: garbled line {' '.join(fields)!r}") from None
        cases[fields[0]] = {"band": band, "offset": offset, "tank": tank, "ends": {"q": q_end, "i": i_end},
                            "moves": moves, "step": step}
    missing = [name for name in TARGETS if name not in cases]
    if missing:
        raise SetupError(f"{path}: no line for {', '.join(missing)}")
    return cases


def case_figures(waves, end, step, vdd):
    keep = waves.time <= end
    time = waves.time[keep]
    if len(time) < 2 or end - time[-1] > 20e-12:
        raise SetupError(f"{waves.path}: the record stops before the hold ends at {end * 1e9:.3f} ns")
    phases = [waves[name][keep] for name in ("clk0", "clk90", "clk180", "clk270")]
    now, before = quadrature_settling(time, *phases, vdd / 2, CYCLES)
    stages = {}
    for stage, (ip, in_, qp, qn) in STAGES.items():
        i = waves[ip][keep] - waves[in_][keep]
        q = waves[qp][keep] - waves[qn][keep]
        stages[stage] = quadrature_error(time, i, q, -i, -q, 0.0, CYCLES).worst
    return {
        "quad_err_deg": abs(now.worst),
        "skew_0_90_deg": now.clk0_clk90,
        "skew_180_270_deg": now.clk180_clk270,
        "tank_deg": stages["tank"],
        "buffer_deg": stages["buffer"],
        "drift_deg": max(now.clk0_clk90 - before.clk0_clk90, now.clk180_clk270 - before.clk180_clk270, key=abs),
        "freq_ghz": _untrapped(frequency(time, waves["ip"][keep] - waves["in"][keep], 0.0, CYCLES), step) / 1e9,
        "vctrl_v": float(waves["vctrl"][keep][-1]),
    }


def _untrapped(simulated, step):
    """The tank frequency without the trapezoidal rule's slowing, (w h)^2/12 at the largest step."""
    return simulated / (1 - (2 * np.pi * simulated * step) ** 2 / 12)


def main(argv):
    if len(argv) != 1:
        print("usage: qbuf_post.py (reads the deck's files from $SIGNOFF_DIR)", file=sys.stderr)
        return 2

    lines = []
    try:
        folder = Path(_environment("SIGNOFF_DIR"))
        try:
            vdd = float(_environment("SIGNOFF_VDD"))
        except ValueError:
            raise SetupError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a voltage") from None
        cases = read_cases(folder / "qbuf_cases.txt")
        for target, raw in TARGETS.items():
            waves = read_raw(folder / raw)
            case = cases[target]
            lines.append(f"{target}_band = {case['band']:.0f}")
            lines.append(f"{target}_band_moves = {case['moves']:.0f}")
            lines.append(f"{target}_tank_ff = {case['tank'] * 1e15:.2f}")
            lines.append(f"{target}_offset_ff = {case['offset'] * 1e15:.4f}")
            for side in ("q", "i"):
                for name, value in case_figures(waves, case["ends"][side], case["step"], vdd).items():
                    label = name if name == "quad_err_deg" else f"{target}_{side}_{name}"
                    lines.append(f"{label} = {value:.4f}")
    except (SetupError, WaveformError, MeasureError) as error:
        print(f"qbuf_post: {error}", file=sys.stderr)
        return 1

    # Print only once every case is measured, so a failure leaves no figure behind.
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
