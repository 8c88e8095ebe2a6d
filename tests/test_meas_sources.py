import subprocess
from pathlib import Path

import pytest

from meas import MeasurementError, raw, sources, spectrum

BENCHES = Path(__file__).resolve().parents[1] / "benches"

BENCH = """* conversion gain testbench sources
.param if_emf=44.7m f_if=500meg rsource=50
vifp ifp_emf ifcm dc 0 sin(0 {if_emf} {f_if})
rifp ifp_emf ifp {rsource}
vifn ifn_emf ifcm dc 0 sin(0 {-if_emf} {f_if})
rifn ifn_emf ifn {rsource}
.param lo_emf=0.316 f_lo=6.5g
vlop lop_emf locm dc 0 sin(0 {lo_emf} {f_lo})
rlop lop_emf lop {rsource}
vlon lon_emf locm dc 0 sin(0 {-lo_emf} {f_lo})
rlon lon_emf lon {rsource}
vlocm locm 0 dc 0.9
xdut ifp ifn lop lon outp outn vdd 0 mixer
rloadp outp 0 50
rloadn outn 0 50
.end
"""


def test_if_and_lo_power():
    assert sources.available_power_dbm(BENCH, "vifp", "vifn") == pytest.approx(-20.0, abs=0.05)
    assert sources.available_power_dbm(BENCH, "VLOP", "vlon") == pytest.approx(-3.0, abs=0.05)


def test_source_details():
    source = sources.differential_source(BENCH, "vlop", "vlon")
    assert source.emf_v == pytest.approx(0.316)
    assert source.resistance_ohm == pytest.approx(50.0)
    assert source.frequency_hz == pytest.approx(6.5e9)


def test_differential_emf_on_each_side_is_6db_high():
    # 0.632 V is the peak differential EMF for -3 dBm, and on each side it doubles the EMF.
    wrong = BENCH.replace("lo_emf=0.316", "lo_emf=0.632")
    power = sources.available_power_dbm(wrong, "vlop", "vlon")
    assert power == pytest.approx(3.0, abs=0.05)
    assert power - (-3.0) == pytest.approx(6.0, abs=0.05)


def test_missing_resistor():
    deck = BENCH.replace("rlop lop_emf lop {rsource}\n", "")
    with pytest.raises(MeasurementError, match="no series resistor"):
        sources.available_power_dbm(deck, "vlop", "vlon")


def test_extra_load_on_driven_node():
    deck = BENCH.replace(".end\n", "cshunt lop_emf 0 1p\n.end\n")
    with pytest.raises(MeasurementError, match="no series resistor"):
        sources.available_power_dbm(deck, "vlop", "vlon")


def test_sides_in_phase():
    deck = BENCH.replace("sin(0 {-lo_emf} {f_lo})", "sin(0 {lo_emf} {f_lo})")
    with pytest.raises(MeasurementError, match="antiphase"):
        sources.available_power_dbm(deck, "vlop", "vlon")


def test_unequal_sides():
    deck = BENCH.replace("sin(0 {-lo_emf} {f_lo})", "sin(0 {-lo_emf*2} {f_lo})")
    with pytest.raises(MeasurementError, match="differ"):
        sources.available_power_dbm(deck, "vlop", "vlon")


def test_missing_parts():
    with pytest.raises(MeasurementError, match="not in the deck"):
        sources.available_power_dbm(BENCH, "vrfp", "vrfn")
    with pytest.raises(MeasurementError, match="not defined"):
        sources.available_power_dbm(BENCH.replace("if_emf=44.7m ", ""), "vifp", "vifn")
    with pytest.raises(MeasurementError, match="voltage source"):
        sources.available_power_dbm(BENCH, "rifp", "vifn")


def test_general_syntax():
    deck = """Mixer IF source written another way
.PARAM IF_EMF = 22.35m  $ half the EMF, doubled below
.PARAM RSOURCE=50 ; per side
* comment between a line and its continuation is allowed
VIFP IFP_EMF 0 DC 0
+ SIN(0 {IF_EMF*2}
+ 500MEG)
RIFP IFP_EMF IFP R={RSOURCE}
VIFN IFN_EMF 0 DC 0 SIN(0, '2*if_emf', 500meg, 0, 0, 180)
RIFN IFP_X IFN_EMF 50ohm
.subckt other a b
vifp a b sin(0 1 1g)
.ends
.control
let unused = 1
.endc
"""
    assert sources.available_power_dbm(deck, "vifp", "vifn") == pytest.approx(-20.0, abs=0.05)


def test_spice_numbers():
    assert sources.spice_number("500meg") == pytest.approx(5e8)
    assert sources.spice_number("6.5G") == pytest.approx(6.5e9)
    assert sources.spice_number("44.7m") == pytest.approx(0.0447)
    assert sources.spice_number("10pF") == pytest.approx(1e-11)
    assert sources.spice_number("1e-3") == pytest.approx(1e-3)
    with pytest.raises(MeasurementError):
        sources.spice_number("fast")


def test_text_without_title():
    snippet = BENCH.split("\n", 1)[1]
    assert sources.available_power_dbm(snippet, "vifp", "vifn", title=False) == pytest.approx(
        -20.0, abs=0.05)


MATCHED = """IF source into matched loads
.param if_emf=44.7m f_if=500meg rsource=50
vifp ifp_emf ifcm dc 0 sin(0 {if_emf} {f_if})
rifp ifp_emf ifp {rsource}
vifn ifn_emf ifcm dc 0 sin(0 {-if_emf} {f_if})
rifn ifn_emf ifn {rsource}
vifcm ifcm 0 dc 0
rloadp ifp 0 50
rloadn ifn 0 50
.control
set num_threads=1
set filetype=binary
tran 10p 6n 0 20p
write matched.raw v(ifp) v(ifn)
.endc
.end
"""


def test_matched_load_takes_the_available_power(tmp_path):
    (tmp_path / "matched.cir").write_text(MATCHED)
    run = subprocess.run(["ngspice", "-b", "matched.cir"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    data = raw.read(tmp_path / "matched.raw")

    amplitude, _ = spectrum.tone(data["time"], data["v(ifp)"] - data["v(ifn)"], 500e6, 2e-9, 6e-9)
    delivered = spectrum.dbm(amplitude, 100.0)
    assert delivered == pytest.approx(sources.available_power_dbm(MATCHED, "vifp", "vifn"), abs=0.05)
    assert delivered == pytest.approx(-20.0, abs=0.05)


def test_later_parameter_wins():
    # ngspice uses the last .param of a name for every element, above or below it.
    deck = BENCH.replace(".end\n", ".param rsource=100\n.end\n")
    assert sources.available_power_dbm(deck, "vifp", "vifn") == pytest.approx(-23.0, abs=0.05)


def test_included_sources(tmp_path):
    (tmp_path / "fixtures").mkdir()
    (tmp_path / "fixtures" / "ports.inc").write_text(BENCH.replace(".end\n", ""))
    (tmp_path / "bench.sp").write_text("* bench\n.include 'fixtures/ports.inc'\n.end\n")
    text = sources.read_deck(tmp_path / "bench.sp")
    assert sources.available_power_dbm(text, "vlop", "vlon") == pytest.approx(-3.0, abs=0.05)

    (tmp_path / "broken.sp").write_text("* bench\n.inc missing.inc\n")
    with pytest.raises(MeasurementError, match="cannot read"):
        sources.read_deck(tmp_path / "broken.sp")


def test_conversion_bench():
    text = sources.read_deck(BENCHES / "conversion.sp")
    assert sources.available_power_dbm(text, "vifp", "vifn") == pytest.approx(-20.0, abs=0.05)
    assert sources.available_power_dbm(text, "vlop", "vlon") == pytest.approx(-3.0, abs=0.05)
