from pathlib import Path

import pytest

from meas.errors import MeasurementError
from meas.passives import OTHER_SIDES, corner_side, figures, swapped_header

# a corner header as signoff writes it, with the kit path shortened
HEADER = (Path(__file__).parent / "cases" / "header_ss_cold.spice").read_text()


def test_all_three_passive_sections_move_and_nothing_else():
    text = swapped_header(HEADER, "bcs")
    for line in ("cornerRES.lib res_bcs", "cornerCAP.lib cap_bcs", "cornerHBT.lib hbt_bcs"):
        assert line in text
    assert "wcs" not in text
    assert text.count("mos_ss") == 2 and ".temp -20" in text and "vdd=1.14" in text


def test_the_corner_side_and_the_sides_it_is_run_at():
    assert corner_side(HEADER) == "wcs"
    assert OTHER_SIDES["wcs"] == ("bcs",)
    assert OTHER_SIDES["bcs"] == ("wcs",)
    assert set(OTHER_SIDES["typ"]) == {"bcs", "wcs"}
    assert corner_side(HEADER.replace("_wcs", "_typ")) == "typ"


def test_a_header_with_a_passive_line_missing_fails():
    with pytest.raises(MeasurementError):
        corner_side(HEADER.replace(".lib /kit/models/cornerHBT.lib hbt_wcs\n", ""))


def test_passives_on_two_sides_fail():
    with pytest.raises(MeasurementError):
        corner_side(HEADER.replace("cap_wcs", "cap_bcs"))


def test_the_step_and_range_are_read_from_the_deck_log():
    log = "pin_gain = -8.4\ndac_step_mv = 6.87e-01\ndac_range_up_mv = 1.05e+01\ndac_range_mv = 1.0546e+01\n"
    assert figures(log) == {"dac_step_mv": 0.687, "dac_range_mv": 10.546}


def test_a_log_without_the_range_fails():
    with pytest.raises(MeasurementError):
        figures("dac_step_mv = 6.87e-01\n")
