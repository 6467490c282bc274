import json
import re
import sys
from pathlib import Path

# ngspice runs with one thread, so its elapsed time is its CPU time on a machine with a core to spare.
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = +([0-9.eE+-]+)", re.M)
CPU = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.M)


def run_seconds(run):
    """Seconds of one run folder: the command's cpu_s where it prints one, else the sum over its ngspice logs."""
    logs = sorted(run.rglob("*.log"))
    command = run / "command.log"
    if command.is_file():
        printed = CPU.findall(command.read_text(errors="replace"))
        if printed:
            return float(printed[-1]), "cpu_s"
    times = [float(value) for log in logs for value in ELAPSED.findall(log.read_text(errors="replace"))]
    if times:
        return sum(times), "ngspice"
    return None, "none"


def bench_table(spec):
    """Rows (bench, runs, seconds, runs without a time) for every bench folder under spec/."""
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        seconds, missing = 0.0, []
        for run in runs:
            value, _ = run_seconds(run)
            if value is None:
                missing.append(run.name)
            else:
                seconds += value
        rows.append((bench.name, len(runs), seconds, missing))
    return rows


def simulated_nothing(run):
    """True when a fault's own report says that it ran no spec check, as for a layout fault."""
    try:
        report = json.loads((run / "report.json").read_text())
    except (OSError, ValueError):
        return False
    return isinstance(report, dict) and "spec" in report.get("not_run", [])


def report(folder):
    folder = Path(folder)
    spec = folder / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"{spec} is missing: no signoff run to report")
    lines = ["| Bench | Runs | CPU (min) |", "|---|---|---|"]
    total = 0.0
    unknown = []
    for bench, runs, seconds, missing in bench_table(spec):
        total += seconds
        note = f" ({len(missing)} runs without a time: {', '.join(missing)})" if missing else ""
        unknown += [f"{bench}/{name}" for name in missing]
        lines.append(f"| {bench} | {runs} | {seconds / 60:.1f}{note} |")
    faults = folder / "faults"
    for fault in sorted(path for path in faults.iterdir() if path.is_dir()) if faults.is_dir() else []:
        fault_spec = fault / "run" / "spec"
        if not fault_spec.is_dir():
            if simulated_nothing(fault / "run"):
                lines.append(f"| fault {fault.name} | | 0.0 (its run left out spec, so it simulated nothing) |")
                continue
            unknown.append(f"fault {fault.name}")
            lines.append(f"| fault {fault.name} | | no run folder |")
            continue
        rows = bench_table(fault_spec)
        seconds = sum(row[2] for row in rows)
        unknown += [f"fault {fault.name}/{bench}/{name}" for bench, _, _, missing in rows for name in missing]
        total += seconds
        lines.append(f"| fault {fault.name} | | {seconds / 60:.1f} |")
    lines.append(f"| all | | {total / 60:.1f} |")
    return "\n".join(lines), total, unknown


def main(argv):
    if len(argv) != 2:
        print("usage: cpu_report.py build/signoff/CONFIG", file=sys.stderr)
        return 2
    try:
        table, _, unknown = report(argv[1])
    except FileNotFoundError as error:
        print(f"cpu_report: {error}", file=sys.stderr)
        return 1
    print(table)
    if unknown:
        print(f"cpu_report: {len(unknown)} runs left no time: {', '.join(unknown)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
