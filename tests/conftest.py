import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import make_cases  # noqa: E402

VDD = 1.8


def pulse_train(time, rises, width, vdd=VDD, ramp=20e-12):
    """Trapezoid pulses that cross vdd/2 rising at each of rises and falling width later."""
    corners = []
    for rise in rises:
        fall = rise + width
        corners += [(rise - ramp / 2, 0), (rise + ramp / 2, vdd), (fall - ramp / 2, vdd), (fall + ramp / 2, 0)]
    times, values = zip(*corners)
    return np.interp(time, times, values)


def write_raw(path, vectors):
    """A binary raw file as ngspice writes it, from a dict whose first entry is time."""
    names = list(vectors)
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    lines = [
        "Title: synthetic case from tests/conftest.py",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(data)}",
        "Variables:",
        *(f"\t{number}\t{name}\t{'time' if number == 0 else 'voltage'}" for number, name in enumerate(names)),
        "Binary:",
    ]
    path.write_bytes(("\n".join(lines) + "\n").encode() + data.tobytes())


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    """The waveform cases, simulated from their decks in tests/cases/ once a session."""
    return make_cases.generate(tmp_path_factory.mktemp("cases"))
