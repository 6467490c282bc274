import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import layout_balance  # noqa: E402

NETLIST = """* extracted
X1 ip in sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Cw0 ip vss 3.0e-15
Cw1 qp vss 2.0f
Cw2 ip in 1.5e-15
Cw3 qp qn 1.0f
Cw4 in vss 1.0f
Cw5 qn vss 0.0015p
Cw6 ip si 500a
"""


def write(tmp_path, text):
    path = tmp_path / "core.spice"
    path.write_text(text)
    return path


def test_totals_and_units(tmp_path):
    caps = layout_balance.read(write(tmp_path, NETLIST))
    assert layout_balance.total(caps, "ip") == pytest.approx(5.0)
    assert layout_balance.total(caps, "qp") == pytest.approx(3.0)
    assert layout_balance.ground(caps, "qn") == pytest.approx(1.5)


def test_i_less_q_in_both_orders(tmp_path):
    text = layout_balance.report(write(tmp_path, NETLIST))
    assert "| ip against qp, total | 5.00 | 3.00 | +2.00 | +0.444 % |" in text
    swapped = NETLIST.replace("ip", "xx").replace("qp", "ip").replace("xx", "qp")
    swapped = swapped.replace("in", "yy").replace("qn", "in").replace("yy", "qn")
    assert "| ip against qp, total | 3.00 | 5.00 | -2.00 | -0.444 % |" in layout_balance.report(write(tmp_path, swapped))


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        layout_balance.read(tmp_path / "absent.spice")
    with pytest.raises(ValueError):
        layout_balance.read(write(tmp_path, NETLIST + "Cbad ip\n"))
    with pytest.raises(ValueError):
        layout_balance.report(write(tmp_path, "Cw0 ip vss 1f\n"))
