import json
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Put the project root on the path, because signoff runs this file by path and donq may not be installed.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from donq import fit, loop  # noqa: E402
from donq.coldstart import ColdStartError, lock_times  # noqa: E402
from donq.command import run_deck  # noqa: E402
from donq.measure import MeasureError, crossings, lock_cycles  # noqa: E402
from donq.waveform import WaveformError, read_raw  # noqa: E402

N = 32
WINDOW = (0.55, 1.15)          # V, lock points the logic accepts
SPAN = (3.0496e9, 3.20e9)      # Hz, 32 times 95.3 to 100 MHz
PUMP_NOMINAL = (150e-6, 200e-6, 250e-6, 300e-6)
STEP = 6e-12                   # 50 steps a cycle, as the transistor loop runs
# The decks use the sparse solver, because KLU fails at the first time step of the extracted core.
STAIR = (0.4, 0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15, 1.3)
FIRST_DWELL, DWELL, TAIL = 12e-9, 8e-9, 3e-9
FREF_LOOP = 97.5e6             # the loop bench's lock point
FREF_NOISE = 100e6
TEDGE = 200e-12
PHASE_STEP = 100e-12
CYCLES = 10
# With the pump at 150 uA the tail of the loop zero keeps a 0.3 ns start outside 25 ps for up to
# 90 cycles, so the settling run needs well over 100 cycles to show 30 held.
SETTLE_CYCLES = 160
START_ERROR = 0.3e-9
RELEASE = 2e-9                 # divider reset released
FIRST_PASS = 14e-9
CHARGE_ERRORS = (0, 10, -10, 20, -20, 100, -100)  # ps, fb late is positive
CHARGE_STEP = 2e-12
CHARGE_PERIOD = 1 / 97.5e6
PULSE_TAU = 60e-12
TRIM_CODES = (0, 9, 18, 27, 36, 45, 54, 63)
TRIM_DWELL = 2.5e-9
REGS = ROOT / "rtl/regs.sv"
OSDI = ROOT / "build/model/qvco.osdi"      # built by make osdi, as signoff/donq.toml loads it


class BenchError(Exception):
    pass


def _environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# SIMULATOR

@dataclass
class Corner:
    header: Path
    netlist: Path
    folder: Path
    name: str
    vdd: float
    osdi: Path

    @classmethod
    def from_environment(cls):
        try:
            vdd = float(_environment("SIGNOFF_VDD"))
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a voltage") from None
        corner = cls(Path(_environment("SIGNOFF_HEADER")), Path(_environment("SIGNOFF_NETLIST")),
                     Path(_environment("SIGNOFF_DIR")), _environment("SIGNOFF_CORNER"), vdd, OSDI)
        for path in (corner.header, corner.netlist, corner.osdi):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        corner.folder.mkdir(parents=True, exist_ok=True)
        # One thread, and the compiled oscillator for every deck
        (corner.folder / ".spiceinit").write_text(
            f"set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nosdi '{corner.osdi}'\n")
        return corner


class Simulator:
    def __init__(self, corner):
        self.corner = corner
        self.runs = 0
        self.cpu = {}
        self.stairs = {}
        self._sc = None
        self._lock = threading.Lock()

    def standard_cell(self):
        """The kit's clkinv_2, which a command bench's netlist does not carry."""
        if self._sc is None:
            library = Path(_environment("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
            try:
                text = library.read_text()
            except OSError as error:
                raise BenchError(f"{library}: {error.strerror}") from None
            found = re.search(r"^\.subckt sky130_fd_sc_hd__clkinv_2 .*?^\.ends", text, re.M | re.S)
            if not found:
                raise BenchError(f"{library} has no sky130_fd_sc_hd__clkinv_2")
            self._sc = self.corner.folder / "clkinv_2.spice"
            self._sc.write_text(found.group(0) + "\n")
        return self._sc

    def run(self, name, title, body, includes=(), kit=True):
        """Run one deck, with the varactor retries of donq.command.run_deck."""
        lines = [title]
        if kit:
            lines += [f".include {self.corner.header}", f".include {self.corner.netlist}"]
        else:
            lines += [f".param vdd={self.corner.vdd}"]
        lines += [f".include {path}" for path in includes]
        deck = "\n".join(lines) + "\n" + body.strip() + "\n.end\n"
        log, cpu = run_deck(self.corner.folder, name, deck, gmin_retry=True, error=BenchError)
        with self._lock:
            self.cpu[name] = self.cpu.get(name, 0.0) + cpu
            self.runs += 1
        return log

    def raw(self, name):
        return read_raw(self.corner.folder / f"{name}.raw")


def echoed(log, name):
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", log, re.M)
    if len(found) != 1:
        raise BenchError(f"{name} was printed {len(found)} times by ngspice, once expected")
    return float(found[0])


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def clock(edges, vdd, high):
    """PWL points of a clock with real edges, rising at each of edges (midpoint) and high for high."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - TEDGE / 2, 0.0), (edge + TEDGE / 2, vdd),
                   (edge + high - TEDGE / 2, vdd), (edge + high + TEDGE / 2, 0.0)]
    return points


def bits(code, width):
    return [(code >> k) & 1 for k in range(width)]


# OSCILLATOR BANDS

OSCILLATOR = """
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
xbias ibias ibcmli ibcmlq ibcp vb0 vb1 vb2 en vdd 0 bias
xcpload ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the pump's input diode
{bands}
xvco ip in qp qn vctrl vb0 vb1 vb2 b0 b1 b2 b3 b0 b1 b2 b3 ibias en vdd 0 qvco
xbufi ip in oip oin ibcmli vdd 0 cml_buf
xbufq qp qn oqp oqn ibcmlq vdd 0 cml_buf
"""

# The oscillator starts from its balanced operating point and a 2.5 fC kick into the I tank.
# An imbalance forced by .ic left the operating point without a solution at fast.
KICK = "ikick 0 {node} pulse(0 50u 20p 10p 10p 40p 1)"

BUFFER_LOADS = """
* Three cml2cmos inputs on each buffer output
coip oip 0 26f
coin oin 0 26f
coqp oqp 0 26f
coqn oqn 0 26f
"""


def band_sources(band, vdd):
    return "\n".join(f"vb{k} b{k} 0 {vdd if bit else 0}" for k, bit in enumerate(bits(band, 4)))


def measure_band(sim, band, points, charge=False):
    """One transient of one band over a vctrl staircase."""
    vdd = sim.corner.vdd
    times = [(0.0, points[0])]
    dwells = [(0.0, FIRST_DWELL)]
    for k, level in enumerate(points[1:]):
        start = FIRST_DWELL + k * DWELL
        times += [(start, points[k]), (start + 0.2e-9, level)]
        dwells.append((start, start + DWELL))
    stop = dwells[-1][1]
    name = f"band{band:02d}_{len(points)}"
    body = OSCILLATOR.format(bands=band_sources(band, vdd)) + BUFFER_LOADS + f"""
vc vctrl 0 {pwl(times)}
{KICK.format(node="ip")}
.options method=trap sparse itl1=500 gminsteps=0 itl4=40
.control
save v(ip) v(in) i(vc)
tran {{first}} {stop:.4e} 0 {STEP:.3e}
set filetype=binary
write {name}.raw
.endc
"""
    sim.run(name, f"band {band} over a vctrl staircase", body, [ROOT / "netlists/qvco.spice"])
    waves = sim.raw(name)
    tank = waves["v(ip)"] - waves["v(in)"]
    stair = fit.staircase(waves.time, tank, dwells, TAIL, waves["i(vc)"] if charge else None)
    h = fit.effective_step(waves.time)
    return stair, h


def band_table(sim, band):
    stair, h = measure_band(sim, band, STAIR, charge=True)
    load = stair.charge[1:] / np.diff(STAIR)
    table = fit.Band(band, np.array(STAIR), fit.true_frequency(stair.frequency, h), load)
    sim.stairs[band] = (stair, h)
    return table


def acceptable_bands(sim):
    """Every band that holds part of SPAN inside WINDOW, probed at the window's ends."""
    edges = {}

    def probe(band):
        if band not in edges:
            stair, h = measure_band(sim, band, WINDOW)
            edges[band] = fit.true_frequency(stair.frequency, h)
        return edges[band]

    band = 8
    for _ in range(16):
        low, high = probe(band)
        if low > SPAN[1] and band < 15:
            band += 1
        elif high < SPAN[0] and band > 0:
            band -= 1
        else:
            break
    low, high = probe(band)
    if low > SPAN[1] or high < SPAN[0]:
        raise BenchError(f"no band holds {SPAN[0] / 1e9:.4f} to {SPAN[1] / 1e9:.4f} GHz inside "
                         f"{WINDOW[0]} to {WINDOW[1]} V (band {band}: {low / 1e9:.4f} to {high / 1e9:.4f} GHz)")
    found = [band]
    for direction in (-1, 1):
        other = band + direction
        while 0 <= other <= 15:
            low, high = probe(other)
            if low > SPAN[1] or high < SPAN[0]:
                break
            found.append(other)
            other += direction
    return sorted(found), edges


def lock_band(sim, fref):
    """The band whose frequency at 0.85 V lies nearest N times fref, of the two around it."""
    target = N * fref
    seen = {}
    band = 8
    for _ in range(16):
        if band not in seen:
            stair, h = measure_band(sim, band, (0.85,))
            seen[band] = fit.true_frequency(stair.frequency, h)[0]
        if seen[band] > target and band < 15 and band + 1 not in seen:
            band += 1
        elif seen[band] < target and band > 0 and band - 1 not in seen:
            band -= 1
        else:
            break
    above = [b for b in seen if seen[b] >= target]
    below = [b for b in seen if seen[b] < target]
    if not above or not below:
        raise BenchError(f"no pair of bands brackets {target / 1e9:.4f} GHz at 0.85 V")
    return min(above + below, key=lambda b: abs(seen[b] - target))


# DETECTOR AND PUMP

DETECTOR = """
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
xbias ibias_vco ibias_cmli ibias_cmlq ibias_cp vb0 vb1 vb2 en vdd 0 bias
vsel0 cpsel0 0 {sel0}
vsel1 cpsel1 0 {sel1}
"""


def measure_charge(sim, code, vctrl, boost=None, current=1e-4):
    """Net charge into a held vctrl over each reference cycle, against the error at the detector pins.

    With boost given, the deck holds pfd_beh and cp_beh (current at every code) in place
    of the transistors.
    """
    vdd = sim.corner.vdd
    period = CHARGE_PERIOD
    first = 2e-9
    ref_edges = [first + k * period for k in range(len(CHARGE_ERRORS))]
    fb_edges = [edge + error * 1e-12 for edge, error in zip(ref_edges, CHARGE_ERRORS)]
    stop = ref_edges[-1] + period / 2
    sel = bits(code, 2)
    behavioural = boost is not None
    if behavioural:
        blocks = f"""
vdd vdd 0 {{vdd}}
vsel0 cpsel0 0 {vdd * sel[0]}
vsel1 cpsel1 0 {vdd * sel[1]}
brefp refp 0 v = v(ref_in)
bfbp fb 0 v = v(fb_in)
xpfd refp fb up upb dn dnb vdd 0 pfd_beh
xcp up upb dn dnb out ibias_cp vdd cpsel0 cpsel1 vdd 0 cp_beh i0={current} i1={current} i2={current} i3={current}
+ boost={boost} tau={PULSE_TAU}
.ic v(xpfd.u)=0 v(xpfd.d)=0
"""
        includes = [ROOT / "model/pfd_beh.spice", ROOT / "model/cp_beh.spice"]
        name = f"charge_beh{boost:.0f}"
    else:
        blocks = DETECTOR.format(sel0=vdd * sel[0], sel1=vdd * sel[1]) + f"""
xrefbuf ref_in refp vdd 0 refbuf
xfbbuf fb_in fb vdd 0 refbuf
cwref refp 0 20f $ wire
cwfb fb 0 20f $ wire
xpfd refp fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb out ibias_cp vdd cpsel0 cpsel1 vdd 0 cp
.ic v(xpfd.uqb)={vdd} v(xpfd.dqb)={vdd}
"""
        includes = []
        name = "charge"
    body = f"""
* Both inputs come from a 50 ohm source and pad, through the reference buffer on
* transistors, so the error at the pins sits near the offset written into the sources.
vref refsrc 0 {pwl(clock(ref_edges, vdd, period / 2))}
rref refsrc ref_in 50
cpad ref_in 0 1p
vfb fbsrc 0 {pwl(clock(fb_edges, vdd, period / 2))}
rfb fbsrc fb_in 50
cpadfb fb_in 0 1p
{blocks}
vout out 0 {vctrl:.4f}
.options method=trap sparse itl1=500 gminsteps=0 itl4=40
.control
save v(refp) v(fb) i(vout)
tran 0.1p {stop:.4e} 0 {CHARGE_STEP:.3e}
set filetype=binary
write {name}.raw
.endc
"""
    sim.run(name, "detector and pump charge against phase error", body, includes, kit=not behavioural)
    waves = sim.raw(name)
    time = waves.time
    level = vdd / 2
    refs = crossings(time, waves["v(refp)"], level, "rise", name="refp")
    fbs = crossings(time, waves["v(fb)"], level, "rise", name="fb")
    if len(refs) != len(ref_edges) or len(fbs) != len(fb_edges):
        raise BenchError(f"{name}: {len(refs)} ref and {len(fbs)} fb edges, {len(ref_edges)} expected")
    delivered = np.concatenate([[0.0], np.cumsum(0.5 * (waves["i(vout)"][1:] + waves["i(vout)"][:-1]) * np.diff(time))])
    bounds = np.interp(np.concatenate([refs - period / 2, [refs[-1] + period / 2]]), time, delivered)
    errors = (fbs - refs)[1:]
    charges = np.diff(bounds)[1:]
    source_delay = float(np.median(refs - np.array(ref_edges)))
    return errors, charges, source_delay


def measure_pump_currents(sim, vctrl):
    """Up and down currents of every code with the pump held at vctrl."""
    vdd = sim.corner.vdd
    body = DETECTOR.format(sel0=0, sel1=0) + f"""
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xcp up upb dn dnb out ibias_cp vdd cpsel0 cpsel1 vdd 0 cp
vout out 0 {vctrl:.4f}
.control
"""
    for code in range(4):
        sel = bits(code, 2)
        body += f"alter vsel0 dc = {vdd * sel[0]}\nalter vsel1 dc = {vdd * sel[1]}\n"
        body += f"alter vup dc = {vdd}\nalter vupb dc = 0\nop\nlet current = i(vout)\necho \"up{code} = $&current\"\n"
        body += f"alter vup dc = 0\nalter vupb dc = {vdd}\nalter vdn dc = {vdd}\nalter vdnb dc = 0\nop\n"
        body += f"let current = -i(vout)\necho \"dn{code} = $&current\"\nalter vdn dc = 0\nalter vdnb dc = {vdd}\n"
    body += ".endc\n"
    log = sim.run("currents", "pump code currents", body)
    return {code: (echoed(log, f"up{code}"), echoed(log, f"dn{code}")) for code in range(4)}


@dataclass
class Pump:
    slope: fit.Slope
    currents: dict        # code: (up, dn) in A
    reference_code: int
    source_delay: float   # s, reference source to the detector pin
    model: fit.PumpModel = None

    def scale(self, code):
        def mean(c):
            return sum(self.currents[c]) / 2
        return mean(code) / mean(self.reference_code)

    def effective(self, code):
        """Charge slope near zero for a code, scaled from the measured one by the code currents."""
        return self.slope.slope * self.scale(code)


def measure_pump(sim, code, vctrl, model=False):
    errors, charges, delay = measure_charge(sim, code, vctrl)
    slope = fit.charge_slope(errors, charges)
    currents = measure_pump_currents(sim, vctrl)
    for c, (up, dn) in currents.items():
        if up <= 0 or dn <= 0:
            raise BenchError(f"pump code {c}: up {up * 1e6:.1f} uA and down {dn * 1e6:.1f} uA, both must flow")
    pump = Pump(slope, currents, code, delay)
    if model:
        # The behavioural charge is linear in the code current and in current times boost,
        # so two runs at a unit current give the whole fit.
        plain = fit.charge_slope(*measure_charge(sim, code, vctrl, boost=0.0)[:2])
        boosted = fit.charge_slope(*measure_charge(sim, code, vctrl, boost=1.0)[:2])
        pump.model = fit.pump_model(slope, plain, boosted, 1e-4, PULSE_TAU)
    return pump


# FILTER AND VCTRL LOAD

@dataclass(frozen=True)
class Filter:
    r: float
    c1: float
    c2: float       # drawn, lpf alone
    others: float   # load on vctrl besides lpf and the varactors, pump included
    pump: float     # the pump's own output

    def c2_total(self, varactors):
        return self.c2 + self.others + varactors


def measure_filter(sim, band, code, vctrl):
    """R, C1 and C2 of lpf, and the small-signal load of everything else on vctrl.

    Five circuits share the deck: lpf alone, the whole IP at its operating point with
    vctrl held, the oscillator alone and the pump alone, enabled and disabled. The IP's
    load less the oscillator's is what hangs on vctrl besides the varactors (pump, hold
    switch, monitor inputs, wire). The IP's pump is disabled, because its operating point
    at fast found no solution with the pump enabled, and the difference between the two
    lone pumps is added back.
    """
    vdd = sim.corner.vdd
    whole = whole_ip(vdd, band, code=code, pump=0, hold=False)
    body = f"""
vlpf flt 0 dc {vctrl:.4f} ac 1
xlpf flt 0 lpf
{whole}
vref ref_in 0 0
vrstb rstb 0 0
vall vctrl 0 dc {vctrl:.4f} ac 1
* OSCILLATOR ALONE
xbias2 ibias2 ibcmli2 ibcmlq2 ibcp2 vb02 vb12 vb22 vdd vdd 0 bias
xcpload2 ibcp2 ibcp2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the pump's input diode
xvco2 ip2 in2 qp2 qn2 vco2 vb02 vb12 vb22 b0 b1 b2 b3 b0 b1 b2 b3 ibias2 vdd vdd 0 qvco
vvco vco2 0 dc {vctrl:.4f} ac 1
* PUMP ALONE, ENABLED AND DISABLED
xbias3 ibias3 ibcmli3 ibcmlq3 ibcp3 vb03 vb13 vb23 vdd vdd 0 bias
xcp3 0 vdd 0 vdd pump3 ibcp3 vdd cpsel0 cpsel1 vdd 0 cp
vcp pump3 0 dc {vctrl:.4f} ac 1
xbias4 ibias4 ibcmli4 ibcmlq4 ibcp4 vb04 vb14 vb24 vdd vdd 0 bias
xcp4 0 vdd 0 vdd pump4 ibcp4 0 cpsel0 cpsel1 vdd 0 cp
vcpoff pump4 0 dc {vctrl:.4f} ac 1
* The tank nodes start near their rest level, since a Newton step far from it can overflow
* the varactor model.
.nodeset v(xip.xpfd.uqb)={vdd} v(xip.xpfd.dqb)={vdd} v(xip.ip)=0.83 v(xip.in)=0.83 v(xip.qp)=0.83 v(xip.qn)=0.83
.nodeset v(ip2)=0.83 v(in2)=0.83 v(qp2)=0.83 v(qn2)=0.83
.options sparse itl1=500
.control
* One sweep, so that the operating point of the whole IP is solved once
ac dec 1 1k 100meg
let w = 2 * pi * frequency
let top = length(frequency) - 1
let c1k = -imag(i(vlpf)[0]) / w[0]
echo "lpf_c_1k = $&c1k"
let y = -i(vlpf)[top]
let r = 1 / real(y)
let c2 = imag(y) / w[top]
let call = -imag(i(vall)[top]) / w[top]
let cvco = -imag(i(vvco)[top]) / w[top]
let ccp = -imag(i(vcp)[top]) / w[top]
let ccpoff = -imag(i(vcpoff)[top]) / w[top]
echo "cp_c = $&ccp"
echo "cp_off_c = $&ccpoff"
echo "lpf_r = $&r"
echo "lpf_c2 = $&c2"
echo "all_c = $&call"
echo "vco_c = $&cvco"
.endc
"""
    includes = [ROOT / "netlists/qvco.spice", ROOT / "netlists/donq.spice", sim.standard_cell()]
    log = sim.run("filter", "filter and vctrl load", body, includes)
    r = echoed(log, "lpf_r")
    c2 = echoed(log, "lpf_c2")
    c1 = echoed(log, "lpf_c_1k") - c2
    pump = echoed(log, "cp_c")
    others = echoed(log, "all_c") - c2 - echoed(log, "vco_c") + pump - echoed(log, "cp_off_c")
    for name, value in (("R", r), ("C1", c1), ("C2", c2), ("the other load", others), ("the pump output", pump)):
        if not value > 0:
            raise BenchError(f"filter: {name} measures {value:.4g}")
    return Filter(r, c1, c2, others, pump)


# WHOLE IP

def whole_ip(vdd, band, code, pump, hold):
    """netlists/donq.spice with the static controls and the serializer loads of tloop.

    pump is the level of the pump_en source.
    """
    sources = [band_sources(band, vdd)]
    sel = bits(code, 2)
    sources += [f"vcpsel0 cpsel0 0 {vdd * sel[0]}", f"vcpsel1 cpsel1 0 {vdd * sel[1]}",
                f"ven en 0 {vdd}", f"vpump pump_en 0 {pump}",
                f"vhold hold 0 {vdd if hold else 0}", f"vholdb holdb 0 {0 if hold else vdd}",
                "vdutyclk duty_clk 0 0", "vmonclk mon_clk 0 0", f"vtrimhigh trimhigh 0 {vdd}"]
    loads = []
    for phase in ("0", "90", "180", "270"):
        loads += [f"xl{phase}{k} clk{phase} 0 0 vdd vdd nl{phase}{k} sky130_fd_sc_hd__clkinv_2" for k in "abc"]
        loads.append(f"cw{phase} clk{phase} 0 40f $ wire")
    return "\n".join(["vdd vdd 0 {vdd}", *sources, """
xip ref_in clk0 clk90 clk180 clk270 fb_clk iq_lead
+ duty0 duty90 duty180 duty270 vctrl_lo vctrl_hi vctrl
+ b0 b1 b2 b3 cpsel0 cpsel1 en pump_en rstb hold holdb duty_clk mon_clk
+ 0 0 0 0 0 trimhigh
+ 0 0 0 0 0 trimhigh
+ 0 0 0 0 0 trimhigh
+ 0 0 0 0 0 trimhigh
+ vdd 0 donq""", "* SERIALIZER LOADS", *loads,
                      "* Each converter's keeper latch starts with pa high and pb low: at DC its input inverters",
                      "* rest at their trip points, which leaves the latch's state to the solver (cml2cmos-dc-latch.md).",
                      *(f".ic v(xip.{name}.pa)={vdd} v(xip.{name}.pb)=0" for name in CONVERTERS)])


TRANSISTOR_INCLUDES = ("netlists/qvco.spice", "netlists/donq.spice")
CONVERTERS = ("xconv0", "xconv180", "xconv90", "xconv270", "xconvdiv", "xconvdummy")  # cml2cmos in donq.spice


def transistor_run(sim, name, band, code, vpreset, pump_on, ref_edges, stop, saves, until_fb=False):
    vdd = sim.corner.vdd
    period = np.median(np.diff(ref_edges)) if len(ref_edges) > 1 else 1 / FREF_LOOP
    body = whole_ip(vdd, band, code, vdd if pump_on else 0, hold=False) + f"""
* REFERENCE
* Off chip: a 50 ohm driver with 200 ps edges into the pad.
vref refsrc 0 {pwl(clock(ref_edges, vdd, period / 2)) if len(ref_edges) else 0}
rref refsrc ref_in 50
cpad ref_in 0 1p
vrstb rstb 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 50e-12:.4e} {vdd})

* vctrl starts from its preset on both filter nodes, the detector idle and the dynamic divider
* nodes low.
.ic v(vctrl)={vpreset:.5f} v(xip.xlpf.zero)={vpreset:.5f}
.ic v(xip.xpfd.uqb)={vdd} v(xip.xpfd.dqb)={vdd} v(xip.xdiv4.q1)=0 v(xip.xdiv4.q2)=0
{KICK.format(node="xip.ip")}
* Gmin stepping goes ahead of source stepping, as in tloop, whose first operating point failed
* source stepping alone on changes of a few percent in unrelated devices.
.options method=trap sparse itl1=500 itl4=40
.control
save {' '.join(saves)}
{f"stop when v(fb_clk) > {0.85 * vdd:.3f}" if until_fb else ""}
tran {{first}} {stop:.4e} 0 {STEP:.3e}
set filetype=binary
write {name}.raw
.endc
"""
    includes = [ROOT / path for path in TRANSISTOR_INCLUDES] + [sim.standard_cell()]
    sim.run(name, f"whole IP, {name}", body, includes)
    return sim.raw(name)



# BEHAVIOURAL LOOP

def model_loop(sim, name, table, pump_current, code, filt, c2, fref, arrivals, first_fb, stop, div_delay,
               transistors=False, source_delay=0.0, extra_load=0.0, c_vctrl=0.0, boost=0.0):
    """The fitted oscillator in a loop, with behavioural or transistor detector, pump and filter.

    arrivals are the reference's rising edges at the detector, and first_fb is where the
    oscillator puts its first divided edge.
    """
    vdd = sim.corner.vdd
    target = N * fref
    vpreset = table.vctrl_for(target, *WINDOW)
    omega = 2 * np.pi * target
    phase0 = -omega * (first_fb - div_delay)
    grid = [0.0, *STAIR, vdd]
    card = fit.model_card("qvco_fit", [table], grid, phase0=float(phase0), phases_on=0,
                          div_delay=float(div_delay), c_vctrl=float(c_vctrl))
    period = 1 / fref
    if transistors:
        blocks = f"""
vref refsrc 0 {pwl(clock(np.asarray(arrivals) - source_delay, vdd, period / 2))}
rref refsrc ref_in 50
cpad ref_in 0 1p
xbias ibias_vco ibias_cmli ibias_cmlq ibias_cp vb0 vb1 vb2 vdd vdd 0 bias
xrefbuf ref_in refp vdd 0 refbuf
cwref refp 0 20f $ wire
cwfb fbp 0 20f $ wire
xpfd refp fbp up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vctrl ibias_cp vdd cpsel0 cpsel1 vdd 0 cp
xlpf vctrl 0 lpf
cload vctrl 0 {extra_load:.4e} $ hold switch, monitor inputs and wire, measured
.ic v(xpfd.uqb)={vdd} v(xpfd.dqb)={vdd} v(vctrl)={vpreset:.5f} v(xlpf.zero)={vpreset:.5f}
"""
        includes = []
    else:
        blocks = f"""
vref refp 0 {pwl(clock(arrivals, vdd, period / 2))}
xpfd refp fbp up upb dn dnb vdd 0 pfd_beh
xcp up upb dn dnb vctrl ibias_cp vdd cpsel0 cpsel1 vdd 0 cp_beh i{code}={pump_current:.5e}
+ boost={boost:.5f} tau={PULSE_TAU}
rf vctrl zero {filt.r:.5e}
cf1 zero 0 {filt.c1:.5e}
cf2 vctrl 0 {c2:.5e}
.ic v(vctrl)={vpreset:.5f} v(zero)={vpreset:.5f} v(xpfd.u)=0 v(xpfd.d)=0
"""
        includes = [ROOT / "model/pfd_beh.spice", ROOT / "model/cp_beh.spice"]
    sel = bits(code, 2)
    body = f"""
vdd vdd 0 {{vdd}}
vsel0 cpsel0 0 {vdd * sel[0]}
vsel1 cpsel1 0 {vdd * sel[1]}
{band_sources(table.band, vdd)}
nvco ip in qp qn fbp vctrl b0 b1 b2 b3 vdd 0 qvco_fit
{card}
{blocks}
.options method=trap
.control
save v(refp) v(fbp) v(vctrl)
tran 10p {stop:.4e} 0
set filetype=binary
write {name}.raw
.endc
"""
    sim.run(name, f"fitted loop, {name}", body, includes, kit=transistors)
    return sim.raw(name), vpreset


# FIGURES

def run_model(sim, out):
    vdd = sim.corner.vdd
    pump_value = pump_register()

    # BANDS
    bands, _ = acceptable_bands(sim)
    tables = {band: band_table(sim, band) for band in bands}
    for band, table in tables.items():
        out.comment(f"band {band:2d} " + " ".join(f"{f / 1e9:.5f}" for f in table.frequency)
                    + f" GHz at {', '.join(f'{v:g}' for v in STAIR)} V, settled within "
                    + f"{np.max(sim.stairs[band][0].remainder) / 1e6:.3f} MHz, step {sim.stairs[band][1] * 1e12:.2f} ps")

    # PUMP AND FILTER
    noise_band = nearest_band(tables, N * FREF_NOISE)
    noise_vctrl = tables[noise_band].vctrl_for(N * FREF_NOISE, *WINDOW)
    noise_code = fit.pump_code(pump_value, noise_band)
    pump = measure_pump(sim, noise_code, noise_vctrl, model=True)
    filt = measure_filter(sim, noise_band, noise_code, noise_vctrl)
    report_pump(out, pump, pump_value)
    report_filter(out, filt)

    # LOOP
    # A band that tunes backward at an acceptable lock point has no bandwidth there. The bench
    # goes on with the other bands and its other measurements, and fails at the end.
    backward = []
    for band in sorted(tables):
        extremes = fit.lock_extremes(tables[band], WINDOW, SPAN)
        if extremes is None:
            continue
        code = fit.pump_code(pump_value, band)
        icp = pump.effective(code)
        if extremes[0].kvco <= 0:
            backward.append(f"band {band} tunes backward at an acceptable lock point ({extremes[0].kvco / 1e6:.1f} MHz/V "
                            f"between {extremes[0].low:.3f} and {extremes[0].high:.3f} V)")
            out.comment(backward[-1] + ", so no bandwidth is printed for this band")
            continue
        # A band with one acceptable segment has one Kvco, printed once.
        labelled = [("only", extremes[0])] if extremes[0] == extremes[1] else zip(("least", "greatest"), extremes)
        for label, point in labelled:
            c2 = filt.c2_total(tables[band].load_at(point.vctrl))
            try:
                bw = loop.bandwidth_3db(icp, filt.r, filt.c1, c2, N, point.kvco)
                peak = loop.peaking_db(icp, filt.r, filt.c1, c2, N, point.kvco)
            except ValueError as error:
                raise BenchError(f"band {band}, Kvco {point.kvco / 1e6:.1f} MHz/V: {error}") from None
            out.comment(f"band {band}, {label} Kvco {point.kvco / 1e6:.1f} MHz/V at {point.low:.3f} to {point.high:.3f} V, "
                        f"code {code}, charge slope {icp * 1e6:.1f} uA, C2 {c2 * 1e12:.3f} pF")
            out.figure("bw_mhz", bw / 1e6, 3)
            out.figure("peaking_db", peak, 3)

    # DIVIDER AND CONVERTERS
    delay, duty, duties = measure_divider_and_duty(sim, noise_band, noise_vctrl)
    out.comment(f"divider: {delay * 1e12:.1f} ps from the I tank's rising crossing to fb_clk")
    out.comment("clk0 duty (%) at trim codes " + ", ".join(f"{c}: {d:.2f}" if np.isfinite(d) else f"{c}: not read" for c, d in zip(TRIM_CODES, duties))
                + (f"; line {duty.at_zero:.3f} % at code 0 and {duty.step:.4f} % a code, {duty.worst:.3f} % off it at worst"
                   if duty else "; too few switching codes for a line"))

    # MODEL CARD
    grid = [0.0, *STAIR, vdd]
    out.comment("fitted oscillator (true frequencies, time step taken out):")
    for line in fit.model_card(f"qvco_{sim.corner.name}", [tables[b] for b in sorted(tables)], grid,
                               div_delay=float(delay)).splitlines():
        out.comment("  " + line)

    # The noise budget at tt runs beside the cold starts, since neither needs the other.
    with ThreadPoolExecutor(max_workers=1) as pool:
        budget = pool.submit(noise_budget, sim, pump, noise_code, filt, tables[noise_band], noise_vctrl) \
            if sim.corner.name == "tt" else None

        # COLD START
        # A cold start of the fitted model with the logic of rtl/ through d_cosim, at 95.3 MHz,
        # 100 MHz and a band boundary. A start that ends in cal_fail prints no lock time, and the
        # bench fails at the end.
        starts = {}
        if duty is None:
            backward.append("cold start: the converters gave too few switching trim codes for a duty line, so no cold start was run")
        plant = None if duty is None else {
            "vdd": vdd,
            "bands": {band: list(zip(table.vctrl, table.frequency)) for band, table in tables.items()},
            "pump_current": [pump.model.current * pump.scale(code) for code in range(4)],
            "pump_boost": pump.model.boost,
            "pump_tau": pump.model.tau,
            "vctrl_load": filt.others + tables[noise_band].load_at(noise_vctrl),
            "div_delay": float(delay),
            "duty": {"at_zero": duty.at_zero, "step": duty.step},
        }
        try:
            if plant is not None:
                (sim.corner.folder / "coldstart").mkdir(exist_ok=True)
                (sim.corner.folder / "coldstart/plant.json").write_text(json.dumps(
                    {**plant, "source": f"model bench at {sim.corner.name}"}, indent=1, default=float) + "\n")
                starts = lock_times(sim.corner.header, sim.corner.netlist, sim.corner.folder / "coldstart", plant,
                                    osdi=sim.corner.osdi)
        except ColdStartError as error:
            starts = error.results or {}
            backward.append(f"cold start: {error}")
        if starts:
            first = next(iter(starts.values()))
            out.comment(f"cold start: vctrl_ref holds {first['hold_v']:.4f} V with taps at {first['vlo_v']:.4f} and "
                        f"{first['vhi_v']:.4f} V (schematic), iq_q {first['iq']} from the model's phases")
        for figures in starts.values():
            out.comment(f"cold start at {figures['fref_mhz']:.4f} MHz: band {figures['band']}, vctrl {figures['vctrl_v']:.4f} V, "
                        f"{figures['restarts']} restarts, phase criterion from {figures['phase_lock_us']:.3f} us, "
                        f"lock with cal_done from {figures['lock_bit_us']:.3f} us, {figures['held_cycles']} cycles held, "
                        f"trims {figures['trims']} (model, logic from rtl/)")
            out.figure("lock_time_us", figures["lock_time_us"], 3)
            out.figure("lock_bit_early", figures["lock_bit_early"], 0)
            sim.cpu[f"coldstart {figures['fref_mhz']:.1f}"] = figures["cpu_s"]

    # JITTER
    if budget is not None:
        report_jitter(out, budget.result())

    if backward:
        raise BenchError("; ".join(backward))


def run_errors(waves, ref, fb, vdd):
    refs = crossings(waves.time, waves[ref], vdd / 2, "rise", name=ref)
    fbs = crossings(waves.time, waves[fb], vdd / 2, "rise", name=fb)
    return fit.edge_errors(refs, fbs, CYCLES + 1)


def pump_register():
    try:
        return fit.pump_default(REGS.read_text())
    except OSError as error:
        raise BenchError(f"{REGS}: {error.strerror}, so the pump codes are unknown") from None


def nearest_band(tables, target):
    usable = {}
    for band, table in tables.items():
        try:
            usable[band] = abs(table.vctrl_for(target, *WINDOW) - 0.85)
        except MeasureError:
            continue
    if not usable:
        raise BenchError(f"no measured band reaches {target / 1e9:.4f} GHz inside {WINDOW[0]} to {WINDOW[1]} V")
    return min(usable, key=usable.get)


def report_pump(out, pump, pump_value=None):
    if pump_value is not None:
        out.comment(f"PUMP_DEFAULT 8'h{pump_value:02x}: codes " + ", ".join(
            f"bands {4 * q}-{4 * q + 3}: {(pump_value >> 2 * q) & 3}" for q in range(4)))
    code = pump.reference_code
    out.comment(f"detector and pump, code {code}: charge slope {pump.slope.slope * 1e6:.1f} uA near zero "
                f"({pump.slope.slope / PUMP_NOMINAL[code]:.3f} of nominal), {pump.slope.far * 1e6:.1f} uA over +-100 ps, "
                f"static offset {pump.slope.offset * 1e12:.2f} ps, reference path {pump.source_delay * 1e12:.1f} ps")
    out.comment("pump currents up/down (uA): " + ", ".join(
        f"code {c} {up * 1e6:.1f}/{dn * 1e6:.1f}" for c, (up, dn) in pump.currents.items()))
    if pump.model is not None:
        out.comment("fitted cp_beh: " + ", ".join(
            f"i{c} = {pump.model.current * pump.scale(c) * 1e6:.1f} uA" for c in range(4))
            + f", boost {pump.model.boost:.3f}, tau {pump.model.tau * 1e12:.0f} ps")


def report_filter(out, filt):
    out.comment(f"filter: R {filt.r / 1e3:.3f} kohm, C1 {filt.c1 * 1e12:.3f} pF, C2 drawn {filt.c2 * 1e12:.4f} pF, "
                f"other load on vctrl {filt.others * 1e15:.1f} fF (small-signal, pump output {filt.pump * 1e15:.1f} fF)")


def noise_budget(sim, pump, code, filt, table, vctrl):
    try:
        from donq.noise import estimate
    except ImportError as error:
        raise BenchError(f"the noise budget can't be loaded ({error})") from None
    kvco = float(np.interp(vctrl, table.vctrl[:-1] + np.diff(table.vctrl) / 2, table.slopes))
    icp = PUMP_NOMINAL[code]
    c2 = filt.c2_total(table.load_at(vctrl))
    settings = dict(icp=icp, gain=pump.effective(code) / icp, r=filt.r, c1=filt.c1, c2=c2, n=N, kvco=kvco, fref=FREF_NOISE)
    folder = sim.corner.folder / "noise"
    folder.mkdir(exist_ok=True)
    try:
        result = estimate(sim.corner.header, sim.corner.netlist, folder, settings)
        float(result["jitter_ps"])
    except Exception as error:
        raise BenchError(f"the noise budget failed: {type(error).__name__}: {error}") from None
    with sim._lock:
        sim.cpu["noise"] = float(result.get("cpu_s", 0.0))
    return result


def report_jitter(out, result):
    out.comment("jitter estimate from simulated sensitivities and device noise, not from a noiseless transient: "
                + ", ".join(f"{name} {value:.3f} ps" for name, value in result.get("jitter_by_source_ps", {}).items()))
    out.figure("jitter_ps", float(result["jitter_ps"]), 3)


def measure_divider_and_duty(sim, band, vctrl):
    """Divider delay and one converter's duty over a trim staircase, with the real phase loads."""
    vdd = sim.corner.vdd
    start = 12e-9
    stop = start + len(TRIM_CODES) * TRIM_DWELL
    trims = []
    for bit in range(6):
        points = [(0.0, vdd * ((TRIM_CODES[0] >> bit) & 1))]
        for k, code in enumerate(TRIM_CODES[1:]):
            edge = start + k * TRIM_DWELL
            points += [(edge, points[-1][1]), (edge + 50e-12, vdd * ((code >> bit) & 1))]
        trims.append(f"vt{bit} t{bit} 0 {pwl(points)}")
    loads = []
    for phase in ("0", "180"):
        loads += [f"xl{phase}{k} clk{phase} 0 0 vdd vdd nl{phase}{k} sky130_fd_sc_hd__clkinv_2" for k in "abc"]
        loads += [f"cw{phase} clk{phase} 0 40f $ wire", f"xdd{phase} clk{phase} avg{phase} mid{phase} vdd 0 duty_det",
                  f"xiq{phase} clk{phase} vdd 0 iq_dummy"]
    body = OSCILLATOR.format(bands=band_sources(band, vdd)) + f"""
vc vctrl 0 {vctrl:.4f}
{chr(10).join(trims)}
vmidcode mid 0 {vdd}
xconv0 oip oin clk0 t0 t1 t2 t3 t4 t5 vdd 0 cml2cmos
xconv180 oin oip clk180 t0 t1 t2 t3 t4 t5 vdd 0 cml2cmos
xconvdiv oip oin divclk 0 0 0 0 0 mid vdd 0 cml2cmos
cwdiv divclk 0 10f $ wire
xdiv4 divclk div4 div4b vdd 0 div4_tspc
xdiv8 div4 fb_clk rstb vdd 0 div8_static
vrstb rstb 0 pwl(0 0 2n 0 2.05n {vdd})
cwfb fb_clk 0 20f $ wire
vrefoff refoff 0 0
xpfd refoff fb_clk up upb dn dnb vdd 0 pfd
* Q side: three converter inputs on each output
coqp oqp 0 26f
coqn oqn 0 26f
{chr(10).join(loads)}
{KICK.format(node="ip")}
.ic v(xdiv4.q1)=0 v(xdiv4.q2)=0
* Each converter's keeper latch starts with pa high and pb low (cml2cmos-dc-latch.md).
.ic v(xconv0.pa)={vdd} v(xconv0.pb)=0 v(xconv180.pa)={vdd} v(xconv180.pb)=0 v(xconvdiv.pa)={vdd} v(xconvdiv.pb)=0
.options method=trap sparse itl1=500 gminsteps=0 itl4=40
.control
save v(ip) v(in) v(divclk) v(div4) v(fb_clk) v(clk0)
tran {{first}} {stop:.4e} 0 {STEP:.3e}
set filetype=binary
write divider.raw
.endc
"""
    includes = [ROOT / "netlists/qvco.spice", sim.standard_cell()]
    sim.run("divider", "divider delay and converter duty", body, includes)
    waves = sim.raw("divider")
    time = waves.time
    level = vdd / 2
    tank = crossings(time, waves["v(ip)"] - waves["v(in)"], 0.0, "rise", name="tank")
    divclk = crossings(time, waves["v(divclk)"], level, "rise", name="divclk")
    div4 = crossings(time, waves["v(div4)"], level, "rise", name="div4")
    fb = crossings(time, waves["v(fb_clk)"], level, "rise", name="fb_clk")
    delay = fit.stage_delay(tank, divclk) + fit.stage_delay(divclk, div4) + fit.stage_delay(div4, fb)
    duties = []
    for k in range(len(TRIM_CODES)):
        end = start + k * TRIM_DWELL
        inside = (time >= end - 1.5e-9) & (time <= end)
        duties.append(_duty(time[inside], waves["v(clk0)"][inside], level))
    # The line takes only the codes at which clk0 switches.
    switching = [(code, duty) for code, duty in zip(TRIM_CODES, duties) if 0 < duty < 100]
    line = fit.duty_line(*zip(*switching)) if len(switching) >= 3 else None
    return delay, line, duties


def _duty(time, values, level):
    """Duty of clk0 in percent, 0 or 100 where it never crosses level in the window, NaN where
    it crosses too seldom to read."""
    if np.max(values) < level:
        return 0.0
    if np.min(values) >= level:
        return 100.0
    rises = crossings(time, values, level, "rise", name="clk0")
    falls = crossings(time, values, level, "fall", name="clk0")
    if len(rises) < 3:
        return float("nan")
    high = [falls[falls > rise][0] - rise for rise in rises[:-1] if np.any(falls > rise)]
    return 100 * np.mean(high) / np.mean(np.diff(rises))


# LOOP BENCH

def run_loop(sim, out):
    vdd = sim.corner.vdd
    pump_value = pump_register()

    # LOCK POINT
    band = lock_band(sim, FREF_LOOP)
    table = band_table(sim, band)
    stair, h = sim.stairs[band]
    target = N * FREF_LOOP
    vmodel = table.vctrl_for(target, *WINDOW)
    # The transistor runs take the same maximum step as the staircase, so the band as
    # simulated gives their preset directly.
    simulated = fit.Band(band, table.vctrl, stair.frequency)
    vpreset = simulated.vctrl_for(target, *WINDOW)
    code = fit.pump_code(pump_value, band)
    out.comment(f"lock point: band {band} at {FREF_LOOP / 1e6:.1f} MHz, code {code}, model vctrl {vmodel:.4f} V, "
                f"transistor preset {vpreset:.4f} V at {STEP * 1e12:.0f} ps steps (effective {h * 1e12:.2f} ps)")
    out.comment(f"band {band} " + " ".join(f"{f / 1e9:.5f}" for f in table.frequency)
                + f" GHz (true) at {', '.join(f'{v:g}' for v in STAIR)} V")

    # DETECTOR AND PUMP
    pump = measure_pump(sim, code, vmodel, model=True)
    report_pump(out, pump)
    filt = measure_filter(sim, band, code, vmodel)
    c_vco = table.load_at(vmodel)
    c2 = filt.c2_total(c_vco)
    report_filter(out, filt)
    out.comment(f"C2 at the lock point {c2 * 1e12:.4f} pF with {c_vco * 1e15:.1f} fF of varactors (large-signal)")

    # FIRST PASS
    # The pump is off and no reference runs, so fb_clk shows where the loop would sit. The
    # pass stops once fb_clk has risen.
    first = transistor_run(sim, "first", band, code, vpreset, False, [], FIRST_PASS,
                           ["v(fb_clk)", "v(xip.ip)", "v(xip.in)", "v(xip.divclk)", "v(xip.div4)"], until_fb=True)
    fb = crossings(first.time, first["v(fb_clk)"], vdd / 2, "rise", name="fb_clk")
    tank = crossings(first.time, first["v(xip.ip)"] - first["v(xip.in)"], 0.0, "rise", name="tank")
    divclk = crossings(first.time, first["v(xip.divclk)"], vdd / 2, "rise", name="divclk")
    div4 = crossings(first.time, first["v(xip.div4)"], vdd / 2, "rise", name="div4")
    div_delay = fit.stage_delay(tank, divclk) + fit.stage_delay(divclk, div4) + fit.stage_delay(div4, fb)
    out.comment(f"first pass: fb_clk first rises at {fb[0] * 1e9:.4f} ns, divider delay {div_delay * 1e12:.1f} ps")

    # TRANSISTOR RUNS
    # The reference is placed on the fb_clk edges of the first pass, and the stepped
    # run's reference comes PHASE_STEP later from its first edge on.
    period = 1 / FREF_LOOP
    edges = fb[0] - pump.source_delay + period * np.arange(CYCLES + 1)
    stop = fb[0] + CYCLES * period + 0.6e-9
    saves = ["v(xip.refp)", "v(fb_clk)", "v(xip.divclk)", "i(vdd)", "v(vctrl)"]
    # The two runs are independent, so they go side by side, one thread each. Sequential, they
    # took two thirds of the bench's time at fast.
    with ThreadPoolExecutor(max_workers=2) as pool:
        held = pool.submit(transistor_run, sim, "locked", band, code, vpreset, True, edges, stop, saves)
        stepped = pool.submit(transistor_run, sim, "stepped", band, code, vpreset, True, edges + PHASE_STEP, stop,
                              saves[:2])
        held, stepped = held.result(), stepped.result()
    err_a = run_errors(held, "v(xip.refp)", "v(fb_clk)", vdd)
    err_b = run_errors(stepped, "v(xip.refp)", "v(fb_clk)", vdd)
    fbs = crossings(held.time, held["v(fb_clk)"], vdd / 2, "rise", name="fb_clk")
    vco = crossings(held.time, held["v(xip.divclk)"], vdd / 2, "rise", name="divclk")
    count_error, counts = fit.count_error(vco, fbs, N, CYCLES)
    power = fit.mean_power(held.time, held["i(vdd)"], vdd, held.time[-1] - 5 * period)
    drift = err_a[1] - err_a[0]
    out.comment(f"locked run: phase error {err_a[0] * 1e12:+.2f} ps at the first edge and {err_a[CYCLES] * 1e12:+.2f} ps "
                f"{CYCLES} cycles later, {drift * 1e12:+.2f} ps over the first cycle "
                f"({-drift / period * N * FREF_LOOP / 1e6:+.3f} MHz), VCO cycles per divided cycle {counts.min()} to {counts.max()}, "
                f"vctrl {held['v(vctrl)'][-1]:.4f} V at the end against the {vpreset:.4f} V preset")

    # MODEL
    # Against the transistor runs the model takes the band as simulated at their step, so that
    # it locks at the same vctrl and sees the same Kvco.
    arrivals = edges + pump.source_delay
    fitted = dict(pump_current=pump.model.current * pump.scale(code), boost=pump.model.boost)
    model_a, _ = model_loop(sim, "model_locked", simulated, code=code, filt=filt, c2=c2, fref=FREF_LOOP,
                            arrivals=arrivals, first_fb=fb[0], stop=stop, div_delay=div_delay, **fitted)
    model_b, _ = model_loop(sim, "model_stepped", simulated, code=code, filt=filt, c2=c2, fref=FREF_LOOP,
                            arrivals=arrivals + PHASE_STEP, first_fb=fb[0], stop=stop, div_delay=div_delay, **fitted)
    merr_a = run_errors(model_a, "v(refp)", "v(fbp)", vdd)
    merr_b = run_errors(model_b, "v(refp)", "v(fbp)", vdd)
    steps = fit.step_figures(err_a, err_b, merr_a, merr_b, -PHASE_STEP, CYCLES)
    model_difference = (merr_b - merr_a)[:CYCLES + 1]
    out.comment("phase step, transistors/model (ps): " + " ".join(
        f"{a * 1e12:.1f}/{b * 1e12:.1f}" for a, b in zip(steps.difference, model_difference)))

    # SETTLING RUN
    settle_arrivals = 2e-9 + period * np.arange(SETTLE_CYCLES)
    settle, vstart = model_loop(sim, "settle", table, pump_current=0.0, code=code, filt=filt, c2=c2, fref=FREF_LOOP,
                                arrivals=settle_arrivals, first_fb=settle_arrivals[0] + START_ERROR,
                                stop=settle_arrivals[-1] + period / 2, div_delay=div_delay, transistors=True,
                                source_delay=pump.source_delay, extra_load=filt.others - filt.pump, c_vctrl=c_vco)
    lock = lock_cycles(settle.time, settle["v(refp)"], settle["v(fbp)"], settle["v(vctrl)"], vdd / 2)
    out.comment(f"settling run: band {band}, vctrl preset {vstart:.4f} V, first error {lock.errors[0] * 1e12:.1f} ps, "
                f"{len(lock.edges)} cycles, held error {np.mean(lock.errors[-max(lock.held, 1):]) * 1e12:.2f} ps")

    out.comment("settling run: fitted oscillator and dividers, transistor refbuf, pfd, cp, lpf and bias (model and schematic)")
    out.figure("settle_hold_cycles", lock.held, 0)
    out.comment("whole IP on transistors (schematic)")
    out.figure("tr_count_err", count_error, 0)
    out.figure("tr_phase_shrink_pct", steps.shrink_pct, 2)
    out.comment("model against the transistor runs")
    out.figure("step_agree_err_pct", steps.agree_pct, 2)
    out.comment("whole IP on transistors, last five reference cycles of the locked run (schematic)")
    out.figure("power_mw", power * 1e3, 3)


# OUTPUT

class Output:
    def __init__(self):
        self.lines = []

    def comment(self, text):
        self.lines.append(f"# {text}")

    def figure(self, name, value, digits):
        if not np.isfinite(value):
            raise BenchError(f"{name} came out as {value}")
        self.lines.append(f"{name} = {round(float(value), digits) + 0.0:.{digits}f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "loop"):
        print("usage: model.py model|loop (run by signoff with its SIGNOFF_ variables)", file=sys.stderr)
        return 2
    out = Output()
    sim = None
    failure = None
    try:
        sim = Simulator(Corner.from_environment())
        (run_model if argv[1] == "model" else run_loop)(sim, out)
    except (BenchError, MeasureError, WaveformError) as error:
        failure = error
    if sim is not None:
        out.comment(f"cpu: {sum(sim.cpu.values()):.1f} s in {sim.runs} ngspice runs, one thread each ("
                    + ", ".join(f"{name} {seconds:.1f}" for name, seconds in sim.cpu.items()) + ")")
        out.lines.append(f"cpu_s = {sum(sim.cpu.values()):.1f}")
    # Every figure printed was measured in full, but a failure anywhere fails the run.
    print("\n".join(out.lines))
    if failure is not None:
        print(f"model.py: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
