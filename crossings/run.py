#!/usr/bin/env python3
import argparse
import concurrent.futures
import datetime
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = "signoff/donq.toml"
CONFIG = "crossings/donq.toml"
OWN_BENCH = {"qvco_core": ("crossings/qvco_core.toml", "core")}  # the drawn core is judged in its own configuration
EXTRA_BENCH = [("cml2cmos", CONFIG, "iq_check")]  # (block, configuration, bench) of benches that no library cell names
REFERENCE = "tt"
RUNS = Path("build/crossings")
RECORD = Path("runs/crossings.md")

BENCH_LINE = re.compile(r"^(\S+) (\S+)(?: temp=\S+)?: (.*)$")
FIGURE_LIST = re.compile(r"^\w+=\S+(, \w+=\S+)*( and \d+ more)?$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")
ROW_VALUE = re.compile(r"^([-+]?[0-9][-+0-9.eE]*|nan|inf)(?![-+0-9.eE]| of )")  # "1 of 1 runs gave no value" is a count
SOURCE_LINE = re.compile(r"^Not a sign-off\. (Schematic|Extracted)")
SOURCES = {"Schematic": "schematics", "Extracted": "extraction of qvco_core (fingers merged) and the schematics of the other cells"}
# A measure adds its targ, trig, from, to or at after the value, and signoff takes it as a figure too.
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9][-+0-9.eE]*|nan|inf)(\s+[a-z]+=.*)?\s*$", re.IGNORECASE)
TIMED_OUT = re.compile(r"time-?out|timed out", re.IGNORECASE)


# CONFIGURATION
def load(path):
    """A configuration's rows, corners and benches with those of its includes, and the corners of the file itself."""
    data = tomllib.loads((ROOT / path).read_text())
    included = load(data["include"])[0] if "include" in data else {"spec": [], "corner": [], "bench": []}
    merged = {key: included[key] + data.get(key, []) for key in ("spec", "corner", "bench")}
    return merged, data.get("corner", [])


def blocks():
    """(block, configuration, bench) for every cell of the project's library."""
    cells = tomllib.loads((ROOT / LIBRARY).read_text())["library"]["cells"]
    return [(cell, *OWN_BENCH.get(cell, (CONFIG, cell))) for cell in cells] + EXTRA_BENCH


def rows_of(config, bench):
    merged, _ = load(config)
    return [row for row in merged["spec"] if row["figure"].split(".")[0] == bench]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    bounds = []
    if "min" in row:
        bounds.append(f"at least {row['min']}{unit}")
    if "max" in row:
        bounds.append(f"at most {row['max']}{unit}")
    text = ", ".join(bounds) or "no limit"
    if row.get("samples"):
        text += f", {row.get('statistic', 'every sample')} of {row['samples']} samples"
    if row.get("corners"):
        text += f" (sign-off at {', '.join(row['corners'])})"
    return text


# RUNNING
def run_folder(corner, bench):
    return RUNS / corner / bench


def simulate(config, bench, corner):
    """One signoff sim run in a folder of its own, with its own copy of the configuration."""
    folder = ROOT / run_folder(corner, bench)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    copy = folder / Path(config).name
    shutil.copy(ROOT / config, copy)
    sim = ["signoff", "sim", str(copy.relative_to(ROOT)), bench, "--corner", corner,
           "-j", "1", "--samples", "0", "--out", str((folder / "out").relative_to(ROOT))]
    # A row's own at would move the crossing off its temperature, so the corner's temperature is set instead.
    if any("at" in row for row in rows_of(config, bench)):
        temp = next(entry["temp"] for entry in load(config)[0]["corner"] if entry["name"] == corner)
        sim += ["--at", f"temp={temp}"]
    (folder / "command.txt").write_text(" ".join(sim) + "\n")
    done = subprocess.run(["/usr/bin/time", "-f", "%U %S %e", "-o", str(folder / "time.txt"), *sim],
                          cwd=ROOT, capture_output=True, text=True)
    (folder / "stdout.txt").write_text(done.stdout + done.stderr)
    (folder / "rc.txt").write_text(f"{done.returncode}\n")
    return bench, corner, done.returncode


# READING A RUN FOLDER
def read_run(folder, bench, corner):
    """What one run folder holds: status, message, source, figures, rows and CPU seconds."""
    run = {"status": "not run", "message": "", "source": "", "figures": [], "rows": {}, "cpu_s": None}
    if not (folder / "rc.txt").is_file():
        return run
    code = int((folder / "rc.txt").read_text().split()[0])
    lines = (folder / "stdout.txt").read_text(errors="replace").splitlines()

    times = (folder / "time.txt").read_text().split("\n") if (folder / "time.txt").is_file() else []
    numbers = [line.split() for line in times if re.fullmatch(r"[0-9.]+ [0-9.]+ [0-9.:]+", line.strip())]
    if numbers:
        user, system, _ = numbers[-1]
        run["cpu_s"] = float(user) + float(system)

    message = None
    for line in lines:
        match = BENCH_LINE.match(line)
        if match and match[1] == bench and match[2] == corner:
            message = match[3].strip()
        match = ROW_LINE.match(line)
        if match:
            value = ROW_VALUE.match(match[3])
            run["rows"][match[1]] = (match[2].strip(), value[1] if value else "")
        match = SOURCE_LINE.match(line)
        if match:
            run["source"] = SOURCES[match[1]]
    # signoff lists only the schematic cells, so a bench that also holds the drawn core is told by its netlists
    if run["source"] == SOURCES["Schematic"] and (folder / "out" / "netlists" / "qvco_core.spice").is_file():
        run["source"] = SOURCES["Extracted"]

    sims = folder / "out" / "spec" / bench
    found = [sims / corner] if (sims / corner).is_dir() else sorted(sims.glob(f"{corner}_*"))
    for path in found:
        for log in sorted(path.glob("*.log")):
            for line in log.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    run["figures"].append((match[1], match[2]))

    if message is not None and FIGURE_LIST.match(message):
        run["status"] = "ran" if code == 0 or run["rows"] else f"failed (exit {code})"
    elif message is not None:
        run["status"] = "timed out" if TIMED_OUT.search(message) else "failed"
        run["message"] = message
    else:
        run["status"] = f"crashed (exit {code})"
        run["message"] = lines[-1] if lines else "no output"
    return run


def verdict(run, rows):
    """A few words for the summary: how the run went and whether every judged row holds."""
    if run["status"] != "ran":
        return run["status"]
    judged = [run["rows"][row["name"]] for row in rows if row["name"] in run["rows"]]
    if any(not status.startswith("met") for status, _ in judged):
        return "row missed"
    if any(value.lower() in ("nan", "inf", "-inf") for _, value in run["figures"]):
        return "ran, nan figure"
    if judged:
        return "rows met"
    return "ran, rows left out" if rows else "ran, no row"


def row_cell(run, row):
    if row["name"] in run["rows"]:
        status, value = run["rows"][row["name"]]
        return f"{status.split(' on the ')[0]} {value}" if value else status
    if row.get("samples"):
        return "left out (samples 0)"
    if run["status"] != "ran":
        return f"no value ({run['status']})"
    return "not judged"


# REPORT
def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def changed():
    """Uncommitted files that the benches read, since the runs take the working tree as it stands."""
    done = subprocess.run(["git", "status", "--short", "--", "netlists", "benches", "signoff", "crossings"],
                          cwd=ROOT, capture_output=True, text=True)
    return [line[3:] for line in done.stdout.splitlines()]


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(cell.replace("|", "/") for cell in line) + " |" for line in lines]
    return out


def figure_rows(runs, corners):
    """Figures in the order printed; a name printed more than once is numbered."""
    order, values = [], {}
    # The fullest run sets the order, so a run that stopped early doesn't push figures to the end.
    for corner in sorted(corners, key=lambda corner: -len(runs[corner]["figures"])):
        seen = {}
        for name, value in runs[corner]["figures"]:
            seen[name] = seen.get(name, 0) + 1
            key = name if seen[name] == 1 else f"{name} ({seen[name]})"
            if key not in values:
                order.append(key)
                values[key] = {}
            values[key][corner] = value
    return [[key] + [values[key].get(corner, "") for corner in corners] for key in order]


def report(selected, corners, crossing_corners):
    lines = ["# Corner crossings", "",
             f"This file is generated by crossings/run.py (`make crossings`) from the run folders under {RUNS}/, "
             f"at commit {commit()}, {datetime.datetime.now(datetime.UTC):%Y-%m-%d %H:%M} UTC. Do not edit it.", "",
             "Every block's own bench was run once at each crossing of the specification's ranges with "
             f"`signoff sim CONFIG BENCH --corner NAME -j 1 --samples 0`, from {CONFIG} and, for the drawn core, "
             f"{OWN_BENCH['qvco_core'][0]}. Each run has its own folder ({RUNS}/CORNER/BENCH/) with its own copy "
             "of the configuration and its own --out, because parallel runs of one configuration and bench would "
             f"share a run folder. A bench judged by a row with an at of its own also gets --at temp=T, the "
             f"corner's own temperature, in place of the row's. {REFERENCE} is run the same way as a reference "
             "column and judges nothing.", "",
             "Uncommitted files in netlists/, benches/, signoff/ and crossings/ when this file was written: "
             f"{', '.join(changed()) or 'none'}.", "",
             "Mismatch is off. Every run is the nominal sample (--samples 0), so a row that takes samples is "
             "left out and shown as such, while its bench's nominal figures are still printed.", ""]
    lines += table(["Corner", "Process", "vdd (V)", "Temperature (C)", "Res", "Cap"],
                   [[c["name"], c["process"], str(c["vdd"]), str(c["temp"]), c.get("res", ""), c.get("cap", "")]
                    for c in crossing_corners])
    lines.append("")

    # SUMMARY
    runs = {}
    summary = []
    for block, config, bench in selected:
        rows = rows_of(config, bench)
        runs[bench] = {corner: read_run(ROOT / run_folder(corner, bench), bench, corner) for corner in corners}
        cpu = [runs[bench][corner]["cpu_s"] for corner in corners]
        total = sum(value for value in cpu if value is not None)
        summary.append([block, bench] + [verdict(runs[bench][corner], rows) for corner in corners] + [f"{total:.1f}"])
    lines += ["## Summary", "",
              "A verdict of rows met or row missed is signoff's own judgement of the bench's rows. "
              "Ran, no row means that no row judges the bench, and ran, rows left out that its only rows take "
              f"samples. Such a bench's figures below must be read against the {REFERENCE} column.", ""]
    lines += table(["Block", "Bench"] + corners + ["CPU (s)"], summary)
    total = sum(run["cpu_s"] or 0 for bench in runs for run in runs[bench].values())
    lines += ["", f"CPU time of every run, user and system of signoff and its ngspice runs: {total / 60:.1f} min.", ""]

    # BLOCKS
    for block, config, bench in selected:
        rows = rows_of(config, bench)
        block_runs = runs[bench]
        sources = sorted({run["source"] for run in block_runs.values() if run["source"]})
        note = Path("doc/notes") / f"crossing-{block}.md"
        lines += [f"## {block}" if (block, config, bench) not in EXTRA_BENCH else f"## {block}, {bench}", "",
                  f"Bench {bench} of {config}, figures from the {' and '.join(sources) or 'unknown netlist'}."
                  + (f" Cause and proposed fix in {note}." if (ROOT / note).is_file() else ""), ""]
        status = [["Run"] + [block_runs[c]["status"] for c in corners],
                  ["CPU (s)"] + [f"{block_runs[c]['cpu_s']:.1f}" if block_runs[c]["cpu_s"] is not None else "none"
                                 for c in corners]]
        messages = [f"- {c}: {block_runs[c]['message']}" for c in corners if block_runs[c]["message"]]
        lines += table([""] + corners, status) + [""]
        if messages:
            lines += messages + [""]
        if rows:
            lines += table(["Row", "Limit"] + corners,
                           [[row["name"], limit_text(row)] + [row_cell(block_runs[c], row) for c in corners]
                            for row in rows]) + [""]
        else:
            lines += ["No row judges this bench.", ""]
        printed = figure_rows(block_runs, corners)
        lines += table(["Figure"] + corners, printed) if printed else ["No figure was printed."]
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=1, help="parallel signoff sim runs, one thread each")
    parser.add_argument("--blocks", help="these blocks only, with commas between them")
    parser.add_argument("--corners", help="these corners only, with commas between them")
    parser.add_argument("--report", action="store_true", help="rewrite the record from the run folders, run nothing")
    args = parser.parse_args()

    _, crossing_corners = load(CONFIG)
    corners = [corner["name"] for corner in crossing_corners] + [REFERENCE]
    selected = blocks()
    if args.blocks:
        wanted = args.blocks.split(",")
        unknown = set(wanted) - {block for block, _, _ in selected}
        if unknown:
            sys.exit(f"no block {', '.join(sorted(unknown))} in {LIBRARY}")
        selected = [entry for entry in selected if entry[0] in wanted]
    to_run = args.corners.split(",") if args.corners else corners
    if set(to_run) - set(corners):
        sys.exit(f"unknown corner; use {', '.join(corners)}")

    if not args.report:
        # Longest runs first, from the last time each took, so the pool ends together.
        tasks = [(config, bench, corner) for _, config, bench in selected for corner in to_run]
        last = {task: read_run(ROOT / run_folder(task[2], task[1]), task[1], task[2])["cpu_s"] or 0 for task in tasks}
        tasks.sort(key=lambda task: -last[task])
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for done in concurrent.futures.as_completed([pool.submit(simulate, *task) for task in tasks]):
                bench, corner, code = done.result()
                print(f"{bench} {corner}: exit {code}", flush=True)

    # The record always holds every block, so one missing is shown as not run.
    (ROOT / RECORD).write_text(report(blocks(), corners, crossing_corners))
    print(f"written {RECORD}")

    # A failed run, a missed row or a nan anywhere makes the target fail, so no one reads it as passed.
    bad = [f"{bench} {corner}: {word}" for _, config, bench in blocks() for corner in corners
           if (word := verdict(read_run(ROOT / run_folder(corner, bench), bench, corner), rows_of(config, bench)))
           not in ("rows met", "ran, no row", "ran, rows left out")]
    if bad:
        sys.exit("\n".join(bad))


if __name__ == "__main__":
    main()
