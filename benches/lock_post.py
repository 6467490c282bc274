import os
import sys
from pathlib import Path

import numpy as np

# Put the project root on the path, because signoff runs this file by path and donq may not be installed.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from donq.measure import MeasureError, lock_cycles
from donq.waveform import WaveformError, read_raw


class SetupError(Exception):
    pass


def _environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise SetupError(f"{name} is not set")
    return value


def figures(path, vdd):
    waves = read_raw(path)
    vctrl = waves["v(vctrl)"]
    lock = lock_cycles(waves.time, waves["v(refp)"], waves["v(fbp)"], vctrl, vdd / 2)
    held = lock.held
    cycles = len(lock.edges)

    held_errors = lock.errors[cycles - held:] if held else lock.errors[-1:]

    result = {
        "hold_cycles": str(held),
        "ref_cycles": str(cycles),
        "initial_error_ps": _fixed(lock.errors[0] * 1e12, 2),
        "held_error_ps": _fixed(np.mean(held_errors) * 1e12, 2),
    }
    if held:
        result["settle_ns"] = _fixed((lock.edges[cycles - held] - lock.edges[0]) * 1e9, 3)
    result["vctrl_final_v"] = _fixed(vctrl[-1], 4)
    return result


def _fixed(value, digits):
    return f"{round(float(value), digits) + 0.0:.{digits}f}"


def main(argv):
    if len(argv) != 2:
        print("usage: lock_post.py RAWFILE (read from $SIGNOFF_DIR)", file=sys.stderr)
        return 2

    try:
        path = Path(_environment("SIGNOFF_DIR")) / argv[1]
        try:
            vdd = float(_environment("SIGNOFF_VDD"))
        except ValueError:
            raise SetupError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a voltage") from None
        if vdd <= 0:
            raise SetupError(f"SIGNOFF_VDD is {vdd}, not a supply voltage")
        result = figures(path, vdd)
    except (SetupError, WaveformError, MeasureError) as error:
        print(f"lock_post: {error}", file=sys.stderr)
        return 1

    # Print only once every figure is measured, so a failure leaves none behind.
    for name, value in result.items():
        print(f"{name} = {value}")
    if "settle_ns" not in result:
        print("lock_post: no reference cycle is in lock at the end of the run, so settle_ns is not printed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
