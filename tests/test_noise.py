import numpy as np
import pytest

from conftest import write_raw
from donq import noise
from donq.noise import NoiseError

PERIOD = 312.5e-12
CARRIER = 3.2e9
PHASES = 16
THETA = 2 * np.pi * np.arange(PHASES) / PHASES
FREQUENCY = np.array([1e4, 1e5, 1e6, 1e7])

# Second-order loop of tests/test_loop.py (C2 = 0): wn = 1e6 rad/s and zeta = 0.5
HAND = dict(icp=50e-6, gain=2.0, r=1e3, c1=1e-9, c2=0.0, n=10, kvco=100e6, fref=1e8)


# ISF CONVERSION

def single_generator(weight, reference_transfer, density):
    """Contributions of one generator with unit transfer to a port weighted by weight(theta)."""
    density = np.broadcast_to(np.asarray(density, dtype=float), FREQUENCY.shape)
    amplitude = np.outer(weight(THETA), np.sqrt(density))
    reference = np.outer(np.full(PHASES, reference_transfer), np.sqrt(density))
    k = 3.0
    weighted = amplitude ** 2
    crossed = (amplitude + k * reference) ** 2
    return weighted[None], crossed[None], reference[None] ** 2, k


def test_sinusoidal_isf_converts_half_its_peak_squared():
    # g = g1 cos(theta) on white noise S gives a drift spectrum of g1^2 S / 2
    g1, density = 2.0, 1e-22
    weighted, crossed, reference, k = single_generator(lambda t: g1 * np.cos(t), 1.0, density)
    drift, fixed = noise.vco_conversion(weighted, crossed, reference, weighted[:, :, 0], k)
    assert fixed.all()
    assert drift[0] == pytest.approx(np.full(4, g1 ** 2 * density / 2), rel=1e-9)


def test_isf_mean_converts_flicker():
    # g = c0 + g1 cos(theta) on 1/f noise: c0^2 S(f) at the offset, nothing from the carrier
    c0, g1 = 0.5, 2.0
    flicker = 1e-18 * 1e4 / FREQUENCY
    weighted, crossed, reference, k = single_generator(lambda t: c0 + g1 * np.cos(t), -1.0, flicker)
    carrier = np.zeros((1, PHASES))
    drift, fixed = noise.vco_conversion(weighted, crossed, reference, carrier, k)
    assert fixed.all()
    assert drift[0] == pytest.approx(c0 ** 2 * flicker, rel=1e-9)


def test_isf_mean_keeps_its_sign_over_the_cycle():
    # A weight that changes sign: |c0| is 0.25, where the magnitudes alone would give 1.52
    weight = lambda t: 0.25 + 2.0 * np.sin(t)
    weighted, crossed, reference, k = single_generator(weight, 1.0, 1.0)
    drift, _ = noise.vco_conversion(weighted, crossed, reference, np.zeros((1, PHASES)), k)
    assert drift[0, 0] == pytest.approx(0.25 ** 2, rel=1e-9)


def test_unfixed_sign_counts_every_phase_alike():
    weight = lambda t: 0.25 + 2.0 * np.sin(t)
    weighted, crossed, reference, k = single_generator(weight, 0.0, 1.0)
    drift, fixed = noise.vco_conversion(weighted, crossed, reference, np.zeros((1, PHASES)), k)
    assert not fixed[0]
    assert drift[0, 0] == pytest.approx(np.mean(np.abs(weight(THETA))) ** 2, rel=1e-9)


def test_conversion_rejects_mismatched_shapes():
    weighted, crossed, reference, k = single_generator(np.cos, 1.0, 1.0)
    with pytest.raises(NoiseError):
        noise.vco_conversion(weighted, crossed[:, :4], reference, weighted[:, :, 0], k)
    with pytest.raises(NoiseError):
        noise.vco_conversion(-weighted, crossed, reference, weighted[:, :, 0], k)


# ISF FROM KICKS

def test_isf_fit_and_port_images():
    theta = 2 * np.pi * np.arange(12) / 12 + 0.1
    ip = noise.Isf.fit(theta, 3.0 * np.cos(theta) - 1.0 * np.sin(2 * theta) + 0.5, (1, 2, 3, 4))
    assert ip.dc == pytest.approx(0.5, abs=1e-12)
    assert ip.rms == pytest.approx(np.sqrt(0.25 + (9 + 1) / 2), rel=1e-12)
    isfs = {"ip": noise.Isf.fit(theta, np.cos(theta), (1,)),
            "si": noise.Isf.fit(theta, np.cos(2 * theta), (2,)),
            "ti": noise.Isf.fit(theta, np.zeros(12), (2,))}
    angle = np.array([0.3, 1.9])
    assert noise.port_isf(isfs, "in", angle) == pytest.approx(-np.cos(angle))
    assert noise.port_isf(isfs, "qp", angle) == pytest.approx(np.sin(angle))  # Q lags I
    assert noise.port_isf(isfs, "qn", angle) == pytest.approx(-np.sin(angle))
    assert noise.port_isf(isfs, "sq", angle) == pytest.approx(-np.cos(2 * angle))
    with pytest.raises(NoiseError):
        noise.Isf.fit(theta[:4], np.cos(theta[:4]), (1, 2, 3, 4))


def test_kick_phases():
    rises = np.arange(5) * PERIOD
    kicks = np.array([0.25, 1.5, 3.9]) * PERIOD
    assert noise.kick_phases(rises, kicks) == pytest.approx([np.pi / 2, np.pi, 1.8 * np.pi])
    with pytest.raises(NoiseError):
        noise.kick_phases(rises, np.array([4.5 * PERIOD]))


def test_phase_samples_read_an_advance_as_positive():
    time = np.arange(0, 20 * PERIOD, PERIOD / 200)
    advance = 0.01
    omega = 2 * np.pi / PERIOD
    reference = (np.sin(omega * time), -np.cos(omega * time))
    kicked = (np.sin(omega * time + advance), -np.cos(omega * time + advance))
    times, phases = noise.phase_samples(time, reference, kicked, PERIOD)
    assert len(times) == 4 * 19 or len(times) == 4 * 20 - 1 or len(times) >= 76
    assert np.all(np.diff(times) >= 0)
    assert phases == pytest.approx(np.full(len(phases), advance), abs=2e-5)


def synthetic_record(steps, spacing=8, rho=0.7, fast=0.2):
    """Phase samples, four a cycle, of kicks that settle through a slow and a fast tail."""
    kicks = (10 + (spacing + 1 / len(steps)) * np.arange(len(steps))) * PERIOD
    times = np.arange(5 * PERIOD, kicks[-1] + (spacing + 1) * PERIOD, PERIOD / 4) + PERIOD / 8
    phases = np.zeros_like(times)
    for step, kick, tail in zip(steps, kicks, np.linspace(-0.6, 0.9, len(steps))):
        cycles = (times - kick) / PERIOD
        after = cycles > 0
        n = np.floor(cycles[after])
        phases[after] += step * (1 - tail * rho ** n - 0.5 * fast ** n)
    return times, phases, kicks


def test_kick_responses_recover_known_steps():
    steps = 1e-3 * np.cos(np.linspace(0, 2 * np.pi, 12, endpoint=False)) + 2e-4
    times, phases, kicks = synthetic_record(steps)
    found, rho = noise.kick_responses(times, phases, kicks, PERIOD)
    assert rho == pytest.approx(0.7, abs=0.01)
    assert found == pytest.approx(steps, abs=2e-6)


def test_kick_responses_need_crossings():
    steps = np.full(12, 1e-3)
    times, phases, kicks = synthetic_record(steps)
    keep = times < kicks[6]
    with pytest.raises(NoiseError):
        noise.kick_responses(times[keep], phases[keep], kicks, PERIOD)
    with pytest.raises(NoiseError):
        noise.kick_responses(times, phases, kicks, PERIOD, spacing=5)


# LOOP AND INTEGRATION

def test_flat_spectrum_integrates_to_known_rms():
    # -100 dBc/Hz from 10 kHz to 40 MHz: sqrt(2e-10 * (40e6 - 1e4)) rad at 3.2 GHz is 4.448 ps
    frequency = np.logspace(4, np.log10(4e7), 401)
    jitter = noise.rms_jitter(frequency, np.full(401, -100.0), CARRIER)
    expected = np.sqrt(2e-10 * (4e7 - 1e4)) / (2 * np.pi * CARRIER)
    assert jitter == pytest.approx(expected, rel=1e-9)
    assert jitter * 1e12 == pytest.approx(4.448, abs=1e-3)


def test_falling_spectrum_integrates_to_known_rms():
    # L = A / f^2 integrates to 2 A (1/f1 - 1/f2)
    frequency = np.logspace(4, np.log10(4e7), 401)
    dbc = 10 * np.log10(1e-2 / frequency ** 2)
    expected = np.sqrt(2e-2 * (1 / 1e4 - 1 / 4e7)) / (2 * np.pi * CARRIER)
    assert noise.rms_jitter(frequency, dbc, CARRIER) == pytest.approx(expected, rel=1e-3)


def test_integration_needs_the_whole_band():
    frequency = np.logspace(4, 7, 101)
    with pytest.raises(NoiseError):
        noise.rms_jitter(frequency, np.full(101, -100.0), CARRIER)
    frequency = np.logspace(4, np.log10(4e7), 101)
    dbc = np.full(101, -100.0)
    dbc[50] = np.nan
    with pytest.raises(NoiseError):
        noise.rms_jitter(frequency, dbc, CARRIER)
    with pytest.raises(NoiseError):
        noise.rms_jitter(frequency[::-1], np.full(101, -100.0), CARRIER)


def test_loop_shaping_against_second_order_loop():
    loop = noise.check_loop(HAND)
    frequency = np.array([1e4, 1e5, 159.155e3, 1e6, 1e7])
    s = 2j * np.pi * frequency / 1e6  # in units of wn
    vco, reference, current = noise.loop_transfers(frequency, loop)
    denominator = s ** 2 + s + 1
    assert vco == pytest.approx(s ** 2 / denominator, rel=1e-9)
    assert reference == pytest.approx(10 * (s + 1) / denominator, rel=1e-9)
    # A current into vctrl acts as 2 pi / (gain Icp) of reference phase
    assert current == pytest.approx(2 * np.pi / 100e-6 * reference, rel=1e-9)
    assert current[0] == pytest.approx(2 * np.pi * 10 / 100e-6, rel=1e-2)


def test_reference_profile():
    assert noise.reference_dbc(1e4) == pytest.approx(-135.0, abs=1e-9)
    assert noise.reference_dbc(1e5) == pytest.approx(10 * np.log10((10 ** -13.5 - 1e-15) / 10 + 1e-15), abs=1e-9)
    assert noise.reference_dbc(1e9) == pytest.approx(-150.0, abs=2e-3)


def test_loop_values_must_be_whole():
    with pytest.raises(NoiseError):
        noise.check_loop({key: value for key, value in HAND.items() if key != "kvco"})
    with pytest.raises(NoiseError):
        noise.check_loop({**HAND, "icp": "250u"})
    with pytest.raises(NoiseError):
        noise.check_loop({**HAND, "r": float("nan")})
    with pytest.raises(NoiseError):
        noise.pump_code(173e-6)
    assert noise.pump_code(200e-6) == 1
    assert noise.pump_code(300e-6) == 3


# FILES

def test_generators_are_the_leaves(tmp_path):
    frequency = np.array([1e4, 1e6])
    write_raw(tmp_path / "n.raw", {
        "frequency": frequency,
        "inoise_spectrum": np.ones(2),
        "onoise.m.x1.m1": np.array([5.0, 5.0]),
        "onoise.m.x1.m1.id": np.array([3.0, 3.0]),
        "onoise.m.x1.m1.1overf": np.array([4.0, 4.0]),
        "onoise_r1": np.array([1.0, 1.0]),
        "onoise_r1_thermal": np.array([1.0, 1.0]),
        "onoise_r10": np.array([2.0, 2.0]),
        "onoise_spectrum": np.array([6.0, 6.0]),
    })
    found, generators, total = noise.read_generators(tmp_path / "n.raw")
    assert found == pytest.approx(frequency)
    assert sorted(generators) == ["onoise.m.x1.m1.1overf", "onoise.m.x1.m1.id", "onoise_r10", "onoise_r1_thermal"]
    assert generators["onoise.m.x1.m1.1overf"] == pytest.approx([16.0, 16.0])
    assert total == pytest.approx([36.0, 36.0])


def test_garbled_or_missing_files_fail(tmp_path):
    (tmp_path / "bad.raw").write_text("Title: x\nPlotname: Noise\nFlags: real\nNo. Variables: two\n")
    with pytest.raises(NoiseError):
        noise.read_generators(tmp_path / "bad.raw")
    with pytest.raises(NoiseError):
        noise.read_generators(tmp_path / "absent.raw")
    write_raw(tmp_path / "tran.raw", {"time": np.array([0.0, 1e-9]), "v(a)": np.array([0.0, 1.0])})
    with pytest.raises(NoiseError):
        noise.read_generators(tmp_path / "tran.raw")
    with pytest.raises(NoiseError):
        noise.Netlists.read(tmp_path / "absent.spice", tmp_path / "bad.raw")


def test_netlist_ports_and_missing_cells():
    text = ".subckt amp in out\n+ vdd vss w=1\nr1 in out 1k\n.ends amp\n"
    assert noise.subckt_ports(text, "amp") == ["in", "out", "vdd", "vss"]
    assert noise.instance("x1", "amp", text, {"in": "a", "out": "b", "vdd": "vdd", "vss": "0"}) == "x1 a b vdd 0 amp"
    with pytest.raises(NoiseError):
        noise.instance("x1", "amp", text, {"in": "a", "out": "b"})
    with pytest.raises(NoiseError):
        noise.subckt_ports(text, "cp")


# LOCK POINT

def tuning(slope=100e6):
    """Sixteen bands 40 MHz apart, band 0 highest, tuning upward with vctrl."""
    def frequency(runs, netlists, band, vctrl, target):
        return 3.4e9 - 40e6 * band + slope * (vctrl - 0.85)
    return frequency


@pytest.mark.parametrize("target, band, vctrl", [(3.215e9, 5, 1.0), (3.225e9, 4, 0.7), (3.2e9, 5, 0.85)])
def test_lock_point_takes_the_nearer_band(monkeypatch, target, band, vctrl):
    monkeypatch.setattr(noise, "oscillator_frequency", tuning())
    measured = noise.find_lock_point(None, None, target)
    assert (measured.band, measured.vctrl) == (band, pytest.approx(vctrl, abs=1e-9))
    assert measured.kvco == pytest.approx(100e6)
    given = noise.find_lock_point(None, None, target, kvco=100e6)
    assert (given.band, given.vctrl) == (band, pytest.approx(vctrl, abs=1e-9))


def test_lock_point_needs_upward_tuning(monkeypatch):
    monkeypatch.setattr(noise, "oscillator_frequency", tuning(slope=-100e6))
    with pytest.raises(NoiseError):
        noise.find_lock_point(None, None, 3.215e9)
