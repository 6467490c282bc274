import importlib.util
from pathlib import Path

import pytest

from donq.command import BenchError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("vco_bench", ROOT / "benches" / "vco.py")
vco = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vco)

LEVELS = [0.4 + 0.15 * k for k in range(7)]


def linear_bands(rem=0.1, tau=2.0):
    # band b starts at 3.6 - 0.05 b GHz and rises 0.1 GHz a volt
    return {band: [(3.6 - 0.05 * b + 0.1 * (v - 0.4), rem, tau) for v in LEVELS] for b, band in enumerate(vco.BANDS)}


def as_dict(out):
    return dict(out)


def test_linear_bands():
    out = as_dict(vco.figures(linear_bands(), 0.5, 1.2, 87.5))
    assert out["f_low_ghz"] == pytest.approx(2.85)
    assert out["f_high_ghz"] == pytest.approx(3.69)
    assert out["overlap_min_frac"] == pytest.approx(0.04 / 0.09)
    assert out["f_low_win_ghz"] == pytest.approx(2.865)
    assert out["f_high_win_ghz"] == pytest.approx(3.675)
    assert out["win_overlap_min_frac"] == pytest.approx(0.01 / 0.06)
    assert out["rising_bands"] == 16
    assert out["kvco_min_b03"] == pytest.approx(100.0)
    assert out["kvco_max_b15"] == pytest.approx(100.0)
    assert out["iq_phase_deg"] == 87.5
    assert out["f_b15_v1300"] == pytest.approx(2.85 + 0.09)


def test_accepted_window_interpolates_the_taps():
    out = as_dict(vco.figures(linear_bands(), 0.5, 1.2, 90.0))
    assert out["f_low_acc_ghz"] == pytest.approx(2.86)
    assert out["f_high_acc_ghz"] == pytest.approx(3.68)
    assert out["acc_overlap_min_frac"] == pytest.approx(0.02 / 0.07)


def test_window_off_the_grid_prints_no_accepted_figure():
    out = as_dict(vco.figures(linear_bands(), 0.35, 1.2, 90.0))
    assert "f_low_acc_ghz" not in out and "acc_overlap_min_frac" not in out


def test_one_band_falling_is_counted():
    bands = linear_bands()
    row = bands["07"]
    row[4], row[5] = row[5], row[4]
    assert as_dict(vco.figures(bands, 0.5, 1.2, 90.0))["rising_bands"] == 15


def test_narrowest_overlap_is_found_in_either_place():
    for low, high in (("02", "11"), ("11", "02")):
        bands = linear_bands()
        # move one band up by 0.03 GHz, which narrows its overlap with the band above it
        b = vco.BANDS.index(low)
        bands[low] = [(f + 0.03, r, t) for f, r, t in bands[low]]
        out = as_dict(vco.figures(bands, 0.5, 1.2, 90.0))
        assert out["overlap_min_frac"] == pytest.approx((0.04 - 0.03) / 0.09), (low, b)


def test_worst_settling_takes_its_own_tau():
    for first, second in ((0.5, 0.4), (0.4, 0.5)):
        bands = linear_bands()
        bands["01"][3] = (bands["01"][3][0], first, 7.0)
        bands["12"][2] = (bands["12"][2][0], second, 9.0)
        out = as_dict(vco.figures(bands, 0.5, 1.2, 90.0))
        assert out["settle_rem_mhz"] == 0.5
        assert out["settle_tau_ns"] == (7.0 if first > second else 9.0)
        assert out["settle_rem_b01"] == first and out["settle_rem_b12"] == second


def test_missing_band_fails():
    bands = linear_bands()
    del bands["09"]
    with pytest.raises(BenchError, match="16 bands"):
        vco.figures(bands, 0.5, 1.2, 90.0)


def test_missing_point_in_the_log_fails():
    log = "\n".join(f"{kind}_b08_v{level} = 1.0" for kind in ("f", "rem", "tau") for level in vco.LEVELS[:-1])
    with pytest.raises(BenchError, match="f_b08_v1300"):
        vco.read_points(log + "\nwindow_low_v = 0.5\nwindow_high_v = 1.2\niq_phase_deg = 90\n", ["08"])


def test_deck_runs_the_half_it_is_given():
    text = vco.deck({"header": "/h.spice", "netlist": "/n.spice"}, ["08", "09"], 3e-12)
    assert text.count("foreach band 08 09\n") == 2
    assert "let step_max = 3e-12" in text
    assert ".include ../netlists/" not in text
    assert text.count(f".include {ROOT}/netlists/qvco.spice") == 1
    assert text.splitlines()[1:3] == [".include /h.spice", ".include /n.spice"]
