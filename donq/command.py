import os
import re
import resource
import subprocess
import tempfile
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent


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


def deck_parts(env, path, cells=False):
    """A bench deck's title, the includes of the run (kit header, the run's cells and, with cells,
    the kit's standard cells), and its body without its own netlist includes."""
    lines = Path(path).read_text().splitlines()
    # The cells come from the run's netlist. The oscillator level is no cell, so it stays.
    body = [f".include {ROOT}/netlists/qvco.spice" if re.match(r"\.include\s+\.\./netlists/qvco\.spice", line) else line
            for line in lines[1:] if not re.match(r"\.include\s+\.\./netlists/(?!qvco\.spice)", line)]
    head = [lines[0], f".include {env['header']}", f".include {env['netlist']}"]
    return head + ([f".include {env['cells']}"] if cells else []), body


# The varactor model can overflow a cosh in the first steps of a transient, and whether it does
# turns on the size of the first step, so a deck that reads {first} runs again with the next one.
FIRST_STEPS = ("0.03p", "0.1p", "1p")
OVERFLOW = "out of range for cosh"

# The whole IP's operating point can also overflow it once every stepping method has failed. A
# last attempt raises the conductance that ngspice puts across every junction to 0.1 nS, far
# below anything a deck here measures.
GMIN_RETRY = ".options gmin=1e-10"

# ngspice warns of a singular matrix or a failed stepping method on its way to an operating point
# and then falls back to the next one, so only an error or an aborted analysis counts.
FAILURE = re.compile(
    r"^\s*error|\berror:|simulation\(s\) aborted|timestep too small|no such vector|unknown subckt|"
    r"could not find|cannot open|not found",
    re.IGNORECASE)


def _ngspice(folder, deck):
    """Run ngspice in batch on one deck; its exit code, output and its own CPU seconds.

    The CPU comes from this child's own resource usage, so that decks run side by side from
    threads each get their own figure. The output goes to unnamed files, since os.wait4 can't
    drain pipes.
    """
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        child = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=err)
        _, status, usage = os.wait4(child.pid, 0)
        out.seek(0)
        err.seek(0)
        return os.waitstatus_to_exitcode(status), out.read(), err.read(), usage.ru_utime + usage.ru_stime


def run_deck(folder, name, deck, gmin_retry=False, outputs=(), error=BenchError):
    """Run NAME.sp in folder and return its log and CPU seconds, the log kept as NAME.log. Only
    the varactor overflow is retried; any other ngspice error, or a missing output, raises error."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    steps = FIRST_STEPS if "{first}" in deck else (None,)
    attempts = [(first, False) for first in steps] + ([(steps[0], True)] if gmin_retry else [])
    cpu = 0.0
    for number, (first, gmin) in enumerate(attempts, start=1):
        text = deck.replace("{first}", first) if first else deck
        if gmin:
            title, _, body = text.partition("\n")
            text = f"{title}\n{GMIN_RETRY}\n{body}"
        path.write_text(text)
        for output in outputs:
            (folder / output).unlink(missing_ok=True)
        returncode, stdout, stderr, seconds = _ngspice(folder, path.name)
        cpu += seconds

        # ngspice prints a progress line a step on stderr, which the log does not need
        log = stdout + "\n".join(line for line in stderr.splitlines() if "Reference value" not in line)
        (folder / f"{name}.log").write_text(log)
        failed = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
        if returncode == 0 and not failed:
            missing = [output for output in outputs if not (folder / output).is_file()]
            if missing:
                raise error(f"{path}: ngspice wrote no {', '.join(missing)}; see {name}.log")
            return log, cpu
        if number < len(attempts) and any(OVERFLOW in line for line in failed):
            continue
        reason = failed[0] if failed else f"exit code {returncode}"
        raise error(f"{path}: ngspice failed ({reason}); see {name}.log")


def simulate(env, name, deck):
    """Run one deck in the run folder and return its log; any ngspice error fails the bench."""
    return run_deck(env["folder"], name, deck)[0]


def cpu_seconds():
    """User and system time of this script and every ngspice it ran."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))
