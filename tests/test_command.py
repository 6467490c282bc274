import pytest

import os

from donq.command import GMIN_RETRY, BenchError, environment, run_deck, simulate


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
    assert (tmp_path / "divider.log").is_file()


def test_simulate_fails_on_error(tmp_path):
    deck = "broken\nv1 a 0 1.8\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(BenchError, match="broken.sp: ngspice failed"):
        simulate({"folder": tmp_path}, "broken", deck)


def test_simulate_fills_first_step(tmp_path):
    deck = "rc\nv1 a 0 pulse(0 1 0 1n)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran {first} 5n\necho done = 1\n.endc\n.end\n"
    simulate({"folder": tmp_path}, "rc", deck)
    assert "tran 0.03p 5n" in (tmp_path / "rc.sp").read_text()


def test_simulate_retries_only_overflow(tmp_path):
    deck = "broken\nv1 a 0 1.8\nx1 a 0 nosuchcell\n.control\ntran {first} 1n\n.endc\n.end\n"
    with pytest.raises(BenchError, match="broken.sp: ngspice failed"):
        simulate({"folder": tmp_path}, "broken", deck)
    assert "tran 0.03p 1n" in (tmp_path / "broken.sp").read_text()


def fake_ngspice(tmp_path, monkeypatch, script):
    """An ngspice on PATH that runs script (sh) on the deck, to reach the retry paths."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    tool = bin_folder / "ngspice"
    tool.write_text("#!/bin/sh\ndeck=$2\n" + script)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")


def test_overflow_walks_the_first_steps_then_gmin(tmp_path, monkeypatch):
    # overflows until the deck carries the gmin option
    fake_ngspice(tmp_path, monkeypatch, 'grep -q "gmin=1e-10" "$deck" && { echo "f = 1"; exit 0; }\n'
                 'echo "Error: -1002.2 out of range for cosh"; exit 1\n')
    log, _ = run_deck(tmp_path, "osc", "osc\n.control\ntran {first} 1n\n.endc\n.end\n", gmin_retry=True)
    assert "f = 1" in log
    text = (tmp_path / "osc.sp").read_text().splitlines()
    assert text[:2] == ["osc", GMIN_RETRY]
    assert "tran 0.03p 1n" in text


def test_overflow_without_gmin_retry_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "Error: -1002.2 out of range for cosh"; exit 1\n')
    with pytest.raises(BenchError, match="cosh"):
        run_deck(tmp_path, "osc", "osc\n.control\ntran {first} 1n\n.endc\n.end\n")
    assert "tran 1p 1n" in (tmp_path / "osc.sp").read_text()


def test_other_error_is_not_retried(tmp_path, monkeypatch):
    counter = tmp_path / "count"
    fake_ngspice(tmp_path, monkeypatch, f'echo x >> {counter}\necho "Error: singular matrix"; exit 1\n')
    with pytest.raises(BenchError, match="singular"):
        run_deck(tmp_path, "osc", "osc\n.control\ntran {first} 1n\n.endc\n.end\n", gmin_retry=True)
    assert counter.read_text().count("x") == 1


def test_exit_code_without_error_line_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "done"; exit 3\n')
    with pytest.raises(BenchError, match="exit code 3"):
        run_deck(tmp_path, "osc", "osc\n.end\n")


def test_missing_output_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "done"; exit 0\n')
    with pytest.raises(BenchError, match="wrote no wave.raw"):
        run_deck(tmp_path, "osc", "osc\n.end\n", outputs=["wave.raw"])


def test_caller_error_class(tmp_path, monkeypatch):
    class OwnError(Exception):
        pass

    fake_ngspice(tmp_path, monkeypatch, 'echo "Error: no such vector v(x)"; exit 0\n')
    with pytest.raises(OwnError, match="no such vector"):
        run_deck(tmp_path, "osc", "osc\n.end\n", error=OwnError)


def test_cpu_is_each_runs_own_from_threads(tmp_path, monkeypatch):
    # one deck spins for about 0.6 s of CPU while the other sleeps across it
    from concurrent.futures import ThreadPoolExecutor
    fake_ngspice(tmp_path, monkeypatch,
                 'case "$deck" in busy*) python3 -c "import time; t = time.process_time()\n'
                 'while time.process_time() - t < 0.6: pass" ;; *) sleep 1.5 ;; esac\necho "f = 1"\n')
    with ThreadPoolExecutor(2) as pool:
        busy = pool.submit(run_deck, tmp_path, "busy", "busy\n.end\n")
        idle = pool.submit(run_deck, tmp_path, "idle", "idle\n.end\n")
    (_, busy_cpu), (_, idle_cpu) = busy.result(), idle.result()
    assert 0.5 < busy_cpu < 2.0
    assert idle_cpu < 0.3
