import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from donq.command import run_deck
from donq.measure import MeasureError, crossings
from donq.waveform import WaveformError, read_raw

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "model/coldstart.sp"
COSIM = ROOT / "build/cosim/donq_cosim.so"
OSDI = ROOT / "build/model/qvco.osdi"

N = 32
SPAN = (95.3e6, 100e6)        # Hz, reference range
HOLD = 0.85                   # V, vctrl_ref's hold, nominal
GRID = 11                     # vc0 to vc10 of qvco.va
TEDGE = 200e-12
TFIRST = 2e-9                 # first reference edge, midpoint
RELEASE = 5e-9                # rst_n released, the zero of every lock time
LIMIT = 45e-6                 # a run with neither cal_done nor cal_fail stops here
AFTER = 64                    # reference cycles run on after cal_done or cal_fail
HELD_MIN = 32                 # cycles the phase criterion must hold at the end of a run
MAX_STEP = 100e-12
LOGIC_DELAY = 0.4e-9
WINDOW = 25e-12               # phase criterion, as benches/lock_post.py
SETTLE = 2e-3
LEAD = 100e-12
PLANT_KEYS = {"vdd", "bands", "pump_current", "pump_boost", "pump_tau", "vctrl_load", "div_delay", "duty", "source"}


class ColdStartError(Exception):
    def __init__(self, message, results=None):
        super().__init__(message)
        self.results = results or {}  # the references that did lock, when others failed


# PHASE CRITERION

def _wave(time, values, name):
    values = np.asarray(values, dtype=float)
    if values.shape != np.shape(time):
        raise MeasureError(f"{name}: {values.size} points against {np.size(time)} time points")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: NaN or infinity in the waveform")
    return values


@dataclass(frozen=True)
class PhaseLock:
    edges: np.ndarray    # reference rising edges, s
    errors: np.ndarray   # nearest fb edge less the reference edge, s, NaN with none within half a period
    vctrl: np.ndarray    # V, sampled LEAD ahead of each edge
    in_lock: np.ndarray

    def held_from(self):
        """Index of the first edge of the run of in-lock cycles that lasts to the end, or None."""
        out = np.flatnonzero(~self.in_lock)
        start = 0 if len(out) == 0 else int(out[-1]) + 1
        return start if start < len(self.in_lock) else None


def phase_lock(time, ref, fb, vctrl, level, window=WINDOW, settle=SETTLE, lead=LEAD):
    """Phase criterion at every reference edge of a run that starts far from lock.

    A cycle is in lock when the nearest fb edge lies within window of the reference edge
    and vctrl, sampled lead ahead of the edge, moved no more than settle since the cycle
    before. Unlike donq.measure.lock_cycles, a reference edge without an fb edge within half
    a period simply counts as out of lock. Edges less than half a period before the end are
    left out, because their partner may come after the record.
    """
    time = np.asarray(time, dtype=float)
    fb = _wave(time, fb, "fb")
    vctrl = _wave(time, vctrl, "vctrl")
    edges = crossings(time, ref, level, "rise", name="ref")
    if len(edges) < 3:
        raise MeasureError(f"ref: {len(edges)} rising edges, a run needs more than 2")
    half = np.median(np.diff(edges)) / 2
    edges = edges[edges + half <= time[-1]]
    if edges[0] - lead < time[0]:
        raise MeasureError(f"vctrl: the sample ahead of the first ref edge at {edges[0] * 1e9:.4f} ns is before the record")
    errors = np.full(len(edges), np.nan)
    if fb.max() >= level > fb.min():
        fbs = crossings(time, fb, level, "rise", name="fb")
        after = np.searchsorted(fbs, edges).clip(0, len(fbs) - 1)
        before = (after - 1).clip(0, len(fbs) - 1)
        nearest = np.where(np.abs(fbs[after] - edges) < np.abs(fbs[before] - edges), after, before)
        errors = fbs[nearest] - edges
        errors[np.abs(errors) > half] = np.nan
    samples = np.interp(edges - lead, time, vctrl)
    in_lock = np.zeros(len(edges), dtype=bool)
    with np.errstate(invalid="ignore"):
        in_lock[1:] = (np.abs(errors[1:]) <= window) & (np.abs(np.diff(samples)) <= settle)
    return PhaseLock(edges, errors, samples, in_lock)


def rises(time, values, level):
    """Rising crossings of a status bit, none when it never leaves low."""
    values = np.asarray(values, dtype=float)
    if values.max() < level:
        return np.array([])
    if values.min() >= level:
        raise MeasureError("status: high over the whole record, so its rise is not in the run")
    return crossings(time, values, level, "rise", name="status")


@dataclass(frozen=True)
class ColdStart:
    lock_time: float     # s from release, the later of phase_time and bit_time
    phase_time: float    # s from release, first edge of the final held run
    bit_time: float      # s from release, lock and cal_done both high from here on
    early: int           # 1 when the lock bit rose before the phase criterion held
    held: int            # cycles in lock at the end of the run
    vctrl: float         # V, at the edge where lock_time falls


def cold_start(time, ref, fb, vctrl, lock, cal_done, level, release, held_min=HELD_MIN):
    """Lock time of a cold start: the later of the phase criterion holding to the end of the
    run and the lock bit with cal_done, both from the release of reset."""
    phase = phase_lock(time, ref, fb, vctrl, level)
    start = phase.held_from()
    held = 0 if start is None else len(phase.edges) - start
    if held < held_min:
        raise MeasureError(f"the phase criterion holds for the last {held} cycles of the run, {held_min} needed")
    lock = _wave(time, lock, "lock")
    cal_done = _wave(time, cal_done, "cal_done")
    if lock[-1] < level or cal_done[-1] < level:
        raise MeasureError(f"lock is {'high' if lock[-1] >= level else 'low'} and cal_done "
                           f"{'high' if cal_done[-1] >= level else 'low'} at the end of the run, both must be high")
    lock_rises = rises(time, lock, level)
    done_rises = rises(time, cal_done, level)
    phase_time = phase.edges[start]
    bit_time = max(lock_rises[-1], done_rises[-1])
    when = max(phase_time, bit_time)
    at = min(np.searchsorted(phase.edges, when), len(phase.edges) - 1)
    return ColdStart(when - release, phase_time - release, bit_time - release,
                     int(np.any(lock_rises < phase_time)), held, float(phase.vctrl[at]))


def restarts(time, hold, vco_en, bits, level, release):
    """Band steps, searches and core quenches of one calibration, from the logic's controls.

    A search ends each time hold falls, a band step is a change of the band code while hold
    is low, and a quench is vco_en falling after the release.
    """
    time = np.asarray(time, dtype=float)
    hold = _wave(time, hold, "hold") >= level
    running = _wave(time, vco_en, "vco_en") >= level
    code = sum((_wave(time, bit, f"band bit {k}") >= level).astype(int) << k for k, bit in enumerate(bits))
    after = time >= release
    searches = int(np.sum(hold[:-1] & ~hold[1:] & after[1:]))
    quenches = int(np.sum(running[:-1] & ~running[1:] & after[1:]))
    closed = ~hold[:-1] & ~hold[1:]
    steps = int(np.sum((code[1:] != code[:-1]) & closed & after[1:]))
    return {"band_steps": steps, "searches": searches, "quenches": quenches,
            "restarts": steps + max(searches - 1, 0) + quenches}


def sar_code(at_zero, step, bits=6):
    """duty_sar's result for a converter whose duty is at_zero + step x code (%): the largest
    code that the comparator, deciding duty above 50 %, keeps."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if not at_zero + step * trial > 50:
            code = trial
    return code


def iq_order(time, clk0, clk90, clk270, level):
    """iq_flop's reading: clk270 against clk90 at each rising edge of clk0, 1 when I leads.

    Every sample must agree, since a model whose order changes within the run has no single
    reading.
    """
    time = np.asarray(time, dtype=float)
    edges = crossings(time, clk0, level, "rise", name="clk0")
    if len(edges) < 3:
        raise MeasureError(f"clk0: {len(edges)} rising edges, 3 or more needed to read the order")
    samples = np.interp(edges, time, _wave(time, clk270, "clk270")) > np.interp(edges, time, _wave(time, clk90, "clk90"))
    if samples.min() != samples.max():
        raise MeasureError(f"clk270 against clk90 reads 1 at {int(samples.sum())} of {len(samples)} clk0 edges")
    return int(samples[0])


# PLANT

def _number(value, name, low=None):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ColdStartError(f"plant: {name} is {value!r}, not a number") from None
    if not np.isfinite(value) or (low is not None and value < low):
        raise ColdStartError(f"plant: {name} is {value}, out of range")
    return value


def check_plant(plant):
    """The plant dict, checked, with defaults filled and every band on one grid."""
    if not isinstance(plant, dict):
        raise ColdStartError("plant: not a dict")
    unknown = sorted(set(plant) - PLANT_KEYS)
    missing = sorted({"vdd", "bands", "pump_current", "vctrl_load", "div_delay", "duty"} - set(plant))
    if unknown or missing:
        raise ColdStartError(f"plant: unknown keys {unknown}, missing keys {missing}")
    vdd = _number(plant["vdd"], "vdd", 1.0)
    currents = plant["pump_current"]
    if not isinstance(currents, (list, tuple)) or len(currents) != 4:
        raise ColdStartError("plant: pump_current must list the four cpsel codes' currents")
    duty = plant["duty"]
    lines = [duty] * 4 if isinstance(duty, dict) else duty
    if not isinstance(lines, (list, tuple)) or len(lines) != 4 or not all(isinstance(line, dict) for line in lines):
        raise ColdStartError("plant: duty must be one line {at_zero, step} or four, for clk0, clk90, clk180 and clk270")
    checked = {
        "vdd": vdd,
        "pump_current": [_number(value, f"pump_current[{code}]", 1e-9) for code, value in enumerate(currents)],
        "pump_boost": _number(plant.get("pump_boost", 0.0), "pump_boost", 0.0),
        "pump_tau": _number(plant.get("pump_tau", 60e-12), "pump_tau", 1e-12),
        "vctrl_load": _number(plant["vctrl_load"], "vctrl_load", 0.0),
        "div_delay": _number(plant["div_delay"], "div_delay", 0.0),
        "duty": [(_number(line.get("at_zero"), "duty at_zero", 0.0), _number(line.get("step"), "duty step", 1e-6))
                 for line in lines],
    }
    checked.update(band_table(plant["bands"], vdd))
    return checked


def band_table(bands, vdd):
    """All 16 bands on one grid of GRID vctrl points, from the bands the plant holds.

    Every band is linear between its points and continued along its end segments. A band
    that the plant leaves out is its nearest measured band scaled by the mean ratio of
    adjacent measured bands at each grid point, so the search can count it under hold.
    """
    if not isinstance(bands, dict) or len(bands) < 2:
        raise ColdStartError("plant: bands must hold two bands or more, band: [(vctrl, Hz), ...]")
    curves = {}
    for key, points in bands.items():
        try:
            band = int(key)
            v, f = np.array(points, dtype=float).T
        except (TypeError, ValueError):
            raise ColdStartError(f"plant: band {key!r} is not a list of (vctrl, Hz) pairs") from None
        if not 0 <= band <= 15 or band in curves:
            raise ColdStartError(f"plant: band {key!r} is not a new code from 0 to 15")
        if len(v) < 2 or np.any(np.diff(v) <= 0) or np.any(f <= 0) or not np.all(np.isfinite(f)):
            raise ColdStartError(f"plant: band {band} needs two or more points at increasing vctrl with positive frequencies")
        curves[band] = (v, f)

    grid = np.unique(np.concatenate([v for v, _ in curves.values()]))
    grid = np.unique(np.concatenate([[0.0, vdd], grid])) if len(grid) <= GRID - 2 else grid
    if len(grid) > GRID:
        raise ColdStartError(f"plant: the bands use {len(grid)} vctrl points, the model's table holds {GRID}")
    while len(grid) < GRID:
        widest = int(np.argmax(np.diff(grid)))
        grid = np.insert(grid, widest + 1, (grid[widest] + grid[widest + 1]) / 2)

    table = {band: _extend(v, f, grid) for band, (v, f) in curves.items()}
    measured = sorted(table)
    ratio = (table[measured[-1]] / table[measured[0]]) ** (1 / (measured[-1] - measured[0]))
    if np.any(ratio >= 1):
        raise ColdStartError("plant: a higher band code must lower the frequency at every vctrl")
    for band in range(16):
        if band not in table:
            nearest = min(measured, key=lambda known: (abs(known - band), known))
            table[band] = table[nearest] * ratio ** (band - nearest)
    return {"grid": grid, "table": table, "measured": measured}


def _extend(v, f, grid):
    slopes = np.diff(f) / np.diff(v)
    k = np.clip(np.searchsorted(v, grid) - 1, 0, len(v) - 2)
    return f[k] + slopes[k] * (grid - v[k])


def boundary_reference(plant, hold=HOLD):
    """A reference whose 32 x fref lies halfway between two adjacent measured bands at the
    hold voltage, where the search's choice passes from one band to the other. Of the pairs
    inside the reference range, the one nearest its middle."""
    middle = sum(SPAN) / 2
    found = []
    for band in plant["measured"]:
        if band + 1 in plant["measured"]:
            upper, lower = (np.interp(hold, plant["grid"], plant["table"][b]) for b in (band, band + 1))
            fref = (upper + lower) / 2 / N
            if SPAN[0] <= fref <= SPAN[1]:
                found.append((abs(fref - middle), fref, band))
    if not found:
        raise ColdStartError(f"plant: no two adjacent measured bands meet halfway inside "
                             f"{SPAN[0] / 1e6:.1f} to {SPAN[1] / 1e6:.1f} MHz at {hold} V")
    _, fref, band = min(found)
    return fref, band


def model_card(name, plant, phases_on):
    words = [f"vc{k}={v:.6g}" for k, v in enumerate(plant["grid"])]
    for band in range(16):
        words += [f"f{band}_{k}={f:.8e}" for k, f in enumerate(plant["table"][band])]
    words += [f"phases_on={phases_on}", f"div_delay={plant['div_delay']:.6e}"]
    return "\n".join([f".model {name} qvco"] + [f"+ {' '.join(words[k:k + 6])}" for k in range(0, len(words), 6)])


# RUNS

def _spiceinit(folder, osdi):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nosdi '{osdi}'\n")


def _ngspice(folder, deck):
    path = Path(folder) / deck
    return run_deck(folder, path.stem, path.read_text(), error=ColdStartError)


SETUP_DECK = """donq cold start setup: vctrl_ref's hold and taps, and the oscillator's phases
.include {header}
.include {netlist}
vdd vdd 0 {vdd}

* HOLD
vhold hold 0 {vdd}
vholdb holdb 0 0
xlpf vctrl 0 lpf
xref vctrl hold holdb vlo vmid vhi vdd 0 vctrl_ref

* PHASES
vc tune 0 {tune}
{bands}
nvco ip in qp qn div tune b0 b1 b2 b3 vdd 0 qvco_phases
{card}

.options method=trap
.control
op
let held = v(vctrl)
let low = v(vlo)
let high = v(vhi)
echo "hold_v = $&held"
echo "vlo_v = $&low"
echo "vhi_v = $&high"
tran 2p 3n 0 2p
set filetype=binary
write setup.raw v(ip) v(qp) v(qn)
.endc
.end
"""


def _echoed(log, name):
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", log, re.M)
    if len(found) != 1:
        raise ColdStartError(f"setup: {name} was printed {len(found)} times, once expected")
    return float(found[0])


def corner_setup(header, netlist, plant, folder, osdi):
    """vctrl_ref's hold voltage and taps at the corner, and iq_q as iq_flop takes it from the
    model's phases, in a short run with them switched on."""
    _spiceinit(folder, osdi)
    band = plant["measured"][len(plant["measured"]) // 2]
    sources = "\n".join(f"vb{k} b{k} 0 {plant['vdd'] * ((band >> k) & 1)}" for k in range(4))
    deck = SETUP_DECK.format(header=header, netlist=netlist, vdd=plant["vdd"], tune=HOLD, bands=sources,
                             card=model_card("qvco_phases", plant, 1))
    (folder / "setup.sp").write_text(deck)
    log, cpu = _ngspice(folder, "setup.sp")
    taps = {name: _echoed(log, name) for name in ("hold_v", "vlo_v", "vhi_v")}
    if not 0 < taps["vlo_v"] < taps["hold_v"] < taps["vhi_v"] < plant["vdd"]:
        raise ColdStartError(f"setup: vctrl_ref gives vlo {taps['vlo_v']:.4f}, hold {taps['hold_v']:.4f} and "
                             f"vhi {taps['vhi_v']:.4f} V, out of order")
    waves = read_raw(folder / "setup.raw")
    taps["iq"] = iq_order(waves.time, waves["v(ip)"], waves["v(qp)"], waves["v(qn)"], plant["vdd"] / 2)
    return taps, cpu


def include_text(header, netlist, plant, fref, setup, library):
    params = {
        "supply": plant["vdd"], "fref": fref, "tedge": TEDGE, "tfirst": TFIRST, "trelease": RELEASE,
        "iq": setup["iq"], "vhold": setup["hold_v"], "vlo": setup["vlo_v"], "vhi": setup["vhi_v"],
        "boost": plant["pump_boost"], "tau": plant["pump_tau"], "vctrl_load": plant["vctrl_load"],
    }
    params.update({f"icp{code}": current for code, current in enumerate(plant["pump_current"])})
    for phase, (at_zero, step) in zip((0, 90, 180, 270), plant["duty"]):
        params.update({f"duty{phase}_zero": at_zero, f"duty{phase}_step": step})
    lines = [f".include {header}", f".include {netlist}",
             f".include {ROOT / 'model/pfd_beh.spice'}", f".include {ROOT / 'model/cp_beh.spice'}"]
    lines += [f".param {name}={value:.10g}" for name, value in params.items()]
    lines += [f".csparam tmax={MAX_STEP:.6g} tlimit={RELEASE + LIMIT:.6g} tafter={AFTER / fref:.6g}",
              f'.model donq_logic d_cosim simulation="{library}" delay={LOGIC_DELAY:.6g}',
              model_card("qvco_fit", plant, 0)]
    return "\n".join(lines) + "\n"


def run_reference(header, netlist, folder, plant, fref, setup, osdi, library):
    _spiceinit(folder, osdi)
    (folder / "coldstart.inc").write_text(include_text(header, netlist, plant, fref, setup, library))
    (folder / "coldstart.sp").write_text(DECK.read_text())
    log, cpu = _ngspice(folder, "coldstart.sp")
    analysis = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    waves = read_raw(folder / "coldstart.raw")
    level = plant["vdd"] / 2
    time = waves.time
    status = {name: waves[f"v({name})"][-1] >= level for name in ("lock", "caldone", "calfail", "busy")}
    bits = [waves[f"v(b{k})"] for k in range(4)]
    codes = sum((bit >= level).astype(int) << k for k, bit in enumerate(bits))
    estimated = sorted(set(codes[(waves["v(hold)"] < level) & (time > RELEASE)].tolist()) - set(plant["measured"]))
    problems = []
    if status["calfail"] or not status["caldone"]:
        state = "cal_fail" if status["calfail"] else "still calibrating" if status["busy"] else "idle"
        problems.append(f"no cal_done by {(time[-1] - RELEASE) * 1e6:.2f} us from release, the logic is {state}")
    if estimated:
        problems.append(f"the loop closed on band {', '.join(map(str, estimated))}, which the plant leaves out "
                        f"(measured {plant['measured']}), so the run rests on an estimated band")
    if problems:
        raise ColdStartError("; ".join(problems) + f"; see {folder}")
    start = cold_start(time, waves["v(refp)"], waves["v(fbp)"], waves["v(vctrl)"], waves["v(lock)"],
                       waves["v(caldone)"], level, RELEASE)
    counts = restarts(time, waves["v(hold)"], waves["v(vcoen)"], bits, level, RELEASE)
    band = int(codes[-1])
    trims = [int(round(waves[f"v(code{phase})"][-1])) for phase in (0, 90, 180, 270)]
    expected = [sar_code(*line) for line in plant["duty"]]
    if trims != expected:
        raise ColdStartError(f"trims {trims} at the end, the duty lines give {expected}; "
                             f"the trim bits do not reach the comparators in order")
    return {
        "fref_mhz": fref / 1e6,
        "lock_time_us": start.lock_time * 1e6,
        "lock_bit_early": start.early,
        "band": band,
        "vctrl_v": start.vctrl,
        **counts,
        "trims": trims,
        "phase_lock_us": start.phase_time * 1e6,
        "lock_bit_us": start.bit_time * 1e6,
        "held_cycles": start.held,
        "analysis_s": float(analysis[-1]) if analysis else float("nan"),
        "cpu_s": cpu,
    }


def lock_times(header, netlist, folder, plant, *, references=None, osdi=None, library=None):
    """Cold start of the fitted model with the Verilated logic, at three references.

    header and netlist are the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, which must carry
    lpf and vctrl_ref. Each run goes in its own folder under folder. plant holds the values
    fitted at the corner:

        vdd           supply (V)
        bands         {band: [(vctrl V, Hz), ...]}, two bands or more, true frequencies (the time
                      step's slowdown taken out), at most 11 vctrl points in all
        pump_current  [i0, i1, i2, i3], cp_beh's current for each cpsel code (A)
        pump_boost    cp_beh's boost, which sets the charge gain near zero (default 0)
        pump_tau      cp_beh's tau (s, default 60 ps)
        vctrl_load    capacitance on vctrl besides lpf: varactors, pump output and wire (F)
        div_delay     divider delay from the I tank to fb_clk (s)
        duty          the converters' duty against trim code, one line {"at_zero": %, "step": % a code}
                      for every phase, or a list of four for clk0, clk90, clk180 and clk270
        source        optional text naming the run the values come from

    references defaults to 95.3 MHz, 100 MHz and boundary_reference's choice. osdi and library
    default to build/model/qvco.osdi and build/cosim/donq_cosim.so.

    Returns {fref in Hz: figures}, each figures a dict of floats and ints:

        fref_mhz, lock_time_us (the later of the phase criterion holding to the end of the run
        and lock with cal_done, from the release of reset), lock_bit_early (1 when lock rose
        before the phase criterion held), band and vctrl_v at lock, band_steps, searches,
        quenches and restarts (band steps, extra searches and quenches together), trims (the
        four codes at the end, checked against duty_sar's result for the duty lines),
        phase_lock_us, lock_bit_us, held_cycles, analysis_s and cpu_s of ngspice (the first
        reference also carries the setup run), and from the setup run hold_v, vlo_v and vhi_v
        of vctrl_ref and iq, the order read from the model's phases. A run that ends without
        cal_done, whose lock can't be decided, or whose loop closes on a band the plant leaves
        out, raises ColdStartError once every reference has run, with the others' figures in
        its results.
    """
    checked = check_plant(plant)
    osdi = Path(osdi or OSDI)
    library = Path(library or COSIM)
    for path, what in ((Path(header), "header"), (Path(netlist), "netlist"), (osdi, "oscillator model"),
                       (library, "Verilated logic (make cosim)"), (DECK, "deck")):
        if not path.is_file():
            raise ColdStartError(f"the {what} {path} is missing")
    folder = Path(folder)
    if references is None:
        references = [SPAN[0], SPAN[1], boundary_reference(checked)[0]]
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    try:
        setup, setup_cpu = corner_setup(header, netlist, checked, folder / "setup", osdi.resolve())
    except (MeasureError, WaveformError, OSError) as error:
        raise ColdStartError(f"setup: {error}") from None

    # Every reference runs even when one fails, so a failure comes with the others' figures. The
    # runs are independent, so they go side by side, one ngspice thread each.
    def start(fref):
        name = f"ref{fref / 1e6:.4f}".replace(".", "p")
        return run_reference(header, netlist, folder / name, checked, fref, setup, osdi.resolve(), library.resolve())

    with ThreadPoolExecutor(max_workers=len(references)) as pool:
        runs = [(fref, pool.submit(start, fref)) for fref in references]
    results, failures = {}, []
    for fref, run in runs:
        try:
            figures = run.result()
        except (ColdStartError, MeasureError, WaveformError, OSError) as error:
            failures.append(f"{fref / 1e6:.4f} MHz: {error}")
            continue
        if not results:
            figures["cpu_s"] += setup_cpu
        results[fref] = {**figures, **setup}
    if failures:
        raise ColdStartError("; ".join(failures), results)
    return results


# COMMAND LINE

def main(argv):
    """Runs lock_times alone as a command bench, from a plant file written as JSON."""
    if len(argv) != 2:
        print("usage: python -m donq.coldstart PLANT.json (run by signoff with its SIGNOFF_ variables)", file=sys.stderr)
        return 2
    try:
        environment = {name: os.environ.get(name, "").strip()
                       for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
        missing = [name for name, value in environment.items() if not value]
        if missing:
            raise ColdStartError(f"{', '.join(missing)} not set")
        try:
            plant = json.loads(Path(argv[1]).read_text())
        except (OSError, ValueError) as error:
            raise ColdStartError(f"{argv[1]}: {error}") from None
        osdi = Path(os.environ.get("DONQ_OSDI", OSDI))
        results = lock_times(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                             environment["SIGNOFF_DIR"], plant, osdi=osdi if osdi.is_absolute() else ROOT / osdi)
    except ColdStartError as error:
        report(error.results)
        print(f"coldstart: {error}", file=sys.stderr)
        return 1
    if plant.get("source"):
        print(f"# plant: {plant['source']}")
    report(results)
    return 0


def report(results):
    if not results:
        return
    first = next(iter(results.values()))
    print(f"# vctrl_ref: hold {first['hold_v']:.4f} V, taps {first['vlo_v']:.4f} and {first['vhi_v']:.4f} V; "
          f"iq_q {first['iq']} from the model's phases")
    for figures in results.values():
        print(f"# {figures['fref_mhz']:.4f} MHz: band {figures['band']}, vctrl {figures['vctrl_v']:.4f} V, "
              f"phase criterion from {figures['phase_lock_us']:.3f} us, lock with cal_done from "
              f"{figures['lock_bit_us']:.3f} us, {figures['restarts']} restarts, trims {figures['trims']}, "
              f"{figures['cpu_s']:.1f} s CPU "
              f"({figures['analysis_s']:.1f} s of analysis)")
        print(f"lock_time_us = {figures['lock_time_us']:.3f}")
        print(f"lock_bit_early = {figures['lock_bit_early']}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
