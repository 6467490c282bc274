import datetime
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

CORNERS = {"tt": "tt", "ss": "slow", "ff": "fast", "slow": "slow", "fast": "fast"}
MODEL_BENCHES = {"bloop", "model", "logic"}
MIXED_BENCHES = {"loop"}
SWAP_PREFIX = "swap_"
# A figure line holds its name, "=" and a number and nothing else, so ngspice's own
# "Stack = 0 bytes." is not one.
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9][-+0-9.eE]*|nan|inf)\s*$")


INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\s\"]+)", re.IGNORECASE | re.MULTILINE)


def instances(deck, seen=None):
    """Subcircuit names instantiated by a deck and the files it includes."""
    seen = set() if seen is None else seen
    deck = deck.resolve()
    if deck in seen:
        return set()
    seen.add(deck)
    text = deck.read_text()
    names = {line.split()[-1] for line in text.split("\n") if line[:1].lower() == "x" and "=" not in line.split()[-1]}
    for name in INCLUDE.findall(text):
        names |= instances(deck.parent / name, seen)
    return names


def holds(config, bench, cell):
    for entry in config.get("bench", []):
        if entry["name"] == bench:
            if "cell" in entry:
                cells = entry["cell"]
                return cell in ([cells] if isinstance(cells, str) else cells)
            if "deck" in entry:
                return cell in instances(Path(entry["deck"]))
            return False
    sys.exit(f"no bench {bench} in the configuration")


def source_of(config, bench):
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    transistors = "extracted" if any(holds(config, bench, cell) for cell in drawn) else "schematic"
    if bench in MODEL_BENCHES:
        return "model"
    if bench.startswith(SWAP_PREFIX) or bench in MIXED_BENCHES:
        return f"model and {transistors}"
    return transistors


def figures(folder):
    # A command bench's figures are what the command printed; its decks' logs are its own business.
    command = folder / "command.log"
    logs = [command] if command.is_file() else sorted(folder.glob("*.log"))
    found = []
    for log in logs:
        for line in log.read_text(errors="replace").split("\n"):
            match = FIGURE.match(line)
            if match:
                found.append((match[1], match[2]))
    return found


def main(config_path, bench, corner):
    if corner not in CORNERS:
        sys.exit(f"unknown corner {corner}; use one of {', '.join(CORNERS)}")
    config = tomllib.loads(Path(config_path).read_text())
    start = time.monotonic()
    done = subprocess.run(["signoff", "sim", config_path, bench, "--corner", CORNERS[corner]], text=True, capture_output=True)
    seconds = time.monotonic() - start
    print(done.stdout + done.stderr, end="")
    base = Path("build/signoff") / f"{Path(config_path).stem}.sim.{bench}" / "spec" / bench
    folders = [base / CORNERS[corner]] if (base / CORNERS[corner]).is_dir() else sorted(base.glob(f"{CORNERS[corner]}_sample_*"))
    if not folders:
        sys.exit(f"no run folder {base / CORNERS[corner]}: the bench did not run")

    tag = source_of(config, bench)
    lines = [f"# {bench} at {CORNERS[corner]}, written by tools/bench.py ({datetime.date.today()})",
             f"# command: signoff sim {config_path} {bench} --corner {CORNERS[corner]}",
             f"# wall time: {seconds:.0f} s, exit code {done.returncode}"]
    for folder in folders:
        found = figures(folder)
        if not found:
            sys.exit(f"{bench} at {corner} printed no figure; see {folder}")
        sample = folder.name.partition("_sample_")[2]
        note = f", sample {sample}" if sample else ""
        lines += [f"{name} = {value}  ({tag}{note})" for name, value in found]
    record = Path("runs") / f"{bench}.{CORNERS[corner]}.txt"
    record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines[3:]))
    print(f"recorded in {record}")
    sys.exit(done.returncode)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: bench.py CONFIG BENCH CORNER")
    main(*sys.argv[1:])
