import re
import sys
from collections import defaultdict
from pathlib import Path

TANK_FF = 450.0
PAIRS = [("ip", "qp"), ("in", "qn")]
UNITS = {"f": 1.0, "p": 1e3, "a": 1e-3, "": 1e15}
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([fpa]?)\s*$")


def read(path):
    caps = defaultdict(float)
    for line in Path(path).read_text().splitlines():
        if not line.startswith("C"):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise ValueError(f"{path}: unread capacitor line: {line}")
        a, b, value, unit = match.groups()
        caps[tuple(sorted((a, b)))] += float(value) * UNITS[unit]
    if not caps:
        raise ValueError(f"{path}: no capacitors")
    return caps


def ground(caps, net):
    return caps.get(tuple(sorted((net, "vss"))), 0.0)


def coupling(caps, net):
    return {(b if a == net else a): v for (a, b), v in caps.items() if net in (a, b) and "vss" not in (a, b)}


def total(caps, net):
    return ground(caps, net) + sum(coupling(caps, net).values())


def nets_of(caps, pattern):
    found = {n for pair in caps for n in pair if re.fullmatch(pattern, n)}
    return sorted(found)


def report(path):
    caps = read(path)
    for net in ("ip", "in", "qp", "qn"):
        if not any(net in pair for pair in caps):
            raise ValueError(f"{path}: no capacitance on {net}")
    lines = ["| Net | To vss (fF) | To other nets (fF) | Total (fF) | Largest coupling (fF) |",
             "|---|---|---|---|---|"]
    nets = ["ip", "in", "qp", "qn", "si", "sq", "vctrl"] + nets_of(caps, r"g[iq][pn]\d") + nets_of(caps, r"a[iq][pn]\d")
    for net in nets:
        others = coupling(caps, net)
        name, value = max(others.items(), key=lambda kv: kv[1]) if others else ("-", 0.0)
        lines.append(f"| {net} | {ground(caps, net):.2f} | {sum(others.values()):.2f} | {total(caps, net):.2f} | {name} {value:.2f} |")
    lines += ["", "| Pair | I side (fF) | Q side (fF) | I less Q (fF) | Share of the tank |", "|---|---|---|---|---|"]
    for i, q in PAIRS:
        for label, value in (("total", total), ("to vss", ground)):
            a, b = value(caps, i), value(caps, q)
            lines.append(f"| {i} against {q}, {label} | {a:.2f} | {b:.2f} | {a - b:+.2f} | {100 * (a - b) / TANK_FF:+.3f} % |")
    for (i1, i2), (q1, q2) in [(("ip", "in"), ("qp", "qn")), (("ip", "si"), ("qp", "sq")), (("in", "si"), ("qn", "sq"))]:
        a, b = caps.get(tuple(sorted((i1, i2))), 0.0), caps.get(tuple(sorted((q1, q2))), 0.0)
        lines.append(f"| C({i1}, {i2}) against C({q1}, {q2}) | {a:.2f} | {b:.2f} | {a - b:+.2f} | {100 * (a - b) / TANK_FF:+.3f} % |")
    lines += ["", f"Wiring capacitance in all: {sum(caps.values()):.1f} fF"]
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: layout_balance.py EXTRACTED.spice")
    print(report(sys.argv[1]))
