import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import run_record  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def folder_of(tmp_path, bench, runs, config="signoff/donq.toml", rows=("row iq_order, met: 0 (at most 0) at tt",)):
    """A finished run folder as `run_record.py run` leaves it, with figure lines in each run's command.log."""
    folder = tmp_path / f"{bench}_tt"
    folder.mkdir()
    (folder / "donq.toml").write_text((ROOT / config).read_text())
    (folder / "cmd.txt").write_text(f"signoff sim {folder}/donq.toml {bench} --corner tt -j 1 --out {folder}/out\n")
    (folder / "start.txt").write_text("2026-12-23 07:33 UTC\n")
    (folder / "time.txt").write_text("55.1 1.2 57.0\n")
    (folder / "rc.txt").write_text("0\n")
    (folder / "log.txt").write_text("signoff says\n" + "\n".join(rows) + "\nNot a sign-off.\n")
    for name, text in runs.items():
        run = folder / "out" / "spec" / bench / name
        run.mkdir(parents=True)
        (run / "command.log").write_text(text)
    return folder


def test_record_holds_the_run_and_every_figure(tmp_path):
    folder = folder_of(tmp_path, "iq", {"tt": "wrong_order_starts = 0\nStack = 0 bytes.\ncpu_s = 61.2\n"})
    run_record.write(folder, "iq", "tt", "abc1234", tmp_path / "iq.tt.txt")
    lines = (tmp_path / "iq.tt.txt").read_text().split("\n")
    assert lines[0].startswith("# iq at tt, nominal devices (1 run), run 2026-12-23 07:33 UTC, commit abc1234, qvco_core as extracted")
    assert lines[1] == f"# written by tools/run_record.py from the run folder {folder}"
    assert "is a copy of signoff/donq.toml" in lines[2]
    assert "CPU 56.3 s" in lines[3] and "wall 57.0 s" in lines[3] and "exit 0" in lines[3]
    assert "# signoff: iq_order, met: 0 (at most 0) at tt" in lines
    assert lines[-4:] == ["## tt", "wrong_order_starts = 0  (extracted)", "cpu_s = 61.2  (extracted)", ""]


def test_samples_are_marked(tmp_path):
    folder = folder_of(tmp_path, "qbuf", {"tt_sample_1": "quad_err_deg = 1.5\n", "tt_sample_2": "quad_err_deg = 2.5\n"})
    run_record.write(folder, "qbuf", "tt", "abc1234", tmp_path / "r.txt")
    text = (tmp_path / "r.txt").read_text()
    assert text.startswith("# qbuf at tt, 2 fixed-seed mismatch samples, run")
    assert "quad_err_deg = 2.5  (extracted, sample 2)" in text


def test_edge_times_of_the_converter_decks_are_left_out(tmp_path):
    folder = folder_of(tmp_path, "cml2cmos", {"tt": "r1 = 6.1e-09\nt10r = 6.0e-09\nduty_pct_c0 = 45.3\n"})
    run_record.write(folder, "cml2cmos", "tt", "abc1234", tmp_path / "r.txt")
    text = (tmp_path / "r.txt").read_text()
    assert "duty_pct_c0 = 45.3" in text and "r1 =" not in text and "t10r" not in text
    # the same names are figures of other benches
    (tmp_path / "d").mkdir()
    folder = folder_of(tmp_path / "d", "iq_dummy", {"tt": "r0 = 1.6e-09\ncharge_ratio = 1.01\n"})
    run_record.write(folder, "iq_dummy", "tt", "abc1234", tmp_path / "d.txt")
    assert "r0 = 1.6e-09" in (tmp_path / "d.txt").read_text()


def test_crossing_configuration_is_named(tmp_path):
    folder = folder_of(tmp_path, "duty", {"ss_cold": "duty_trim_pct = 50.3\n"}, config="crossings/donq.toml")
    run_record.write(folder, "duty", "ss_cold", "abc1234", tmp_path / "r.txt")
    assert "is a copy of crossings/donq.toml" in (tmp_path / "r.txt").read_text()


@pytest.mark.parametrize("damage, message", [
    (lambda f: (f / "time.txt").unlink(), "not a finished run"),
    (lambda f: (f / "time.txt").write_text("Command exited with non-zero status 1\n"), "no user, system and wall"),
    (lambda f: (f / "rc.txt").write_text("x\n"), "not a finished run"),
    (lambda f: (f / "cmd.txt").write_text("ngspice run.sp\n"), "garbled"),
    (lambda f: (f / "donq.toml").write_text("include = 'x'\n"), "not a copy"),
])
def test_damaged_folder_fails(tmp_path, damage, message):
    folder = folder_of(tmp_path, "iq", {"tt": "wrong_order_starts = 0\n"})
    damage(folder)
    with pytest.raises(run_record.RecordError, match=message):
        run_record.write(folder, "iq", "tt", "abc1234", tmp_path / "r.txt")
    assert not (tmp_path / "r.txt").exists()


def test_no_run_or_no_figure_fails(tmp_path):
    folder = folder_of(tmp_path, "iq", {})
    with pytest.raises(run_record.RecordError, match="no run folder"):
        run_record.write(folder, "iq", "tt", "abc1234", tmp_path / "r.txt")
    (tmp_path / "b").mkdir()
    folder = folder_of(tmp_path / "b", "iq", {"tt": "Stack = 0 bytes.\n"})
    with pytest.raises(run_record.RecordError, match="no figure"):
        run_record.write(folder, "iq", "tt", "abc1234", tmp_path / "r.txt")


def test_samples_summary(tmp_path):
    log = ("startup_lead = 1\nstartup_duty_clk0_pct = 47.5\nlock_lead = 1\nlock_duty_clk90_pct = 52.25\n"
           "edges_min = 6\nread_min = 1\n")
    folder = folder_of(tmp_path, "iq_check", {"tt_temp_27.0": log, "tt_temp_27.0_sample_1": log})
    run_record.samples([("tt", folder)], "abc1234", tmp_path / "s.txt")
    text = (tmp_path / "s.txt").read_text()
    assert "## tt" in text
    assert ("tt_temp_27.0_sample_1: startup_lead 1, lock_lead 1, edges_min 6, read_min 1, "
            "duty of the four phases in both checks 47.500 to 52.250 %") in text


def test_samples_without_read_min_fail(tmp_path):
    folder = folder_of(tmp_path, "iq_check", {"tt": "startup_lead = 1\nlock_lead = 1\nedges_min = 6\n"
                                                    "lock_duty_clk0_pct = 50\n"})
    with pytest.raises(run_record.RecordError, match="no read_min"):
        run_record.samples([("tt", folder)], "abc1234", tmp_path / "s.txt")
