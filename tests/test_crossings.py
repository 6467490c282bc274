import importlib.util
from pathlib import Path

PATH = Path(__file__).resolve().parent.parent / "crossings" / "run.py"
SPEC = importlib.util.spec_from_file_location("crossings_run", PATH)
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)


def _folder(tmp_path, bench, corner, stdout, code=0, time="12.5 0.5 13.2\n", log=""):
    folder = tmp_path / corner / bench
    (folder / "out" / "spec" / bench / corner).mkdir(parents=True)
    (folder / "stdout.txt").write_text(stdout)
    (folder / "rc.txt").write_text(f"{code}\n")
    if time is not None:
        (folder / "time.txt").write_text(time)
    (folder / "out" / "spec" / bench / corner / "run.log").write_text(log)
    return folder


def test_a_run_with_its_row_met(tmp_path):
    folder = _folder(tmp_path, "iq_dummy", "ff_hot",
                     "iq_dummy ff_hot: charge_ratio=1.0077\n"
                     "row iq_dummy_charge, met on the schematic: 1.00771 (at least 0.95, at most 1.05) at ff_hot\n"
                     "Not a sign-off. Schematic of iq_flop, iq_dummy; runs in x\n",
                     log="charge_ratio = 1.00771\nTotal elapsed time (seconds) = 3.1 \n")
    run = crossings.read_run(folder, "iq_dummy", "ff_hot")
    assert run["status"] == "ran" and run["source"] == "schematics"
    assert run["rows"] == {"iq_dummy_charge": ("met on the schematic", "1.00771")}
    assert run["figures"] == [("charge_ratio", "1.00771")]
    assert run["cpu_s"] == 13.0
    assert crossings.verdict(run, [{"name": "iq_dummy_charge"}]) == "rows met"


def test_a_bench_with_the_drawn_core_and_schematics_is_extracted(tmp_path):
    folder = _folder(tmp_path, "iq_check", "ss_cold",
                     "iq_check ss_cold: edges_min=6\n"
                     "Not a sign-off. Schematic of qvco_coils, qvco_bias, bias and 5 more; runs in x\n")
    (folder / "out" / "netlists").mkdir()
    (folder / "out" / "netlists" / "bias.schematic.spice").write_text("")
    assert crossings.read_run(folder, "iq_check", "ss_cold")["source"] == "schematics"
    (folder / "out" / "netlists" / "qvco_core.spice").write_text("")
    assert crossings.read_run(folder, "iq_check", "ss_cold")["source"] == crossings.SOURCES["Extracted"]


def test_a_missed_row_is_no_pass(tmp_path):
    folder = _folder(tmp_path, "cp", "ss_cold",
                     "cp ss_cold: mismatch_max_pct=3.4\n"
                     "row cp_match, missed on the schematic: 3.4 % (at most 3) at ss_cold\n", code=1)
    run = crossings.read_run(folder, "cp", "ss_cold")
    assert crossings.verdict(run, [{"name": "cp_match"}]) == "row missed"


def test_a_voided_run_keeps_its_figures_and_message(tmp_path):
    folder = _folder(tmp_path, "strongarm", "ss_cold",
                     "strongarm ss_cold: the measure tout found nothing, and other figures rest on it; see x\n",
                     code=1, log="tout                =  5.76e-09\noffset_550_mv = 19.98\nStack = 0 bytes.\n")
    run = crossings.read_run(folder, "strongarm", "ss_cold")
    assert run["status"] == "failed" and "tout found nothing" in run["message"]
    assert run["figures"] == [("tout", "5.76e-09"), ("offset_550_mv", "19.98")]
    assert crossings.row_cell(run, {"name": "duty_comparator_offset"}) == "no value (failed)"
    assert crossings.row_cell(run, {"name": "duty_comparator_offset", "samples": 8}) == "left out (samples 0)"


def test_a_time_out_and_a_crash_are_named(tmp_path):
    folder = _folder(tmp_path, "pfd", "ff_hot", "pfd ff_hot: ngspice timed out after 30 minutes\n", code=1)
    assert crossings.read_run(folder, "pfd", "ff_hot")["status"] == "timed out"
    folder = _folder(tmp_path, "cp", "ff_hot", "Traceback (most recent call last):\nKeyError: 'x'\n", code=1,
                     time="Command exited with non-zero status 1\n1.0 0.1 1.3\n")
    run = crossings.read_run(folder, "cp", "ff_hot")
    assert run["status"] == "crashed (exit 1)" and run["message"] == "KeyError: 'x'" and run["cpu_s"] == 1.1


def test_a_folder_without_a_run_is_not_run(tmp_path):
    run = crossings.read_run(tmp_path / "ss_cold" / "lpf", "lpf", "ss_cold")
    assert run["status"] == "not run" and run["cpu_s"] is None


def test_a_nan_figure_is_flagged(tmp_path):
    folder = _folder(tmp_path, "lpf", "ss_cold", "lpf ss_cold: r_kohm=nan\n", log="r_kohm = nan\n")
    assert crossings.verdict(crossings.read_run(folder, "lpf", "ss_cold"), []) == "ran, nan figure"


def test_repeated_names_line_up_by_occurrence():
    runs = {"a": {"figures": [("first", "1"), ("last", "2"), ("first", "3")]},
            "b": {"figures": [("first", "4")]}}
    assert crossings.figure_rows(runs, ["a", "b"]) == [["first", "1", "4"], ["last", "2", ""], ["first (2)", "3", ""]]


def test_every_block_has_its_bench_in_its_configuration():
    cells = {block for block, _, _ in crossings.blocks()}
    assert "qvco_core" in cells and "iq_dummy" in cells
    for block, config, bench in crossings.blocks():
        merged, own = crossings.load(config)
        assert [corner["name"] for corner in own] == ["ss_cold", "ff_hot", "ss_rc_low", "ff_rc_high"], config
        entries = [entry for entry in merged["bench"] if entry["name"] == bench]
        assert entries, bench
        # a command bench names its script last
        source = entries[0]["deck"] if "deck" in entries[0] else entries[0]["command"].split()[-1]
        assert (crossings.ROOT / source).is_file(), bench


def test_a_long_figure_list_is_a_run():
    assert crossings.FIGURE_LIST.match("bias tt: a=1, b=0.2..0.3, c=nan and 7 more".partition(": ")[2])
    assert not crossings.FIGURE_LIST.match("the measure tout found nothing, and other figures rest on it; see x")


def test_a_row_without_a_value_says_why(tmp_path):
    folder = _folder(tmp_path, "div8_static", "ss_cold",
                     "div8_static ss_cold: the measure rise_a found nothing, and other figures rest on it; see x\n"
                     "row div8_first_period, not measured: 1 of 1 runs gave no value: at ss_cold, the measure\n",
                     code=1)
    run = crossings.read_run(folder, "div8_static", "ss_cold")
    assert crossings.row_cell(run, {"name": "div8_first_period"}) == "not measured"
    assert crossings.verdict(run, [{"name": "div8_first_period"}]) == "failed"
    folder = _folder(tmp_path, "cp", "ff_hot", "cp ff_hot: m=1.2\nrow cp_match, met on the schematic: 1.2 % (at most 3)\n")
    assert crossings.row_cell(crossings.read_run(folder, "cp", "ff_hot"), {"name": "cp_match"}) == "met 1.2"
