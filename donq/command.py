import os
import re
import resource
import subprocess
from pathlib import Path


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this through signoff")
    cells = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not cells.is_file():
        raise BenchError(f"no kit cell library at {cells}")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "cells": str(cells),
    }


# The varactor model can overflow a cosh in the first steps of a transient, and whether it does
# turns on the size of the first step, so a deck that reads {first} runs again with the next one.
FIRST_STEPS = ("0.03p", "0.1p", "1p")
OVERFLOW = "out of range for cosh"


def simulate(env, name, deck):
    """Run one deck in the run folder and return its log; any ngspice error fails the bench."""
    path = env["folder"] / f"{name}.sp"
    steps = FIRST_STEPS if "{first}" in deck else (None,)
    for attempt, first in enumerate(steps, start=1):
        path.write_text(deck.replace("{first}", first) if first else deck)
        done = subprocess.run(["ngspice", "-b", path.name], cwd=env["folder"], capture_output=True, text=True)
        log = done.stdout + done.stderr
        (env["folder"] / f"{name}.out").write_text(log)
        bad = [line for line in log.splitlines()
               if re.match(r"\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line]
        if done.returncode == 0 and not bad:
            return log
        if first and attempt < len(steps) and any(OVERFLOW in line for line in bad):
            continue
        raise BenchError(f"{name}.sp failed (exit {done.returncode}): {bad[:3] or log[-300:]}")


def cpu_seconds():
    """User and system time of this script and every ngspice it ran."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))
