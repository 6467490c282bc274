import argparse
import csv
import fnmatch
import json
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench as bench_tool  # noqa: E402

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# Rows whose figure comes from the fitted model or an estimate, not straight from the netlist named
SOURCE_PHRASES = {
    "loop_bw": "model fitted to the {}",
    "loop_peaking": "model fitted to the {}",
    "lock_time": "model fitted to the {}",
    "lock_bit_first": "model fitted to the {}",
    "lock_settle": "model and {} transistors",
    "model_agree": "model against the {}",
    "jitter": "estimate from the {}",
    "jitter_stretch": "estimate from the {}",
    "logic_bench": "RTL with a behavioural plant",
    "logic_reset": "RTL",
    "flow_drc": "routed logic, stock OpenROAD flow",
    "flow_antenna": "routed logic, stock OpenROAD flow",
    "flow_setup_slow": "routed logic, stock OpenROAD flow",
    "flow_hold_slow": "routed logic, stock OpenROAD flow",
    "flow_setup_fast": "routed logic, stock OpenROAD flow",
    "flow_hold_fast": "routed logic, stock OpenROAD flow",
}

EXTRACTION_ROWS = ["band_low", "band_high", "band_overlap", "win_low", "win_high", "win_overlap", "quad_err"]

# Figures that only the block records print: label, bench, figure, unit, conditions, limit
BLOCK_FIGURES = [
    ("static phase offset", "spur", "static_offset_ps", "ps",
     "locked, at the PFD inputs, from the pump charge and the measured Kvco", "none (12 ps budget)"),
]

DESCRIPTION = """\
donq is a four-phase 3.2 GHz clock for the quarter-rate transmitter of a 12.8 Gb/s serial link, \
on SKY130 at 1.8 V ±5 % from -40 to 125 °C. It is an integer-N charge-pump PLL with N = 32, so a \
reference of 95.3 to 100 MHz gives 3.0496 to 3.20 GHz. The oscillator is a superharmonic-coupled \
quadrature LC VCO. The tail nodes of its two tanks are tied through a coupled coil pair that \
resonates at twice the output frequency, so the outputs run in quadrature, and small directivity \
devices put I ahead of Q. Each tank tunes over 16 bands of a 4-bit MIM bank.

The IP is an analog macro (subcircuit donq) and its calibration logic (module donq_ctrl), both \
clocked by the reference. From reset the logic holds the four trims at code 48, checks the I/Q \
order, searches the band with vctrl held at 0.85 V, closes the loop, checks that vctrl lies inside \
0.55 to 1.15 V, waits for lock, checks the order again and trims the duty cycle of each phase with \
a 6-bit code. The registers are described in the logic notes ("Logic", section Registers)."""


class DatasheetError(Exception):
    pass


def need(path, what):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing ({what})")
    return path


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def fmt(value):
    text = f"{value:.5g}"
    return "0" if text == "-0" else text


# CONFIGURATION
def read_config(root, path):
    path = need(root / path, "sign-off configuration")
    with path.open("rb") as handle:
        config = tomllib.load(handle)
    includes = config.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    corners, rows = [], []
    for name in includes:
        with need(root / name, f"included by {path}").open("rb") as handle:
            part = tomllib.load(handle)
        corners += part.get("corner", [])
        rows += [dict(spec, locked=True) for spec in part.get("spec", [])]
    corners += config.get("corner", [])
    rows += [dict(spec, locked=False) for spec in config.get("spec", [])]
    if not corners or not rows:
        raise DatasheetError(f"{path}: no corners or no spec rows")

    # signoff names a mixed deck's netlist "schematic", so a row whose bench holds a drawn cell is marked here
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    benches = [dict(entry, deck=str(root / entry["deck"])) if "deck" in entry else entry for entry in config.get("bench", [])]
    for row in rows:
        bench = row.get("figure", "").split(".")[0]
        if drawn and any(entry["name"] == bench for entry in benches):
            row["drawn"] = [cell for cell in drawn if bench_tool.holds({"bench": benches}, bench, cell)]
    return config.get("name", path.stem), corners, rows


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    elif "max" in row:
        text = f"at most {row['max']:g}"
    else:
        text = "none (printed)"
    return text + (" (stretch)" if row.get("stretch") and ("min" in row or "max" in row) else "")


def conditions(row, corners):
    text = row.get("about", "")
    names = row.get("corners")
    if names and len(names) < len(corners):
        text += f", at {' and '.join(names)} only"
    if "samples" in row:
        text += f", {row['samples']} seeds a corner"
        if "statistic" in row:
            text += f" ({row['statistic']})"
    return text


# RUN FILES
def read_values(path, corner_names):
    with need(path, "spec/values.csv of a sign-off run").open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header {header} is not {VALUES_HEADER}")
        values = {}
        for line, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{line}: {len(fields)} fields where 5 are expected")
            row, where, text, unit, netlist = fields
            corner = re.split(r"[ ,]", where, maxsplit=1)[0]
            if corner not in corner_names:
                raise DatasheetError(f"{path}:{line}: {where!r} names no corner of {sorted(corner_names)}")
            if not re.fullmatch(r"[a-z][a-z ]*", netlist):
                raise DatasheetError(f"{path}:{line}: netlist {netlist!r} is not a netlist kind")
            value = number(text, f"{path}:{line}")
            values.setdefault(row, []).append(
                {"where": where, "corner": corner, "value": value, "unit": unit, "netlist": netlist})
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_table(path):
    lines = [line.strip() for line in need(path, "spec/table.md of a sign-off run").read_text().splitlines()]
    lines = [line for line in lines if line]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 3 or cells[0] != TABLE_HEADER or not all(set(cell) <= set("-: ") for cell in cells[1]):
        raise DatasheetError(f"{path}: not a sign-off spec table (header {cells[0] if cells else None})")
    table = {}
    for index, row in enumerate(cells[2:], start=3):
        if len(row) != len(TABLE_HEADER) or not row[0] or not row[7]:
            raise DatasheetError(f"{path}:{index}: garbled table line")
        if row[0] in table:
            raise DatasheetError(f"{path}:{index}: row {row[0]!r} appears twice")
        table[row[0]] = dict(zip(TABLE_HEADER, row))
    return table


def pending_entries(path):
    """(key, reason) for every row of the pending list; a row with no reason stops the generator."""
    entries = []
    for line in need(path, "pending list").read_text().splitlines():
        parts = line.split(None, 1)
        if not parts or parts[0].startswith("#"):
            continue
        if len(parts) < 2:
            raise DatasheetError(f"{path}: pending row {parts[0]} gives no reason")
        entries.append((parts[0], parts[1].strip()))
    return entries


def read_pending(path, name, rows):
    pending = {}
    for key, reason in pending_entries(path):
        parts = key.split(":")
        if len(parts) < 3 or parts[1] != "spec" or not fnmatch.fnmatchcase(name, parts[0]):
            continue
        for row in rows:
            if fnmatch.fnmatchcase(row["name"], parts[2].split("/")[0]):
                pending.setdefault(row["name"], reason)
    return pending


def read_crossing_misses(path, config):
    """Pending rows crossing_BLOCK_CORNER: a block that misses at a crossing of the specification's ranges.

    These keys have no colon, so signoff does not read them. The crossing's conditions come from the
    crossings configuration, whose own corners are the crossings."""
    with need(config, "crossings configuration").open("rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise DatasheetError(f"{config}: no crossing corners")
    misses = []
    for key, reason in pending_entries(path):
        if ":" in key or not key.startswith("crossing_"):
            continue
        found = [corner for corner in corners if key.endswith("_" + corner["name"])]
        if len(found) != 1:
            raise DatasheetError(f"{path}: pending row {key} names no one crossing of {config}")
        corner = found[0]
        misses.append((key, f"at {corner['process']}, {fmt(corner['vdd'])} V and {fmt(corner['temp'])} °C "
                            f"(a crossing outside the sign-off corners) {reason}"))
    return misses


def read_crossing_commit(path):
    found = re.search(r"^This file is generated by .* at commit (\w+),", need(path, "crossings record").read_text(),
                      re.M)
    if not found:
        raise DatasheetError(f"{path}: no line naming the commit of its runs")
    return found.group(1)


def read_record(path):
    text = need(path, "record of the sign-off run").read_text()
    first = text.splitlines()[0].lstrip("# ").strip() if text.strip() else ""
    verdict = re.search(r"^# verdict: (\w+)", text, re.M)
    if not first or not verdict:
        raise DatasheetError(f"{path}: no title line or no '# verdict:' line")
    recorded = {}
    for name, value in re.findall(r"^(\w+): \w+: (-?[0-9][0-9.eE+-]*)", text, re.M):
        recorded[name] = float(value)
    return first, verdict.group(1), recorded


def check_record(path, recorded, rows, table):
    # Stretch rows are left out because the record lists them only among the notes.
    for row in rows:
        entry = table.get(row.get("about", row["name"]))
        if entry is None or not entry["Worst"] or row.get("stretch"):
            continue
        worst = number(entry["Worst"], f"table row {row['name']}")
        if row["name"] not in recorded:
            raise DatasheetError(f"{path} has no line for row {row['name']}, so it does not record this run")
        digits = entry["Worst"].lstrip("-").replace(".", "").lstrip("0")
        scale = 10.0 ** (math.floor(math.log10(abs(worst))) - len(digits) + 1) if worst else 1e-9
        if abs(recorded[row["name"]] - worst) > scale:
            raise DatasheetError(
                f"{path} gives {row['name']} = {recorded[row['name']]} where the run's table has {entry['Worst']}: "
                "it records another run")


def read_report(path):
    with need(path, "report.json of a sign-off run").open() as handle:
        try:
            report = json.load(handle)
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str):
        raise DatasheetError(f"{path}: no verdict")
    return report


def figure(report_path, name):
    """A figure of report.json, looked up at the top and in each check, under its name or a group prefix."""
    report = read_report(report_path)
    found = {}
    places = [report.get("figures", {})] + [check.get("figures", {}) for check in report.get("checks", {}).values()]
    for place in places:
        for key, value in place.items():
            if key == name or key.endswith("." + name):
                value = value.get("value") if isinstance(value, dict) else value
                found[key] = value
    values = {value for value in found.values()}
    if len(values) != 1:
        raise DatasheetError(f"{report_path}: figure {name} is {'missing' if not values else f'ambiguous {found}'}")
    value = values.pop()
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise DatasheetError(f"{report_path}: figure {name} is {value!r}, not a number")
    return float(value)


def block_figure(runs, bench, corner, name):
    path = need(runs / f"{bench}.{corner}.txt", f"record of the {bench} bench at {corner}")
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s+\((\w[\w ,]*)\)\s*$", path.read_text(), re.M)
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} tagged lines for {name}, where exactly one is expected")
    return number(found[0][0], str(path)), found[0][1], path


# PINS
def netlist_ports(path, cell):
    text = need(path, "top netlist").read_text()
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise DatasheetError(f"{path}: no .subckt {cell}")


def rtl_ports(path, module):
    text = need(path, "logic top").read_text()
    text = re.sub(r"//.*", "", text)
    match = re.search(rf"\bmodule\s+{module}\s*(?:#\s*\(.*?\))?\s*\((.*?)\);", text, re.S)
    if not match:
        raise DatasheetError(f"{path}: no module {module} header")
    ports = []
    for declaration in match.group(1).split(","):
        found = re.fullmatch(r"\s*(input|output|inout)\s+(?:logic|wire)?\s*(\[\d+:\d+\])?\s*(\w+)\s*", declaration)
        if not found:
            raise DatasheetError(f"{path}: port declaration {declaration.strip()!r} not read")
        ports.append(found.group(3) + (found.group(2) or ""))
    return ports


def expand(group):
    names = []
    for item in (part.strip() for part in group.split(",")):
        found = re.fullmatch(r"(\w*?)(\d+)\.\.(\w*?)(\d+)", item)
        if found and found.group(1) == found.group(3):
            names += [f"{found.group(1)}{index}" for index in range(int(found.group(2)), int(found.group(4)) + 1)]
        else:
            names.append(item)
    return names


def read_pins(path, ports):
    with need(path, "pin table").open(newline="") as handle:
        pins = list(csv.DictReader(handle))
    columns = ["block", "pins", "direction", "type", "range", "connects", "function"]
    if not pins or list(pins[0]) != columns:
        raise DatasheetError(f"{path}: columns are not {columns}")
    for pin in pins:
        if pin["type"] not in ("analog", "clock", "digital", "supply") or not all(pin.values()):
            raise DatasheetError(f"{path}: pin {pin['pins']!r} has an empty field or an unknown type")
    for block, names in ports.items():
        listed = [name for pin in pins if pin["block"] == block for name in expand(pin["pins"])]
        missing = [name for name in names if name not in listed]
        extra = [name for name in listed if name not in names]
        twice = sorted({name for name in listed if listed.count(name) > 1})
        if missing or extra or twice:
            raise DatasheetError(
                f"{path}: {block} pins differ from its ports: missing {missing}, not ports {extra}, twice {twice}")
    return pins


# FIGURES
def worst(row, values):
    numbers = [entry["value"] for entry in values]
    return min(numbers) if "min" in row and "max" not in row else max(numbers)


def source(row, values):
    kinds = []
    for entry in values:
        kind = entry["netlist"]
        if kind == "schematic" and row.get("drawn"):
            kind = f"extracted {', '.join(row['drawn'])}, other blocks schematic"
        if kind not in kinds:
            kinds.append(kind)
    netlist = " and ".join(kinds)
    return SOURCE_PHRASES.get(row["name"], "{}").format(netlist)


def table_line(cells):
    return "| " + " | ".join(cells) + " |"


def parameter_lines(rows, values, table, pending, corners, run_label, open_rows):
    lines = [table_line(["Parameter", "Conditions", "Min", "Typ (tt)", "Max", "Unit", "Limit", "Status",
                         "Source", "Run"]),
             table_line(["---"] * 10)]
    for row in rows:
        name = row["name"]
        entry = table.get(row.get("about", name))
        if entry is None:
            raise DatasheetError(f"row {name} is missing from the run's table")
        found = values.get(name, [])
        if found:
            numbers = [item["value"] for item in found]
            typical = [item["value"] for item in found if item["corner"] == "tt"]
            if not typical:
                typ = "not run at tt"
            elif len(typical) == 1:
                typ = fmt(typical[0])
            else:
                typ = f"{fmt(min(typical))} to {fmt(max(typical))}"
            units = {item["unit"] for item in found}
            if len(units) != 1:
                raise DatasheetError(f"row {name} is given in several units, {sorted(units)}")
            low, high, unit = fmt(min(numbers)), fmt(max(numbers)), units.pop()
            kind = source(row, found)
        elif entry["Status"] == "not measured":
            low = typ = high = "not measured"
            unit, kind = row.get("unit", ""), "none"
        else:
            raise DatasheetError(f"row {name} has no values, and the run's table says {entry['Status']!r}")
        status = entry["Status"]
        if name in pending:
            status = "not met (open)"
            open_rows.append((name, pending[name]))
        elif status.startswith(("missed", "not measured", "fail")) and not row.get("stretch"):
            status = f"not met ({status})"
            open_rows.append((name, "not met, and not on the pending list"))
        lines.append(table_line([f"`{name}`", conditions(row, corners), low, typ, high, unit, limit_text(row),
                                 status, kind, run_label]))
    return lines


def extraction_lines(rows, before, after):
    by_name = {row["name"]: row for row in rows}
    shifts = after is not None
    frequency = [["Row", "Corner", "Before (GHz)", "After (GHz)"] + (["Shift (MHz)", "Shift (%)"] if shifts else [])]
    other = [["Row", "Corner", "Before", "After"] + (["Shift"] if shifts else []) + ["Unit"]]
    for name in EXTRACTION_ROWS:
        row = by_name.get(name)
        if row is None or name not in before:
            raise DatasheetError(f"row {name} is missing from the configuration or the run before extraction")
        if shifts and name not in after:
            raise DatasheetError(f"row {name} is missing from the run after extraction")
        unit = before[name][0]["unit"]
        for corner in dict.fromkeys(item["corner"] for item in before[name]):
            early = worst(row, [item for item in before[name] if item["corner"] == corner])
            cells = [f"`{name}`", corner, fmt(early)]
            if not shifts:
                cells.append("not yet run")
            else:
                here = [item for item in after[name] if item["corner"] == corner]
                if not here:
                    raise DatasheetError(f"row {name} has no value at {corner} after extraction")
                late = worst(row, here)
                cells.append(fmt(late))
            if unit == "GHz":
                if shifts:
                    cells += [f"{(late - early) * 1000:+.1f}", f"{100 * (late - early) / early:+.2f}"]
                frequency.append(cells)
            else:
                if shifts:
                    cells.append(f"{late - early:+.3g}")
                other.append(cells + [unit or "fraction"])
    return ([table_line(lines[0]), table_line(["---"] * len(lines[0]))] + [table_line(cells) for cells in lines[1:]]
            for lines in (frequency, other))


# DOCUMENT
def pins_section(pins):
    lines = ["## Pins", "",
             "The analog macro's pins are the ports of subcircuit donq. Every digital pin is a CMOS level on vdd.", "",
             table_line(["Pin", "Direction", "Type", "Range", "Connects to", "Function"]), table_line(["---"] * 6)]
    for pin in (pin for pin in pins if pin["block"] == "donq"):
        lines.append(table_line([pin["pins"], pin["direction"], pin["type"], pin["range"], pin["connects"],
                                 pin["function"]]))
    lines += ["", "The logic's own pins are those of module donq_ctrl.", "",
              table_line(["Pin", "Direction", "Type", "Range", "Connects to", "Function"]), table_line(["---"] * 6)]
    for pin in (pin for pin in pins if pin["block"] == "donq_ctrl"):
        lines.append(table_line([pin["pins"], pin["direction"], pin["type"], pin["range"], pin["connects"],
                                 pin["function"]]))
    return lines


def corners_section(corners):
    lines = ["## Corners", "",
             "Every parameter is judged at each of these corners unless its conditions name fewer.", "",
             table_line(["Corner", "Process", "vdd (V)", "Temperature (°C)", "Resistors and capacitors"]),
             table_line(["---"] * 5)]
    for corner in corners:
        passives = "typical" if "res" not in corner else f"res {corner['res']}, cap {corner.get('cap', corner['res'])}"
        lines.append(table_line([corner["name"], corner["process"], fmt(corner["vdd"]), fmt(corner["temp"]),
                                 passives]))
    return lines


def generate(options):
    root = Path(options.root)
    name, corners, rows = read_config(root, options.config)
    corner_names = {corner["name"] for corner in corners}
    pending = read_pending(root / options.pending, name, rows)
    crossing_misses = read_crossing_misses(root / options.pending, root / options.crossings_config)
    crossing_commit = read_crossing_commit(root / options.crossings_record) if crossing_misses else None

    # RUN BEFORE EXTRACTION
    before_values = read_values(root / options.before_values, corner_names)
    before_table = read_table(root / options.before_table)

    # LAST RUN
    if options.before_only:
        values, table = before_values, before_table
        after = None
    else:
        run = root / options.run
        values = read_values(run / "spec" / "values.csv", corner_names)
        table = read_table(run / "spec" / "table.md")
        after = values
    unknown = sorted(set(values) - {row["name"] for row in rows})
    if unknown:
        raise DatasheetError(f"the run has rows that {options.config} does not define: {unknown}")
    record_path = root / options.record
    title, verdict, recorded = read_record(record_path)
    check_record(record_path, recorded, rows, table)
    if not options.before_only:
        verdict = read_report(root / options.run / "report.json")["verdict"]
    run_label = f"{options.run_label}, {options.record}"

    # DRAWN CORE
    core = None
    if not options.before_only:
        core_name, core_corners, core_rows = read_config(root, options.core_config)
        core_run = root / options.core_run
        core_values = read_values(core_run / "spec" / "values.csv", {corner["name"] for corner in core_corners})
        core_table = read_table(core_run / "spec" / "table.md")
        core_record = root / options.core_record
        _, _, core_recorded = read_record(core_record)
        check_record(core_record, core_recorded, core_rows, core_table)
        core = {
            "rows": core_rows, "values": core_values, "table": core_table, "corners": core_corners,
            "pending": read_pending(root / options.pending, core_name, core_rows), "verdict": read_report(core_run / "report.json")["verdict"],
            "label": f"{options.run_label} of {options.core_config}, {options.core_record}",
            "area": figure(core_run / "report.json", "qvco_core.area_um2"),
            "wiring": figure(core_run / "report.json", "qvco_core.wiring_fF"),
        }

    # PINS
    ports = {"donq": netlist_ports(root / options.netlist, "donq"),
             "donq_ctrl": rtl_ports(root / options.rtl, "donq_ctrl")}
    pins = read_pins(root / options.pins, ports)

    # BLOCK RECORDS
    extra = []
    for label, bench, printed, unit, condition, limit in BLOCK_FIGURES:
        found = {corner["name"]: block_figure(root / options.runs, bench, corner["name"], printed) for corner in corners}
        numbers = [item[0] for item in found.values()]
        tags = " and ".join(dict.fromkeys(item[1] for item in found.values()))
        extra.append(table_line([label, condition, fmt(min(numbers)), fmt(found["tt"][0]), fmt(max(numbers)), unit,
                                 limit, tags, f"{options.runs}/{bench}.*.txt"]))

    # WRITE
    if options.before_only:
        sources = (f"{options.before_values} and {options.before_table}, the figures before extraction of the "
                   f"sign-off run recorded in {options.record}")
    else:
        sources = (f"{options.run} and {options.core_run}, the sign-off runs recorded in {options.record} and "
                   f"{options.core_record}, with the figures before extraction in {options.before_values}")
    inputs = f"{sources}, the block records in {options.runs}/, the pending list {options.pending}"
    if crossing_misses:
        inputs += f" and the crossings record {options.crossings_record}"
    lines = [f"Generated by tools/datasheet.py from {inputs}. "
             "Change the generator or its inputs, not this file.", "", "# donq datasheet", "", DESCRIPTION, ""]
    lines += pins_section(pins) + [""] + corners_section(corners) + [""]

    open_rows = []
    locked = [row for row in rows if row["locked"]]
    own = [row for row in rows if not row["locked"]]
    lines += ["## Performance", "",
              f"The figures are those of the {run_label} ({title}), whose verdict was {verdict}. Min and max are "
              "taken over every corner, seed and lock point of that run. Where tt has several values (lock points, "
              "seeds or phases), the typical column gives their range.", ""]
    lines += parameter_lines(locked, values, table, pending, corners, run_label, open_rows)
    lines += ["", "## Design checks", "",
              "These rows are the project's own, and are judged in the same run.", ""]
    lines += parameter_lines(own, values, table, pending, corners, run_label, open_rows)
    if core is not None:
        lines += ["", f"The drawn core has its own configuration ({options.core_config}), whose verdict was "
                  f"{core['verdict']}.", ""]
        lines += parameter_lines(core["rows"], core["values"], core["table"], core["pending"], core["corners"],
                                 core["label"], open_rows)
    lines += ["", "## Other figures", "", "These figures are printed by a bench and judged by no row.", "",
              table_line(["Figure", "Conditions", "Min", "Typ (tt)", "Max", "Unit", "Limit", "Source", "Run"]),
              table_line(["---"] * 9)] + extra

    if open_rows or crossing_misses:
        lines += ["", "## Rows not met"]
    if open_rows:
        lines += ["", "These rows are not met in the run above, for the reasons given.", ""]
        lines += [f"- `{row}`: {reason}" for row, reason in open_rows]
    if crossing_misses:
        lines += ["", f"Outside the sign-off corners, crossings/run.py runs each block's own bench once at each crossing "
                  f"of the specification's ranges, on the nominal sample ({options.crossings_record}, at commit "
                  f"{crossing_commit}, which names each bench's netlist). These blocks miss there:", ""]
        lines += [f"- `{row}`: {reason}" for row, reason in crossing_misses]

    frequency, other = extraction_lines(rows, before_values, after)
    lines += ["", "## Before and after extraction", ""]
    if after is None:
        lines += ["Only qvco_core is drawn. The figures before extraction are those of the CI run on the schematic, "
                  f"with estimated wire loads ({options.before_values}), and we give the worst at each corner, over "
                  "the seeds for quad_err. The run on the extracted core has not been made yet, so every "
                  "after-extraction figure reads not yet run. The core's area and wiring capacitance are not given "
                  "for the same reason.", ""]
    else:
        lines += [f"Only qvco_core is drawn. Before extraction is the CI run on the schematic, with estimated wire "
                  f"loads ({options.before_values}), and after extraction is the {run_label}. We give the worst "
                  "figure at each corner, over the seeds for quad_err. The two runs need not be of the same "
                  "commit, so a shift holds every change made to the blocks between them as well as the "
                  "extraction.", ""]
    lines += frequency + [""] + other
    if core is not None:
        lines += ["", f"The drawn core occupies {fmt(core['area'])} µm² and its extraction adds "
                  f"{fmt(core['wiring'])} fF of wiring capacitance ({core['label']}, extracted)."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("--root", default=".")
    parser.add_argument("--config", default="signoff/donq.toml")
    parser.add_argument("--run", default="build/signoff/donq")
    parser.add_argument("--record", default="runs/signoff.ci.txt")
    parser.add_argument("--run-label", default="CI sign-off run")
    parser.add_argument("--before-values", default="runs/signoff.schematic.csv")
    parser.add_argument("--before-table", default="runs/signoff.schematic.table.md")
    parser.add_argument("--before-only", action="store_true",
                        help="no run after extraction yet: use the run before extraction and say so")
    parser.add_argument("--core-config", default="signoff/qvco_core.toml")
    parser.add_argument("--core-run", default="build/signoff/qvco_core")
    parser.add_argument("--core-record", default="runs/signoff.ci.txt")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--crossings-config", default="crossings/donq.toml")
    parser.add_argument("--crossings-record", default="runs/crossings.md")
    parser.add_argument("--netlist", default="netlists/donq.spice")
    parser.add_argument("--rtl", default="rtl/donq_ctrl.sv")
    parser.add_argument("--pins", default="doc/datasheet_pins.csv")
    parser.add_argument("--runs", default="runs")
    parser.add_argument("--out", default="doc/datasheet.md")
    options = parser.parse_args(argv)
    try:
        text = generate(options)
    except (DatasheetError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(options.root, options.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
