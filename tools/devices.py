import re
import sys
from collections import Counter
from pathlib import Path

KIT = re.compile(r"sky130_fd_(pr|sc_hd)__(\w+)")
CELL_MOSFETS = {"clkinv_2": 5, "clkinv_8": 20, "clkinv_16": 40, "inv_1": 2, "inv_2": 4, "inv_4": 8}  # from the kit's SPICE
KIT_KINDS = ("MOSFET", "varactor", "MIM", "resistor")


def statements(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    joined = []
    control = False
    for line in Path(path).read_text().splitlines():
        keyword = line.strip().lower()
        if keyword.startswith((".control", ".endc")):
            control = keyword.startswith(".control")
            continue
        if control:
            continue
        line = line.split(" $ ")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.split() for line in joined]


def kind(model):
    if "fet" in model:
        return "MOSFET"
    if "cap_var" in model:
        return "varactor"
    if "cap_mim" in model:
        return "MIM"
    if "res_" in model:
        return "resistor"
    return "other kit " + model


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        name = None
        for words in statements(path):
            if words[0].lower() == ".subckt":
                name = words[1]
                subcircuits[name] = []
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                subcircuits[name].append(words)
    return subcircuits


def count(lines, subcircuits, totals, where="deck"):
    for words in lines:
        first = words[0].lower()
        if first[0] in "clrk":
            if where == "deck":
                totals["bench element"] += 1
            elif where == "qvco_coils":
                totals["coil model element"] += 1
            elif first[0] == "c":
                totals["wire capacitor"] += 1
            else:
                totals[f"ideal {first[0].upper()} in {where}"] += 1
        if first[0] != "x":
            continue
        model = [word for word in words[1:] if "=" not in word][-1]
        kit = KIT.fullmatch(model)
        if kit and kit[1] == "pr":
            totals[kind(kit[2])] += 1
        elif kit:
            if kit[2] not in CELL_MOSFETS:
                sys.exit(f"unknown standard cell {model}")
            totals["MOSFET"] += CELL_MOSFETS[kit[2]]
        elif model in subcircuits:
            count(subcircuits[model], subcircuits, totals, model)
        else:
            sys.exit(f"unknown subcircuit {model}")


def main(deck, netlists):
    subcircuits = read_subcircuits(netlists)
    lines = [words for words in statements(deck)[1:] if words[0][0].lower() in "xclrk"]
    totals = Counter()
    count(lines, subcircuits, totals)
    for name, number in sorted(totals.items()):
        print(f"{name.replace(' ', '_')} = {number}")
    print(f"kit_devices = {sum(totals[name] for name in KIT_KINDS)}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: devices.py DECK NETLIST...")
    main(sys.argv[1], sys.argv[2:])
