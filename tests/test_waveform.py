import numpy as np
import pytest

from conftest import write_raw
from donq.waveform import WaveformError, read_raw, read_raw_plots, read_wrdata

NAMES = ["time", "v(in)", "v(out)", "i(vin)"]


# GOOD FILES

def test_binary_raw_holds_the_pulse_and_its_rc_current(cases):
    waves = read_raw(cases / "pulse_rc.raw")
    assert waves.names == NAMES
    assert waves.time[0] == 0 and waves.time[-1] == pytest.approx(4e-9)
    assert np.interp([0.4e-9, 1.0e-9, 2.0e-9], waves.time, waves["v(in)"]) == pytest.approx([0, 1.8, 0])
    assert waves["i(vin)"] == pytest.approx(-(waves["in"] - waves["out"]) / 1e3, abs=1e-12)


def test_names_match_without_case_or_v(cases):
    waves = read_raw(cases / "pulse_rc.raw")
    assert np.array_equal(waves["V(IN)"], waves["in"])
    assert np.array_equal(waves["vin#branch"], waves["i(vin)"])


def test_ascii_raw_reads_as_binary(cases):
    binary = read_raw(cases / "pulse_rc.raw")
    ascii = read_raw(cases / "pulse_rc_ascii.raw")
    assert ascii.names == NAMES
    assert np.allclose(ascii.columns, binary.columns, rtol=1e-14, atol=0)


@pytest.mark.parametrize("case", ["pulse_rc_pairs.txt", "pulse_rc_single.txt"])
def test_wrdata_reads_as_binary(cases, case):
    binary = read_raw(cases / "pulse_rc.raw")
    text = read_wrdata(cases / case)
    assert text.names == NAMES
    assert np.allclose(text.columns, binary.columns, rtol=1e-7, atol=1e-15)


@pytest.mark.parametrize("case", ["pulse_rc_pairs.txt", "pulse_rc_single.txt"])
def test_wrdata_without_header_takes_given_names(cases, case, tmp_path):
    lines = (cases / case).read_text().splitlines()
    bare = tmp_path / case
    bare.write_text("\n".join(lines[1:]))
    text = read_wrdata(bare, ["v(in)", "v(out)", "i(vin)"])
    assert np.array_equal(text["out"], read_wrdata(cases / case)["out"])


def test_transient_plot_is_picked_after_op(cases):
    plots = read_raw_plots(cases / "op_tran.raw")
    assert [plot.plotname for plot in plots] == ["Operating Point", "Transient Analysis"]
    assert read_raw(cases / "op_tran.raw").time[-1] == pytest.approx(2e-9)


# BAD FILES

def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="nothing.raw: cannot be read"):
        read_raw(tmp_path / "nothing.raw")


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(WaveformError, match="empty.raw: file is empty"):
        read_raw(tmp_path / "empty.raw")


def test_truncated_binary(cases, tmp_path):
    cut = tmp_path / "cut.raw"
    cut.write_bytes((cases / "pulse_rc.raw").read_bytes()[:-100])
    with pytest.raises(WaveformError, match="cut.raw: truncated, .* 85 points but holds 81"):
        read_raw(cut)


def test_truncated_ascii(cases, tmp_path):
    cut = tmp_path / "cut.raw"
    cut.write_bytes((cases / "pulse_rc_ascii.raw").read_bytes()[:-200])
    with pytest.raises(WaveformError, match="truncated"):
        read_raw(cut)


def test_garbled_header(tmp_path):
    noise = tmp_path / "noise.raw"
    noise.write_bytes(np.random.default_rng(1).bytes(2000))
    with pytest.raises(WaveformError, match="noise.raw: is not an ngspice raw file"):
        read_raw(noise)


def test_garbled_ascii_value(cases, tmp_path):
    text = (cases / "pulse_rc_ascii.raw").read_text().replace("\t1.800000000000000e+00", "\t1.8OOe+00", 1)
    (tmp_path / "bad.raw").write_text(text)
    with pytest.raises(WaveformError, match="bad.raw: cannot read '1.8OOe\\+00'"):
        read_raw(tmp_path / "bad.raw")


def test_trailing_data_after_plot(cases, tmp_path):
    (tmp_path / "long.raw").write_bytes((cases / "pulse_rc.raw").read_bytes() + b"\x01\x02\x03")
    with pytest.raises(WaveformError, match="unreadable data after plot 1"):
        read_raw(tmp_path / "long.raw")


def test_complex_data_is_refused(cases):
    with pytest.raises(WaveformError, match="pulse_rc_ac.raw: AC Analysis holds complex data"):
        read_raw_plots(cases / "pulse_rc_ac.raw")


def test_missing_vector(cases):
    waves = read_raw(cases / "pulse_rc.raw")
    with pytest.raises(WaveformError, match="pulse_rc.raw: no vector v\\(fbp\\)"):
        waves["v(fbp)"]


def test_time_going_back(tmp_path):
    write_raw(tmp_path / "back.raw", {"time": [0, 1e-9, 0.9e-9, 2e-9], "v(a)": [0, 1, 1, 0]})
    with pytest.raises(WaveformError, match="back.raw: time does not increase at point 2"):
        read_raw(tmp_path / "back.raw")


def test_nan(tmp_path):
    write_raw(tmp_path / "nan.raw", {"time": [0, 1e-9, 2e-9], "v(a)": [0, np.nan, 0]})
    with pytest.raises(WaveformError, match="nan.raw: v\\(a\\) is nan at point 1"):
        read_raw(tmp_path / "nan.raw")


def test_wrdata_ragged_line(cases, tmp_path):
    lines = (cases / "pulse_rc_single.txt").read_text().splitlines()
    (tmp_path / "ragged.txt").write_text("\n".join(lines[:-1] + [lines[-1][:30]]))
    with pytest.raises(WaveformError, match=f"ragged.txt: line {len(lines)} has 2 columns, expected 4"):
        read_wrdata(tmp_path / "ragged.txt")


def test_wrdata_text_in_data(cases, tmp_path):
    lines = (cases / "pulse_rc_single.txt").read_text().splitlines()
    lines[10] = "Error: timestep too small"
    (tmp_path / "text.txt").write_text("\n".join(lines))
    with pytest.raises(WaveformError, match="text.txt: line 11 is not a row of numbers"):
        read_wrdata(tmp_path / "text.txt")


def test_wrdata_without_names(tmp_path):
    (tmp_path / "bare.txt").write_text("0 0\n1e-9 1\n")
    with pytest.raises(WaveformError, match="no header of vector names"):
        read_wrdata(tmp_path / "bare.txt")
