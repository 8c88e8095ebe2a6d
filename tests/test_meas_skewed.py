from pathlib import Path

import pytest

from meas.errors import MeasurementError
from meas import skewed
from meas.skewed import deck_text, skewed_header

# a corner header as signoff writes it, with the kit path shortened
HEADER = (Path(__file__).parent / "cases" / "header_ss_cold.spice").read_text()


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
    header.write_text(HEADER)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias vdd vss\n.ends\n")
    text = deck_text("conversion", header, netlist)
    lines = text.splitlines()
    assert lines[0].startswith("* conversion")
    assert lines[1] == f'.include "{header}"' and lines[2] == f'.include "{netlist}"'
    included = [line for line in lines if line.startswith(".include")][2:]
    assert included and all(line.split('"')[1].startswith("/") for line in included)
    assert any(line.endswith('benches/ports.inc"') for line in included)
    assert any(line.endswith('spice/core.spice"') for line in included)


def test_extracted_core_replaces_its_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core ifp ifn\nX0 a b c d sg13_lv_nmos w=5u l=0.13u\n.ends\n")
    (tmp_path / "header.spice").write_text(HEADER)
    text = deck_text("conversion", tmp_path / "header.spice", netlist)
    assert not any(line.endswith('spice/core.spice"') for line in text.splitlines())


def test_the_corner_parameters_come_again_after_the_deck_defaults(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER + ".param dac_cm_error=-0.02\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias vdd vss\n.ends\n")
    lines = deck_text("p1db", header, netlist).splitlines()
    ports = (Path(__file__).parent.parent / "benches" / "ports.inc").as_posix()
    assert lines.index(f'.include "{ports}"') < lines.index(".param dac_cm_error=-0.02")
    assert lines.index(".param vdd=1.14") > lines.index(".endc")


def test_a_header_without_parameters_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace(".param vdd=1.14\n", ""))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias vdd vss\n.ends\n")
    with pytest.raises(MeasurementError):
        deck_text("p1db", header, netlist)


@pytest.mark.parametrize("argv", [[], ["noise"], ["conversion", "p1db"]])
def test_the_command_names_exactly_one_deck(argv, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        skewed.main(argv)


def fake_runs(monkeypatch, tmp_path, figures):
    header = tmp_path / "corner.spice"
    header.write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    runs = []

    def one(section, bench, header_text, netlist, top):
        runs.append((section, bench))
        assert f"mos_{section}" in skewed_header(header_text, section)
        return section, bench, figures[section]

    monkeypatch.setattr(skewed, "one", one)
    return runs


def test_the_worse_section_is_printed_for_its_deck_alone(monkeypatch, tmp_path, capsys):
    runs = fake_runs(monkeypatch, tmp_path, {"fs": {"ip1db_dbm": -10.0}, "sf": {"ip1db_dbm": -12.5}})
    skewed.main(["p1db"])
    out = capsys.readouterr().out.splitlines()
    assert runs == [("fs", "p1db"), ("sf", "p1db")]
    assert "ip1db_dbm = -12.5" in out and "ip1db_dbm_fs = -10" in out
    assert not any(line.startswith("usb_gain_min_db") for line in out)


def test_a_section_without_the_figure_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, {"fs": {"usb_gain_min_db": -5.0}, "sf": {"d1_v_6g5": 0.3}})
    with pytest.raises(MeasurementError):
        skewed.main(["conversion"])
