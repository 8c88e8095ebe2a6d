from pathlib import Path

import pytest

from meas.crossings import crossing_header, supply_crossings, worst
from meas.errors import MeasurementError

HEADER = (Path(__file__).parent / "cases" / "header_ss_cold.spice").read_text()


def test_slow_hot_low_supply_header():
    text = crossing_header(HEADER, "ss", 1.14, 85, -0.02)
    assert text.count("mos_ss") == 2
    for line in ("cornerRES.lib res_wcs", "cornerCAP.lib cap_wcs", "cornerHBT.lib hbt_wcs"):
        assert line in text
    assert ".temp 85\n" in text and ".temp -20" not in text
    assert ".param vdd=1.14" in text
    assert text.rstrip().endswith(".param dac_cm_error=-0.02")


def test_diode_section_follows_the_mos():
    header = HEADER + ".lib /kit/models/cornerDIO.lib dio_tt\n"
    assert "cornerDIO.lib dio_ff" in crossing_header(header, "ff", 1.14, 85, 0.0)


def test_fast_cold_high_supply_moves_every_part():
    text = crossing_header(HEADER, "ff", 1.26, -20, 0.0)
    assert text.count("mos_ff") == 2 and "mos_ss" not in text
    assert "res_bcs" in text and "wcs" not in text
    assert ".param vdd=1.26" in text and "vdd=1.14" not in text
    assert ".temp -20" in text


def test_typical_takes_typical_passives():
    text = crossing_header(HEADER, "tt", 1.26, 85, 0.02)
    assert "res_typ" in text and "cap_typ" in text and "hbt_typ" in text


def test_every_crossing_of_supply_and_temperature_but_the_two_corners():
    cases = set(supply_crossings().values())
    assert len(cases) == 10
    assert ("ss", 1.14, -20) not in cases and ("ff", 1.26, 85) not in cases
    assert ("ss", 1.14, 85) in cases and ("ff", 1.14, 85) in cases and ("tt", 1.26, -20) in cases


def test_passive_crossings_and_inner_corners_are_left_out(tmp_path):
    study = tmp_path / "study.toml"
    study.write_text("""
[[corner]]
name = "ss_cold_bcs"
process = "ss"
vdd = 1.14
temp = -20
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "tt_mid"
process = "tt"
vdd = 1.2
temp = 85

[[corner]]
name = "ff_cold_low"
process = "ff"
vdd = 1.14
temp = -20
res = "bcs"
cap = "bcs"
hbt = "bcs"
""")
    assert supply_crossings(study) == {"ff_cold_low": ("ff", 1.14, -20)}


def test_a_study_without_crossings_fails(tmp_path):
    study = tmp_path / "study.toml"
    study.write_text("")
    with pytest.raises(MeasurementError):
        supply_crossings(study)
    with pytest.raises(MeasurementError):
        supply_crossings(tmp_path / "missing.toml")


def test_header_with_mismatch_or_without_its_lines_fails():
    with pytest.raises(MeasurementError):
        crossing_header(HEADER.replace("mos_ss", "mos_ss_mismatch"), "tt", 1.2, 27, 0.0)
    with pytest.raises(MeasurementError):
        crossing_header(HEADER.replace(".temp -20\n", ""), "tt", 1.2, 27, 0.0)
    with pytest.raises(MeasurementError):
        crossing_header(HEADER.replace(".param vdd=1.14\n", ""), "tt", 1.2, 27, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_highest_in_either_order(order):
    items = [(("ss_hot_low", -0.02), -9.66), (("tt_hot_low", 0.0), -12.04)][::order]
    assert worst(dict(items)) == (-9.66, ("ss_hot_low", -0.02))


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        worst({})
