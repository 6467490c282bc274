import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from donq import loop as loop_equations
from donq.command import run_deck
from donq.measure import MeasureError, crossings
from donq.waveform import WaveformError, read_raw, read_raw_plots

ROOT = Path(__file__).resolve().parent.parent
OSCILLATOR_LEVEL = ROOT / "netlists" / "qvco.spice"

LOOP_KEYS = ("icp", "gain", "r", "c1", "c2", "n", "kvco", "fref")
OFFSET_RANGE = (10e3, 40e6)  # Hz, the integration band

# LOCK POINT SEARCH
SEARCH_VCTRL = 0.85  # V, vctrl is held here during the band search
SEARCH_STEPS = 100  # steps a cycle, as the vco bench
SEARCH_CYCLES = 22  # the frequency is read over the last ten
KVCO_SPAN = 0.05  # V either side of the lock point
BANDS = 16

# KICKS
KICK_NODES = ("ip", "si", "ti")
KICKS = 12  # per node
KICK_SPACING = 7  # cycles
KICK_CHARGE = 5e-15  # C, about 1 % of the tank charge swing
KICK_WIDTH = 2e-12
KICK_STEPS = 200
WARM_UP_CYCLES = 8
FIT_FROM = 4  # first cycle after a kick in the tail fit
RHO_GRID = np.linspace(0.30, 0.95, 131)

# PORTS OF THE FROZEN DECKS
# Every port is a kicked node or its image under the two symmetries of the core: swapping the
# sides of both tanks half a cycle later, and rotating I into Q a quarter cycle later.
PORTS = {
    "ip": ("ip", 0.0), "in": ("ip", np.pi), "qp": ("ip", -np.pi / 2), "qn": ("ip", np.pi / 2),
    "si": ("si", 0.0), "sq": ("si", -np.pi / 2), "ti": ("ti", 0.0), "tq": ("ti", -np.pi / 2),
}
TAIL_PORTS = ("si", "sq", "ti", "tq")
TAIL_WEIGHTS = (1.0, 2.0, 4.0, 8.0)  # powers of two, so a strap between two tail ports still shows
HARMONICS = {"ip": (1, 2, 3, 4), "si": (2, 4), "ti": (2, 4)}
PHASES = 16
WEIGHT_SCALE = 1e-15  # weights are written to the decks in rad per fC
NOISE_POINTS = 5  # per decade
SIGN_AGREEMENT = 0.9

# REFERENCE
REFERENCE_DBC = -135.0  # at 10 kHz
REFERENCE_FLOOR_DBC = -150.0

# DETECTOR RUN
EDGE = 200e-12
PFD_CYCLES = 2
PFD_STEP = 5e-12

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class NoiseError(RuntimeError):
    pass


# NGSPICE

@dataclass
class Runs:
    folder: Path
    cpu: dict = field(default_factory=dict)  # seconds of ngspice CPU by stage

    def run(self, name, deck, stage, outputs):
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        log, seconds = run_deck(self.folder, name, deck, outputs=outputs, error=NoiseError)
        self.cpu[stage] = self.cpu.get(stage, 0.0) + seconds
        return log


def _raw(path):
    try:
        return read_raw(path)
    except WaveformError as error:
        raise NoiseError(str(error)) from None


# NETLIST PORTS

def subckt_ports(text, name):
    """Port names of subcircuit name in netlist text, continuation lines included."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            ports = fields[2:]
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port.lower() for port in ports if "=" not in port]
    raise NoiseError(f"no subcircuit {name} in the netlist")


def subckt_body(text, name):
    body = []
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            inside = True
            continue
        if inside and fields and fields[0].lower() == ".ends":
            return body
        if inside:
            body.append(line)
    raise NoiseError(f"no subcircuit {name} in the netlist")


def instance(label, name, text, nets):
    """An instance line of name whose ports are wired by nets, a dict keyed by port name."""
    ports = subckt_ports(text, name)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise NoiseError(f"{name} has ports {', '.join(missing)} that the noise decks do not wire")
    return f"{label} {' '.join(nets[port] for port in ports)} {name}"


@dataclass(frozen=True)
class Netlists:
    header: Path
    cells: Path
    cells_text: str
    level_text: str
    inner: dict  # coil port name to the net inside qvco
    varactor_gates: tuple  # nets of qvco_core that bias varactors
    core_label: str  # instance of qvco_core inside qvco
    level_cells: dict  # instance inside qvco to its cell

    @classmethod
    def read(cls, header, netlist):
        header, netlist = Path(header).resolve(), Path(netlist).resolve()
        for path in (header, netlist, OSCILLATOR_LEVEL):
            if not path.is_file():
                raise NoiseError(f"{path} is missing")
        cells_text = netlist.read_text()
        level_text = OSCILLATOR_LEVEL.read_text()
        for cell in ("qvco_core", "qvco_coils", "qvco_bias", "bias", "cml_buf", "cp", "lpf", "pfd", "refbuf"):
            subckt_ports(cells_text, cell)

        coils = subckt_ports(cells_text, "qvco_coils")
        inner = None
        core_label = None
        level_cells = {}
        for line in subckt_body(level_text, "qvco"):
            fields = line.split()
            if fields and fields[0].lower().startswith("x"):
                level_cells[fields[0].lower()] = fields[-1].lower()
            if fields and fields[0].lower().startswith("x") and fields[-1].lower() == "qvco_coils":
                inner = dict(zip(coils, [net.lower() for net in fields[1:-1]]))
            if fields and fields[0].lower().startswith("x") and fields[-1].lower() == "qvco_core":
                core_label = fields[0].lower()
        if core_label is None:
            raise NoiseError(f"{OSCILLATOR_LEVEL}: no qvco_core instance")
        if inner is None or any(port not in inner for port in TAIL_PORTS):
            raise NoiseError(f"{OSCILLATOR_LEVEL}: no qvco_coils instance with ports {', '.join(TAIL_PORTS)}")

        core_ports = set(subckt_ports(cells_text, "qvco_core"))
        gates = []
        for line in subckt_body(cells_text, "qvco_core"):
            fields = line.split()
            if fields and "cap_var" in line.lower() and fields[0].lower().startswith("x"):
                gate = fields[1].lower() if fields[1].lower() != "vctrl" else fields[2].lower()
                if gate not in core_ports and gate not in gates:
                    gates.append(gate)
        return cls(header, netlist, cells_text, level_text, inner, tuple(gates), core_label, level_cells)

    def block_of(self, generator):
        """Cell that a generator of the frozen oscillator copy xo belongs to."""
        path = generator.lower().split(".")
        if "xo" not in path[:3]:
            return "other"
        inner = path[path.index("xo") + 1:]
        if inner and inner[0] == "xvco":
            return self.level_cells.get(inner[1] if len(inner) > 1 else "", "qvco")
        return {"xbias": "bias", "xbufi": "cml_buf", "xbufq": "cml_buf", "xcpload": "cpload"}.get(inner[0] if inner else "", "other")

    def includes(self):
        return f".include {self.header}\n.include {self.cells}\n.include {OSCILLATOR_LEVEL}\n"

    def oscillator(self):
        """The oscillator with its bias, buffers and buffer loads, as a subcircuit for the decks."""
        vco = {port: port for port in ("ip", "in", "qp", "qn", "vctrl", "vb0", "vb1", "vb2", "ibias", "en", "vdd")}
        vco.update({f"bi{bit}": f"b{bit}" for bit in range(4)})
        vco.update({f"bq{bit}": f"b{bit}" for bit in range(4)})
        vco["vss"] = "0"
        bias = {"ibias_vco": "ibias", "ibias_cmli": "ibcmli", "ibias_cmlq": "ibcmlq", "ibias_cp": "ibcp",
                "vb0": "vb0", "vb1": "vb1", "vb2": "vb2", "en": "en", "vdd": "vdd", "vss": "0"}
        buffer_i = {"inp": "ip", "inn": "in", "outp": "oip", "outn": "oin", "ibias": "ibcmli", "vdd": "vdd", "vss": "0"}
        buffer_q = {"inp": "qp", "inn": "qn", "outp": "oqp", "outn": "oqn", "ibias": "ibcmlq", "vdd": "vdd", "vss": "0"}
        return "\n".join([
            ".subckt noise_osc vctrl b0 b1 b2 b3 ip in qp qn vdd",
            "ven en 0 {vdd}",
            instance("xbias", "bias", self.cells_text, bias),
            "xcpload ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the pump's input diode",
            instance("xvco", "qvco", self.level_text, vco),
            instance("xbufi", "cml_buf", self.cells_text, buffer_i),
            instance("xbufq", "cml_buf", self.cells_text, buffer_q),
            "* three cml2cmos inputs on each buffer output",
            "coip oip 0 26f", "coin oin 0 26f", "coqp oqp 0 26f", "coqn oqn 0 26f",
            ".ends noise_osc", ""])


def band_sources(band):
    return "\n".join(f"vb{bit} b{bit} 0 {{{(band >> bit) & 1}*vdd}}" for bit in range(4))


def copy_nets(copy):
    return " ".join(f"{copy}_{port}" for port in ("ip", "in", "qp", "qn"))


def node(copy, port, netlists):
    """Top-level name of a port of the oscillator copy."""
    if port in ("ip", "in", "qp", "qn"):
        return f"{copy}_{port}"
    return f"x{copy}.xvco.{netlists.inner[port]}"


# LOCK POINT

@dataclass(frozen=True)
class LockPoint:
    band: int
    vctrl: float  # V
    frequency: float  # Hz at vctrl, read by the search
    kvco: float  # Hz/V, measured across the lock point or given to the search
    searched: dict  # (band, vctrl) to Hz


def oscillator_frequency(runs, netlists, band, vctrl, target):
    period = 1 / target
    deck = "\n".join([
        f"noise budget: oscillator at band {band}, vctrl {vctrl:.4f} V",
        netlists.includes(), netlists.oscillator(),
        "vdd vdd 0 {vdd}", f"vc vctrl 0 {vctrl:.6f}", band_sources(band),
        f"xo vctrl b0 b1 b2 b3 {copy_nets('o')} vdd noise_osc",
        ".ic v(o_ip)=0.86 v(o_in)=0.84",
        "* A first step of 0.03 ps keeps the varactor model inside the range of its cosh.",
        ".options method=trap sparse itl1=500 gminsteps=0 itl4=40",
        ".control", "save v(o_ip) v(o_in)",
        f"tran 0.03p {SEARCH_CYCLES * period:.6e} 0 {period / SEARCH_STEPS:.6e}",
        "write search.raw", ".endc", ".end", ""])
    name = f"search_b{band:02d}_v{round(vctrl * 1e4):05d}"
    runs.run(name, deck, "lock point", ["search.raw"])
    waves = _raw(runs.folder / "search.raw")
    try:
        rises = crossings(waves.time, waves["o_ip"] - waves["o_in"], 0.0, "rise", name=name)
    except MeasureError as error:
        raise NoiseError(f"{name}: {error}") from None
    if len(rises) < 12:
        raise NoiseError(f"{name}: the oscillator made {len(rises)} cycles in {SEARCH_CYCLES} periods")
    return 10 / (rises[-1] - rises[-11])


def find_lock_point(runs, netlists, target, kvco=None):
    """Band and vctrl where the oscillator meets target, found as the band search and the loop would.

    With kvco (Hz/V) given, vctrl is one step of that slope from the search voltage. Without it,
    a secant step is taken and Kvco is measured across the lock point.
    """
    searched = {}

    def measure(band, vctrl):
        key = (band, round(vctrl, 4))
        if key not in searched:
            searched[key] = oscillator_frequency(runs, netlists, band, vctrl, target)
        return searched[key]

    # Binary search from the MSB, then the neighbour
    code = 0
    for bit in (8, 4, 2, 1):
        if measure(code | bit, SEARCH_VCTRL) > target:
            code |= bit
    candidates = [code] + ([code + 1] if code + 1 < BANDS else [])
    band = min(candidates, key=lambda c: abs(measure(c, SEARCH_VCTRL) - target))
    start = measure(band, SEARCH_VCTRL)

    if kvco is not None:
        vctrl = SEARCH_VCTRL + (target - start) / kvco
        frequency = target
    else:
        step = 0.1 if start < target else -0.1
        slope = (measure(band, SEARCH_VCTRL + step) - start) / step
        if slope <= 0:
            raise NoiseError(f"band {band} does not tune upward at {SEARCH_VCTRL} V ({slope / 1e6:.1f} MHz/V)")
        guess = SEARCH_VCTRL + (target - start) / slope
        low, high = guess - KVCO_SPAN, guess + KVCO_SPAN
        f_low, f_high = measure(band, low), measure(band, high)
        kvco = (f_high - f_low) / (high - low)
        if kvco <= 0:
            raise NoiseError(f"band {band} does not tune upward near {guess:.3f} V")
        vctrl = low + (target - f_low) / kvco
        frequency = f_low + kvco * (vctrl - low)
    if not 0.4 <= vctrl <= 1.3:
        raise NoiseError(f"the lock point of band {band} falls at {vctrl:.3f} V, outside 0.4 to 1.3 V")
    return LockPoint(band, vctrl, frequency, kvco, searched)


# IMPULSE SENSITIVITY

def phase_samples(time, reference, kicked, period):
    """Phase of a kicked copy against the reference at each crossing, in radians.

    reference and kicked are (I, Q) pairs of differential voltages. The rising and falling
    zero crossings of both give samples, so the sample times and phases come back in time order.
    An advance of the kicked copy reads positive.
    """
    times, phases = [], []
    for ref, kick, name in zip(reference, kicked, ("I", "Q")):
        for edge in ("rise", "fall"):
            try:
                ref_edges = crossings(time, ref, 0.0, edge, name=f"reference {name}")
                kick_edges = crossings(time, kick, 0.0, edge, name=f"kicked {name}")
            except MeasureError as error:
                raise NoiseError(str(error)) from None
            count = min(len(ref_edges), len(kick_edges))
            if abs(len(ref_edges) - len(kick_edges)) > 1 or count < 2:
                raise NoiseError(f"{name}: {len(kick_edges)} kicked against {len(ref_edges)} reference crossings")
            shift = kick_edges[:count] - ref_edges[:count]
            if np.any(np.abs(shift) > period / 4):
                raise NoiseError(f"{name}: the kicked copy moved more than a quarter period from the reference")
            times.append(ref_edges[:count])
            phases.append(-2 * np.pi * shift / period)
    times = np.concatenate(times)
    order = np.argsort(times)
    return times[order], np.concatenate(phases)[order]


def kick_responses(times, phases, kicks, period, spacing=KICK_SPACING, fit_from=FIT_FROM):
    """Settled phase step of each kick, and the per-cycle decay of the tail it was fitted with.

    Between two kicks the phase, averaged over each cycle, is taken as C + A·ρ^n for cycles
    fit_from to spacing - 1 after the kick, with one ρ for the whole record, and the step of a
    kick is its C less the C of the kick before. The tail left by earlier kicks decays with the
    same ρ, so it is absorbed by A.
    """
    kicks = np.asarray(kicks, dtype=float)
    if len(kicks) < 2 or spacing - fit_from < 3:
        raise NoiseError(f"{len(kicks)} kicks at {spacing} cycles leave too little to fit")
    cycles = np.arange(fit_from, spacing)
    means = np.empty((len(kicks), len(cycles)))
    for k, kick in enumerate(kicks):
        for column, n in enumerate(cycles):
            inside = (times > kick + n * period) & (times <= kick + (n + 1) * period)
            if inside.sum() < 4:
                raise NoiseError(f"cycle {n} after the kick at {kick * 1e9:.3f} ns holds {inside.sum()} crossings")
            means[k, column] = phases[inside].mean()

    def settle(rho):
        basis = np.column_stack([np.ones(len(cycles)), rho ** cycles])
        fit, residual, *_ = np.linalg.lstsq(basis, means.T, rcond=None)
        return fit[0], float(np.sum((basis @ fit - means.T) ** 2))

    errors = [settle(rho)[1] for rho in RHO_GRID]
    rho = float(RHO_GRID[int(np.argmin(errors))])
    settled, _ = settle(rho)
    return np.diff(np.concatenate([[0.0], settled])), rho


def kick_phases(rises, kicks):
    """Phase of the reference I tank at each kick, 0 at the rising zero crossing, in radians."""
    rises = np.asarray(rises, dtype=float)
    index = np.searchsorted(rises, kicks) - 1
    if np.any(index < 0) or np.any(index + 1 >= len(rises)):
        raise NoiseError("a kick lies outside the reference cycles")
    return 2 * np.pi * (kicks - rises[index]) / (rises[index + 1] - rises[index])


def fourier_basis(theta, harmonics):
    theta = np.asarray(theta, dtype=float)
    columns = [np.ones_like(theta)]
    for h in harmonics:
        columns += [np.cos(h * theta), np.sin(h * theta)]
    return np.column_stack(columns)


@dataclass(frozen=True)
class Isf:
    """Phase step per coulomb injected into a node, as a Fourier series of the I tank phase."""
    harmonics: tuple
    coefficients: np.ndarray

    @classmethod
    def fit(cls, theta, values, harmonics):
        theta, values = np.asarray(theta, dtype=float), np.asarray(values, dtype=float)
        if len(theta) != len(values) or len(theta) < 1 + 2 * len(harmonics):
            raise NoiseError(f"{len(values)} kicks cannot fit {len(harmonics)} harmonics")
        coefficients, *_ = np.linalg.lstsq(fourier_basis(theta, harmonics), values, rcond=None)
        return cls(tuple(harmonics), coefficients)

    def __call__(self, theta):
        return fourier_basis(np.atleast_1d(theta), self.harmonics) @ self.coefficients

    @property
    def dc(self):
        return float(self.coefficients[0])

    @property
    def rms(self):
        return float(np.sqrt(self.coefficients[0] ** 2 + np.sum(self.coefficients[1:] ** 2) / 2))


def port_isf(isfs, port, theta):
    source, shift = PORTS[port]
    return isfs[source](np.asarray(theta) + shift)


@dataclass
class KickRun:
    isfs: dict  # node to Isf
    theta: dict  # node to kick phases
    steps: dict  # node to phase steps per coulomb
    residual: dict  # node to rms misfit of the Fourier series, rad/C
    rho: dict
    period: float
    q_lag_deg: float
    port_voltages: np.ndarray  # PHASES x ports, in the order of PORTS
    amplitude: float  # peak differential swing of the I tank, V


def measure_isf(runs, netlists, point):
    """Kick one oscillator copy for each node in KICK_NODES against an unkicked copy, in one transient."""
    period = 1 / point.frequency
    copies = {"xr": None, **{f"x{node}": node for node in KICK_NODES}}
    starts = WARM_UP_CYCLES * period + (KICK_SPACING + 1 / KICKS) * period * np.arange(KICKS)
    stop = starts[-1] + (KICK_SPACING + 1) * period
    peak = 2 * KICK_CHARGE / KICK_WIDTH

    lines = [f"noise budget: impulse sensitivity at band {point.band}, vctrl {point.vctrl:.4f} V",
             netlists.includes(), netlists.oscillator(),
             "vdd vdd 0 {vdd}", f"vc vctrl 0 {point.vctrl:.6f}", band_sources(point.band)]
    for copy in copies:
        lines.append(f"{copy} vctrl b0 b1 b2 b3 {copy_nets(copy[1:])} vdd noise_osc")

    # KICKS
    # Every kicked copy takes its kicks at the same instants, so the time step is shared.
    for copy, kicked in copies.items():
        if kicked is None:
            continue
        corners = ["0 0"]
        for start in starts:
            corners.append(f"{start:.9e} 0 {start + KICK_WIDTH / 2:.9e} {peak:.6e} {start + KICK_WIDTH:.9e} 0")
        lines.append(f"ikick_{kicked} 0 {node(copy[1:], kicked, netlists)} pwl({' '.join(corners)})")

    saves = [f"v({copy[1:]}_{port})" for copy in copies for port in ("ip", "in", "qp", "qn")]
    saves += [f"v({node('r', port, netlists)})" for port in TAIL_PORTS]
    saves += [f"v({node(kicked, kicked, netlists)})" for kicked in KICK_NODES]
    saves += [f"v({node('r', kicked, netlists)})" for kicked in KICK_NODES]
    lines += [".ic " + " ".join(f"v({copy[1:]}_ip)=0.86 v({copy[1:]}_in)=0.84" for copy in copies),
              ".options method=trap sparse itl1=500 gminsteps=0 itl4=40",
              ".control", "save " + " ".join(saves),
              f"tran 0.03p {stop:.9e} 0 {period / KICK_STEPS:.6e}",
              "write kicks.raw", ".endc", ".end", ""]
    runs.run("kicks", "\n".join(lines), "kicks", ["kicks.raw"])
    waves = _raw(runs.folder / "kicks.raw")
    time = waves.time

    def pair(copy):
        return waves[f"{copy}_ip"] - waves[f"{copy}_in"], waves[f"{copy}_qp"] - waves[f"{copy}_qn"]

    reference = pair("r")

    # A kick into a misspelt node would make a node of its own and go unnoticed, so each kicked
    # node must follow the same node of the reference copy until the first kick.
    before = time < starts[0]
    for kicked in KICK_NODES:
        split = np.max(np.abs(waves[node(kicked, kicked, netlists)][before] - waves[node("r", kicked, netlists)][before]))
        if split > 1e-6:
            raise NoiseError(f"the kicked {kicked} node parts from the reference by {split:.3g} V before any kick")
    try:
        rises = crossings(time, reference[0], 0.0, "rise", name="reference I")
        q_rises = crossings(time, reference[1], 0.0, "rise", name="reference Q")
    except MeasureError as error:
        raise NoiseError(str(error)) from None
    measured = np.median(np.diff(rises[rises > starts[0]]))
    after = q_rises[q_rises > rises[-2]][0]
    q_lag = 360 * ((after - rises[-2]) / measured % 1)
    if not 60 < q_lag < 120:
        raise NoiseError(f"Q runs {q_lag:.1f} degrees behind I, not near 90 (I must lead)")

    centres = starts + KICK_WIDTH / 2
    isfs, thetas, steps, residual, rhos = {}, {}, {}, {}, {}
    for kicked in KICK_NODES:
        times, phases = phase_samples(time, reference, pair(kicked), measured)
        shift, rhos[kicked] = kick_responses(times, phases, centres, measured)
        thetas[kicked] = kick_phases(rises, centres)
        steps[kicked] = shift / KICK_CHARGE
        isfs[kicked] = Isf.fit(thetas[kicked], steps[kicked], HARMONICS[kicked])
        misfit = steps[kicked] - isfs[kicked](thetas[kicked])
        residual[kicked] = float(np.sqrt(np.mean(misfit ** 2)))

    # Port voltages over the last cycle
    theta = 2 * np.pi * np.arange(PHASES) / PHASES
    at = rises[-2] + theta / (2 * np.pi) * (rises[-1] - rises[-2])
    voltages = np.column_stack([np.interp(at, time, waves[node("r", port, netlists)]) for port in PORTS])
    last = (time >= rises[-2]) & (time <= rises[-1])
    amplitude = float(np.max(np.abs(reference[0][last])))
    return KickRun(isfs, thetas, steps, residual, rhos, measured, q_lag, voltages, amplitude)


# DEVICE NOISE AT THE BIAS POINTS OF THE CYCLE

def sweep(output):
    return f"{output} vdummy dec {NOISE_POINTS} {OFFSET_RANGE[0]:.6g} {OFFSET_RANGE[1]:.6g} 1"


def noise_commands(analysis, raw):
    return [f"noise {analysis}", "setplot noise1", f"write {raw}", "destroy all"]


def read_generators(path):
    """Noise density of each generator in a written noise plot, squared, keyed by generator name.

    ngspice lists each device's total beside its generators, so only the leaves are kept.
    """
    try:
        plots = read_raw_plots(path)
    except WaveformError as error:
        raise NoiseError(str(error)) from None
    if len(plots) != 1 or plots[0].names[0].lower() != "frequency":
        raise NoiseError(f"{path}: not a single noise spectrum")
    plot = plots[0]
    names = [name for name in plot.names[1:] if name.lower().startswith("onoise") and name.lower() != "onoise_spectrum"]
    if not names:
        raise NoiseError(f"{path}: holds no noise generators")
    totals = set()
    for name in names:
        for cut in re.finditer(r"[._]", name):
            totals.add(name[:cut.start()])
    leaves = [name for name in names if name not in totals]
    frequency = plot["frequency"]
    return frequency, {name: plot[name] ** 2 for name in leaves}, plot["onoise_spectrum"] ** 2


def stack(spectra, path_names):
    """Generators by runs by frequencies, checking that every run lists the same generators."""
    names = sorted(spectra[0])
    for spectrum, path in zip(spectra, path_names):
        if sorted(spectrum) != names:
            raise NoiseError(f"{path}: lists other noise generators than the first run")
    return names, np.array([[spectrum[name] for spectrum in spectra] for name in names])


def is_flicker(name):
    return name.lower().endswith("1overf")


def vco_conversion(weighted, crossed, reference, carrier, k):
    """Rate of phase drift spectrum of each generator, from its contributions over the cycle.

    weighted, crossed and reference hold the squared contributions of each generator to the
    ISF-weighted port currents w, to w + k·r and to a weighted sum r of the tail-port currents, at each phase and offset
    frequency (generators x phases x frequencies); carrier holds w at the carrier (generators x
    phases). The sign of each contribution follows from the cross term against r, whose sign does
    not change over the cycle for a device between a tank and a tail or supply. Where the cross
    term does not fix it, every phase counts with the same sign, an upper bound.

    The mean over the cycle of the signed contribution, c0, converts the offset-frequency noise
    itself, and the rest of the mean square converts the noise near the harmonics, taken at the
    carrier. Returns (generators x frequencies, True where the sign was fixed for each generator).
    """
    weighted, crossed, reference = (np.asarray(array, dtype=float) for array in (weighted, crossed, reference))
    carrier = np.asarray(carrier, dtype=float)
    if weighted.ndim != 3 or crossed.shape != weighted.shape or reference.shape != weighted.shape:
        raise NoiseError("weighted, crossed and reference contributions must share one shape")
    if carrier.shape != weighted.shape[:2]:
        raise NoiseError("carrier contributions must have one value a generator and phase")
    if np.any(weighted < 0) or np.any(reference < 0) or np.any(carrier < 0) or k <= 0:
        raise NoiseError("contributions must be squared densities and k positive")

    amplitude = np.sqrt(weighted)
    cross = (crossed - weighted - k ** 2 * reference) / (2 * k)
    scale = np.sqrt(weighted * reference)
    agreement = np.divide(cross, scale, out=np.zeros_like(cross), where=scale > 0)
    negligible = weighted <= 1e-6 * weighted.max(axis=1, keepdims=True)
    fixed = np.all((np.abs(agreement) >= SIGN_AGREEMENT) | negligible, axis=(1, 2))
    sign = np.where(fixed[:, None, None], np.where(cross < 0, -1.0, 1.0), 1.0)

    dc = np.mean(sign * amplitude, axis=1)
    dc_carrier = np.mean(sign[:, :, 0] * np.sqrt(carrier), axis=1)
    harmonics = np.clip(np.mean(carrier, axis=1) - dc_carrier ** 2, 0, None)
    return dc ** 2 + harmonics[:, None], fixed


@dataclass
class DeviceNoise:
    frequency: np.ndarray
    drift: np.ndarray  # spectrum of the rate of phase drift, (rad/s)^2/Hz
    by_device: dict  # device to its drift spectrum
    by_block: dict  # cell to its drift spectrum
    unsigned: list  # generators whose sign was not fixed
    unsigned_drift: np.ndarray  # their share of drift, an upper bound
    gate_voltage: np.ndarray  # V^2/Hz, the largest of the varactor bias nodes


def weights_at(kicks, theta):
    return np.array([port_isf(kicks.isfs, port, theta)[0] for port in PORTS]) * WEIGHT_SCALE


def device_noise(runs, netlists, point, kicks):
    """Device noise of the oscillator, frozen at PHASES points of the cycle, through the ISF."""
    theta = 2 * np.pi * np.arange(PHASES) / PHASES
    weights = np.array([weights_at(kicks, angle) for angle in theta])
    tail = np.array([TAIL_WEIGHTS[TAIL_PORTS.index(port)] if port in TAIL_PORTS else 0.0 for port in PORTS])
    k = float(np.max(np.abs(weights)))
    carrier = f"v(y) vdummy lin 1 {point.frequency:.6e} {point.frequency:.6e} 1"

    lines = [f"noise budget: oscillator device noise at band {point.band}, vctrl {point.vctrl:.4f} V",
             netlists.includes(), netlists.oscillator(),
             "vdd vdd 0 {vdd}", f"vc vctrl 0 {point.vctrl:.6f}", band_sources(point.band),
             f"xo vctrl b0 b1 b2 b3 {copy_nets('o')} vdd noise_osc",
             "vdummy dummy 0 dc 0 ac 1", "edummy s0 0 dummy 0 1e-12"]
    previous = "s0"
    for number, port in enumerate(PORTS):
        following = "y" if number == len(PORTS) - 1 else f"s{number + 1}"
        lines += [f"vf_{port} {node('o', port, netlists)} 0 dc {kicks.port_voltages[0, number]:.6f}",
                  f"h_{port} h_{port} 0 vf_{port} 1",
                  f"e_{port} {following} {previous} h_{port} 0 0"]
        previous = following

    # KLU breaks .noise, so the sparse solver is set here.
    lines += [".options sparse", ".control"]

    def set_weights(values):
        return [f"alter @e_{port}[gain] = {value:.9e}" for port, value in zip(PORTS, values)]

    for j in range(PHASES):
        lines += [f"alter vf_{port} dc = {value:.6f}" for port, value in zip(PORTS, kicks.port_voltages[j])]
        lines += set_weights(weights[j]) + noise_commands(sweep("v(y)"), f"w{j:02d}.raw")
        lines += set_weights(weights[j] + k * tail) + noise_commands(sweep("v(y)"), f"k{j:02d}.raw")
        lines += set_weights(tail) + noise_commands(sweep("v(y)"), f"r{j:02d}.raw")
        lines += set_weights(weights[j]) + noise_commands(carrier, f"c{j:02d}.raw")
    core = netlists.core_label
    lines += [f"alter vf_{port} dc = {value:.6f}" for port, value in zip(PORTS, kicks.port_voltages[0])]
    for number, gate in enumerate(netlists.varactor_gates):
        lines += noise_commands(sweep(f"v(xo.xvco.{core}.{gate})"), f"g{number:02d}.raw")
    lines += [".endc", ".end", ""]
    outputs = [f"{prefix}{j:02d}.raw" for j in range(PHASES) for prefix in "wkrc"]
    outputs += [f"g{number:02d}.raw" for number in range(len(netlists.varactor_gates))]
    runs.run("device_noise", "\n".join(lines), "device noise", outputs)

    loaded = {}
    for prefix in "wkrc":
        paths = [runs.folder / f"{prefix}{j:02d}.raw" for j in range(PHASES)]
        read = [read_generators(path) for path in paths]
        loaded[prefix] = stack([spectrum for _, spectrum, _ in read], paths)
        if prefix == "w":
            frequency = read[0][0]
        elif loaded[prefix][0] != loaded["w"][0]:
            raise NoiseError(f"the {prefix} runs list other generators than the w runs")
    names, weighted = loaded["w"]
    crossed, reference, carrier_values = loaded["k"][1], loaded["r"][1], loaded["c"][1][:, :, 0]
    drift, fixed = vco_conversion(weighted, crossed, reference, carrier_values, k)
    drift = drift / WEIGHT_SCALE ** 2

    by_device, by_block = {}, {}
    for name, row in zip(names, drift):
        device = re.sub(r"[._](1overf|thermal|id|igs|igd|igb|rd|rs|rg|rb[a-z]+)$", "", name)
        device = re.sub(r"^onoise[._]", "", device)
        by_device[device] = by_device.get(device, 0.0) + row
        block = netlists.block_of(device)
        by_block[block] = by_block.get(block, 0.0) + row
    unsigned = [name for name, ok, row in zip(names, fixed, drift) if not ok and np.any(row > 0)]
    unsigned_drift = drift[~fixed].sum(axis=0) if np.any(~fixed) else np.zeros_like(frequency)

    gate_voltage = np.zeros_like(frequency)
    for number in range(len(netlists.varactor_gates)):
        gate_frequency, _, total = read_generators(runs.folder / f"g{number:02d}.raw")
        if len(gate_frequency) != len(frequency):
            raise NoiseError("the varactor bias runs have other frequencies than the port runs")
        gate_voltage = np.maximum(gate_voltage, total)
    return DeviceNoise(frequency, drift.sum(axis=0), by_device, by_block, unsigned, unsigned_drift, gate_voltage)


# PUMP AND FILTER

PUMP_CODES_UA = (150, 200, 250, 300)  # cpsel1 cpsel0 = 00, 01, 10, 11


def pump_code(icp):
    code = int(np.argmin([abs(icp - ua * 1e-6) for ua in PUMP_CODES_UA]))
    nominal = PUMP_CODES_UA[code] * 1e-6
    if abs(icp - nominal) > 0.1 * nominal:
        raise NoiseError(f"icp {icp * 1e6:.1f} uA is not the nominal current of a pump code")
    return code


def pump_cells(netlists, code):
    bias = {"ibias_vco": "bias_vco", "ibias_cmli": "bias_cmli", "ibias_cmlq": "bias_cmlq", "ibias_cp": "ibias",
            "vb0": "vb0", "vb1": "vb1", "vb2": "vb2", "en": "en", "vdd": "vdd", "vss": "0"}
    pump = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "out": "vctrl", "ibias": "ibias", "en": "en",
            "cpsel0": "cpsel0", "cpsel1": "cpsel1", "vdd": "vdd", "vss": "0"}
    return [netlists.includes(), "vdd vdd 0 {vdd}", "ven en 0 {vdd}",
            f"vsel0 cpsel0 0 {{{code & 1}*vdd}}", f"vsel1 cpsel1 0 {{{code >> 1}*vdd}}",
            instance("xbias", "bias", netlists.cells_text, bias),
            instance("xcp", "cp", netlists.cells_text, pump)]


def detector_on_time(runs, netlists, point, loop):
    """Width of the up and down pulses of the detector at zero phase error, mean of the two, in s."""
    period = 1 / loop["fref"]
    detector = {"ref": "ref", "fb": "fb", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "vdd": "vdd", "vss": "0"}
    lines = [f"noise budget: detector at zero phase error, {loop['fref'] / 1e6:.2f} MHz",
             *pump_cells(netlists, pump_code(loop["icp"])),
             "* Both inputs come from one source through their own buffer, so they meet at zero error.",
             f"vsrc src 0 pulse(0 {{vdd}} 1n {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.6e} {period:.6e})",
             "rsrc src pad 50", "cpad pad 0 1p",
             instance("xrefbuf", "refbuf", netlists.cells_text, {"in": "pad", "out": "ref", "vdd": "vdd", "vss": "0"}),
             instance("xfbbuf", "refbuf", netlists.cells_text, {"in": "pad", "out": "fb", "vdd": "vdd", "vss": "0"}),
             "cwref ref 0 20f", "cwfb fb 0 20f",
             instance("xpfd", "pfd", netlists.cells_text, detector),
             f"vhold vctrl 0 {point.vctrl:.6f}",
             ".options method=trap sparse",
             ".control", "save v(up) v(dn) v(vdd)",
             f"tran 1p {1e-9 + PFD_CYCLES * period:.6e} 0 {PFD_STEP:.3e}",
             "write detector.raw", ".endc", ".end", ""]
    runs.run("detector", "\n".join(lines), "detector", ["detector.raw"])
    waves = _raw(runs.folder / "detector.raw")
    half = waves["vdd"][0] / 2
    start = 1e-9 + (PFD_CYCLES - 1) * period
    widths = []
    for output in ("up", "dn"):
        try:
            rises = crossings(waves.time, waves[output], half, "rise", name=output)
            falls = crossings(waves.time, waves[output], half, "fall", name=output)
        except MeasureError as error:
            raise NoiseError(f"detector: {error}") from None
        rise = rises[rises > start]
        if len(rise) != 1 or not np.any(falls > rise[0]):
            raise NoiseError(f"detector: {output} makes {len(rise)} pulses in the last reference cycle")
        widths.append(falls[falls > rise[0]][0] - rise[0])
    if not all(20e-12 < width < period / 4 for width in widths):
        raise NoiseError(f"detector: pulse widths {widths[0] * 1e12:.1f} and {widths[1] * 1e12:.1f} ps at zero error")
    return float(np.mean(widths)), widths


def pump_filter_noise(runs, netlists, point, loop, on_time):
    """Noise current into vctrl held at the lock point, from the pump (on for on_time a cycle) and the filter."""
    duty = on_time * loop["fref"]
    lines = [f"noise budget: pump and filter noise at vctrl {point.vctrl:.4f} V",
             *pump_cells(netlists, pump_code(loop["icp"])),
             ".param pump_on=0",
             "vup up 0 {pump_on*vdd}", "vupb upb 0 {(1-pump_on)*vdd}",
             "vdn dn 0 {pump_on*vdd}", "vdnb dnb 0 {(1-pump_on)*vdd}",
             instance("xlpf", "lpf", netlists.cells_text, {"vctrl": "vctrl", "vss": "0"}),
             f"vf vctrl 0 dc {point.vctrl:.6f}", "hout hout 0 vf 1",
             "vdummy dummy 0 dc 0 ac 1", "edummy y hout dummy 0 1e-12",
             ".options sparse", ".control"]
    lines += noise_commands(sweep("v(y)"), "pump_off.raw")
    lines += ["alterparam pump_on=1", "reset"]
    lines += noise_commands(sweep("v(y)"), "pump_on.raw")
    lines += [".endc", ".end", ""]
    runs.run("pump_filter", "\n".join(lines), "pump and filter", ["pump_off.raw", "pump_on.raw"])

    frequency, off, _ = read_generators(runs.folder / "pump_off.raw")
    on_frequency, on, _ = read_generators(runs.folder / "pump_on.raw")
    if sorted(on) != sorted(off) or len(on_frequency) != len(frequency):
        raise NoiseError("the pump runs list other generators or frequencies")
    pump = np.zeros_like(frequency)
    filtered = np.zeros_like(frequency)
    for name in off:
        if ".xlpf." in name.lower():
            filtered += off[name]
        elif is_flicker(name):
            pump += duty ** 2 * on[name] + (1 - duty) ** 2 * off[name]
        else:
            pump += duty * on[name] + (1 - duty) * off[name]
    return frequency, pump, filtered, duty


# REFERENCE AND LOOP

def reference_dbc(frequency):
    """Reference phase noise, falling 10 dB a decade from REFERENCE_DBC at 10 kHz onto the floor."""
    floor = 10 ** (REFERENCE_FLOOR_DBC / 10)
    close = 10 ** (REFERENCE_DBC / 10) - floor
    return 10 * np.log10(close * 1e4 / np.asarray(frequency, dtype=float) + floor)


def check_loop(loop):
    missing = [key for key in LOOP_KEYS if key not in loop]
    if missing:
        raise NoiseError(f"loop lacks {', '.join(missing)}")
    values = {}
    for key in LOOP_KEYS:
        try:
            values[key] = float(loop[key])
        except (TypeError, ValueError):
            raise NoiseError(f"loop {key} is {loop[key]!r}, not a number") from None
        if not np.isfinite(values[key]) or values[key] < 0 or (values[key] == 0 and key != "c2"):
            raise NoiseError(f"loop {key} is {values[key]}")
    return values


def loop_transfers(frequency, loop):
    """Closed-loop transfers to the output phase: from VCO phase, from reference phase, and from a current into vctrl (rad/A)."""
    frequency = np.asarray(frequency, dtype=float)
    icp = loop["icp"] * loop["gain"]
    g = loop_equations.open_loop_gain(frequency, icp, loop["r"], loop["c1"], loop["c2"], loop["n"], loop["kvco"])
    s = 2j * np.pi * frequency
    z = loop_equations.filter_impedance(s, loop["r"], loop["c1"], loop["c2"])
    return 1 / (1 + g), loop["n"] * g / (1 + g), z * 2 * np.pi * loop["kvco"] / s / (1 + g)


def rms_jitter(frequency, dbc, carrier, band=OFFSET_RANGE):
    """rms jitter in s of single-sideband phase noise dbc (dBc/Hz) integrated over band."""
    frequency = np.asarray(frequency, dtype=float)
    dbc = np.asarray(dbc, dtype=float)
    if frequency.ndim != 1 or frequency.shape != dbc.shape or len(frequency) < 2:
        raise NoiseError("frequency and phase noise must be one-dimensional and of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(dbc))):
        raise NoiseError("phase noise holds NaN or infinity")
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequency does not increase")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise NoiseError(f"phase noise covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, not {band[0]:.4g} to {band[1]:.4g}")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    variance = np.trapezoid(2 * 10 ** (dbc[inside] / 10), frequency[inside])
    return float(np.sqrt(variance) / (2 * np.pi * carrier))


def interpolate_log(frequency, known_frequency, density):
    """Density at frequency from a log-log interpolation of a positive density."""
    density = np.asarray(density, dtype=float)
    if np.any(density <= 0):
        raise NoiseError("a noise density is zero or negative")
    return np.exp(np.interp(np.log(frequency), np.log(known_frequency), np.log(density)))


def to_dbc(phase_density):
    return 10 * np.log10(np.asarray(phase_density, dtype=float) / 2)


# BUDGET

def estimate(header, netlist, folder, loop, point=None):
    """Jitter estimate at the lock point of n·fref, from ISF kicks, .noise and the loop equations.

    header and netlist are the models and cells of a signoff run, folder takes the decks and
    results, and loop holds icp, gain, r, c1, c2, n, kvco and fref. point, a LockPoint, skips
    the lock point search when the caller has already made it.
    """
    loop = check_loop(loop)
    folder = Path(folder)
    runs = Runs(folder)
    netlists = Netlists.read(header, netlist)
    carrier = loop["n"] * loop["fref"]

    if point is None:
        point = find_lock_point(runs, netlists, carrier, kvco=loop["kvco"])
    kicks = measure_isf(runs, netlists, point)
    device = device_noise(runs, netlists, point, kicks)
    on_time, widths = detector_on_time(runs, netlists, point, loop)
    pump_frequency, pump, filtered, duty = pump_filter_noise(runs, netlists, point, loop, on_time)

    # Each source through the loop
    frequency = np.logspace(np.log10(OFFSET_RANGE[0]), np.log10(OFFSET_RANGE[1]), 401)
    vco_free = interpolate_log(frequency, device.frequency, device.drift) / (2 * np.pi * frequency) ** 2
    if np.any(device.gate_voltage > 0):
        gate_free = loop["kvco"] ** 2 * interpolate_log(frequency, device.frequency, device.gate_voltage) / frequency ** 2
    else:
        gate_free = np.zeros_like(frequency)
    vco_shaping, reference_shaping, current_shaping = loop_transfers(frequency, loop)
    current = interpolate_log(frequency, pump_frequency, pump) + interpolate_log(frequency, pump_frequency, filtered)

    densities = {
        "vco": vco_free * np.abs(vco_shaping) ** 2,
        "varactor_bias": gate_free * np.abs(vco_shaping) ** 2,
        "pump_filter": current * np.abs(current_shaping) ** 2,
        "reference": 2 * 10 ** (reference_dbc(frequency) / 10) * np.abs(reference_shaping) ** 2,
    }
    densities = {name: np.maximum(value, 1e-300) for name, value in densities.items()}
    curves = {"frequency": frequency, **{name: to_dbc(value) for name, value in densities.items()}}
    curves["total"] = to_dbc(sum(densities.values()))
    by_source = {name: rms_jitter(frequency, curves[name], carrier) * 1e12 for name in densities}
    total = rms_jitter(frequency, curves["total"], carrier) * 1e12

    def vco_part(drift):
        free = interpolate_log(frequency, device.frequency, np.maximum(drift, 1e-300)) / (2 * np.pi * frequency) ** 2
        return rms_jitter(frequency, to_dbc(np.maximum(free * np.abs(vco_shaping) ** 2, 1e-300)), carrier) * 1e12

    by_block = {block: vco_part(drift) for block, drift in device.by_block.items()}

    return {
        "jitter_ps": total,
        "vco_by_block_ps": by_block,
        "vco_unsigned_ps": vco_part(device.unsigned_drift),
        "jitter_by_source_ps": by_source,
        "phase_noise": curves,
        "free_running": {"frequency": frequency, "vco": to_dbc(vco_free), "varactor_bias": to_dbc(np.maximum(gate_free, 1e-300))},
        "point": point,
        "isf": kicks,
        "device": device,
        "detector_widths_s": widths,
        "pump_duty": duty,
        "not_included": ("dividers", "detector timing", "buffers and converters"),
        "cpu_s": sum(runs.cpu.values()),
        "cpu_by_stage_s": dict(runs.cpu),
    }
