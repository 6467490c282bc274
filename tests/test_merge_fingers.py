import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import merge_fingers  # noqa: E402

CASE = Path(__file__).parent / "cases" / "merge_fingers" / "fingers.spice"


def devices(text):
    return [line for line in text.split("\n") if line[:1] == "X"]


def test_swapped_fingers_sum_their_junctions_by_terminal():
    merged = merge_fingers.merge(CASE.read_text())
    pair = [line for line in devices(merged) if line.startswith("X0 ")]
    # the second finger's drain is si, so its as and ps go to ip's side
    assert pair == ["X0 ip g si vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.25 as=1.25 pd=8 ps=9"]


def test_other_length_is_not_merged():
    merged = devices(merge_fingers.merge(CASE.read_text()))
    assert any(line.startswith("X2 ") and "l=0.3 nf=1" in line for line in merged)
    assert any(line.startswith("X3 ") and "l=0.15 nf=1" in line for line in merged)


def test_varactor_fingers_become_m():
    merged = devices(merge_fingers.merge(CASE.read_text()))
    varactors = [line for line in merged if "cap_var_lvt" in line]
    assert varactors == ["X4 g ip vss sky130_fd_pr__cap_var_lvt w=7.3 l=0.18 m=3"]


def test_passives_and_wiring_pass_through():
    merged = merge_fingers.merge(CASE.read_text())
    assert "X7 ip in sky130_fd_pr__cap_mim_m3_1 l=7.98 w=7.98" in merged
    assert "X8 ip g vss sky130_fd_pr__res_high_po_0p35 l=24" in merged
    assert "C0 ip vss 3.5f" in merged
    assert ".subckt pair ip in si g vss" in merged
    assert len(devices(merged)) == 6


def test_garbled_parameter_fails():
    text = CASE.read_text().replace("w=3.5 l=0.15\nX1", "w=3.5x l=0.15\nX1")
    with pytest.raises(merge_fingers.NetlistError, match="not a number"):
        merge_fingers.merge(text)


def test_missing_junction_fails():
    text = CASE.read_text().replace("ad=0.5 pd=3 as=1 ps=7 w=3.5 l=0.3", "w=3.5 l=0.3")
    with pytest.raises(merge_fingers.NetlistError, match="junctions"):
        merge_fingers.merge(text)


def test_unfinished_subcircuit_fails():
    with pytest.raises(merge_fingers.NetlistError, match="no complete"):
        merge_fingers.merge(CASE.read_text().replace(".ends", ""))


def test_command_writes_a_generated_header(tmp_path):
    target = tmp_path / "pair.sim.spice"
    assert merge_fingers.main(["merge_fingers.py", str(CASE), str(target)]) == 0
    assert target.read_text().startswith("* pair: Magic's extraction of")
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(target)]) == 1
