import numpy as np
import pytest

from kiebal import raw
from kiebal.raw import RawError


def _vectors():
    time = np.linspace(0, 1e-9, 11)
    return {
        "time": time,
        "v(RFOUT)": np.sin(time * 1e9),
        "v(x1.drain_a)": 0.5 + time * 1e8,
        "i(vpa)": -0.1 - time,
    }


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(tmp_path, write_raw, binary):
    path = write_raw(tmp_path / "case.raw", _vectors(), binary=binary)
    plot = raw.read(path)
    assert plot.kind == "transient"
    assert sorted(plot.vectors) == ["i(vpa)", "time", "v(rfout)", "v(x1.drain_a)"]
    expected = _vectors()
    assert np.array_equal(plot.time, expected["time"])
    assert np.array_equal(plot.voltage("rfout"), expected["v(RFOUT)"])
    assert np.array_equal(plot.voltage("X1.Drain_A"), expected["v(x1.drain_a)"])
    assert np.array_equal(plot.current("vpa"), expected["i(vpa)"])
    assert np.array_equal(plot.voltage("0"), np.zeros(11))


@pytest.mark.parametrize("binary", [True, False])
def test_complex_round_trip(tmp_path, write_raw, binary):
    frequency = np.array([1e6, 1e7, 1e8])
    response = 1 / (1 + 1j * frequency / 1e7)
    vectors = {"frequency": frequency.astype(complex), "v(out)": response}
    plot = raw.read(write_raw(tmp_path / "ac.raw", vectors, binary=binary, plotname="AC Analysis"))
    assert plot.kind == "ac"
    assert np.array_equal(plot.vector("frequency").real, frequency)
    assert np.array_equal(plot.voltage("out"), response)


def test_bare_names_and_branch_currents(tmp_path, write_raw):
    vectors = {
        "time": np.arange(3.0),
        "rfout": np.array([1.0, 2.0, 3.0]),
        "vpa#branch": np.array([-1.0, -2.0, -3.0]),
    }
    plot = raw.read(write_raw(tmp_path / "bare.raw", vectors))
    assert list(plot.voltage("rfout")) == [1.0, 2.0, 3.0]
    assert list(plot.current("vpa")) == [-1.0, -2.0, -3.0]
    assert list(plot.current("i(vpa)")) == [-1.0, -2.0, -3.0]
    assert plot.nodes() == ["rfout"]


def test_absent_vector_names_it_and_similar_ones(tmp_path, write_raw):
    plot = raw.read(write_raw(tmp_path / "case.raw", _vectors()))
    with pytest.raises(RawError, match=r"'x1.drain_b' is absent.*similar names: v\(x1.drain_a\)"):
        plot.voltage("x1.drain_b")
    with pytest.raises(RawError, match=r"'vdd' is absent"):
        plot.current("vdd")


def test_truncated_file(tmp_path, write_raw):
    path = write_raw(tmp_path / "case.raw", _vectors())
    data = path.read_bytes()
    path.write_bytes(data[:-20])
    with pytest.raises(RawError, match="truncated"):
        raw.read(path)


def test_truncated_ascii_file(tmp_path, write_raw):
    path = write_raw(tmp_path / "case.raw", _vectors(), binary=False)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(RawError, match="truncated"):
        raw.read(path)


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="does not exist"):
        raw.read(tmp_path / "absent.raw")


def test_unknown_format(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(RawError, match="unknown format|not an ngspice raw file"):
        raw.read(path)

    path.write_text("time,v(rfout)\n0,1\n")
    with pytest.raises(RawError, match="unknown format"):
        raw.read(path)


def test_garbled_ascii_value(tmp_path, write_raw):
    path = write_raw(tmp_path / "case.raw", _vectors(), binary=False)
    text = path.read_text().replace("e-01", "e-0x", 1)
    path.write_text(text)
    with pytest.raises(RawError, match="garbled value"):
        raw.read(path)


def test_trailing_bytes(tmp_path, write_raw):
    path = write_raw(tmp_path / "case.raw", _vectors())
    path.write_bytes(path.read_bytes() + b"\x01\x02\x03\x04")
    with pytest.raises(RawError, match="unknown data after the last point"):
        raw.read(path)


def test_wrong_plot_kind(tmp_path, write_raw):
    vectors = {"v-sweep": np.arange(3.0), "v(a)": np.ones(3)}
    path = write_raw(tmp_path / "case.raw", vectors, plotname="DC transfer characteristic")
    with pytest.raises(RawError, match="no transient plot"):
        raw.read(path, kind="transient")
