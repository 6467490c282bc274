import importlib.util
from pathlib import Path

import numpy as np
import pytest

from conftest import VDD, pulse_train, write_raw
from donq.command import BenchError
from donq.waveform import WaveformError, read_raw

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("iq_check_bench", ROOT / "benches" / "iq_check.py")
iq_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(iq_check)

END = iq_check.RUN_END
TIME = np.linspace(0, END, 12001)
PERIOD = 1 / 3.2e9
CHECK = "check cycle 163 band 8 trim0 0 trim90 12 trim180 33 trim270 63 cycles 8\nend\n"


def phases(path, widths=(0.5, 0.5, 0.5, 0.5), lead=None, **replace):
    """A raw file of four phases a quarter period apart from 0.1 ns, with iq_lead high from 1 ns."""
    vectors = {"time": TIME}
    for k, (name, width) in enumerate(zip(iq_check.PHASES, widths)):
        rises = np.arange(0.1e-9 + k * PERIOD / 4, END, PERIOD)
        vectors[f"v({name})"] = pulse_train(TIME, rises, width * PERIOD, ramp=10e-12)
    vectors["v(iq_lead)"] = np.where(TIME > 1e-9, VDD, 0.0) if lead is None else lead
    vectors.update(replace)
    write_raw(path, vectors)
    return read_raw(path)


# WINDOW

def test_edges_and_lead_counted_in_the_window(tmp_path):
    edges, duty, lead = iq_check.read_window(phases(tmp_path / "run.raw"), VDD)
    # 2 ns at 3.2 GHz holds 6.4 periods, and every phase starts at a whole period from 0.1 ns
    expected = [np.sum((np.arange(0.1e-9 + k * PERIOD / 4, END, PERIOD) >= END - 2e-9)) for k in range(4)]
    assert [edges[name] for name in iq_check.PHASES] == expected
    assert min(expected) >= 6
    assert all(value == pytest.approx(50, abs=0.1) for value in duty.values())
    assert lead == 1


def test_duty_of_a_short_pulse(tmp_path):
    _, duty, _ = iq_check.read_window(phases(tmp_path / "run.raw", widths=(0.2, 0.5, 0.5, 0.5)), VDD)
    assert duty["clk0"] == pytest.approx(20, abs=0.1)


def test_phase_without_edges_reads_none(tmp_path):
    # peaks of 0.15 V never reach vdd/2
    quiet = 0.15 * (0.5 + 0.5 * np.sin(2 * np.pi * 3.2e9 * TIME))
    edges, duty, _ = iq_check.read_window(phases(tmp_path / "run.raw", **{"v(clk90)": quiet}), VDD)
    assert edges["clk90"] == 0
    assert "clk90" not in duty
    assert edges["clk0"] >= 6


def test_flop_low_or_moving_reads_zero(tmp_path):
    low = np.zeros_like(TIME)
    assert iq_check.read_window(phases(tmp_path / "low.raw", lead=low), VDD)[2] == 0
    moving = np.where(TIME > END - 1e-9, 0.0, VDD)
    assert iq_check.read_window(phases(tmp_path / "moving.raw", lead=moving), VDD)[2] == 0


def test_read_counts_only_with_every_phase_running(tmp_path):
    edges, _, lead = iq_check.read_window(phases(tmp_path / "run.raw"), VDD)
    assert iq_check.clocked_read(edges, lead) == 1
    # the flop reads I ahead, but clk270 stops: the reading is not a check of the order
    quiet = 0.15 * (0.5 + 0.5 * np.sin(2 * np.pi * 3.2e9 * TIME))
    edges, _, lead = iq_check.read_window(phases(tmp_path / "dead.raw", **{"v(clk270)": quiet}), VDD)
    assert lead == 1 and edges["clk270"] == 0
    assert iq_check.clocked_read(edges, lead) == 0
    # clk180 reaches no flop pin, and a stopped clk180 is still a miss
    edges, _, lead = iq_check.read_window(phases(tmp_path / "dead180.raw", **{"v(clk180)": quiet}), VDD)
    assert iq_check.clocked_read(edges, lead) == 0
    # four edges in the window: below EDGES_MIN
    assert iq_check.clocked_read({**edges, "clk180": iq_check.EDGES_MIN - 1}, 1) == 0
    assert iq_check.clocked_read({**edges, "clk180": iq_check.EDGES_MIN}, 1) == 1


def test_read_of_a_flop_reading_q_ahead_is_zero(tmp_path):
    low = np.zeros_like(TIME)
    edges, _, lead = iq_check.read_window(phases(tmp_path / "low.raw", lead=low), VDD)
    assert min(edges.values()) >= iq_check.EDGES_MIN
    assert iq_check.clocked_read(edges, lead) == 0


def test_run_that_stops_early_fails(tmp_path):
    short = TIME < END / 2
    vectors = {"time": TIME[short], **{f"v({name})": np.zeros(short.sum()) for name in iq_check.PHASES},
               "v(iq_lead)": np.zeros(short.sum())}
    write_raw(tmp_path / "short.raw", vectors)
    with pytest.raises(BenchError, match="before 12 ns"):
        iq_check.read_window(read_raw(tmp_path / "short.raw"), VDD)


def test_phase_with_nan_fails(tmp_path):
    broken = np.where(TIME > END - 1e-9, np.nan, 0.0)
    with pytest.raises(WaveformError, match=r"v\(clk180\) is nan"):
        iq_check.read_window(phases(tmp_path / "nan.raw", **{"v(clk180)": broken}), VDD)


def test_missing_phase_fails(tmp_path):
    vectors = {"time": TIME, "v(clk0)": np.zeros_like(TIME), "v(iq_lead)": np.zeros_like(TIME)}
    write_raw(tmp_path / "missing.raw", vectors)
    with pytest.raises(WaveformError, match="no vector clk90"):
        iq_check.read_window(read_raw(tmp_path / "missing.raw"), VDD)


def test_truncated_waveform_fails(tmp_path):
    phases(tmp_path / "run.raw")
    data = (tmp_path / "run.raw").read_bytes()
    (tmp_path / "run.raw").write_bytes(data[:len(data) // 2])
    with pytest.raises(WaveformError, match="truncated"):
        read_raw(tmp_path / "run.raw")


# LOGIC OUTPUT

def test_check_line_read():
    codes = iq_check.read_logic(CHECK)
    assert codes == {"cycle": 163, "band": 8, "trim0": 0, "trim90": 12, "trim180": 33, "trim270": 63}


@pytest.mark.parametrize("output", [
    "",
    "end\n",
    CHECK.replace("\nend\n", "\n"),
    CHECK.replace("trim90 12", "trim90 x"),
    CHECK.replace("trim270 63", "trim270 64"),
    CHECK.replace("band 8", "band 16"),
    CHECK.replace("trim180 33 ", ""),
    CHECK + "check cycle 300 band 8 trim0 0 trim90 0 trim180 0 trim270 0 cycles 8\n",
    "iq_check_logic: no I-lead check within 400 cycles\n",
    "VCD warning\n" + CHECK,
])
def test_missing_or_garbled_logic_output_fails(output):
    with pytest.raises(BenchError):
        iq_check.read_logic(output)


def test_logic_holds_one_code_at_the_first_check(tmp_path):
    codes = iq_check.logic(tmp_path)
    assert codes["band"] == 8
    assert len({codes[name] for name in iq_check.TRIMS}) == 1


# DECK

def test_deck_takes_the_band_and_codes():
    env = {"header": "/kit/header.spice", "netlist": "/run/cells.spice", "cells": "/kit/hd.spice"}
    codes = {"trim0": 63, "trim90": 0, "trim180": 5, "trim270": 32}
    text = iq_check.deck(env, 0, codes)
    assert ".param band=0 trim0=63 trim90=0 trim180=5 trim270=32" in text.splitlines()
    assert "../netlists/" not in text
    assert f".include {ROOT}/netlists/qvco.spice" in text
    assert text.splitlines()[1:4] == [".include /kit/header.spice", ".include /run/cells.spice", ".include /kit/hd.spice"]
