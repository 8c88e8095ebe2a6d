import pytest

from meas.errors import MeasurementError
from meas.skewed import deck_text, skewed_header

HEADER = """* ss_cold
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.temp -20
.param vdd=1.14
"""


def test_both_mos_sections_are_swapped_and_nothing_else():
    text = skewed_header(HEADER, "fs")
    assert ".lib /kit/models/cornerMOSlv.lib mos_fs" in text
    assert ".lib /kit/models/cornerMOShv.lib mos_fs" in text
    assert "mos_ss" not in text
    assert "res_wcs" in text and "cap_wcs" in text and ".temp -20" in text and "vdd=1.14" in text


def test_a_header_without_both_mos_lines_fails():
    with pytest.raises(MeasurementError):
        skewed_header(HEADER.replace(".lib /kit/models/cornerMOShv.lib mos_ss\n", ""), "sf")


def test_a_mismatch_header_fails():
    with pytest.raises(MeasurementError):
        skewed_header(HEADER.replace("mos_ss", "mos_tt_mismatch"), "fs")


def test_deck_keeps_its_title_first_and_includes_become_absolute(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    text = deck_text("conversion", header, netlist)
    lines = text.splitlines()
    assert lines[0].startswith("* conversion")
    assert lines[1] == f'.include "{header}"' and lines[2] == f'.include "{netlist}"'
    included = [line for line in lines if line.startswith(".include")][2:]
    assert included and all(line.split('"')[1].startswith("/") for line in included)
    assert any(line.endswith('benches/ports.inc"') for line in included)
