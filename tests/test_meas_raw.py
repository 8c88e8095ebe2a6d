import subprocess

import numpy as np
import pytest

from meas import MeasurementError, TraceNotFound, raw

DECK = """resistor divider
v1 a 0 dc 1 ac 1 sin(0 1 1meg)
r1 a b 1k
r2 b 0 3k
.control
set num_threads=1
set filetype=binary
tran 10n 2u
write tran.raw v(a) v(b) i(v1)
ac dec 5 1k 1meg
write ac.raw v(a) v(b) i(v1)
write both.raw tran1.v(b) ac1.v(b)
set filetype=ascii
write ac_ascii.raw v(a) v(b)
.endc
.end
"""


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("divider")
    (folder / "divider.cir").write_text(DECK)
    run = subprocess.run(["ngspice", "-b", "divider.cir"], cwd=folder,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


def test_transient(results):
    data = raw.read(results / "tran.raw")
    plot = data.plot("transient")
    assert list(plot) == ["time", "v(a)", "v(b)", "i(v1)"]
    assert plot["time"].dtype == float
    assert np.all(np.diff(plot["time"]) > 0)
    assert plot["time"][-1] == pytest.approx(2e-6)
    assert np.max(plot["v(a)"]) == pytest.approx(1.0, abs=1e-3)
    np.testing.assert_allclose(plot["v(b)"], 0.75 * plot["v(a)"], atol=1e-12)
    np.testing.assert_allclose(plot["i(v1)"], -plot["v(a)"] / 4e3, atol=1e-12)


@pytest.mark.parametrize("name", ["ac.raw", "ac_ascii.raw"])
def test_ac(results, name):
    data = raw.read(results / name)
    assert data["frequency"].dtype == float
    assert data["frequency"][0] == pytest.approx(1e3)
    assert np.iscomplexobj(data["v(b)"])
    np.testing.assert_allclose(data["V(B)"], 0.75, atol=1e-12)


def test_current_sign(results):
    # ngspice counts a source current from its + node through the source.
    np.testing.assert_allclose(raw.read(results / "ac.raw")["i(v1)"], -0.25e-3, rtol=1e-9)


def test_several_plots(results):
    data = raw.read(results / "both.raw")
    assert [plot.name for plot in data.plots] == ["Transient Analysis", "AC Analysis"]
    assert data.plot("transient")["v(b)"].dtype == float
    np.testing.assert_allclose(data.plot("ac")["v(b)"], 0.75, atol=1e-12)
    with pytest.raises(MeasurementError, match="2 plots"):
        data["v(b)"]


def test_absent_trace(results):
    data = raw.read(results / "tran.raw")
    with pytest.raises(TraceNotFound):
        data["v(c)"]
    with pytest.raises(MeasurementError):
        data.plot("transient")["i(r1)"]
    with pytest.raises(MeasurementError):
        data.plot("ac")


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        raw.read(tmp_path / "none.raw")


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(MeasurementError, match="empty"):
        raw.read(tmp_path / "empty.raw")


def _overwrite(data, offset, replacement):
    return data[:offset] + replacement + data[offset + len(replacement):]


def _data_start(data):
    return data.index(b"Binary:\n") + len(b"Binary:\n")


DAMAGE = {
    "cut in header": lambda data: data[:120],
    "cut after header": lambda data: data[:_data_start(data)],
    "cut in data": lambda data: data[:len(data) // 2],
    "one byte short": lambda data: data[:-1],
    "extra bytes": lambda data: data + b"\x00" * 24,
    "point count raised": lambda data: data.replace(b"No. Points: ", b"No. Points: 1", 1),
    "variable count raised": lambda data: data.replace(b"No. Variables: 4", b"No. Variables: 5"),
    "count garbled": lambda data: data.replace(b"No. Variables: 4", b"No. Variables: x"),
    "marker garbled": lambda data: data.replace(b"Binary:", b"Bxnary:"),
    "data set to nan": lambda data: _overwrite(data, _data_start(data) + 400, b"\xff" * 64),
    "time zeroed": lambda data: _overwrite(data, _data_start(data), b"\x00" * 96),
}


@pytest.mark.parametrize("kind", DAMAGE)
def test_damaged_binary(results, tmp_path, kind):
    damaged = DAMAGE[kind]((results / "tran.raw").read_bytes())
    (tmp_path / "damaged.raw").write_bytes(damaged)
    with pytest.raises(MeasurementError):
        raw.read(tmp_path / "damaged.raw")


@pytest.mark.parametrize("kind", ["cut", "garbled"])
def test_damaged_ascii(results, tmp_path, kind):
    text = (results / "ac_ascii.raw").read_bytes()
    if kind == "cut":
        damaged = text[:len(text) * 2 // 3]
    else:
        damaged = _overwrite(text, text.index(b"Values:") + 60, b"x#!")
    (tmp_path / "damaged.raw").write_bytes(damaged)
    with pytest.raises(MeasurementError):
        raw.read(tmp_path / "damaged.raw")
