import pytest

from donq.command import BenchError, environment, simulate


def test_environment_needs_signoff(monkeypatch):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_HEADER"):
        environment()


def test_environment_needs_cell_library(monkeypatch, tmp_path):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]:
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BenchError, match="no kit cell library"):
        environment()


def test_simulate_returns_log(tmp_path):
    deck = "divider\nv1 a 0 1.8\nr1 a b 1k\nr2 b 0 2k\n.control\nop\necho b = $&v(b)\n.endc\n.end\n"
    log = simulate({"folder": tmp_path}, "divider", deck)
    assert "b = 1.2" in log
    assert (tmp_path / "divider.out").is_file()


def test_simulate_fails_on_error(tmp_path):
    deck = "broken\nv1 a 0 1.8\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(BenchError, match="broken.sp failed"):
        simulate({"folder": tmp_path}, "broken", deck)


def test_simulate_fills_first_step(tmp_path):
    deck = "rc\nv1 a 0 pulse(0 1 0 1n)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran {first} 5n\necho done = 1\n.endc\n.end\n"
    simulate({"folder": tmp_path}, "rc", deck)
    assert "tran 0.03p 5n" in (tmp_path / "rc.sp").read_text()


def test_simulate_retries_only_overflow(tmp_path):
    deck = "broken\nv1 a 0 1.8\nx1 a 0 nosuchcell\n.control\ntran {first} 1n\n.endc\n.end\n"
    with pytest.raises(BenchError, match="broken.sp failed"):
        simulate({"folder": tmp_path}, "broken", deck)
    assert "tran 0.03p 1n" in (tmp_path / "broken.sp").read_text()
