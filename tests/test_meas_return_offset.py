import pytest

from meas import ngspice, return_offset
from meas.errors import MeasurementError


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(return_offset.carrier, "head", lambda: "* carrier head")
    return tmp_path


def test_offset_in_millivolts_with_its_sign(bench, monkeypatch, capsys):
    monkeypatch.setattr(ngspice, "run", lambda folder, name, text: "offset = -5.164e-03\n")
    return_offset.main()
    assert capsys.readouterr().out.strip() == "d1_offset_mv = -5.164"


def test_deck_takes_one_operating_point(bench):
    lines = return_offset.deck().splitlines()
    assert lines[0] == "* carrier head"
    assert lines.count("op") == 1
    assert "let offset = v(xdut.xbias.d1cm) - v(xdut.xbias.d1r)" in lines
    assert not any(line.startswith("tran") for line in lines)


def test_missing_or_doubled_offset_fails(bench, monkeypatch):
    for log in ("", "offset = 1e-3\noffset = 2e-3\n", "offset = garbled\n"):
        monkeypatch.setattr(ngspice, "run", lambda folder, name, text, log=log: log)
        with pytest.raises((MeasurementError, ValueError)):
            return_offset.main()
