import pytest

from meas import ngspice
from meas.errors import MeasurementError


def test_a_clean_deck_returns_its_log(tmp_path):
    text = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\necho vb = $&v(b)\n.endc\n.end\n"
    log = ngspice.run(tmp_path, "divider", text)
    assert "vb = 0.75" in log
    assert (tmp_path / "divider.stderr").exists()


def test_an_unknown_cell_fails(tmp_path):
    text = "* bad\nr1 a 0 1k\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(MeasurementError, match="ngspice failed"):
        ngspice.run(tmp_path, "bad", text)
