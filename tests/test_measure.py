import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import VDD, pulse_train, write_raw
from donq.measure import (
    MeasureError, crossings, duty_cycles, frequency, lock_cycles, mean_duty, phase_errors,
    pulse_centres, quadrature_error, quadrature_settling, rising_count,
)

ROOT = Path(__file__).resolve().parent.parent
MID = VDD / 2

# 3.2 GHz four-phase set
PERIOD = 312.5e-12
TIME = np.arange(0, 6e-9, 1e-12)
CENTRES = np.arange(0.5e-9, 5.4e-9, PERIOD)
DEGREE = PERIOD / 360

# 100 MHz reference loop
REF_PERIOD = 10e-9
CYCLES = 40
REF_RISES = 2e-9 + REF_PERIOD * np.arange(CYCLES)
LOOP_TIME = np.arange(0, REF_RISES[-1] + 8e-9, 10e-12)


def phase(degrees, skew=0.0, duty=50.0):
    width = duty / 100 * PERIOD
    return pulse_train(TIME, CENTRES + degrees * DEGREE + skew - width / 2, width)


def loop(errors, fb_rises=None):
    ref = pulse_train(LOOP_TIME, REF_RISES, REF_PERIOD / 2, ramp=100e-12)
    fb_rises = REF_RISES + errors if fb_rises is None else fb_rises
    fb = pulse_train(LOOP_TIME, fb_rises, REF_PERIOD / 5, ramp=100e-12)
    return ref, fb


def settling(phase_from, vctrl_from):
    """A loop inside the phase window from cycle phase_from, with vctrl still from cycle vctrl_from."""
    errors = np.where(np.arange(CYCLES) < phase_from, 300e-12, 20e-12)
    ramp_end = REF_RISES[vctrl_from - 1] - 100e-12
    vctrl = 0.9 - 5e-3 * np.minimum(LOOP_TIME, ramp_end) / REF_PERIOD
    return (*loop(errors), vctrl)


# EDGES AND FREQUENCY

def test_crossings_find_rise_and_fall():
    width = 0.48 * PERIOD
    clock = phase(0, duty=48)
    assert crossings(TIME, clock, MID, "rise") == pytest.approx(CENTRES - width / 2, abs=1e-18)
    assert crossings(TIME, clock, MID, "fall") == pytest.approx(CENTRES + width / 2, abs=1e-18)


def test_rising_count_of_clock_flat_and_quiet():
    assert rising_count(TIME, phase(0), MID) == len(CENTRES)
    assert rising_count(TIME, np.full(len(TIME), 0.9), MID) == 0
    assert rising_count(TIME, phase(0) * 0.4, MID) == 0


def test_rising_count_rejects_a_garbled_waveform():
    broken = phase(0)
    broken[10] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        rising_count(TIME, broken, MID)


def test_frequency_of_clock():
    assert frequency(TIME, phase(0), MID, 8) == pytest.approx(3.2e9, rel=1e-9)


def test_frequency_needs_enough_edges():
    with pytest.raises(MeasureError, match="clk0: needs at least 21 rising edges, has 16"):
        frequency(TIME, phase(0), MID, 20, name="clk0")


@pytest.mark.parametrize(
    "values, message",
    [
        (np.full(len(TIME), 0.9), "flat at 0.9"),
        (phase(0)[:-1], "5999 values against 6000 time points"),
        (phase(0) * 0.4, "no rise crossing of 0.9"),
    ],
)
def test_crossings_refuse_bad_waveforms(values, message):
    with pytest.raises(MeasureError, match=message):
        crossings(TIME, values, MID)


def test_crossings_refuse_empty_waveform():
    with pytest.raises(MeasureError, match="waveform is empty"):
        crossings([], [], MID)


# DUTY

@pytest.mark.parametrize("duty", [48.0, 52.0])
def test_duty_of_clock(duty):
    clock = phase(0, duty=duty)
    assert duty_cycles(TIME, clock, MID) == pytest.approx(np.full(len(CENTRES) - 1, duty), abs=1e-9)
    assert mean_duty(TIME, clock, MID, 8) == pytest.approx(duty, abs=1e-9)


def test_duty_needs_enough_cycles():
    with pytest.raises(MeasureError, match="needs at least 20 whole cycles, has 15"):
        mean_duty(TIME, phase(0), MID, 20)


# QUADRATURE

def test_pulse_centre_holds_through_duty():
    assert pulse_centres(TIME, phase(0, duty=40), MID) == pytest.approx(CENTRES, abs=1e-18)
    assert pulse_centres(TIME, phase(0, duty=60), MID) == pytest.approx(CENTRES, abs=1e-18)


def test_quadrature_reads_skew_through_unequal_duty():
    result = quadrature_error(
        TIME, phase(0, duty=52), phase(90, 2e-12, duty=48),
        phase(180, duty=48), phase(270, duty=52), MID, 8)
    assert result.clk0_clk90 == pytest.approx(2.304, abs=1e-6)
    assert result.clk180_clk270 == pytest.approx(0, abs=1e-6)
    assert result.worst == pytest.approx(2.304, abs=1e-6)


@pytest.mark.parametrize("skew90, skew270", [(-3e-12, 2e-12), (2e-12, -3e-12)])
def test_quadrature_worst_keeps_sign_in_both_orders(skew90, skew270):
    result = quadrature_error(TIME, phase(0), phase(90, skew90), phase(180), phase(270, skew270), MID, 8)
    assert result.clk0_clk90 == pytest.approx(skew90 / DEGREE, abs=1e-6)
    assert result.clk180_clk270 == pytest.approx(skew270 / DEGREE, abs=1e-6)
    assert result.worst == pytest.approx(-3.456, abs=1e-6)


def test_q_ahead_reads_180():
    result = quadrature_error(TIME, phase(0), phase(-90), phase(180), phase(90), MID, 8)
    assert result.worst == pytest.approx(180, abs=1e-6)


def test_quadrature_needs_whole_pulses():
    short = TIME < 1e-9
    with pytest.raises(MeasureError, match="clk0: needs at least 8 pulses with a later clk90 pulse, has 1"):
        quadrature_error(TIME[short], *(phase(degrees)[short] for degrees in (0, 90, 180, 270)), MID, 8)


# PHASE ERROR

def test_phase_error_is_feedback_less_reference():
    errors = np.resize([300e-12, -40e-12, 12e-12, 0.0], CYCLES)
    edges, measured = phase_errors(LOOP_TIME, *loop(errors), MID)
    assert edges == pytest.approx(REF_RISES, abs=1e-18)
    assert measured == pytest.approx(errors, abs=1e-18)


def test_reference_edge_near_the_end_is_left_out():
    cut = LOOP_TIME < REF_RISES[-1] + 3e-9
    ref, fb = loop(np.full(CYCLES, 300e-12))
    edges, _ = phase_errors(LOOP_TIME[cut], ref[cut], fb[cut], MID)
    assert len(edges) == CYCLES - 1


def test_missing_feedback_edge():
    ref, fb = loop(None, np.delete(REF_RISES, 5))
    with pytest.raises(MeasureError, match="fb: no rising edge within 5000 ps of the ref edge at 52.0000 ns"):
        phase_errors(LOOP_TIME, ref, fb, MID)


def test_extra_feedback_edge():
    ref, fb = loop(None, np.sort(np.append(REF_RISES, REF_RISES[5] + 4e-9)))
    with pytest.raises(MeasureError, match="fb: the edge at 56.0000 ns has no ref edge"):
        phase_errors(LOOP_TIME, ref, fb, MID)


# LOCK

@pytest.mark.parametrize("phase_from, vctrl_from", [(8, 16), (16, 8)])
def test_held_cycles_need_phase_and_vctrl(phase_from, vctrl_from):
    lock = lock_cycles(LOOP_TIME, *settling(phase_from, vctrl_from), MID)
    assert lock.held == CYCLES - 16


def test_held_cycles_count_only_the_final_run():
    errors = np.full(CYCLES, 5e-12)
    errors[30] = -40e-12
    lock = lock_cycles(LOOP_TIME, *loop(errors), np.full(len(LOOP_TIME), 0.85), MID)
    assert lock.held == CYCLES - 31


def test_vctrl_is_sampled_ahead_of_the_pump_kick():
    kicks = pulse_train(LOOP_TIME, REF_RISES[::2] - 50e-12, 400e-12, vdd=10e-3)
    lock = lock_cycles(LOOP_TIME, *loop(np.zeros(CYCLES)), 0.85 + kicks, MID)
    assert lock.held == CYCLES - 1


def test_lock_needs_two_cycles():
    ref, fb = loop(np.zeros(CYCLES))
    short = LOOP_TIME < REF_RISES[1] + 3e-9
    with pytest.raises(MeasureError, match="ref: needs at least 2 measured reference cycles, has 1"):
        lock_cycles(LOOP_TIME[short], ref[short], fb[short], np.full(short.sum(), 0.85), MID)


# LOCK POST SCRIPT

def run_post(folder, name="tloop.raw", vdd="1.8"):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": vdd}
    return subprocess.run(
        [sys.executable, "benches/lock_post.py", name],
        cwd=ROOT, env=environment, capture_output=True, text=True)


def test_post_prints_lock_figures(tmp_path):
    ref, fb, vctrl = settling(8, 16)
    write_raw(tmp_path / "tloop.raw", {"time": LOOP_TIME, "v(refp)": ref, "v(fbp)": fb, "v(vctrl)": vctrl})
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert figures == {
        "hold_cycles": "24", "ref_cycles": "40", "initial_error_ps": "300.00", "held_error_ps": "20.00",
        "settle_ns": "160.000", "vctrl_final_v": f"{vctrl[-1]:.4f}",
    }


@pytest.mark.parametrize(
    "vectors, message",
    [(None, "tloop.raw: cannot be read"), (["time", "v(refp)", "v(fbp)"], "no vector v\\(vctrl\\)")],
)
def test_post_fails_without_figures(tmp_path, vectors, message):
    if vectors:
        columns = dict(zip(["time", "v(refp)", "v(fbp)", "v(vctrl)"], [LOOP_TIME, *settling(8, 16)]))
        write_raw(tmp_path / "tloop.raw", {name: columns[name] for name in vectors})
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert " = " not in run.stdout
    assert re.search(message, run.stderr)


# QUADRATURE SETTLING

def test_settling_reads_a_steady_skew_twice():
    now, before = quadrature_settling(TIME, phase(0), phase(90, 2e-12), phase(180), phase(270, -1e-12), MID, 4)
    assert now.clk0_clk90 == pytest.approx(2.304, abs=1e-6)
    assert now.clk180_clk270 == pytest.approx(-1.152, abs=1e-6)
    assert before.worst == pytest.approx(now.worst, abs=1e-6)


@pytest.mark.parametrize("rate90, rate270", [(0.1e-12, -0.05e-12), (-0.05e-12, 0.1e-12)])
def test_settling_shows_a_drifting_skew(rate90, rate270):
    steps = np.arange(len(CENTRES))

    def drifting(degrees, rate):
        width = PERIOD / 2
        return pulse_train(TIME, CENTRES + degrees * DEGREE + rate * steps - width / 2, width)

    now, before = quadrature_settling(
        TIME, phase(0), drifting(90, rate90), phase(180), drifting(270, rate270), MID, 4)
    assert now.clk0_clk90 - before.clk0_clk90 == pytest.approx(4 * rate90 / DEGREE, abs=1e-6)
    assert now.clk180_clk270 - before.clk180_clk270 == pytest.approx(4 * rate270 / DEGREE, abs=1e-6)
    # The last window reads the mean of the last four pulses of the ramp.
    last = np.mean(steps[-5:-1])
    assert now.worst == pytest.approx(last * 0.1e-12 / DEGREE, abs=1e-6)


def test_settling_needs_two_windows():
    short = TIME < 3.2e-9
    with pytest.raises(MeasureError, match="clk0: needs at least 10 pulses with a later clk90 pulse, has 8"):
        quadrature_settling(TIME[short], *(phase(degrees)[short] for degrees in (0, 90, 180, 270)), MID, 5)


# QBUF POST SCRIPT

QBUF_FREQ = 3.05e9
QBUF_PERIOD = 1 / QBUF_FREQ
QBUF_TIME = np.arange(0, 16e-9, 1e-12)
QBUF_CASES = "low 9 5.4e-16 2.7e-13 1.1e-08 1.6e-08 1 6e-12\nhigh 3 4.9e-16 2.5e-13 1.1e-08 1.6e-08 0 6e-12\n"


QBUF_CENTRES = np.arange(0.2e-9, 16e-9, QBUF_PERIOD)


def qbuf_waves(skew90=2e-12, skew270=-1e-12, buffer_lag=1e-12):
    """Phases at 3.05 GHz with clk90 and clk270 moved by their skews (one a pulse, or one for all),
    and the Q buffer lagging the Q tank."""
    centres = QBUF_CENTRES
    width = QBUF_PERIOD / 2

    def clock(quarters, skew):
        return pulse_train(QBUF_TIME, centres + quarters * QBUF_PERIOD / 4 + skew - width / 2, width)

    def sine(delay):
        return np.sin(2 * np.pi * QBUF_FREQ * (QBUF_TIME - delay))

    vectors = {"time": QBUF_TIME}
    for prefix, lag in (("", 0.0), ("c", buffer_lag)):
        vectors |= {f"v({prefix}ip)": 0.9 + sine(0) / 2, f"v({prefix}in)": 0.9 - sine(0) / 2,
                    f"v({prefix}qp)": 0.9 + sine(QBUF_PERIOD / 4 + lag) / 2,
                    f"v({prefix}qn)": 0.9 - sine(QBUF_PERIOD / 4 + lag) / 2}
    vectors |= {"v(clk0)": clock(0, 0), "v(clk90)": clock(1, skew90), "v(clk180)": clock(2, 0),
                "v(clk270)": clock(3, skew270), "v(vctrl)": np.full(len(QBUF_TIME), 0.93)}
    return vectors


def run_qbuf_post(folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8"}
    return subprocess.run(
        [sys.executable, "benches/qbuf_post.py"], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_qbuf_post_prints_each_case(tmp_path):
    (tmp_path / "qbuf_cases.txt").write_text(QBUF_CASES)
    write_raw(tmp_path / "qbuf_low.raw", qbuf_waves())
    write_raw(tmp_path / "qbuf_high.raw", qbuf_waves(skew90=-1e-12, skew270=3e-12))
    run = run_qbuf_post(tmp_path)
    assert run.returncode == 0, run.stderr
    lines = [line.split(" = ") for line in run.stdout.splitlines()]
    errors = [float(value) for name, value in lines if name == "quad_err_deg"]
    degree = QBUF_PERIOD / 360
    assert errors == pytest.approx([2e-12 / degree] * 2 + [3e-12 / degree] * 2, abs=2e-3)
    figures = dict(lines)
    assert float(figures["high_i_skew_0_90_deg"]) == pytest.approx(-1e-12 / degree, abs=2e-3)
    assert float(figures["low_q_tank_deg"]) == pytest.approx(0, abs=2e-3)
    assert float(figures["low_q_buffer_deg"]) == pytest.approx(1e-12 / degree, abs=2e-3)
    assert float(figures["low_q_drift_deg"]) == pytest.approx(0, abs=2e-3)
    # The simulated 3.05 GHz reads back without the trapezoidal rule's slowing at 6 ps steps.
    assert float(figures["low_i_freq_ghz"]) == pytest.approx(3.05336, abs=1e-4)
    assert figures["high_band"] == "3" and figures["low_offset_ff"] == "0.5400"


def test_qbuf_post_drift_follows_each_pair(tmp_path):
    # clk270 runs 0.01 ps later every nanosecond and passes the steady 1 ps of clk90 at 9.6 ns, so
    # the worse pair changes sides between the two windows while neither pair moves by much.
    rate = 0.01e-12 / 1e-9
    (tmp_path / "qbuf_cases.txt").write_text(QBUF_CASES)
    write_raw(tmp_path / "qbuf_low.raw", qbuf_waves(skew90=1e-12, skew270=-1e-12 - rate * (QBUF_CENTRES - 9.6e-9)))
    write_raw(tmp_path / "qbuf_high.raw", qbuf_waves())
    run = run_qbuf_post(tmp_path)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert -float(figures["low_q_skew_180_270_deg"]) > float(figures["low_q_skew_0_90_deg"]) > 0
    assert float(figures["low_q_drift_deg"]) == pytest.approx(-4 * rate * 360, abs=2e-4)


@pytest.mark.parametrize(
    "cases, raws, message",
    [
        (QBUF_CASES, ["qbuf_low.raw"], "qbuf_high.raw: cannot be read"),
        (QBUF_CASES.splitlines()[0], ["qbuf_low.raw", "qbuf_high.raw"], "no line for high"),
        (QBUF_CASES.replace("1.1e-08", "1.1e-O8"), ["qbuf_low.raw", "qbuf_high.raw"], "garbled line"),
        (QBUF_CASES.replace("1.6e-08", "1.7e-08"), ["qbuf_low.raw", "qbuf_high.raw"], "stops before the hold ends"),
    ],
)
def test_qbuf_post_fails_without_figures(tmp_path, cases, raws, message):
    (tmp_path / "qbuf_cases.txt").write_text(cases)
    for raw in raws:
        write_raw(tmp_path / raw, qbuf_waves())
    run = run_qbuf_post(tmp_path)
    assert run.returncode != 0
    assert " = " not in run.stdout
    assert re.search(message, run.stderr)
