"""Carrier suppression after the calibration DC null, for one corner and mismatch sample."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import ngspice, raw, spectrum
from .errors import MeasurementError
from .post import LOAD_OHM, IF_HZ, WINDOW, show, run_folder

ROOT = Path(__file__).resolve().parent.parent
LO_HZ = 6.5e9
MIDDLE = 16
CM_SETTLED_MV = 2.0

SETTLE = """
  * settle the LO common mode by secant steps on 5 ns LO-on runs
  set vlo_old = "$vlo_try"
  set error_old = 0
  set slope = 0.25
  set step = 0
  repeat 3
    alterparam vlo_start=$vlo_try
    reset
    save v(ifp) v(ifn)
    tran 1p 5n 0 1p
    let cm = (v(ifp) + v(ifn)) / 2
    meas tran cm_trial avg cm from=3n to=5n
    let error = cm_trial - ($cm_off)
    let slope = ($slope)
    if $step > 0 and abs(($vlo_try) - ($vlo_old)) > 0.1m
      let slope = (error - ($error_old)) / (($vlo_try) - ($vlo_old))
    end
    let vlo_next = ($vlo_try) - error / slope
    set error_old = "$&error"
    set vlo_old = "$vlo_try"
    set slope = "$&slope"
    set vlo_try = "$&vlo_next"
    set step = 1
    destroy
  end
"""


def code_lines(code):
    return [f"alterparam code{bit}={(code >> bit) & 1}" for bit in range(4, -1, -1)]


def head():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set: run this as a signoff command bench")
    return "\n".join([
        "* carrier",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/spice/core.spice"',
        f'.include "{ROOT}/spice/mixer.spice"',
        f'.include "{ROOT}/benches/ports.inc"',
        "vsupply vdd 0 {vdd}",
        "xdut ifp ifn vcm_if lop lon rfp rfn t4 t3 t2 t1 t0 cal_en cal_dir vdd 0 mixer",
        ".param vlo_start=0.9 sense_start=0.6",
        ".ic v(xdut.xbias.vlo_cm)={vlo_start} v(xdut.xbias.ifcm)={sense_start}",
    ])


def calibration_deck():
    lines = [head(), ".control", "set num_threads=1", "alterparam if_emf=0", "alterparam lo_emf=0", "alterparam cal_enable=1"]
    for code in range(32):
        lines += code_lines(code)
        for direction in (0, 1):
            lines += [f"alterparam cal_direction={direction}", "reset", "op",
                      f"let out{direction} = v(xdut.outp) - v(xdut.outn)", f'set out{direction} = "$&out{direction}"', "destroy"]
        lines.append(f"echo calibration_swing_code{code} = $out1 $out0")
    return "\n".join(lines + [".endc", ".end", ""])


def transient_deck(code_trimmed):
    lines = [head(), ".control", "set num_threads=1", "set filetype=binary",
             "alterparam f_lo=6.5g"]
    # repeat one calibration point so that the mismatch draw can be compared with the first run
    lines += code_lines(MIDDLE) + ["alterparam if_emf=0", "alterparam lo_emf=0", "alterparam cal_enable=1",
                                   "alterparam cal_direction=0", "reset", "op",
                                   "let out0 = v(xdut.outp) - v(xdut.outn)", "print out0", "destroy",
                                   "alterparam if_emf=44.7m", "alterparam lo_emf=0.316", "alterparam cal_enable=0"]
    for label, code in (("trimmed", code_trimmed), ("middle", MIDDLE)):
        lines += code_lines(code) + [
            "reset", "op",
            "let cm_off = (v(ifp) + v(ifn)) / 2", f"echo cm_off_{label} = $&cm_off",
            'set cm_off = "$&cm_off"',
            "let vlo_free = v(xdut.xbias.vlo_cm)", 'set vlo_try = "$&vlo_free"',
            "let sense_free = v(xdut.xbias.ifcm)", "alterparam sense_start=$&sense_free", "destroy",
            SETTLE,
            "alterparam vlo_start=$vlo_try", "reset", "save time v(rfout) v(ifp) v(ifn)", "tran 1p 8n 0 1p", f"write carrier_{label}.raw", "destroy"]
    return "\n".join(lines + [".endc", ".end", ""])


def value(text, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"expected one '{name} = ...' line in the log, found {len(found)}")
    return float(found[0])


def null_code(log_text):
    """The code whose calibration swing is closest to zero, and the swings by code."""
    swings = []
    for code in range(32):
        found = re.findall(rf"^calibration_swing_code{code} = (\S+) (\S+)$", log_text, re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError(f"no calibration swing for code {code}")
        swings.append(float(found[0][0]) - float(found[0][1]))
    swings = np.array(swings)
    steps = np.diff(swings)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasurementError("the calibration swing is not monotonic in the code")
    return int(np.argmin(np.abs(swings))), swings


def main():
    folder = run_folder()
    calibration = ngspice.run(folder, "calibration", calibration_deck())
    code, swings = null_code(calibration)
    show("trim_code", code)
    show("calibration_step_mv", 1e3 * float(np.mean(np.abs(np.diff(swings)))))

    transient = ngspice.run(folder, "transient", transient_deck(code))
    before = re.findall(rf"^calibration_swing_code{MIDDLE} = \S+ (\S+)$", calibration, re.MULTILINE)
    again = value(transient, "out0") - float(before[0])
    if abs(again) > 1e-6:
        raise MeasurementError(f"the second run drew another mismatch sample (output moved {again:.3g} V)")

    results = {}
    for label in ("trimmed", "middle"):
        cm_off = value(transient, f"cm_off_{label}")
        plot = raw.read(folder / f"carrier_{label}.raw").plot("transient")
        time = np.asarray(plot["time"], dtype=float)
        inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
        cm = (plot["v(ifp)"] + plot["v(ifn)"]) / 2
        shift_mv = 1e3 * (float(np.trapezoid(cm[inside], time[inside]) / (time[inside][-1] - time[inside][0])) - cm_off)
        show(f"if_cm_shift_{label}_mv", shift_mv)
        if abs(shift_mv) > CM_SETTLED_MV:
            raise MeasurementError(f"{label}: the IF common mode moved {shift_mv:.2f} mV, so the servo had not settled")
        tones = spectrum.mixer_tones(time, plot["v(rfout)"], np.zeros_like(plot["v(rfout)"]), LO_HZ, IF_HZ,
                                     WINDOW[0], WINDOW[1], LOAD_OHM)
        results[label] = -tones.carrier_dbc
    show("suppression_trimmed_dbc", results["trimmed"])
    show("suppression_untrimmed_dbc", results["middle"])


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"carrier: {error}", file=sys.stderr)
        sys.exit(1)
