"""Run one bench with signoff sim in a folder of its own, and write a record in runs/ from that folder.

    run_record.py run CONFIG BENCH CORNER FOLDER [--at=temp=T] [--samples=N]
    run_record.py write FOLDER BENCH LABEL COMMIT RECORD
    run_record.py samples LABEL=FOLDER... COMMIT RECORD

Run it from the project's root. run copies CONFIG into FOLDER and runs `signoff sim` with one
thread and --out FOLDER/out. Beside
signoff's output it keeps the command (cmd.txt), the start time (start.txt), the CPU and wall
time of signoff and every simulation it started (time.txt, from /usr/bin/time) and the exit code
(rc.txt). Several runs can go side by side, since each has its own configuration and folder.

write turns such a folder into a record: a header with the run, the command, the CPU time and
signoff's row lines, then every figure of every run folder, each marked with its source. A
record of a bench without any run folder, or a run folder without a figure, is not written.

samples writes the summary of iq_check runs with mismatch samples: for each run, both leads,
edges_min, read_min and the range of the four phases' duty.
"""
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = {
    "extracted": "qvco_core as extracted by Magic (capacitance only, fingers merged), the other cells as schematics",
    "schematic": "schematics of every cell (hand-written netlists, estimated wire loads)",
    "model and extracted": "the fitted model and the transistors, qvco_core as extracted by Magic (capacitance "
                           "only, fingers merged), the other cells as schematics",
    "model": "the fitted model",
}
# Edge times that the cml2cmos and cml_buf decks measure only to compute their figures.
TEMPORARY = re.compile(r"[rfxy]\d+|t\d+[rf]")
TEMPORARY_BENCHES = {"cml2cmos", "cml_buf"}
CONFIGS = ("signoff/donq.toml", "crossings/donq.toml")


class RecordError(Exception):
    pass


# RUN

def run(config, bench_name, corner, folder, at=None, samples=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "donq.toml"
    copy.write_text((ROOT / config).read_text())
    options = ["--corner", corner]
    if at:
        options += ["--at", at]
    if samples is not None:
        options += ["--samples", str(samples)]
    options += ["-j", "1", "--out", str(folder / "out")]
    (folder / "cmd.txt").write_text(" ".join(["signoff", "sim", str(copy), bench_name, *options]) + "\n")
    (folder / "start.txt").write_text(subprocess.run(["date", "-u", "+%Y-%m-%d %H:%M UTC"], capture_output=True,
                                                     text=True, check=True).stdout)
    with open(folder / "log.txt", "w") as log:
        done = subprocess.run(["/usr/bin/time", "-f", "%U %S %e", "-o", str(folder / "time.txt"),
                               "signoff", "sim", str(copy), bench_name, *options], stdout=log, stderr=subprocess.STDOUT)
    (folder / "rc.txt").write_text(f"{done.returncode}\n")
    return done.returncode


# WRITE

def read_folder(folder):
    """Command, start, CPU, wall and exit code that run left beside signoff's output."""
    folder = Path(folder)
    try:
        command = " ".join((folder / "cmd.txt").read_text().split())
        start = (folder / "start.txt").read_text().strip()
        times = (folder / "time.txt").read_text().split()
        code = int((folder / "rc.txt").read_text())
        log = (folder / "log.txt").read_text()
    except (OSError, ValueError) as error:
        raise RecordError(f"{folder}: not a finished run ({error})") from None
    try:
        user, system, wall = (float(value) for value in times[-3:])
    except ValueError:
        raise RecordError(f"{folder}/time.txt: no user, system and wall time in {times!r}") from None
    if not command.startswith("signoff sim ") or not start:
        raise RecordError(f"{folder}: garbled cmd.txt or start.txt")
    rows = [line[4:] for line in log.split("\n") if line.startswith("row ")]
    return {"command": command, "start": start, "cpu": user + system, "wall": wall, "code": code, "rows": rows}


def runs_of(folder, bench_name):
    base = Path(folder) / "out" / "spec" / bench_name
    runs = sorted(path for path in base.iterdir() if path.is_dir()) if base.is_dir() else []
    if not runs:
        raise RecordError(f"{folder}: no run folder of {bench_name} under out/spec")
    return runs


def copied_from(folder):
    """The configuration of the project that the folder's donq.toml copies."""
    text = (Path(folder) / "donq.toml").read_text() if (Path(folder) / "donq.toml").is_file() else None
    for name in CONFIGS:
        if text == (ROOT / name).read_text():
            return name
    raise RecordError(f"{folder}/donq.toml is not a copy of {' or '.join(CONFIGS)} as they stand")


def write(folder, bench_name, label, commit, record):
    config = tomllib.loads((ROOT / "signoff/donq.toml").read_text())
    tag = bench.source_of(config, bench_name)
    facts = read_folder(folder)
    origin = copied_from(folder)
    runs = runs_of(folder, bench_name)
    count = sum("_sample_" in run.name for run in runs)
    nominal = len(runs) - count
    what = " and ".join(([f"nominal devices ({nominal} run{'s' * (nominal > 1)})"] if nominal else [])
                        + ([f"{count} fixed-seed mismatch samples"] if count else []))
    lines = [f"# {bench_name} at {label}, {what}, run {facts['start']}, commit {commit}, {SOURCES[tag]}",
             f"# written by tools/run_record.py from the run folder {folder}",
             f"# command: {facts['command']}, where {folder}/donq.toml is a copy of {origin}",
             f"# CPU {facts['cpu']:.1f} s (user and system, signoff and every ngspice run), wall {facts['wall']:.1f} s, "
             f"one ngspice thread a simulation, on a machine shared with other runs; exit {facts['code']}"]
    lines += [f"# signoff: {row}" for row in facts["rows"]]
    for run_folder in runs:
        found = bench.figures(run_folder)
        if not found:
            raise RecordError(f"{run_folder}: no figure")
        sample = run_folder.name.partition("_sample_")[2]
        note = f", sample {sample}" if sample else ""
        lines.append(f"## {run_folder.name}")
        lines += [f"{name} = {value}  ({tag}{note})" for name, value in found
                  if bench_name not in TEMPORARY_BENCHES or not TEMPORARY.fullmatch(name)]
    Path(record).write_text("\n".join(lines) + "\n")


# SAMPLES

def sample_line(run_folder):
    figures = dict(bench.figures(run_folder))
    duties = [float(value) for name, value in bench.figures(run_folder) if "_duty_" in name]
    missing = [name for name in ("startup_lead", "lock_lead", "edges_min", "read_min") if name not in figures]
    if missing or not duties:
        raise RecordError(f"{run_folder}: no {', '.join(missing) or 'duty'}")
    return (f"{run_folder.name}: startup_lead {figures['startup_lead']}, lock_lead {figures['lock_lead']}, "
            f"edges_min {figures['edges_min']}, read_min {figures['read_min']}, "
            f"duty of the four phases in both checks {min(duties):.3f} to {max(duties):.3f} %")


def samples(pairs, commit, record):
    lines = [f"# iq_check with the eight fixed-seed mismatch samples at every sign-off corner and crossing, each at "
             f"its own temperature, commit {commit}, {SOURCES['extracted']}",
             "# written by tools/run_record.py from the run folders named below, one ngspice thread, on a machine "
             "shared with other runs",
             "# read_min is 1 where iq_flop read I ahead in both checks and every phase had five rising edges in the "
             "read window of each"]
    for label, folder in pairs:
        facts = read_folder(folder)
        lines += ["", f"## {label}", f"# run folder {folder}, run {facts['start']}",
                  f"# command: {facts['command']}, where {folder}/donq.toml is a copy of {copied_from(folder)}",
                  f"# CPU {facts['cpu']:.1f} s, wall {facts['wall']:.1f} s, exit {facts['code']}"]
        lines += [f"# signoff: {row}" for row in facts["rows"]]
        lines += [sample_line(run_folder) for run_folder in runs_of(folder, "iq_check")]
    Path(record).write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) >= 5 and argv[0] == "run":
        options = dict(arg.split("=", 1) for arg in argv[5:] if arg.startswith("--"))
        return run(*argv[1:5], at=options.get("--at"), samples=options.get("--samples"))
    if len(argv) == 6 and argv[0] == "write":
        write(*argv[1:])
        return 0
    if len(argv) >= 4 and argv[0] == "samples":
        pairs = [tuple(arg.split("=", 1)) for arg in argv[1:-2]]
        if any(len(pair) != 2 for pair in pairs):
            sys.exit("samples takes LABEL=FOLDER pairs")
        samples(pairs, argv[-2], argv[-1])
        return 0
    sys.exit(__doc__)


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RecordError as error:
        sys.exit(f"run_record: {error}")
