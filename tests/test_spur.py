import numpy as np
import pytest

from donq.spur import (
    LockPoint, SpurError, acceptable_points, cycle_frequencies, fm_spur_dbc, fundamental,
    greatest_kvco, local_slope, phasor, tank_waveform, zero_crossing,
)

FREF = 100e6
TIME = np.linspace(0, 60e-9, 30001)


# FUNDAMENTAL

def test_known_sinusoid():
    values = 0.85 + 2e-3 * np.sin(2 * np.pi * FREF * TIME + 0.7) + 5e-4 * np.sin(2 * np.pi * 3 * FREF * TIME)
    assert fundamental(TIME, values, FREF, 5e-9, 4) == pytest.approx(2e-3, rel=1e-4)


def test_drift_taken_off():
    # A drift of 20 mV over the record would add about 2 mV of sawtooth fundamental.
    values = 0.85 + 1e-3 * np.cos(2 * np.pi * FREF * TIME) + 0.02 * TIME / TIME[-1]
    assert fundamental(TIME, values, FREF, 5e-9, 3) == pytest.approx(1e-3, rel=1e-3)


def test_narrow_pulse_train():
    # Pulses of 100 ps and 10 mV every period: the fundamental is 2 A d |sinc(d)| with d = 0.01.
    starts = np.arange(0, 60e-9, 1 / FREF)
    corners = np.column_stack([starts, starts + 1e-15, starts + 100e-12, starts + 100e-12 + 1e-15]).ravel()
    levels = np.tile([0, 0.01, 0.01, 0], len(starts))
    expected = 2 * 0.01 * 0.01 * np.sinc(0.01)
    assert fundamental(corners, levels, FREF, 5e-9, 4) == pytest.approx(expected, rel=1e-3)


def test_phasor_of_each_harmonic():
    phase = 2 * np.pi * FREF * (TIME - 5e-9)
    values = 0.7 + 0.3 * np.cos(phase + 0.4) + 0.1 * np.cos(2 * phase - 1.1)
    assert phasor(TIME, values, FREF, 5e-9, 3, 0) == pytest.approx(0.7, abs=1e-6)
    assert phasor(TIME, values, FREF, 5e-9, 3, 1) == pytest.approx(0.3 * np.exp(0.4j), abs=1e-5)
    assert phasor(TIME, values, FREF, 5e-9, 3, 2) == pytest.approx(0.1 * np.exp(-1.1j), abs=1e-5)


def test_harmonic_reads_small():
    values = 1e-3 * np.sin(2 * np.pi * 2 * FREF * TIME)
    assert fundamental(TIME, values, FREF, 5e-9, 4) < 1e-7


def test_record_too_short_fails():
    values = np.sin(2 * np.pi * FREF * TIME)
    with pytest.raises(SpurError, match="run past the record"):
        fundamental(TIME, values, FREF, 30e-9, 4)


def test_missing_or_garbled_ripple_fails():
    with pytest.raises(SpurError, match="is empty"):
        fundamental([], [], FREF, 0, 1)
    values = np.sin(2 * np.pi * FREF * TIME)
    values[100] = np.nan
    with pytest.raises(SpurError, match="NaN"):
        fundamental(TIME, values, FREF, 5e-9, 2)
    with pytest.raises(SpurError, match="values against"):
        fundamental(TIME, values[:-1], FREF, 5e-9, 2)
    with pytest.raises(SpurError, match="whole number"):
        fundamental(TIME, np.zeros_like(TIME), FREF, 5e-9, 1.5)


# FM SIDEBAND

def test_fm_sideband_known_case():
    # 100 MHz/V and 1 mV at 100 MHz give a modulation index of 1e-3 and a sideband of -66.02 dBc.
    assert fm_spur_dbc(100e6, 1e-3, 100e6) == pytest.approx(20 * np.log10(5e-4), abs=1e-9)
    assert fm_spur_dbc(100e6, 1e-3, 100e6) == pytest.approx(-66.02, abs=0.01)


def test_fm_sideband_scales():
    base = fm_spur_dbc(100e6, 1e-3, 100e6)
    assert fm_spur_dbc(200e6, 1e-3, 100e6) - base == pytest.approx(6.0206, abs=1e-4)
    assert fm_spur_dbc(100e6, 1e-3, 50e6) - base == pytest.approx(6.0206, abs=1e-4)


def test_fm_sideband_rejects_nonsense():
    for kvco, amplitude, fref in [(0, 1e-3, 1e8), (1e8, -1e-3, 1e8), (1e8, 1e-3, np.nan)]:
        with pytest.raises(SpurError, match="positive and finite"):
            fm_spur_dbc(kvco, amplitude, fref)


# STATIC OFFSET

def test_zero_crossing_both_orders():
    # Charge 0.37 fC/ps through zero at +3 ps.
    errors = [0.0, 10e-12]
    charges = [-0.37e-15 * 3, 0.37e-15 * 7]
    assert zero_crossing(errors, charges) == pytest.approx(3e-12, rel=1e-9)
    assert zero_crossing(errors[::-1], charges[::-1]) == pytest.approx(3e-12, rel=1e-9)


def test_zero_crossing_degenerate_fails():
    with pytest.raises(SpurError, match="same error"):
        zero_crossing([1e-12, 1e-12], [0.1, 0.2])
    with pytest.raises(SpurError, match="does not change"):
        zero_crossing([0, 1e-12], [0.1, 0.1])
    with pytest.raises(SpurError, match="exactly two"):
        zero_crossing([0], [0.1])


# OSCILLATOR GAIN

def ramped_oscillator(f0=3.1e9, kvco=100e6, v0=0.5, rate=20e6, duration=40e-9, step=1e-12):
    time = np.arange(0, duration, step)
    control = v0 + rate * time
    frequency = f0 + kvco * (control - v0)
    phase = 2 * np.pi * np.cumsum(frequency) * step
    return time, np.sin(phase), control


def test_cycle_frequencies_follow_the_ramp():
    time, differential, control = ramped_oscillator()
    frequencies, controls = cycle_frequencies(time, differential, control)
    expected = 3.1e9 + 100e6 * (controls - 0.5)
    assert np.max(np.abs(frequencies - expected)) < 0.2e6


def test_local_slope_of_a_ramp():
    time, differential, control = ramped_oscillator()
    frequencies, controls = cycle_frequencies(time, differential, control)
    slope, value = local_slope(controls, frequencies, 0.9, 0.05)
    assert slope == pytest.approx(100e6, rel=1e-3)
    assert value == pytest.approx(3.14e9, abs=0.2e6)


def test_local_slope_needs_points_both_sides():
    x = np.linspace(0, 1, 101)
    with pytest.raises(SpurError, match="on each side"):
        local_slope(x, x, 1.0, 0.05)


def test_flat_differential_fails():
    with pytest.raises(SpurError, match="rising zero crossings"):
        cycle_frequencies(TIME, np.ones_like(TIME), np.ones_like(TIME))


def sweep(f_low, kvco_low, kvco_high, v=np.linspace(0.3, 1.3, 1001)):
    # Local Kvco grows linearly with vctrl from kvco_low at 0.3 V to kvco_high at 1.3 V.
    gain = kvco_low + (kvco_high - kvco_low) * (v - 0.3)
    frequency = f_low + np.concatenate([[0], np.cumsum((gain[1:] + gain[:-1]) / 2 * np.diff(v))])
    return frequency, v


def test_greatest_kvco_is_picked_inside_the_window():
    # Band 3 reaches 3.20 GHz near 0.8 V, band 4 stays in the window to 1.15 V with a higher slope there.
    sweeps = {3: sweep(3.16e9, 60e6, 100e6), 4: sweep(3.12e9, 50e6, 110e6)}
    points = acceptable_points(sweeps, (0.55, 1.15), (3.0496e9, 3.20e9), 0.01, 0.05)
    best = greatest_kvco(points)
    assert best.band == 4
    assert best.vctrl == pytest.approx(1.15)
    assert best.kvco == pytest.approx((50 + 60 * 0.85) * 1e6, rel=1e-3)
    assert all(3.0496e9 <= point.frequency <= 3.20e9 for point in points)


def test_greatest_kvco_either_order():
    low = LockPoint(3, 0.8, 3.19e9, 90e6)
    high = LockPoint(4, 1.0, 3.18e9, 110e6)
    assert greatest_kvco([low, high]) == high
    assert greatest_kvco([high, low]) == high


def test_no_acceptable_point_fails():
    sweeps = {0: sweep(3.3e9, 60e6, 100e6)}
    points = acceptable_points(sweeps, (0.55, 1.15), (3.0496e9, 3.20e9), 0.01, 0.05)
    with pytest.raises(SpurError, match="no acceptable lock point"):
        greatest_kvco(points)


# TANK WAVEFORM

def test_tank_waveform_recovered():
    # psi is zero at 0.1 ns, so the record starts part way into a cycle.
    time = np.arange(0, 4e-9, 0.5e-12)
    psi = 2 * np.pi * 3.15e9 * (time - 0.1e-9)
    second = 0.29 * np.cos(2 * psi + np.radians(95))
    positive = 0.73 + 0.78 * np.sin(psi) + second + 0.03 * np.sin(3 * psi)
    negative = 0.73 - 0.78 * np.sin(psi) + second - 0.03 * np.sin(3 * psi)
    tank = tank_waveform(time, positive, negative)
    assert tank.frequency == pytest.approx(3.15e9, rel=1e-5)
    assert tank.mean == pytest.approx(0.73, abs=1e-5)
    assert tank.peak == pytest.approx(0.78, abs=1e-4)
    assert tank.second == pytest.approx(0.29, abs=1e-4)
    assert tank.second_deg == pytest.approx(95, abs=0.1)


def test_tank_waveform_swapped_nodes():
    # Swapping the nodes moves psi by half a cycle, which leaves the second harmonic's phase alone.
    time = np.arange(0, 4e-9, 0.5e-12)
    psi = 2 * np.pi * 3.15e9 * time
    second = 0.29 * np.cos(2 * psi - np.radians(40))
    positive = 0.73 + 0.78 * np.sin(psi) + second
    negative = 0.73 - 0.78 * np.sin(psi) + second
    assert tank_waveform(time, negative, positive).second_deg == pytest.approx(-40, abs=0.1)


def test_tank_waveform_needs_an_oscillation():
    time = np.arange(0, 4e-9, 0.5e-12)
    with pytest.raises(SpurError, match="rising crossings"):
        tank_waveform(time, np.full_like(time, 0.9), np.full_like(time, 0.8))
