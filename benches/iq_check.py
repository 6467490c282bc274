import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from donq.command import BenchError, cpu_seconds, deck_parts, environment, run_deck  # noqa: E402
from donq.measure import crossings, duty_cycles, rising_count  # noqa: E402
from donq.waveform import WaveformError, read_raw  # noqa: E402

DECK = ROOT / "benches" / "iq_check.sp"
LOGIC = ROOT / "benches" / "iq_check_logic.sv"
PHASES = ("clk0", "clk90", "clk180", "clk270")
TRIMS = ("trim0", "trim90", "trim180", "trim270")
LOCK_BAND = 0         # top band, the lock band at ss, 1.71 V and -40 C, and the shortest period of any lock band
RUN_END = 12e-9       # the deck's tran stop time
READ_WINDOW = 2e-9    # five whole cycles of any clock above 2.5 GHz, under every band at every corner
EDGES_MIN = 5         # rising edges in the window of a phase that runs at its clock's frequency
CHECK_LINE = re.compile(
    r"^check cycle (\d+) band (\d+) trim0 (\d+) trim90 (\d+) trim180 (\d+) trim270 (\d+) cycles (\d+)$")


# LOGIC

def read_logic(output):
    """Band and trim codes of the first I-lead check from the logic testbench's output.

    The output must be exactly the check line and "end"; anything else fails the bench.
    """
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    if len(lines) != 2 or lines[1] != "end":
        raise BenchError(f"the logic testbench printed {lines!r}, not one check line and end")
    match = CHECK_LINE.match(lines[0])
    if not match:
        raise BenchError(f"the logic testbench printed a garbled check line {lines[0]!r}")
    cycle, band, *codes, length = (int(value) for value in match.groups())
    if band > 15 or any(code > 63 for code in codes) or length < 1:
        raise BenchError(f"the logic testbench printed a value out of range in {lines[0]!r}")
    return {"cycle": cycle, "band": band, **dict(zip(TRIMS, codes))}


def logic(folder):
    """Compile rtl/ with the check's own testbench and read what the logic holds at the first check."""
    rtl = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise BenchError("no rtl/*.sv")
    steps = [["iverilog", "-g2012", "-o", "iq_check_logic.vvp", *rtl, str(LOGIC)],
             ["vvp", "-n", "iq_check_logic.vvp"]]
    for command in steps:
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        except OSError as error:
            raise BenchError(f"{command[0]} can't run ({error.strerror})") from None
        (folder / f"{command[0]}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"{command[0]} exited with {done.returncode}; see {command[0]}.log")
    return read_logic(done.stdout + done.stderr)


# DECK

def deck(env, band, codes):
    """iq_check.sp with the kit, the run's cells, the band and the trim codes in place."""
    head, body = deck_parts(env, DECK, cells=True)
    settings = [k for k, line in enumerate(body) if line.startswith(".param band=")]
    if len(settings) != 1:
        raise BenchError(f"{DECK}: expected one .param band= line, found {len(settings)}")
    body[settings[0]] = f".param band={band} " + " ".join(f"{name}={codes[name]}" for name in TRIMS)
    return "\n".join([*head, *body]) + "\n"


# FIGURES

def read_window(waves, vdd, end=RUN_END, window=READ_WINDOW):
    """Rising vdd/2 crossings of each phase and the flop reading over the last window of a run.

    The flop reads 1 only if iq_lead stays above vdd/2 through the whole window. The duty of a
    phase with two rising edges or more is returned for information.
    """
    time = waves.time
    if time[-1] < end * (1 - 1e-6):
        raise BenchError(f"{waves.path}: the run ends at {time[-1] * 1e9:.3f} ns, before {end * 1e9:g} ns")
    inside = time >= time[-1] - window
    if time[0] > time[-1] - window or inside.sum() < 2:
        raise BenchError(f"{waves.path}: too few points in the read window")
    level = vdd / 2
    edges, duty = {}, {}
    for phase in PHASES:
        window_time, values = time[inside], waves[phase][inside]
        edges[phase] = rising_count(window_time, values, level, name=phase)
        if edges[phase] >= 2:
            # high time over the span from the first to the last rising edge
            periods = np.diff(crossings(window_time, values, level, "rise", name=phase))
            duty[phase] = float(np.average(duty_cycles(window_time, values, level, name=phase), weights=periods))
    lead = int(waves["iq_lead"][inside].min() > level)
    return edges, duty, lead


def clocked_read(edges, lead):
    """1 only if iq_flop read I ahead and every phase ran through the read window.

    A phase with fewer than EDGES_MIN rising edges in the window is stopped or runs below
    2.5 GHz, so the flop's reading of that run does not count as a check of the order.
    """
    return int(lead == 1 and all(edges[phase] >= EDGES_MIN for phase in PHASES))


def run(env, name, band, codes):
    run_deck(env["folder"], name, deck(env, band, codes), outputs=("iq_check.raw",))
    return read_window(read_raw(env["folder"] / "iq_check.raw"), env["vdd"])


def main():
    env = environment()
    codes = logic(env["folder"])
    print(f"logic_check_cycle = {codes['cycle']}")
    print(f"logic_band = {codes['band']}")
    for name in TRIMS:
        print(f"logic_{name}_code = {codes[name]}")

    # The duty SAR loads no code before its trim starts, so the check after lock in a first
    # calibration sees these codes too.
    counts, leads, reads = [], [], []
    for name, band in (("startup", codes["band"]), ("lock", LOCK_BAND)):
        edges, duty, lead = run(env, name, band, codes)
        print(f"{name}_band = {band}")
        for phase in PHASES:
            print(f"{name}_edges_{phase} = {edges[phase]}")
            if phase in duty:
                print(f"{name}_duty_{phase}_pct = {duty[phase]:.3f}")
        print(f"{name}_lead = {lead}")
        print(f"{name}_read = {clocked_read(edges, lead)}")
        counts += edges.values()
        leads.append(lead)
        reads.append(clocked_read(edges, lead))
    print(f"edges_min = {min(counts)}")
    print(f"lead_min = {min(leads)}")
    print(f"read_min = {min(reads)}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, ValueError) as error:
        sys.exit(f"iq_check: {error}")
