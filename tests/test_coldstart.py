import importlib.util
from pathlib import Path

import numpy as np
import pytest

from conftest import VDD, pulse_train
from donq import coldstart
from donq.coldstart import ColdStartError
from donq.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 10e-9
RELEASE = 5e-9
STEP = 20e-12
LEVEL = VDD / 2


def run_case(cycles=120, settle_cycle=40, lock_at=None, done_at=None, vctrl_moves=(), missing_fb=()):
    """A cold start whose phase error falls 10 ps a cycle from 200 ps after settle_cycle - 18,
    so the error first reaches 25 ps or less at cycle settle_cycle.

    vctrl_moves lists cycles ahead of which vctrl steps by 3 mV, missing_fb cycles with no fb edge.
    lock_at and done_at are the times at which lock and cal_done rise.
    """
    time = np.arange(0, cycles * PERIOD + 2e-9, STEP)
    ref_edges = 1e-9 + PERIOD * np.arange(cycles)
    count = np.arange(cycles) - (settle_cycle - 18)
    errors = np.clip(200e-12 - 10e-12 * count, 0, 200e-12)
    errors[count < 0] = 200e-12
    keep = np.ones(cycles, dtype=bool)
    keep[list(missing_fb)] = False
    ref = pulse_train(time, ref_edges, PERIOD / 2)
    fb = pulse_train(time, (ref_edges + errors)[keep], PERIOD / 2)
    vctrl = np.full_like(time, 0.8)
    for cycle in vctrl_moves:
        vctrl[time >= ref_edges[cycle] - 3e-9] += 3e-3
    lock = np.where(time >= lock_at, VDD, 0.0) if lock_at is not None else np.zeros_like(time)
    done = np.where(time >= done_at, VDD, 0.0) if done_at is not None else np.zeros_like(time)
    return time, ref, fb, vctrl, lock, done, ref_edges


# LOCK TIME

def test_lock_time_follows_the_bit_when_it_comes_last():
    time, ref, fb, vctrl, lock, done, edges = run_case(lock_at=700e-9, done_at=800.5e-9)
    start = coldstart.cold_start(time, ref, fb, vctrl, lock, done, LEVEL, RELEASE)
    assert start.phase_time == pytest.approx(edges[40] - RELEASE, abs=1e-12)
    assert start.bit_time == pytest.approx(800.5e-9 - RELEASE, abs=STEP)
    assert start.lock_time == pytest.approx(800.5e-9 - RELEASE, abs=STEP)
    assert start.early == 0
    assert start.vctrl == pytest.approx(0.8)


def test_lock_time_follows_the_phase_when_it_comes_last():
    time, ref, fb, vctrl, lock, done, edges = run_case(settle_cycle=60, lock_at=300.5e-9, done_at=400.5e-9)
    start = coldstart.cold_start(time, ref, fb, vctrl, lock, done, LEVEL, RELEASE)
    assert start.lock_time == pytest.approx(edges[60] - RELEASE, abs=1e-12)
    assert start.early == 1


def test_early_lock_bit_both_ways():
    # The phase criterion holds from cycle 40, at 401 ns.
    late = run_case(lock_at=402e-9, done_at=500e-9)
    early = run_case(lock_at=400e-9, done_at=500e-9)
    assert coldstart.cold_start(*late[:6], LEVEL, RELEASE).early == 0
    assert coldstart.cold_start(*early[:6], LEVEL, RELEASE).early == 1


def test_an_earlier_lock_that_was_lost_counts_as_early():
    time, ref, fb, vctrl, lock, done, edges = run_case(lock_at=700e-9, done_at=800e-9)
    lock[(time >= 100e-9) & (time < 150e-9)] = VDD
    start = coldstart.cold_start(time, ref, fb, vctrl, lock, done, LEVEL, RELEASE)
    assert start.early == 1
    assert start.bit_time == pytest.approx(800e-9 - RELEASE, abs=STEP)


def test_vctrl_moving_over_2_mV_a_cycle_is_out_of_lock():
    time, ref, fb, vctrl, lock, done, edges = run_case(lock_at=900e-9, done_at=900e-9, vctrl_moves=(70,))
    phase = coldstart.phase_lock(time, ref, fb, vctrl, LEVEL)
    assert phase.in_lock[69] and not phase.in_lock[70] and phase.in_lock[71]
    start = coldstart.cold_start(time, ref, fb, vctrl, lock, done, LEVEL, RELEASE)
    assert start.phase_time == pytest.approx(edges[71] - RELEASE, abs=1e-12)


def test_errors_are_signed_and_cycles_without_fb_are_out():
    time, ref, fb, vctrl, lock, done, edges = run_case(missing_fb=(10, 50))
    phase = coldstart.phase_lock(time, ref, fb, vctrl, LEVEL)
    assert phase.errors[5] == pytest.approx(200e-12, abs=1e-12)
    assert np.isnan(phase.errors[10]) and not phase.in_lock[50]
    assert phase.in_lock[49] and phase.in_lock[51]


# MISSING OR GARBLED INPUT

def test_no_lock_bit_fails():
    time, ref, fb, vctrl, lock, done, edges = run_case(done_at=800e-9)
    with pytest.raises(MeasureError, match="lock is low"):
        coldstart.cold_start(time, ref, fb, vctrl, lock, done, LEVEL, RELEASE)


def test_no_cal_done_fails():
    time, ref, fb, vctrl, lock, done, edges = run_case(lock_at=800e-9)
    with pytest.raises(MeasureError, match="cal_done low"):
        coldstart.cold_start(time, ref, fb, vctrl, lock, done, LEVEL, RELEASE)


def test_a_phase_criterion_too_short_at_the_end_fails():
    time, ref, fb, vctrl, lock, done, edges = run_case(cycles=60, settle_cycle=40, lock_at=300e-9, done_at=300e-9)
    with pytest.raises(MeasureError, match="holds for the last"):
        coldstart.cold_start(time, ref, fb, vctrl, lock, done, LEVEL, RELEASE)


def test_a_stopped_fb_fails():
    time, ref, fb, vctrl, lock, done, edges = run_case(lock_at=300e-9, done_at=300e-9)
    with pytest.raises(MeasureError, match="holds for the last 0 cycles"):
        coldstart.cold_start(time, ref, np.zeros_like(fb), vctrl, lock, done, LEVEL, RELEASE)


def test_garbled_waveforms_fail():
    time, ref, fb, vctrl, lock, done, edges = run_case(lock_at=300e-9, done_at=300e-9)
    vctrl[500] = np.nan
    with pytest.raises(MeasureError):
        coldstart.cold_start(time, ref, fb, vctrl, lock, done, LEVEL, RELEASE)
    with pytest.raises(MeasureError):
        coldstart.cold_start(time, ref[:-5], fb, vctrl, lock, done, LEVEL, RELEASE)


# RESTARTS

def test_restarts_count_steps_searches_and_quenches():
    time = np.arange(0, 100e-9, 1e-9)
    hold = np.where((time < 20e-9) | ((time >= 50e-9) & (time < 70e-9)), VDD, 0.0)
    vco_en = np.where((time >= 2e-9) & ~((time >= 10e-9) & (time < 13e-9)), VDD, 0.0)
    code = np.select([time < 30e-9, time < 40e-9, time < 60e-9], [5, 6, 7], 3)
    bits = [np.where((code >> k) & 1, VDD, 0.0) for k in range(4)]
    counts = coldstart.restarts(time, hold, vco_en, bits, LEVEL, 0.0)
    # Steps 5 to 6 and 6 to 7 with the loop closed; 7 to 3 is a new search under hold.
    assert counts == {"band_steps": 2, "searches": 2, "quenches": 1, "restarts": 4}


# DUTY TRIM

def test_sar_code_matches_the_logic_bench_cases():
    assert [coldstart.sar_code(duty, 0.158) for duty in (40.0, 50.6, 47.5, 49.9)] == [63, 0, 15, 0]
    assert coldstart.sar_code(45.157, 0.1605) == 30


# I/Q ORDER

def quadrature(lead_q, cycles=10, period=312.5e-12):
    time = np.arange(0, cycles * period, 1e-12)
    phase = 2 * np.pi * time / period
    sign = -1 if lead_q else 1

    def wave(offset):
        return VDD / 2 * (1 + np.tanh(4 * np.sin(phase - sign * offset)))

    return time, wave(0), wave(np.pi / 2), wave(3 * np.pi / 2)


def test_iq_order_reads_1_with_i_ahead_and_0_with_q_ahead():
    assert coldstart.iq_order(*quadrature(False), LEVEL) == 1
    assert coldstart.iq_order(*quadrature(True), LEVEL) == 0


def test_iq_order_fails_on_too_few_edges_or_a_changing_order():
    time, clk0, clk90, clk270 = quadrature(False, cycles=2)
    with pytest.raises(MeasureError):
        coldstart.iq_order(time, clk0, clk90, clk270, LEVEL)
    time, clk0, clk90, clk270 = quadrature(False)
    swap = time > time[-1] / 2
    clk90[swap], clk270[swap] = clk270[swap].copy(), clk90[swap].copy()
    with pytest.raises(MeasureError, match="reads 1 at"):
        coldstart.iq_order(time, clk0, clk90, clk270, LEVEL)


# PLANT

def plant(**changes):
    values = {
        "vdd": 1.8,
        "bands": {4: [(0.4, 3.20e9), (0.85, 3.24e9), (1.3, 3.28e9)],
                  6: [(0.4, 3.10e9), (0.85, 3.14e9), (1.3, 3.18e9)]},
        "pump_current": [150e-6, 200e-6, 250e-6, 300e-6],
        "vctrl_load": 0.3e-12,
        "div_delay": 0.8e-9,
        "duty": {"at_zero": 45.0, "step": 0.16},
    }
    values.update(changes)
    return values


def test_plant_fills_missing_bands_by_the_measured_spacing():
    checked = coldstart.check_plant(plant())
    assert len(checked["grid"]) == coldstart.GRID and checked["measured"] == [4, 6]

    def at(band):
        return np.interp(0.85, checked["grid"], checked["table"][band])

    assert at(5) == pytest.approx(np.sqrt(3.24e9 * 3.14e9), rel=1e-9)
    assert at(0) > at(3) > at(4) > at(7) > at(15)
    assert checked["duty"] == [(45.0, 0.16)] * 4 and checked["pump_boost"] == 0.0


def test_boundary_reference_lies_halfway_between_measured_neighbours():
    checked = coldstart.check_plant(plant(bands={
        5: [(0.4, 3.10e9), (0.85, 3.14e9), (1.3, 3.18e9)],
        6: [(0.4, 3.06e9), (0.85, 3.10e9), (1.3, 3.14e9)]}))
    fref, band = coldstart.boundary_reference(checked)
    assert fref == pytest.approx(3.12e9 / 32) and band == 5


@pytest.mark.parametrize("change", [
    {"duty": [{"at_zero": 45.0, "step": 0.16}] * 3},
    {"pump_current": [150e-6, 200e-6, 250e-6]},
    {"bands": {4: [(0.4, 3.2e9), (0.85, 3.24e9)]}},
    {"bands": {4: [(0.85, 3.2e9), (0.4, 3.24e9)], 6: [(0.4, 3.1e9), (0.85, 3.14e9)]}},
    {"bands": {4: [(0.4, 3.1e9), (0.85, 3.14e9)], 6: [(0.4, 3.2e9), (0.85, 3.24e9)]}},
    {"vctrl_load": "0.3p"},
    {"pump_curent": [1e-4] * 4},
])
def test_a_wrong_plant_fails(change):
    with pytest.raises(ColdStartError):
        coldstart.check_plant(plant(**change))


def test_a_missing_plant_key_fails():
    values = plant()
    del values["div_delay"]
    with pytest.raises(ColdStartError, match="div_delay"):
        coldstart.check_plant(values)


def test_lock_times_fails_on_a_missing_file(tmp_path):
    with pytest.raises(ColdStartError, match="header"):
        coldstart.lock_times(tmp_path / "none.spice", tmp_path / "none.spice", tmp_path, plant())


# COSIM BUILD

def build_module():
    spec = importlib.util.spec_from_file_location("cosim_build", ROOT / "model/cosim/build.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_build_accepts_the_packed_ports_and_refuses_a_reordering(tmp_path):
    build = build_module()
    ports = ["VL_IN16(&pins_in,9,0);", "VL_OUT(&pins_out,17,0);", "VL_OUT(&trims,23,0);"]
    (tmp_path / "Vlng.h").write_text("\n".join(ports) + "\n")
    build.port_headers(tmp_path)
    assert (tmp_path / "outputs.h").read_text().splitlines()[1:] == ["VL_DATA(,pins_out,17,0)", "VL_DATA(,trims,23,0)"]
    (tmp_path / "Vlng.h").write_text("\n".join([ports[0], ports[2], ports[1]]) + "\n")
    with pytest.raises(build.BuildError):
        build.port_headers(tmp_path)
