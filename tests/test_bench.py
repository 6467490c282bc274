import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import bench  # noqa: E402


def test_figures_take_name_and_number_lines_only(tmp_path):
    (tmp_path / "run.log").write_text(
        "f_low_ghz = 2.88478\n"
        "Stack = 0 bytes.\n"
        "Total analysis time (seconds) = 12.5\n"
        "  hold_cycles =  41  \n"
        "vctrl_final_v = -0.25e-1\n"
        "band = 5 of 16\n"
        "overlap_min_frac = nan\n"
    )
    assert bench.figures(tmp_path) == [("f_low_ghz", "2.88478"), ("hold_cycles", "41"),
                                       ("vctrl_final_v", "-0.25e-1"), ("overlap_min_frac", "nan")]


def test_figures_read_every_log_in_name_order(tmp_path):
    (tmp_path / "b.log").write_text("second = 2\n")
    (tmp_path / "a.log").write_text("first = 1\n")
    assert bench.figures(tmp_path) == [("first", "1"), ("second", "2")]


def test_no_log_gives_no_figure(tmp_path):
    assert bench.figures(tmp_path) == []
