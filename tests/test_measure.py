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
    pulse_centres, quadrature_error,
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
