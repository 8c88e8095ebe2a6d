"""Figures of the mixer testbenches, printed as 'name = value' for the sign-off run."""

import os
import sys
from pathlib import Path

import numpy as np

from . import compression, loop, raw, sources, sparam, spectrum
from .errors import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
PORTS = ROOT / "benches" / "ports.inc"
LOAD_OHM = 100.0
IF_HZ = 500e6
WINDOW = (4e-9, 8e-9)
# The compression runs last 6 ns: the gain in 2 to 6 ns reads within 0.003 dB of 4 to 8 ns at -10 dBm
P1DB_WINDOW = (2e-9, 6e-9)
CM_SETTLED_MV = 2.0
# The return loop is too slow to leave its LO-off state in a run, so a run reads the M1 drains where
# that state holds them; the row levels (-16 dBm and below) must stay within this of it
D1_HELD_MV = 10.0


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set: run this from a signoff bench")
    return Path(folder)


def header_and_netlist():
    """The corner header and the cells' netlist that signoff hands a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set: run this as a signoff command bench")
    return header, netlist


def supply_volts():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise MeasurementError("SIGNOFF_VDD is not set")
    return float(value)


def show(name, value):
    print(f"{name} = {value:.6g}")


def if_available_dbm():
    return sources.available_power_dbm(PORTS.read_text(), "vifp", "vifn")


def window_mean(time, values, window=WINDOW):
    inside = (time >= window[0]) & (time <= window[1])
    if inside.sum() < 100:
        raise MeasurementError("too few points in the FFT window")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def follower_source(plot):
    """The follower source's trace: x1/n in the schematic, x1_n in the extracted core's flat netlist."""
    names = [name for name in ("v(xdut.xcore.xgm.fsp)", "v(xdut.xcore.xgm_fsp)") if name in plot]
    if len(names) != 1:
        raise MeasurementError(f"expected the follower source under one of its two names, found {names}")
    return names[0]


def operating_point(record, window=WINDOW):
    """Means over the FFT window of the nodes and branches that the design review asks for."""
    plot = record.plot("transient")
    time = np.asarray(plot["time"], dtype=float)
    mean = {
        "d1_v": window_mean(time, plot["v(xdut.d1p)"], window),
        "d1_cm_v": window_mean(time, (plot["v(xdut.d1p)"] + plot["v(xdut.d1n)"]) / 2, window),
        "follower_source_v": window_mean(time, plot[follower_source(plot)], window),
        "if_cm_current_ua": 1e6 * window_mean(time, -plot["i(edac)"], window),
        "if_cm_v": window_mean(time, (plot["v(ifp)"] + plot["v(ifn)"]) / 2, window),
        "vlo_cm_v": window_mean(time, plot["v(xdut.xbias.vlo_cm)"], window),
    }
    # movement of the servo output across the window: near zero once the servo has settled
    middle = (window[0] + window[1]) / 2
    early = (time >= window[0]) & (time <= middle)
    late = (time >= middle) & (time <= window[1])
    vlo = plot["v(xdut.xbias.vlo_cm)"]
    mean["vlo_cm_drift_mv"] = 1e3 * (float(np.trapezoid(vlo[late], time[late]) / (time[late][-1] - time[late][0]))
                                      - float(np.trapezoid(vlo[early], time[early]) / (time[early][-1] - time[early][0])))
    return time, plot, mean


def tones_at(time, plot, f_lo, window=WINDOW):
    return spectrum.mixer_tones(time, plot["v(rfout)"], np.zeros_like(plot["v(rfout)"]), f_lo, IF_HZ,
                                window[0], window[1], LOAD_OHM)


def printed_volts(folder, name, log="run.log"):
    """A value of the LO-off operating point, as the deck printed it."""
    for line in (folder / log).read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise MeasurementError(f"{folder / log}: no {name} line")


def cm_off_volts(folder, log="run.log"):
    """The IF common mode of the LO-off operating point."""
    return printed_volts(folder, "cm_off", log)


def check_settled(mean, cm_off, label):
    shift_mv = 1e3 * (mean["if_cm_v"] - cm_off)
    show(f"if_cm_shift_{label}_mv", shift_mv)
    if abs(shift_mv) > CM_SETTLED_MV:
        raise MeasurementError(f"{label}: IF common mode moved {shift_mv:.2f} mV from its LO-off value, "
                               "so the servo had not settled")


def check_held(shift_mv, label):
    """The M1 drains' mean in the window against their LO-off level, with the return loop held."""
    show(f"d1_shift_{label}_mv", shift_mv)
    if abs(shift_mv) > D1_HELD_MV:
        raise MeasurementError(f"{label}: the M1 drains sit {shift_mv:.2f} mV from their LO-off level, where the held "
                               "return loop would not stay")


def settled_tones(path, cm_off, label, f_lo, window=WINDOW):
    """One transient of the mixer: its window means, the IF common-mode check, and the output tones."""
    time, plot, mean = operating_point(raw.read(path), window)
    check_settled(mean, cm_off, label)
    return time, plot, mean, tones_at(time, plot, f_lo, window)


def conversion():
    folder = run_folder()
    available = if_available_dbm()
    cm_off = cm_off_volts(folder)
    d1_off = printed_volts(folder, "d1_off")
    gains = {}
    for label, name, f_lo in (("5g5", "5.5g", 5.5e9), ("6g5", "6.5g", 6.5e9), ("8g", "8g", 8.0e9)):
        time, plot, mean, result = settled_tones(folder / f"conversion_{name}.raw", cm_off, label, f_lo)
        gains[label] = result.upper_dbm - available
        show(f"usb_gain_{label}_db", gains[label])
        show(f"lsb_{label}_dbc", result.image_dbc)
        show(f"carrier_{label}_dbc", result.carrier_dbc)
        for key, value in mean.items():
            show(f"{key}_{label}", value)
        check_held(1e3 * (mean["d1_cm_v"] - d1_off), label)
        if label == "6g5":
            supply = window_mean(time, -plot["i(vsupply)"])
            show("pdc_mw", 1e3 * supply * supply_volts())
    show("usb_gain_7g_db", gains["6g5"])
    show("usb_gain_min_db", min(gains.values()))


def sweep_lo_list(folder):
    """The LO frequencies of the gain sweep, as the deck's foreach line gives them (5.75g and so on)."""
    for line in (folder / "run.sp").read_text(errors="replace").splitlines():
        words = line.split()
        if words[:2] == ["foreach", "flo"] and len(words) > 2:
            return words[2:]
    raise MeasurementError(f"{folder / 'run.sp'}: no foreach flo line")


def gain_sweep():
    folder = run_folder()
    available = if_available_dbm()
    cm_off = cm_off_volts(folder)
    for name in sweep_lo_list(folder):
        f_lo = float(name.rstrip("g")) * 1e9
        output_mhz = round((f_lo + IF_HZ) / 1e6)
        result = settled_tones(folder / f"conversion_{name}.raw", cm_off, f"{output_mhz}mhz", f_lo)[3]
        show(f"usb_gain_{output_mhz}mhz_db", result.upper_dbm - available)


def p1db(folder=None, log="run.log"):
    folder = folder or run_folder()
    base = if_available_dbm()
    if abs(base + 20.0) > 0.05:
        raise MeasurementError(f"the IF source gives {base:.2f} dBm, not -20 dBm")
    cm_off = cm_off_volts(folder, log)
    d1_off = printed_volts(folder, "d1_off", log)
    levels = [-30] + list(range(-18, -9, 2))
    outputs = []
    for level in levels:
        time, plot, mean, result = settled_tones(folder / f"p1db_{level}.raw", cm_off, f"{-level}dbm", 6.5e9, P1DB_WINDOW)
        outputs.append(result.upper_dbm)
        shift_mv = 1e3 * (mean["d1_cm_v"] - d1_off)
        if level <= -16:
            check_held(shift_mv, f"{-level}dbm")
        else:
            show(f"d1_shift_{-level}dbm_mv", shift_mv)
        if level == -16:
            inside = (time >= P1DB_WINDOW[0]) & (time <= P1DB_WINDOW[1])
            show("d1_least_v_16dbm", float(np.min(plot["v(xdut.d1p)"][inside])))
            for key, value in mean.items():
                show(f"{key}_16dbm", value)
    gain = np.array(outputs) - np.array(levels)
    for level, value in zip(levels, gain):
        show(f"gain_{-level}dbm_db", value)
    # expansion before compression: a quad half that cuts off lifts the gain first
    show("gain_rise_max_db", float(np.max(gain) - gain[0]))
    show("gain_change_16dbm_db", compression.gain_change(levels, outputs, start_dbm=-30.0, end_dbm=-16.0))
    # A mixer that has not lost 1 dB at the top of the sweep is reported at the top level, a lower bound
    p1db, bound = compression.input_p1db_or_bound(levels, outputs, reference_dbm=-30.0)
    show("ip1db_lower_bound", int(bound))
    show("ip1db_dbm", p1db)


def s11():
    folder = run_folder()
    plot = raw.read(folder / "s11.raw").plot("ac")
    frequency = np.real(plot["frequency"])
    # the source current flows from its + node (the EMF side) through it, so into the pin it is -I
    worst, frequency_worst = sparam.worst_s11_db(frequency, plot["v(ifp)"] - plot["v(ifn)"], -(plot["i(vifp)"] - plot["i(vifn)"]) / 2,
                                10e6, 510e6, z0=100.0)
    show("s11_max_db", worst)
    show("s11_worst_mhz", frequency_worst / 1e6)


def loop_margin(stem):
    folder = run_folder()
    names = {"loop": ("v(fgp)", "v(d1p)", "i(vfollow_p)"), "cm_loop": ("v(vlo_gate_p)", "v(vlo_p)", "i(vservo_p)"),
             "return_loop": ("v(nb_ls_gate)", "v(nb_ls)", "i(vreturn)")}[stem]
    forward, returned, branch = names
    voltage = raw.read(folder / f"{stem}_voltage.raw").plot("ac")
    current = raw.read(folder / f"{stem}_current.raw").plot("ac")
    frequency = np.real(voltage["frequency"])
    voltage_ratio = -voltage[returned] / voltage[forward]
    # injected 1 A into the forward node: the forward path takes 1 - I(branch), the return side gives -I(branch)
    current_ratio = -(-current[branch]) / (1.0 - current[branch])
    margin, crossing = loop.phase_margin(frequency, loop.middlebrook(voltage_ratio, current_ratio))
    show("phase_margin_deg", margin)
    show("unity_gain_mhz", crossing / 1e6)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m meas.post conversion|gain_sweep|p1db|s11|loop|cm_loop|return_loop")
    what = argv[1]
    if what in ("loop", "cm_loop", "return_loop"):
        loop_margin(what)
    else:
        {"conversion": conversion, "gain_sweep": gain_sweep, "p1db": p1db, "s11": s11}[what]()


if __name__ == "__main__":
    main(sys.argv)
