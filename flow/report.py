import json
import re
import sys
from pathlib import Path

work = Path(sys.argv[1])
design = "sky130hd/donq_ctrl/base"
logs = work / "logs" / design
reports = work / "reports" / design


def fail(message):
    sys.exit(f"flow: {message}")


def read(path):
    if not path.is_file():
        fail(f"{path.relative_to(work)} is missing")
    return path.read_text()


def find(pattern, text, source):
    matches = re.findall(pattern, text, re.MULTILINE)
    if not matches:
        fail(f"{source} gives no line matching {pattern!r}")
    return matches[-1]


def count(stage, key):
    path = logs / f"{stage}.json"
    metrics = json.loads(read(path))
    value = metrics.get(key)
    if not isinstance(value, int) or value < 0:
        fail(f"{path.name} gives no count for {key} ({value})")
    return value


def slack(text, source):
    try:
        value = float(text)
    except ValueError:
        fail(f"{source} gives an unreadable slack ({text})")
    if abs(value) >= 1e29:
        fail(f"{source} has no constrained path ({text})")
    return value


figures = {}

# ROUTING AND ANTENNAS
figures["route_violations"] = count("5_2_route", "detailedroute__route__drc_errors")
figures["antenna_violations"] = count("5_2_route", "detailedroute__antenna__violating__nets")

# TIMING, ONE CORNER AT A TIME
for corner in ("slow", "fast"):
    log = read(work / f"timing_{corner}.log")
    for check in ("setup", "hold"):
        name = f"{check}_slack_{corner}_ns"
        text = find(rf"^{name} = (\S+)$", log, f"timing_{corner}.log")
        figures[name] = slack(text, f"timing_{corner}.log")

# SYNTHESIS
stat = read(reports / "synth_stat.txt")
figures["cells"] = int(find(r"^\s*(\d+)\s+\S+\s+cells$", stat, "synth_stat.txt"))
figures["area_um2"] = float(find(r"Chip area for module '\\?donq_ctrl': ([\d.]+)", stat, "synth_stat.txt"))

for name, value in figures.items():
    print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
