import datetime
import os
import re
import resource
import sys
import textwrap
import time
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from donq import noise

CONFIG = ROOT / "signoff" / "donq.toml"
LIMITS = ROOT / "signoff" / "donq.limits.toml"
REGISTERS = ROOT / "rtl" / "regs.sv"
FOLDER = ROOT / "build" / "noise" / "tt"
RECORD = ROOT / "runs" / "noise.tt.txt"
FIGURE = ROOT / "doc" / "phase_noise.png"
CORNER = "tt"

# LOOP OF THE PLAN
FILTER = {"r": 20e3, "c1": 40e-12, "c2": 0.9e-12}
DETECTOR_GAIN = 1.47
DIVIDER = 32
REFERENCE_HZ = 100e6
FALLBACK_CODE = 2

SOURCES = {"vco": "VCO devices (ISF)", "varactor_bias": "varactor bias (bound)",
           "pump_filter": "pump and filter", "reference": "reference", "total": "total"}


# SIGNOFF'S FILES

def corner(name):
    for entry in tomllib.loads(LIMITS.read_text())["corner"]:
        if entry["name"] == name:
            return entry
    sys.exit(f"{LIMITS}: no corner {name}")


def write_header(path, entry):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    if not kit.is_dir():
        sys.exit(f"{kit} is missing; set PDK_ROOT")
    res = {"high": "high", "low": "low"}.get(entry.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(entry.get("cap"), "nom")
    rescap = {"nom": "typical", "high": "high", "low": "low"}
    models = ["models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
    process = entry["process"]
    lines = [f"* {entry['name']}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {kit}/continuous/parameters_fet_{process}.spice",
             f".include {kit}/continuous/parameters_res_{res}.spice",
             f".include {kit}/continuous/parameters_cap_{cap}.spice",
             *(f".include {kit}/continuous/{model}.spice" for model in models),
             f".include {kit}/corners/{process}.spice",
             f".include {kit}/corners/{process}/specialized_cells.spice",
             f".include {kit}/rescap/res_{rescap[res]}__cap_{rescap[cap]}.spice",
             f".include {kit}/rescap/res_{rescap[res]}__cap_{rescap[cap]}__lin.spice",
             ".option seed=1", f".temp {entry['temp']}", f".param vdd={entry['vdd']}", ""]
    for line in lines:
        if line.startswith(".include") and not Path(line.split()[1]).is_file():
            sys.exit(f"{line.split()[1]} is missing")
    path.write_text("\n".join(lines))


def write_cells(path):
    config = tomllib.loads(CONFIG.read_text())
    library = config["library"]
    overrides = {cell["name"]: cell for cell in config.get("cell", [])}
    parts = ["* The cells of bench noise"]
    for name in library["cells"]:
        cell = overrides.get(name, {})
        if cell.get("layout"):
            sys.exit(f"{name} has a layout; run the budget through signoff sim so that the extraction is used")
        source = ROOT / cell.get("schematic", library["schematic"].format(cell=name))
        if not source.is_file():
            sys.exit(f"{source} is missing")
        parts += [f"* {name}", source.read_text()]
    path.write_text("\n".join(parts))


def pump_setting(band):
    """cpsel of band from PUMP_DEFAULT in rtl/regs.sv, one 2-bit field per quarter of the band codes."""
    text = REGISTERS.read_text() if REGISTERS.is_file() else ""
    match = re.search(r"PUMP_DEFAULT\s*=\s*8'b([01_]{8,})", text)
    if not match:
        return FALLBACK_CODE, f"code {FALLBACK_CODE}, because {REGISTERS.relative_to(ROOT)} holds no PUMP_DEFAULT"
    value = int(match[1].replace("_", ""), 2)
    code = (value >> (2 * (band >> 2))) & 3
    return code, f"code {code}, from PUMP_DEFAULT = 8'b{match[1]} in rtl/regs.sv for band {band}"


# RECORD AND FIGURE

def record(result, loop, setting, wall, cpu, command):
    point = result["point"]
    isf = result["isf"]
    device = result["device"]
    widths = result["detector_widths_s"]
    tag = "schematic, estimate"
    figures = [("jitter_ps", result["jitter_ps"])]
    figures += [(f"jitter_{name}_ps", value) for name, value in result["jitter_by_source_ps"].items()]
    frequency = result["phase_noise"]["frequency"]
    free = result["free_running"]
    for offset in (1e5, 1e6, 1e7):
        at = int(np.argmin(np.abs(frequency - offset)))
        label = f"{offset / 1e6:g}".replace(".", "p")
        figures.append((f"vco_free_{label}mhz_dbc", free["vco"][at]))
        figures.append((f"output_{label}mhz_dbc", result["phase_noise"]["total"][at]))

    lines = [f"# noise at {CORNER}, written by tools/noise.py ({datetime.date.today()})",
             f"# command: {command}",
             f"# wall time {wall:.0f} s; CPU {cpu:.1f} s in all, {result['cpu_s']:.1f} s of it in ngspice "
             f"({', '.join(f'{stage} {seconds:.1f} s' for stage, seconds in result['cpu_by_stage_s'].items())})",
             "# An estimate from simulated sensitivities and device noise: ngspice has no periodic noise analysis",
             "# and its devices are silent in transient. Not included: " + ", ".join(result["not_included"]) + ".",
             f"# lock point: band {point.band}, vctrl {point.vctrl:.4f} V, {point.frequency / 1e9:.5f} GHz read at 100 steps a cycle",
             f"# loop: icp {loop['icp'] * 1e6:.0f} uA ({setting}), detector gain {loop['gain']}, R {loop['r'] / 1e3:g} kohm, "
             f"C1 {loop['c1'] * 1e12:g} pF, C2 {loop['c2'] * 1e12:g} pF, N {loop['n']:g}, "
             f"Kvco {loop['kvco'] / 1e6:.1f} MHz/V measured across the lock point, fref {loop['fref'] / 1e6:g} MHz",
             f"# kicks: {noise.KICKS} of {noise.KICK_CHARGE * 1e15:g} fC into each of {', '.join(noise.KICK_NODES)}, "
             f"{noise.KICK_SPACING} cycles apart at {noise.KICK_STEPS} steps a cycle; Q lags I by {isf.q_lag_deg:.2f} deg; "
             f"I tank swing {isf.amplitude:.3f} V peak differential, {1 / isf.period / 1e9:.5f} GHz in the kicked run",
             "# node  ISF mean (rad/pC)  ISF rms (rad/pC)  fit residual (rad/pC)  tail decay a cycle"]
    for name in noise.KICK_NODES:
        fit = isf.isfs[name]
        lines.append(f"#   {name:3s} {fit.dc * 1e-12:12.4f} {fit.rms * 1e-12:16.4f} {isf.residual[name] * 1e-12:20.4f} {isf.rho[name]:18.3f}")
    lines.append("# VCO jitter by cell (ps): " + ", ".join(
        f"{block} {value:.3f}" for block, value in sorted(result["vco_by_block_ps"].items(), key=lambda item: -item[1])))
    lines.append("# largest VCO contributors, share of the phase drift at 10 kHz / 40 MHz:")
    totals = device.drift[[0, -1]]
    ranked = sorted(device.by_device.items(), key=lambda item: -item[1][0])[:6]
    for name, share in ranked:
        lines.append(f"#   {name}: {100 * share[0] / totals[0]:.1f} % / {100 * share[-1] / totals[1]:.1f} %")
    if device.unsigned:
        lines.append(f"# {len(device.unsigned)} VCO generators had no sign fixed by the cross term; counted with one sign "
                     f"over the cycle, an upper bound, they make {result['vco_unsigned_ps']:.3f} ps of the VCO figure")
    lines.append(f"# detector pulses at zero error: up {widths[0] * 1e12:.1f} ps, dn {widths[1] * 1e12:.1f} ps, "
                 f"pump on {100 * result['pump_duty']:.2f} % of a reference cycle")
    lines += [f"{name} = {value:.4g}  ({tag})" for name, value in figures]
    RECORD.write_text("\n".join(lines) + "\n")
    return lines


def draw(result, caption):
    curves = result["phase_noise"]
    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    for name, label in SOURCES.items():
        style = {"color": "black", "linewidth": 1.6} if name == "total" else {"linewidth": 1.0}
        jitter = result["jitter_ps"] if name == "total" else result["jitter_by_source_ps"][name]
        axes.semilogx(curves["frequency"], curves[name], label=f"{label}, {jitter:.3f} ps", **style)
    axes.set_xlim(noise.OFFSET_RANGE)
    axes.set_ylim(-180, -80)
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise at the output (dBc/Hz)")
    axes.set_title(f"Output phase noise at {curves_title(result)}", fontsize=10)
    axes.legend(fontsize=7, loc="upper right")
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(caption, 130)), fontsize=6.5)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(FIGURE)


def curves_title(result):
    point = result["point"]
    return f"3.2 GHz, tt, band {point.band}, rms jitter 10 kHz to 40 MHz {result['jitter_ps']:.3f} ps"


def main():
    start = time.monotonic()
    FOLDER.mkdir(parents=True, exist_ok=True)
    header, cells = FOLDER / "header.spice", FOLDER / "cells.spice"
    write_header(header, corner(CORNER))
    write_cells(cells)

    netlists = noise.Netlists.read(header, cells)
    runs = noise.Runs(FOLDER)
    point = noise.find_lock_point(runs, netlists, DIVIDER * REFERENCE_HZ)
    code, setting = pump_setting(point.band)
    loop = {"icp": noise.PUMP_CODES_UA[code] * 1e-6, "gain": DETECTOR_GAIN, **FILTER,
            "n": DIVIDER, "kvco": point.kvco, "fref": REFERENCE_HZ}
    result = noise.estimate(header, cells, FOLDER, loop, point=point)
    result["cpu_s"] += runs.cpu["lock point"]
    result["cpu_by_stage_s"] = {**runs.cpu, **result["cpu_by_stage_s"]}

    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = sum(item.ru_utime + item.ru_stime for item in usage)
    wall = time.monotonic() - start
    lines = record(result, loop, setting, wall, cpu, "make noise (build/venv/bin/python tools/noise.py)")
    caption = (f"Estimate, schematic: ISF kicks and .noise of the transistor oscillator, .noise of the pump and filter, "
               f"the reference profile, shaped by the loop equations. make noise, {datetime.date.today()}, runs/noise.tt.txt.")
    draw(result, caption)
    print("\n".join(lines))
    print(f"wrote {RECORD.relative_to(ROOT)} and {FIGURE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
