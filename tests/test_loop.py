import numpy as np
import pytest

from donq import loop

# Loop of the plan: 250 uA, 20 kOhm, 40 pF, 0.9 pF, N = 32
PLAN = dict(icp=250e-6, r=20e3, c1=40e-12, c2=0.9e-12, n=32)

# Second-order loop worked by hand (C2 = 0): wn = 1e6 rad/s and zeta = 0.5
HAND = dict(icp=100e-6, r=1e3, c1=1e-9, c2=0.0, n=10, kvco=100e6)


# HAND CASE

def test_hand_bandwidth():
    # |H/N|^2 = 1/2 gives x^2 = (3 + sqrt(13)) / 2 with x = w / wn
    expected = 1e6 * np.sqrt((3 + np.sqrt(13)) / 2) / (2 * np.pi)
    assert loop.bandwidth_3db(**HAND) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(289.24e3, rel=1e-4)


def test_hand_peaking():
    # Peak at x^2 = sqrt(3) - 1, where |H/N|^2 reaches 2.1547
    u = np.sqrt(3) - 1
    expected = 10 * np.log10((1 + u) / (1 - u + u * u))
    assert loop.peaking_db(**HAND) == pytest.approx(expected, abs=1e-4)
    assert expected == pytest.approx(3.334, abs=1e-3)


def test_hand_phase_margin():
    # |G| = 1 at x^2 = golden ratio, and the margin is atan(wc * R * C1)
    x = np.sqrt((1 + np.sqrt(5)) / 2)
    assert loop.crossover(**HAND) == pytest.approx(x * 1e6 / (2 * np.pi), rel=1e-6)
    assert loop.phase_margin(**HAND) == pytest.approx(np.degrees(np.arctan(x)), abs=1e-4)
    assert loop.phase_margin(**HAND) == pytest.approx(51.83, abs=0.01)


def test_hand_step_error():
    # s / (s^2 + s + 1) in units of wn inverts to exp(-t/2) (cos wd t - sin(wd t) / sqrt(3))
    t = np.array([0.0, 0.5e-6, 1e-6, 2e-6, 5e-6])
    wd = np.sqrt(0.75) * 1e6
    expected = np.exp(-0.5e6 * t) * (np.cos(wd * t) - np.sin(wd * t) / np.sqrt(3))
    assert loop.step_error(t, **HAND) == pytest.approx(expected, abs=1e-9)


def test_low_frequency_limits():
    # Output follows the reference times N well inside the loop, and G falls as 1/f^2 there
    h = loop.closed_loop(1e3, kvco=80e6, **PLAN)
    assert abs(h) == pytest.approx(32, rel=1e-3)
    ratio = abs(loop.open_loop_gain(1e3, kvco=80e6, **PLAN)) / abs(loop.open_loop_gain(2e3, kvco=80e6, **PLAN))
    assert ratio == pytest.approx(4, rel=1e-3)


# PLANNED LOOP

@pytest.mark.parametrize("kvco, bandwidth", [(55e6, 1.8e6), (120e6, 4.2e6)])
def test_plan_bandwidth(kvco, bandwidth):
    assert loop.bandwidth_3db(kvco=kvco, **PLAN) == pytest.approx(bandwidth, rel=0.03)


@pytest.mark.parametrize("kvco", [55e6, 120e6])
def test_plan_peaking_and_margin(kvco):
    assert loop.peaking_db(kvco=kvco, **PLAN) <= 1.4
    assert loop.phase_margin(kvco=kvco, **PLAN) >= 65


def test_bandwidth_rises_with_kvco():
    low = loop.bandwidth_3db(kvco=55e6, **PLAN)
    high = loop.bandwidth_3db(kvco=120e6, **PLAN)
    assert 2 < high / low < 2.5


def test_step_error_starts_whole_and_dies():
    error = loop.step_error([0.0, 5e-6], kvco=84e6, **PLAN)
    assert error[0] == pytest.approx(1, abs=1e-9)
    assert abs(error[1]) < 1e-3
