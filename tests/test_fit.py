import numpy as np
import pytest

from donq import fit
from donq.measure import MeasureError


# TIME STEP

def test_trap_slowdown_at_50_steps_a_cycle():
    f = 3.2e9
    assert fit.trap_slowdown(f, 1 / (50 * f)) == pytest.approx(0.001316, rel=1e-3)
    assert fit.trap_slowdown(f, 1 / (100 * f)) == pytest.approx(0.000329, rel=1e-3)


def test_true_and_run_frequency_undo_each_other():
    f = 3.12e9
    assert fit.run_frequency(fit.true_frequency(f, 6e-12), 6e-12) == pytest.approx(f, rel=1e-5)
    assert fit.true_frequency(f, 6e-12) > f


def test_effective_step():
    assert fit.effective_step(np.arange(0, 1e-9, 2e-12)) == pytest.approx(2e-12, rel=1e-9)
    # Steps of 1 and 3 ps, one each: sqrt((1 + 27) / 4) ps
    assert fit.effective_step([0, 1e-12, 4e-12]) == pytest.approx(np.sqrt(7) * 1e-12, rel=1e-9)


def test_effective_step_fails_on_a_garbled_scale():
    with pytest.raises(MeasureError):
        fit.effective_step([0, 2e-12, 1e-12])
    with pytest.raises(MeasureError):
        fit.effective_step([0])


# STAIRCASE

def staircase_case(levels, dwell, settle=None, start=3.0e9):
    """A tank at levels (Hz), one per dwell, each approached from the last with a time constant settle."""
    time = np.arange(0, dwell * len(levels), 2e-12)
    freq = np.empty_like(time)
    previous = start
    for k, level in enumerate(levels):
        inside = (time >= k * dwell) & (time < (k + 1) * dwell)
        local = time[inside] - k * dwell
        freq[inside] = level + (previous - level) * (np.exp(-local / settle) if settle else 0)
        previous = freq[inside][-1]
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * np.diff(time))])
    dwells = [(k * dwell, (k + 1) * dwell - 0.1e-9) for k in range(len(levels))]
    return time, np.sin(phase), phase, dwells


def test_staircase_reads_each_level():
    levels = [3.0e9, 3.2e9, 3.1e9]
    time, tank, _, dwells = staircase_case(levels, 20e-9)
    stair = fit.staircase(time, tank, dwells, 6e-9)
    assert stair.frequency == pytest.approx(levels, rel=2e-5)
    assert np.all(stair.remainder < 1e4)


def test_staircase_extrapolates_the_settling_remainder():
    # 10 ns time constant and a 12 ns dwell read over its last 6 ns
    levels = [3.0e9, 3.2e9]
    time, tank, _, dwells = staircase_case(levels, 12e-9, settle=10e-9, start=3.0e9)
    stair = fit.staircase(time, tank, dwells, 6e-9)
    assert stair.remainder[1] == pytest.approx(levels[1] - stair.frequency[1], rel=0.35)
    assert stair.remainder[1] > 50e6


def test_staircase_charge_over_whole_cycles():
    # The source current carries a large tank-rate part that must cancel, and a 1 uA
    # step of charging current during the second dwell only: 20 fC over 20 ns.
    levels = [3.0e9, 3.0e9]
    time, tank, phase, dwells = staircase_case(levels, 20e-9)
    current = -(1e-3 * np.cos(phase) + 1e-6 * ((time >= 20e-9) & (time < 40e-9)))
    stair = fit.staircase(time, tank, dwells, 6e-9, current)
    assert np.isnan(stair.charge[0])
    assert stair.charge[1] == pytest.approx(20e-15, rel=0.02)


def test_staircase_fails_without_cycles():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(MeasureError):
        fit.staircase(time, np.zeros_like(time), [(0, 10e-9)], 3e-9)
    levels = [3.0e9]
    time, tank, _, dwells = staircase_case(levels, 5e-9)
    with pytest.raises(MeasureError):
        fit.staircase(time, tank, dwells, 6e-9)


# BAND TABLE

def line_band(band=3, slope=100e6, at=3.1e9, centre=0.85):
    vctrl = np.array([0.4, 0.55, 0.7, 0.85, 1.0, 1.15, 1.3])
    return fit.Band(band, vctrl, at + slope * (vctrl - centre), np.full(6, 150e-15))


def test_band_interpolates_and_solves():
    band = line_band()
    assert band.slopes == pytest.approx(np.full(6, 100e6))
    assert band.at(0.9) == pytest.approx(3.105e9)
    assert band.at(0.0) == pytest.approx(3.015e9)
    assert band.vctrl_for(3.12e9) == pytest.approx(1.05)
    assert band.table([0, 0.85, 1.8]) == pytest.approx([3.015e9, 3.1e9, 3.195e9])


def test_band_refuses_a_frequency_it_does_not_reach_or_a_falling_curve():
    band = line_band()
    with pytest.raises(MeasureError):
        band.vctrl_for(3.2e9)
    falling = fit.Band(1, np.array([0.4, 0.7, 1.0, 1.3]), np.array([3.0e9, 3.05e9, 3.04e9, 3.1e9]))
    with pytest.raises(MeasureError):
        falling.vctrl_for(3.045e9)


def test_band_refuses_garbled_points():
    with pytest.raises(MeasureError):
        fit.Band(0, np.array([0.4, 0.3]), np.array([3.0e9, 3.1e9]))
    with pytest.raises(MeasureError):
        fit.Band(0, np.array([0.4, 0.5, 0.6]), np.array([3.0e9, 3.1e9]))


@pytest.mark.parametrize("slopes", [(50, 80, 120, 90), (120, 90, 50, 80)])
def test_lock_extremes_in_both_orders(slopes):
    vctrl = np.array([0.55, 0.7, 0.85, 1.0, 1.15])
    freq = 3.08e9 + np.concatenate([[0], np.cumsum(np.array(slopes) * 1e6 * 0.15)])
    low, high = fit.lock_extremes(fit.Band(2, vctrl, freq))
    assert low.kvco == pytest.approx(50e6)
    assert high.kvco == pytest.approx(120e6)
    assert low.vctrl != high.vctrl


def test_lock_extremes_keep_to_the_frequency_span_and_window():
    # Only 0.85 to 1.0 V of this band lies in the span, so only that segment counts.
    vctrl = np.array([0.4, 0.55, 0.7, 0.85, 1.0, 1.15, 1.3])
    freq = np.array([2.95, 2.97, 3.00, 3.04, 3.25, 3.30, 3.32]) * 1e9
    low, high = fit.lock_extremes(fit.Band(9, vctrl, freq))
    assert low.kvco == pytest.approx(high.kvco)
    assert low.kvco == pytest.approx(0.21e9 / 0.15)
    assert low.low == pytest.approx(0.85 + 0.0096e9 / (0.21e9 / 0.15))
    assert low.high == pytest.approx(0.85 + 0.16e9 / (0.21e9 / 0.15))
    assert fit.lock_extremes(fit.Band(15, vctrl, freq - 1e9)) is None


def test_load_at_segment():
    band = fit.Band(4, np.array([0.4, 0.7, 1.0]), np.array([3.0e9, 3.03e9, 3.05e9]), np.array([170e-15, 130e-15]))
    assert band.load_at(0.5) == pytest.approx(170e-15)
    assert band.load_at(0.9) == pytest.approx(130e-15)
    with pytest.raises(MeasureError):
        fit.Band(4, np.array([0.4, 0.7]), np.array([3.0e9, 3.03e9])).load_at(0.5)


# DETECTOR AND PUMP

def test_charge_slope_and_offset():
    errors = np.array([-100, -20, -10, -5, 5, 10, 20, 100]) * 1e-12
    charges = 370e-6 * (errors - 3e-12)
    charges[0], charges[-1] = 280e-6 * -100e-12, 280e-6 * 100e-12
    found = fit.charge_slope(errors, charges)
    assert found.slope == pytest.approx(370e-6, rel=1e-6)
    assert found.offset == pytest.approx(3e-12, rel=1e-6)
    assert found.far == pytest.approx(280e-6, rel=1e-6)


def test_charge_slope_fails_on_the_wrong_sign_or_missing_points():
    errors = np.array([-20, -10, 10, 20]) * 1e-12
    with pytest.raises(MeasureError):
        fit.charge_slope(errors, -370e-6 * errors)
    with pytest.raises(MeasureError):
        fit.charge_slope(errors[1:], 370e-6 * errors[1:])
    with pytest.raises(MeasureError):
        fit.charge_slope(errors, np.array([1e-15, np.nan, 2e-15, 3e-15]))


def test_pump_default_and_codes():
    text = "module regs;\n  localparam logic [7:0] PUMP_DEFAULT = 8'b11_10_01_00;  // codes\nendmodule\n"
    pump = fit.pump_default(text)
    assert pump == 0b11100100
    assert [fit.pump_code(pump, band) for band in (0, 3, 4, 7, 8, 11, 12, 15)] == [0, 0, 1, 1, 2, 2, 3, 3]
    assert fit.pump_default("localparam logic [7:0] PUMP_DEFAULT = 8'h5a;") == 0x5A


def test_pump_default_must_be_there_once():
    with pytest.raises(MeasureError):
        fit.pump_default("localparam logic [7:0] PUMP_RESET = 8'b01010101;")
    with pytest.raises(MeasureError):
        fit.pump_default("localparam logic [7:0] PUMP_DEFAULT = 8'h55;\nlocalparam logic [7:0] PUMP_DEFAULT = 8'h55;")
    with pytest.raises(MeasureError):
        fit.pump_code(0x55, 16)


# DIVIDER AND CONVERTERS

def test_stage_delay_takes_the_latest_cause():
    cause = np.arange(10) * 312e-12
    effect = cause[2::4] + 95e-12
    assert fit.stage_delay(cause, effect) == pytest.approx(95e-12)
    with pytest.raises(MeasureError):
        fit.stage_delay([], effect)


def test_duty_line():
    codes = np.array([0, 9, 18, 27, 36, 45, 54, 63])
    line = fit.duty_line(codes, 44.9 + 0.16 * codes)
    assert line.step == pytest.approx(0.16)
    assert line.at_zero == pytest.approx(44.9)
    assert line.worst == pytest.approx(0, abs=1e-9)
    with pytest.raises(MeasureError):
        fit.duty_line([0, 63], [45, 55])


def test_model_card_holds_every_band_on_the_grid():
    grid = [0, 0.4, 0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15, 1.3, 1.8]
    card = fit.model_card("qvco_tt", [line_band(band=3), line_band(band=4, at=3.05e9)], grid, phases_on=0, div_delay=4e-10)
    words = " ".join(line.removeprefix("+ ") for line in card.splitlines()).split()
    assert words[:3] == [".model", "qvco_tt", "qvco"]
    assert "vc10=1.8" in words and "f3_5=3.10000000e+09" in words and "f4_10=3.14500000e+09" in words
    assert "phases_on=0" in words and "div_delay=4e-10" in words
    with pytest.raises(MeasureError):
        fit.model_card("qvco_tt", [line_band()], grid[:10])


# LOOP BENCH

def test_count_error_finds_a_swallowed_cycle():
    vco = np.arange(1, 400) * 1e-9
    fb = np.array([0.5, 32.5, 64.5, 95.5, 127.5, 159.5]) * 1e-9
    worst, counts = fit.count_error(vco, fb, 32, 5)
    assert list(counts) == [32, 32, 31, 32, 32]
    assert worst == 1
    assert fit.count_error(vco, fb[:3], 32, 2)[0] == 0
    with pytest.raises(MeasureError):
        fit.count_error(vco, fb[:3], 32, 5)


def test_step_figures():
    edges = np.arange(11)
    held = 2e-12 + 0.1e-12 * edges
    stepped = held - 100e-12 * np.exp(-edges / 10)
    model_held = np.zeros(11)
    model_stepped = -100e-12 * np.exp(-edges / 8)
    found = fit.step_figures(held, stepped, model_held, model_stepped, -100e-12, 10)
    assert found.shrink_pct == pytest.approx(100 * (1 - np.exp(-1)))
    worst = np.max(np.abs(np.exp(-edges / 8) - np.exp(-edges / 10))) * 100
    assert found.agree_pct == pytest.approx(worst)


def test_step_figures_refuse_a_missing_step_or_short_runs():
    runs = [np.zeros(11)] * 4
    with pytest.raises(MeasureError):
        fit.step_figures(*runs, -100e-12, 10)
    with pytest.raises(MeasureError):
        fit.step_figures(np.zeros(5), -1e-10 * np.ones(5), np.zeros(5), np.zeros(5), -100e-12, 10)


def test_mean_power():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(time >= 5e-9, -10e-3, -1e-3)
    assert fit.mean_power(time, current, 1.8, 5e-9) == pytest.approx(18e-3)
    with pytest.raises(MeasureError):
        fit.mean_power(time, current, 1.8, 20e-9)


def test_edge_errors_keep_the_last_edge_and_sign():
    ref = np.arange(11) * 10e-9
    fb = ref + 5e-12
    fb[3] -= 20e-12
    errors = fit.edge_errors(ref, fb, 11)
    assert errors[3] == pytest.approx(-15e-12)
    assert errors[-1] == pytest.approx(5e-12)
    with pytest.raises(MeasureError):
        fit.edge_errors(ref, fb[:5], 11)
    with pytest.raises(MeasureError):
        fit.edge_errors(ref, ref + 6e-9, 11)


def test_vctrl_for_a_band_that_turns_back_elsewhere():
    # Falls from 0.4 to 0.7 V, then rises through 3.06 GHz once
    band = fit.Band(7, np.array([0.4, 0.7, 1.0, 1.3]), np.array([3.08e9, 3.04e9, 3.07e9, 3.10e9]))
    assert band.vctrl_for(3.06e9, 0.7, 1.3) == pytest.approx(0.9)
    with pytest.raises(MeasureError):
        band.vctrl_for(3.06e9)
