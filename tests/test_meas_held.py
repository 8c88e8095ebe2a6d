import pytest

from meas import post
from meas.errors import MeasurementError


def test_drain_shift_inside_the_bound_is_printed(capsys):
    post.check_held(8.0, "16dbm")
    post.check_held(-9.9, "20dbm")
    printed = capsys.readouterr().out.split("\n")
    assert "d1_shift_16dbm_mv = 8" in printed
    assert "d1_shift_20dbm_mv = -9.9" in printed


@pytest.mark.parametrize("shift_mv", [10.5, -10.5, 20.0])
def test_drain_shift_past_the_bound_fails(shift_mv):
    with pytest.raises(MeasurementError, match="LO-off level"):
        post.check_held(shift_mv, "16dbm")


def test_lo_off_value_read_by_name(tmp_path):
    (tmp_path / "run.log").write_text("cm_off = 5.88e-01\nd1_off = 3.31e-01\n")
    assert post.printed_volts(tmp_path, "d1_off") == pytest.approx(0.331)
    assert post.cm_off_volts(tmp_path) == pytest.approx(0.588)
    with pytest.raises(MeasurementError, match="no vlo_off line"):
        post.printed_volts(tmp_path, "vlo_off")
