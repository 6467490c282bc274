import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import cpu_report  # noqa: E402


def _run(folder, name, **logs):
    run = folder / name
    run.mkdir(parents=True)
    for log, text in logs.items():
        (run / f"{log}.log").write_text(text)
    return run


def test_deck_runs_add_their_ngspice_times(tmp_path):
    spec = tmp_path / "spec"
    _run(spec / "vco", "tt", run="f = 1\nTotal elapsed time (seconds) = 120.5 \n")
    _run(spec / "vco", "slow", run="Total elapsed time (seconds) = 60.0 \n")
    table, total, unknown = cpu_report.report(tmp_path)
    assert total == 180.5 and not unknown
    assert "| vco | 2 | 3.0 |" in table


def test_command_cpu_wins_over_its_ngspice_logs(tmp_path):
    spec = tmp_path / "spec"
    _run(spec / "model", "tt", command="bw_mhz = 2.5\ncpu_s = 300\n",
         fit="Total elapsed time (seconds) = 100 \n")
    assert cpu_report.report(tmp_path)[1] == 300


def test_faults_count_toward_the_total(tmp_path):
    _run(tmp_path / "spec" / "iq", "tt", run="Total elapsed time (seconds) = 30 \n")
    _run(tmp_path / "faults" / "directivity" / "run" / "spec" / "iq", "tt", run="Total elapsed time (seconds) = 90 \n")
    table, total, _ = cpu_report.report(tmp_path)
    assert total == 120 and "fault directivity" in table


def test_run_without_a_time_is_reported(tmp_path):
    _run(tmp_path / "spec" / "logic", "tt", command="failures = 0\n")
    _, total, unknown = cpu_report.report(tmp_path)
    assert total == 0 and unknown == ["logic/tt"]
    assert cpu_report.main(["cpu_report.py", str(tmp_path)]) == 1


def test_missing_run_folder_fails(tmp_path):
    assert cpu_report.main(["cpu_report.py", str(tmp_path / "none")]) == 1


def test_fault_run_without_a_time_is_reported(tmp_path):
    _run(tmp_path / "spec" / "iq", "tt", run="Total elapsed time (seconds) = 30 \n")
    _run(tmp_path / "faults" / "directivity" / "run" / "spec" / "iq", "tt", run="wrong_order_starts = 8\n")
    (tmp_path / "faults" / "band_sign").mkdir(parents=True)
    _, total, unknown = cpu_report.report(tmp_path)
    assert total == 30
    assert unknown == ["fault band_sign", "fault directivity/iq/tt"]


def test_layout_fault_that_ran_no_spec_counts_nothing(tmp_path):
    _run(tmp_path / "spec" / "core", "tt", run="Total elapsed time (seconds) = 12 \n")
    run = tmp_path / "faults" / "gate_contact" / "run"
    run.mkdir(parents=True)
    (run / "report.json").write_text('{"verdict": "FAIL", "not_run": ["drc", "spec"]}')
    table, total, unknown = cpu_report.report(tmp_path)
    assert total == 12
    assert unknown == []
    assert "simulated nothing" in table


def test_fault_whose_report_ran_spec_but_left_no_folder_fails(tmp_path):
    _run(tmp_path / "spec" / "core", "tt", run="Total elapsed time (seconds) = 12 \n")
    run = tmp_path / "faults" / "gate_contact" / "run"
    run.mkdir(parents=True)
    (run / "report.json").write_text('{"verdict": "FAIL", "not_run": ["drc"]}')
    _, _, unknown = cpu_report.report(tmp_path)
    assert unknown == ["fault gate_contact"]
    (run / "report.json").write_text("garbled")
    _, _, unknown = cpu_report.report(tmp_path)
    assert unknown == ["fault gate_contact"]
