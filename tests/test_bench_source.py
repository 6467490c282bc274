import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bench  # noqa: E402

CASES = Path(__file__).parent / "cases" / "bench_source"


def config(layout):
    return {
        "cell": [{"name": "qvco_core", "layout": layout}],
        "bench": [
            {"name": "vco", "deck": str(CASES / "holds.sp")},
            {"name": "cp", "deck": str(CASES / "other.sp")},
            {"name": "duty", "command": "true", "cell": ["cml_buf", "qvco_core"]},
            {"name": "spur", "command": "true", "cell": ["cp"]},
            {"name": "model", "command": "true", "cell": ["qvco_core"]},
            {"name": "loop", "command": "true", "cell": ["qvco_core"]},
        ],
    }


def test_drawn_cell_through_an_include_is_extracted():
    assert bench.source_of(config("build/layout/qvco_core.gds"), "vco") == "extracted"


def test_bench_without_the_drawn_cell_stays_schematic():
    assert bench.source_of(config("build/layout/qvco_core.gds"), "cp") == "schematic"
    assert bench.source_of(config("build/layout/qvco_core.gds"), "spur") == "schematic"


def test_command_bench_holding_the_cell():
    assert bench.source_of(config("build/layout/qvco_core.gds"), "duty") == "extracted"
    assert bench.source_of(config("build/layout/qvco_core.gds"), "loop") == "model and extracted"
    assert bench.source_of(config("build/layout/qvco_core.gds"), "model") == "model"


def test_no_layout_is_schematic():
    assert bench.source_of(config(""), "vco") == "schematic"
    assert bench.source_of(config(""), "loop") == "model and schematic"


def test_unknown_bench_fails():
    try:
        bench.source_of(config("x.gds"), "nobench")
    except SystemExit:
        return
    raise AssertionError("an unknown bench must fail")
