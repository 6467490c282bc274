import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import ci_record  # noqa: E402


def write_report(clone, name, report):
    folder = clone / "build" / "signoff" / name
    folder.mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps(report))


def test_checks_and_items_in_order(tmp_path, capsys):
    write_report(tmp_path, "core", {"verdict": "OPEN", "figures": {"core.area_um2": 12.5},
                                    "checks": {"lvs": {"status": "pass", "items": [{"name": "core", "status": "pass", "text": "match"}]},
                                               "spec": {"status": "fail", "items": [{"name": "gain", "status": "fail", "text": "3 dB (at least 6)"}]}}})
    assert ci_record.main(["ci_record.py", "run of abc", str(tmp_path), "core"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "# run of abc"
    assert lines[2:] == ["# verdict: OPEN", "# configuration: signoff/core.toml", "## lvs: pass", "core: pass: match",
                         "## spec: fail", "gain: fail: 3 dB (at least 6)", "## figures", "core.area_um2 = 12.5"]


def test_missing_or_garbled_report_fails(tmp_path):
    assert ci_record.main(["ci_record.py", "t", str(tmp_path), "core"]) == 1
    write_report(tmp_path, "core", {"checks": {}})
    assert ci_record.main(["ci_record.py", "t", str(tmp_path), "core"]) == 1
