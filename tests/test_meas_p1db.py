import numpy as np
import pytest

from meas import MeasurementError, TraceNotFound, p1db, probes, raw
from meas.probes import Device
from meas.skewed import deck_text

WINDOW = (2e-9, 6e-9)
TIME = np.linspace(0, 6e-9, 3001)
# the IF at 500 MHz: its crest falls at 2.5, 4.5 and 6.5 ns
WAVE = np.sin(2 * np.pi * 500e6 * TIME)

M1 = Device("xdut.xcore.x22", "sg13_lv_nmos", "vss", "ifp", "d1p")
M1_OTHER = Device("xdut.xcore.x23", "sg13_lv_nmos", "d1p", "ifp", "vss")
M2 = Device("xdut.xcore.x8", "sg13_lv_nmos", "d1n", "ifn", "vss")
M9 = Device("xdut.xcore.x2", "sg13_lv_pmos", "vss", "xdut.xcore.xgm_fgip", "xdut.xcore.xgm_fsp")
M9_OTHER = Device("xdut.xcore.x6", "sg13_lv_pmos", "xdut.xcore.xgm_fsp", "xdut.xcore.xgm_fgip", "vss")
M10 = Device("xdut.xcore.x0", "sg13_lv_pmos", "xdut.xcore.xgm_fsn", "xdut.xcore.xgm_fgin", "vss")


def put(plot, device, quantity, values):
    kind = "i" if quantity == "ids" else "v"
    plot[f"{kind}({device.output(quantity)})"] = np.broadcast_to(np.asarray(values, dtype=float), TIME.shape).copy()


# ---- the deck ----

def test_probes_go_into_the_minus_16_dbm_run_alone():
    text = "\n".join(["* deck", "foreach level -30 -16", "  save time v(a)", p1db.PROBE_LINE, "  tran 2p 6n", "end"])
    saved = [f"@n.x{index}.nsg13_lv_nmos[vds]" for index in range(45)]
    lines = p1db.with_probes(text, saved).split("\n")
    assert p1db.PROBE_LINE not in lines
    start = lines.index("  if $level = -16")
    assert lines[start - 1] == "  save time v(a)" and lines[start + 4] == "  end" and lines[start + 5] == "  tran 2p 6n"
    saves = [line.split()[1:] for line in lines[start + 1:start + 4]]
    assert [len(names) for names in saves] == [20, 20, 5]
    assert sum(saves, []) == saved


@pytest.mark.parametrize("count", [0, 2])
def test_a_deck_without_exactly_one_probe_line_fails(count):
    text = "\n".join(["* deck"] + [p1db.PROBE_LINE] * count + ["tran 2p 6n"])
    with pytest.raises(MeasurementError):
        p1db.with_probes(text, ["@n.x1.nsg13_lv_nmos[vds]"])


def test_nothing_to_save_fails():
    with pytest.raises(MeasurementError):
        p1db.with_probes(p1db.PROBE_LINE, [])


def test_the_project_deck_holds_the_probe_line_once(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias vdd vss\n.ends\n")
    text = deck_text("p1db", tmp_path / "header.spice", netlist)
    assert text.split("\n").count(p1db.PROBE_LINE) == 1
    probed = p1db.with_probes(text, ["@n.x1.nsg13_lv_nmos[vds]"])
    assert "    save @n.x1.nsg13_lv_nmos[vds]" in probed.split("\n")


# ---- reading the outputs ----

def test_an_output_that_reads_zero_throughout_fails():
    plot = {}
    put(plot, M1, "vds", 0.0)
    with pytest.raises(MeasurementError):
        p1db.trace(plot, M1, "vds")
    plot[f"v({M1.output('vds')})"] = np.array([])
    with pytest.raises(MeasurementError):
        p1db.trace(plot, M1, "vds")


def test_currents_and_voltages_are_read_under_their_own_kinds():
    plot = {}
    put(plot, M9, "ids", 1e-3)
    put(plot, M9, "vds", 0.5)
    assert p1db.trace(plot, M9, "ids")[0] == 1e-3 and p1db.trace(plot, M9, "vds")[0] == 0.5
    with pytest.raises(TraceNotFound):
        p1db.trace(raw.Plot("transient", plot), M9, "vdss")


def test_least_current_sums_the_fingers_inside_the_window():
    plot = {}
    # 0.4 mA standing and 0.3 mA peak a finger, with a deep dip before the window
    for device in (M9, M9_OTHER):
        values = 0.4e-3 - 0.3e-3 * WAVE
        values[TIME < 1e-9] = -1e-3
        put(plot, device, "ids", values)
    assert p1db.least_current(TIME, plot, [M9, M9_OTHER], WINDOW) == pytest.approx(0.2e-3, abs=1e-7)
    assert p1db.least_current(TIME, plot, [M9], WINDOW) == pytest.approx(0.1e-3, abs=1e-7)


def test_least_current_of_nothing_fails():
    with pytest.raises(MeasurementError):
        p1db.least_current(TIME, {}, [], WINDOW)


def test_a_window_with_too_few_points_fails():
    plot = {}
    put(plot, M9, "ids", 1e-3)
    with pytest.raises(MeasurementError):
        p1db.least_current(TIME, plot, [M9], (7e-9, 8e-9))


def test_margin_is_vds_less_vdsat_at_the_crest():
    plot = {}
    # the drain falls to 0.22 V at the crest against a Vdsat of 0.25 V
    put(plot, M1, "vds", 0.30 - 0.08 * WAVE)
    put(plot, M1, "vdss", 0.25)
    assert p1db.margin(TIME, plot, M1, WINDOW) == pytest.approx(-0.03, abs=1e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_takes_the_worse_finger_in_either_order(order):
    plot = {}
    put(plot, M1, "vds", 0.30 - 0.08 * WAVE)
    put(plot, M1, "vdss", 0.20)
    put(plot, M1_OTHER, "vds", 0.30 - 0.08 * WAVE)
    put(plot, M1_OTHER, "vdss", 0.21)
    assert p1db.least_margin(TIME, plot, [M1, M1_OTHER][::order], WINDOW) == pytest.approx(0.01, abs=1e-5)


def test_drain_check_passes_the_drain_level_and_refuses_another():
    plot = {"v(xdut.d1p)": 0.3 - 0.08 * WAVE}
    put(plot, M1, "vds", 0.3 - 0.08 * WAVE)
    p1db.check_drain(TIME, plot, [M1], "xdut.d1p", WINDOW)
    for wrong in (0.31 - 0.08 * WAVE, -(0.3 - 0.08 * WAVE)):
        put(plot, M1, "vds", wrong)
        with pytest.raises(MeasurementError):
            p1db.check_drain(TIME, plot, [M1], "xdut.d1p", WINDOW)


# ---- the trim DAC ----

SWITCH_CURRENTS = {"msp4": 40e-6, "msn4": 2e-11, "msp0": 2.5e-6, "msn0": 0.3e-6}


@pytest.mark.parametrize("order", [1, -1])
def test_conducting_switches_in_either_order(order):
    names = list(SWITCH_CURRENTS)[::order]
    assert p1db.conducting({name: SWITCH_CURRENTS[name] for name in names}) == ["msp0", "msp4"]


def test_no_conducting_switch_fails():
    with pytest.raises(MeasurementError):
        p1db.conducting({})
    with pytest.raises(MeasurementError):
        p1db.conducting({"msp0": 0.0, "msn0": 0.0})


def dac(*names, model="sg13_lv_nmos"):
    return [Device(f"xdut.xdac.x{name}", model, "d", "g", "s") for name in names]


def test_dac_groups_by_name_with_or_without_cascodes():
    current, switches = p1db.dac_groups(dac("mip0", "min0", "msp0", "msn0", "mu0", "mu1"))
    assert [device.name for device in current] == ["mu0", "mu1"]
    assert [device.name for device in switches] == ["msp0", "msn0"]
    current, _ = p1db.dac_groups(dac("mu0", "mc0", "msp0", "msn0", model="sg13_lv_pmos"))
    assert [device.name for device in current] == ["mu0", "mc0"]


@pytest.mark.parametrize("names", [("mc0", "msp0", "msn0"), ("mu0", "mu1"), ("mu0", "mu0", "msp0")])
def test_a_dac_without_units_or_switches_or_with_a_name_twice_fails(names):
    with pytest.raises(MeasurementError):
        p1db.dac_groups(dac(*names))


# ---- all figures of the -16 dBm run ----

def operating_plot(m1_low, m2_low, m9_trough, m10_trough):
    plot = {"v(xdut.d1p)": m1_low + 0.08 * (1 - WAVE), "v(xdut.d1n)": m2_low + 0.08 * (1 + WAVE)}
    put(plot, M1, "vds", m1_low + 0.08 * (1 - WAVE))
    put(plot, M1, "vdss", 0.2)
    put(plot, M2, "vds", m2_low + 0.08 * (1 + WAVE))
    put(plot, M2, "vdss", 0.2)
    put(plot, M9, "ids", m9_trough + 0.5e-3 * (1 + WAVE))
    put(plot, M10, "ids", m10_trough + 0.5e-3 * (1 - WAVE))
    units = dac("mu0", "mu4")
    put(plot, units[0], "vds", 0.15)
    put(plot, units[0], "vdss", 0.1)
    put(plot, units[1], "vds", 0.15)
    put(plot, units[1], "vdss", 0.17)
    switches = dac("msp4", "msn4")
    put(plot, switches[0], "ids", 40e-6)
    put(plot, switches[0], "vds", 0.02)
    put(plot, switches[0], "vdss", 0.12)
    put(plot, switches[1], "ids", 1e-11)
    put(plot, switches[1], "vds", 0.3)
    put(plot, switches[1], "vdss", 0.05)
    return plot, units, switches


def figures(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


@pytest.mark.parametrize("worse", ["first", "second"])
def test_margins_print_the_worse_side_and_the_conducting_switches(worse, capsys):
    lows = (0.19, 0.23) if worse == "first" else (0.23, 0.19)
    troughs = (0.1e-3, 0.3e-3) if worse == "first" else (0.3e-3, 0.1e-3)
    plot, units, switches = operating_plot(*lows, *troughs)
    p1db.margins(TIME, plot, {"m1": [M1], "m2": [M2]}, {"m9": [M9], "m10": [M10]}, units, switches, WINDOW)
    shown = figures(capsys.readouterr().out)
    assert shown["m1_m2_margin_mv"] == pytest.approx(-10.0, abs=0.01)
    assert shown["m1_margin_mv"] == pytest.approx(1e3 * (lows[0] - 0.2), abs=0.01)
    assert shown["m9_m10_least_ma"] == pytest.approx(0.1, abs=1e-4)
    assert shown["m10_least_ma"] == pytest.approx(1e3 * troughs[1], abs=1e-4)
    assert shown["dac_mu0_margin_mv"] == pytest.approx(50.0, abs=0.01)
    assert shown["dac_unit_margin_mv"] == pytest.approx(-20.0, abs=0.01)
    assert shown["dac_switch_margin_mv"] == pytest.approx(-100.0, abs=0.01)
    assert "dac_msn4_margin_mv" not in shown


def test_margins_refuse_a_drain_that_does_not_match(capsys):
    plot, units, switches = operating_plot(0.19, 0.23, 0.1e-3, 0.3e-3)
    plot["v(xdut.d1n)"] = plot["v(xdut.d1n)"] + 0.02
    with pytest.raises(MeasurementError):
        p1db.margins(TIME, plot, {"m1": [M1], "m2": [M2]}, {"m9": [M9], "m10": [M10]}, units, switches, WINDOW)


# ---- finding the devices ----

EXTRACTED = """
.subckt core ifp ifn d1p d1n fgp fgn lgp lgn outp outn pb_fb nb_ls pb_inj vdd vss
X0 xgm_fsn xgm_fgin vss xgm_fsn sg13_lv_pmos w=5u l=0.13u
X2 vss xgm_fgip xgm_fsp xgm_fsp sg13_lv_pmos w=5u l=0.13u
X5 xgm_fsp pb_fb vdd vdd sg13_lv_pmos w=5u l=0.3u
X6 xgm_fsp xgm_fgip vss xgm_fsp sg13_lv_pmos w=5u l=0.13u
X8 d1n ifn vss vss sg13_lv_nmos w=5u l=0.13u
X22 vss ifp d1p vss sg13_lv_nmos w=5u l=0.13u
X30 ifp nb_ls vss vss sg13_lv_nmos w=4u l=0.3u
.ends core
"""

SCHEMATIC = """
.subckt core ifp ifn d1p d1n fgp fgn lgp lgn outp outn pb_fb nb_ls pb_inj vdd vss
xgm ifp ifn d1p d1n fgp fgn pb_fb nb_ls vdd vss gm_stage
.ends core
.subckt gm_stage ifp ifn d1p d1n fgp fgn pb_fb nb_ls vdd vss
XM1 d1p ifp vss vss sg13_lv_nmos w=160u l=0.13u ng=32 m=1
XM2 d1n ifn vss vss sg13_lv_nmos w=160u l=0.13u ng=32 m=1
XM9 vss fgip fsp fsp sg13_lv_pmos w=400u l=0.13u ng=80 m=1
XM10 vss fgin fsn fsn sg13_lv_pmos w=400u l=0.13u ng=80 m=1
XM11 fsp pb_fb vdd vdd sg13_lv_pmos w=240u l=0.3u ng=48 m=1
XM12 fsn pb_fb vdd vdd sg13_lv_pmos w=240u l=0.3u ng=48 m=1
XRF1 fsp ifp vss rsil w=2e-6 l=30e-6 m=1 b=0
.ends
"""


def test_fingers_of_the_extracted_core_by_their_terminals():
    devices = probes.core_devices(EXTRACTED)
    assert [device.path for device in probes.m1_devices(devices, "p")] == ["xdut.xcore.x22"]
    assert [device.path for device in probes.m1_devices(devices, "n")] == ["xdut.xcore.x8"]
    assert [device.path for device in probes.follower_devices(devices, "p")] == ["xdut.xcore.x2", "xdut.xcore.x6"]
    assert [device.path for device in probes.follower_devices(devices, "n")] == ["xdut.xcore.x0"]


def test_devices_of_the_schematic_core():
    devices = probes.core_devices(SCHEMATIC)
    assert [device.path for device in probes.follower_devices(devices, "p")] == ["xdut.xcore.xgm.xm9"]
    assert [device.path for device in probes.follower_devices(devices, "n")] == ["xdut.xcore.xgm.xm10"]
    assert [device.path for device in probes.m1_devices(devices, "n")] == ["xdut.xcore.xgm.xm2"]


def test_a_core_without_a_follower_fails():
    devices = probes.core_devices(EXTRACTED.replace("X0 xgm_fsn xgm_fgin vss xgm_fsn", "X0 xgm_fsn xgm_fgin vdd xgm_fsn"))
    with pytest.raises(MeasurementError):
        probes.follower_devices(devices, "n")


MIXER = """
.subckt mixer ifp ifn vcm_if lop lon rfp rfn t4 t3 t2 t1 t0 cal_en cal_dir vdd vss
xcore ifp ifn d1p d1n d1p d1n lgp lgn outp outn pb_fb nb_ls pb_inj vdd vss core
xdac t4 t3 t2 t1 t0 d1p d1n nb_dac vdd vss trim_dac
.ends mixer
"""

TRIM_DAC = """
.subckt trim_dac t4 t3 t2 t1 t0 d1p d1n nb_dac vdd vss
XMIP0 t0_b t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMSP0 d1p t0 tail0 vss sg13_lv_nmos w=0.35u l=0.13u ng=1 m=1
XMSN0 d1n t0_b tail0 vss sg13_lv_nmos w=0.35u l=0.13u ng=1 m=1
XMU0 tail0 nb_dac vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XC1 d1p vss cparasitic C=5f
.ends
"""


def test_dac_devices_are_named_under_the_mixer_instance(tmp_path):
    (tmp_path / "cells.spice").write_text(TRIM_DAC)
    (tmp_path / "mixer.spice").write_text(MIXER)
    devices = probes.dac_devices(tmp_path / "cells.spice", tmp_path / "mixer.spice")
    assert [device.path for device in devices] == ["xdut.xdac.xmip0", "xdut.xdac.xmsp0", "xdut.xdac.xmsn0", "xdut.xdac.xmu0"]
    assert devices[3].name == "mu0" and devices[1].drain == "d1p" and devices[1].source == "xdut.xdac.tail0"
    assert devices[3].output("vdss") == "@n.xdut.xdac.xmu0.nsg13_lv_nmos[vdss]"


@pytest.mark.parametrize("mixer", [MIXER.replace("trim_dac\n", "other_dac\n"),
                                   MIXER.replace("xdac t4", "xdac2 t4 t3 t2 t1 t0 d1p d1n nb_dac vdd vss trim_dac\nxdac t4")])
def test_a_mixer_without_exactly_one_dac_fails(mixer, tmp_path):
    (tmp_path / "cells.spice").write_text(TRIM_DAC)
    (tmp_path / "mixer.spice").write_text(mixer)
    with pytest.raises(MeasurementError):
        probes.dac_devices(tmp_path / "cells.spice", tmp_path / "mixer.spice")


def test_a_dac_netlist_without_trim_dac_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt bias vdd vss\n.ends\n")
    (tmp_path / "mixer.spice").write_text(MIXER)
    with pytest.raises(MeasurementError):
        probes.dac_devices(tmp_path / "cells.spice", tmp_path / "mixer.spice")
