"""Merge the parallel fingers of Magic's extraction into the schematic's device form.

Magic writes every finger of a MOSFET and every varactor finger as a device of its own, which
makes a bench holding the drawn core about seven times slower than its schematic. A group of
fingers with the same nets and length becomes one device: a MOSFET with the summed width, nf and
junctions, and a varactor with m, as netlists/qvco_core.spice writes them. Wiring capacitors,
MIM capacitors and resistors pass through unchanged.
"""
import sys
from pathlib import Path

HEADER = "* {cell}: Magic's extraction of {source} with parallel fingers merged by tools/merge_fingers.py (generated)"


class NetlistError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.split("\n"), start=1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation before any line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.rstrip()))
    return lines


def device(number, line):
    words = line.split()
    models = [k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        raise NetlistError(f"line {number}: no single kit model in {line!r}")
    at = models[0]
    params = {}
    for word in words[at + 1:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"line {number}: {word!r} is not a parameter")
        try:
            params[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"line {number}: {word!r} is not a number") from None
    return {"name": words[0], "nets": words[1:at], "model": words[at], "params": params, "line": line}


def finger_key(part):
    model, nets, params = part["model"], part["nets"], part["params"]
    if "fet" in model:
        if len(nets) != 4 or not {"w", "l", "ad", "as", "pd", "ps"} <= params.keys():
            raise NetlistError(f"{part['name']}: a MOSFET needs four nets, w, l and its junctions")
        drain, gate, source, body = nets
        return ("fet", model, frozenset((drain, source)), gate, body, params["l"])
    if model.endswith("cap_var_lvt"):
        if len(nets) != 3 or set(params) != {"w", "l"}:
            raise NetlistError(f"{part['name']}: a varactor needs three nets, w and l only")
        return ("var", model, tuple(nets), params["w"], params["l"])
    return None


def merged(key, group):
    first = group[0]
    if key[0] == "var":
        return f"{first['name']} {' '.join(first['nets'])} {first['model']} w={key[3]:g} l={key[4]:g} m={len(group)}"
    drain, gate, source, body = first["nets"]
    total = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for part in group:
        p = part["params"]
        same = part["nets"][0] == drain
        total["w"] += p["w"]
        total["ad"] += p["ad"] if same else p["as"]
        total["as"] += p["as"] if same else p["ad"]
        total["pd"] += p["pd"] if same else p["ps"]
        total["ps"] += p["ps"] if same else p["pd"]
    return (f"{first['name']} {drain} {gate} {source} {body} {first['model']} w={total['w']:.6g} l={key[5]:g} "
            f"nf={len(group)} ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g}")


def merge(text):
    """The netlist with each group of parallel fingers written as one device."""
    out, groups, inside, seen_subckt = [], {}, False, False
    for number, line in logical_lines(text):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside, seen_subckt = True, True
            out.append(line)
            continue
        if lowered.startswith(".ends"):
            if not inside:
                raise NetlistError(f"line {number}: .ends without .subckt")
            out += [merged(key, group) for key, group in groups.items()]
            groups, inside = {}, False
            out.append(line)
            continue
        if inside and line.startswith(("X", "x")):
            part = device(number, line)
            key = finger_key(part)
            if key is None:
                out.append(line)
            else:
                groups.setdefault(key, []).append(part)
            continue
        out.append(line)
    if not seen_subckt or inside:
        raise NetlistError("no complete .subckt in the extraction")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTION OUTPUT", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text = merge(source.read_text())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    cell = next(line.split()[1] for line in text.split("\n") if line.lower().startswith(".subckt"))
    target.write_text(HEADER.format(cell=cell, source=source) + "\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
