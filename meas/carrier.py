"""Carrier suppression after the calibration DC null, for one corner and mismatch sample."""

import re
import sys
from pathlib import Path

import numpy as np

from . import ngspice, probes, raw, spectrum, wire_loads
from .errors import MeasurementError, command
from .post import IF_HZ, WINDOW, check_settled, header_and_netlist, run_folder, show, supply_volts, window_mean

ROOT = Path(__file__).resolve().parent.parent
LO_HZ = 6.5e9
MIDDLE = 16

SETTLE = """
  * settle the LO common mode by secant steps on 5 ns LO-on runs, two of them from the LO-off value
  set trials = 2
  set vlo_old = "$vlo_try"
  set error_old = 0
  set slope = 0.25
  set step = 0
  repeat $trials
    alterparam vlo_start=$vlo_try
    reset
    save v(ifp) v(ifn)
    tran 5p 5n 0 5p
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
    header, netlist = header_and_netlist()
    # The extracted core comes in the netlist with its wiring. The schematic leaves get the drawn core's
    # wire loads in a copy of the netlist, since the files that LVS compares must stay without them.
    if ngspice.defines(netlist, "core"):
        cells = [f'.include "{netlist}"']
    else:
        cells = [f'.include "{wire_loads.LOADS}"', f'.include "{wire_loads.attached(netlist)}"']
    return "\n".join([
        "* carrier",
        f'.include "{header}"',
        *cells,
        f'.include "{ROOT}/spice/mixer.spice"',
        f'.include "{ROOT}/benches/ports.inc"',
        "vsupply vdd 0 {vdd}",
        "xdut ifp ifn vcm_if lop lon rfp rfn t4 t3 t2 t1 t0 cal_en cal_dir vdd 0 mixer",
        ".param vlo_start=0.9 sense_start=0.6 return_start=0.4",
        ".ic v(xdut.xbias.vlo_cm)={vlo_start} v(xdut.xbias.ifcm)={sense_start} v(xdut.xbias.vy)={return_start}",
    ])


# The code held in $code onto the trim pins
SET_CODE = """
  let bit4 = floor($code / 16)
  let bit3 = floor($code / 8) - 2 * floor($code / 16)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit0 = $code - 2 * floor($code / 2)
  alterparam code4=$&bit4
  alterparam code3=$&bit3
  alterparam code2=$&bit2
  alterparam code1=$&bit1
  alterparam code0=$&bit0
"""

# Calibration at the code held in $code: the output difference at both cal_dir settings
EVALUATE = SET_CODE + """  alterparam cal_direction=0
  reset
  op
  let out0 = v(xdut.outp) - v(xdut.outn)
  set out0 = "$&out0"
  destroy
  alterparam cal_direction=1
  reset
  op
  let out1 = v(xdut.outp) - v(xdut.outn)
  set out1 = "$&out1"
  destroy
  echo calibration_swing_code$code = $out1 $out0
  let swing = ($out1) - ($out0)
  set swing = "$&swing"
"""


def quad_current_evaluation(branches):
    """The quad's differential input current at the code held in $code, quad at the LO common mode."""
    # ngspice's parser takes no unary plus after a bracket, so each sum starts from 0
    return QUAD_CURRENT.format(p=" ".join(["0", *branches["quad_p"]]), n=" ".join(["0", *branches["quad_n"]]))


QUAD_CURRENT = SET_CODE + """  reset
  op
  let difference = ({p}) - ({n})
  set swing = "$&difference"
  destroy
  echo quad_current_code$code = $swing 0
"""


def bisection(evaluation):
    """Both ends of the code range, then a bisection for the sign change of $swing."""
    return ["set code = 0", evaluation, 'set swing_low = "$swing"',
            "set code = 31", evaluation,
            "set low = 0", "set high = 31",
            "repeat 5",
            "  let gap = $high - $low",
            "  if $&gap > 1",
            "  let middle = floor(($low + $high) / 2)",
            '  set code = "$&middle"',
            evaluation,
            "  let same = ($swing) * ($swing_low)",
            "  if $&same > 0",
            '    set low = "$code"',
            '    set swing_low = "$swing"',
            "  else",
            '    set high = "$code"',
            "  end",
            "  end",
            "end"]


def calibration_deck(branches=None):
    """The DC null read by the calibration swing, then, given the quad's branches, by the quad's
    differential input current with the quad at the LO common mode."""
    lines = [head(), ".control", "set num_threads=1", "alterparam if_emf=0", "alterparam lo_emf=0",
             "alterparam cal_enable=1", *bisection(EVALUATE)]
    if branches is not None:
        lines += ["alterparam cal_enable=0", "alterparam cal_direction=0", *bisection(quad_current_evaluation(branches))]
    return "\n".join(lines + [".endc", ".end", ""])


def core_devices():
    """The core's devices in the netlist that signoff hands the bench, extracted or schematic."""
    return probes.netlist_devices(header_and_netlist()[1], ROOT / "spice" / "core.spice")


def quad_branches(devices):
    """Quad currents by side and by output, as signed sums of device probes."""
    return {"quad_p": probes.quad_side(devices, "p"), "quad_n": probes.quad_side(devices, "n"),
            **probes.switch_pairs(devices)}


def summed(plot, terms):
    total = sum((1.0 if term[0] == "+" else -1.0) * np.asarray(plot[f"i({term[1:]})"], dtype=float) for term in terms)
    if not np.any(total):
        raise MeasurementError(f"the branch {' '.join(terms[:2])} ... reads zero throughout, so a probe named no device")
    return total


def transient_deck(runs, saved=()):
    """Transients at each (label, code) of runs, the first after settling the LO common mode.

    Each later run starts where the first settled, since the code hardly moves the LO common mode.
    The calibration point at code 0 is repeated first, so that the mismatch draw can be compared
    with the calibration run's, and the first code's calibration is taken again for its d1 levels.
    """
    first = runs[0][1]
    lines = [head(), ".control", "set num_threads=1", "set filetype=binary", "alterparam f_lo=6.5g"]
    lines += code_lines(0) + ["alterparam if_emf=0", "alterparam lo_emf=0", "alterparam cal_enable=1",
                              "alterparam cal_direction=0", "reset", "op",
                              "let out0 = v(xdut.outp) - v(xdut.outn)", "print out0", "destroy"]
    lines += code_lines(first)
    for direction in (0, 1):
        lines += [f"alterparam cal_direction={direction}", "reset", "op",
                  "let d1p_held = v(xdut.d1p)", "let d1n_held = v(xdut.d1n)",
                  f"echo d1_calibration{direction} = $&d1p_held $&d1n_held", "destroy"]
    lines += ["alterparam if_emf=44.7m", "alterparam lo_emf=0.316", "alterparam cal_enable=0"]
    for index, (label, code) in enumerate(runs):
        settle = ["let vlo_free = v(xdut.xbias.vlo_cm)", 'set vlo_try = "$&vlo_free"'] if index == 0 else []
        lines += code_lines(code) + [
            "reset", "op",
            "let cm_off = (v(ifp) + v(ifn)) / 2", f"echo cm_off_{label} = $&cm_off",
            'set cm_off = "$&cm_off"', *settle,
            "let sense_free = v(xdut.xbias.ifcm)", "alterparam sense_start=$&sense_free",
            "let return_free = v(xdut.xbias.vy)", "alterparam return_start=$&return_free", "destroy",
            SETTLE if index == 0 else "",
            "alterparam vlo_start=$vlo_try", "reset",
            "save time v(rfout) v(ifp) v(ifn) v(xdut.outp) v(xdut.outn) v(xdut.d1p) v(xdut.d1n) "
            + (" ".join(saved) if index == 0 else ""),
            "tran 2p 8n 0 2p", f"write carrier_{label}.raw", "destroy"]
    return "\n".join(lines + [".endc", ".end", ""])


def value(text, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"expected one '{name} = ...' line in the log, found {len(found)}")
    return float(found[0])


def null_code(log_text, reading="calibration_swing"):
    """The code whose reading is closest to zero, the readings found by code, and the mean step.

    A reading is the calibration swing (V), or the quad's differential input current (A) with the
    quad at the LO common mode (quad_current).
    """
    swings = {}
    for code, high, low in re.findall(rf"^{reading}_code(\d+) = (\S+) (\S+)$", log_text, re.MULTILINE):
        if int(code) in swings:
            raise MeasurementError(f"code {code} was read twice for {reading}")
        swings[int(code)] = float(high) - float(low)
    return null_of_swings(swings)


def null_of_swings(swings):
    """As null_code, from the swings by code."""
    if 0 not in swings or 31 not in swings:
        raise MeasurementError("no calibration swing at both ends of the code range")
    codes = sorted(swings)
    values = np.array([swings[code] for code in codes])
    steps = np.diff(values)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasurementError("the calibration swing is not monotonic in the code")
    # an offset beyond the range is trimmed as far as the range goes
    if values[0] * values[-1] > 0:
        best = min((0, 31), key=lambda code: abs(swings[code]))
        return best, swings, abs(swings[31] - swings[0]) / 31
    crossing = [code for code in codes if code + 1 in swings and swings[code] * swings[code + 1] <= 0]
    if not crossing:
        raise MeasurementError("the bisection left no pair of adjacent codes across the null")
    pair = (crossing[0], crossing[0] + 1)
    best = min(pair, key=lambda code: abs(swings[code]))
    return best, swings, abs(swings[31] - swings[0]) / 31


def quad_difference(plot, time, branches, step_v):
    """The quad's DC difference with the LO running, in DAC steps, which the DC null should hold near zero.

    A calibration step is the output difference of one code across both loads, so the loads'
    resistance, taken from their DC drop, turns it into a current.
    """
    def mean(values):
        return window_mean(time, values)

    supply = supply_volts()
    loads = sum((supply - mean(plot[f"v(xdut.{output})"])) / mean(summed(plot, branches[output]))
                for output in ("outp", "outn"))
    difference = mean(summed(plot, branches["quad_p"]) - summed(plot, branches["quad_n"]))
    show("quad_dc_difference_ua", 1e6 * difference)
    show("quad_dc_steps", difference * loads / step_v)


def worse_suppression(*ratios):
    """Carrier suppression in dBc at the worse of the codes, from their carrier-to-sideband phasors."""
    if not ratios or not all(np.isfinite(abs(ratio)) and abs(ratio) > 0 for ratio in ratios):
        raise MeasurementError(f"no usable carrier ratio among {ratios}")
    return float(-20 * np.log10(max(abs(ratio) for ratio in ratios)))


def neighbour(code, residual):
    """The code beside the null on the calibration's other side, for the carrier's step phasor."""
    if code == 0:
        return 1
    if code == 31:
        return 30
    return code - 1 if residual > 0 else code + 1


def split(trimmed, beside, codes):
    """The trimmed carrier in DAC steps, against the step phasor from the code beside it.

    trimmed and beside are carrier-to-sideband phasors at codes[0] and codes[1]. The in-phase
    part is the distance from the trimmed code to the code that would null the carrier in use,
    and the quadrature part is what no code removes.
    """
    step = (beside - trimmed) / (codes[1] - codes[0])
    if abs(step) == 0:
        raise MeasurementError("the carrier did not move between the two codes")
    part = trimmed / step
    return step, float(part.real), float(part.imag)


def carrier_ratio(time, plot):
    """Carrier over the upper sideband at the load, as a phasor."""
    carrier_phasor, upper = spectrum.tones(time, np.asarray(plot["v(rfout)"], dtype=float),
                                           [LO_HZ, LO_HZ + IF_HZ], *WINDOW)
    return carrier_phasor / upper


def main():
    layout = sys.argv[1:] == ["layout"]
    if sys.argv[1:] and not layout:
        raise MeasurementError(f"unknown arguments {sys.argv[1:]}: give none, or 'layout'")
    folder = run_folder()
    branches = quad_branches(core_devices())
    # the drawn core's own share needs the calibration's null alone, and each operating point of the
    # extracted core costs several of the leaves'
    calibration = ngspice.run(folder, "calibration", calibration_deck(None if layout else branches))
    code, swings, step_v = null_code(calibration)
    residual = swings[code] / (swings[31] - swings[0]) * 31
    show("trim_code", code)
    show("calibration_step_mv", 1e3 * step_v)
    show("calibration_residual_steps", residual)
    show("calibration_null_code", code - residual)
    current_code = code
    if not layout:
        current_code, currents, step_a = null_code(calibration, "quad_current")
        current_residual = currents[current_code] / (currents[31] - currents[0]) * 31
        show("current_code", current_code)
        show("current_step_ua", 1e6 * step_a)
        show("current_null_code", current_code - current_residual)

    # the trimmed code, its neighbour towards the calibration's null, the code of the quad current's
    # null where it is neither, and the middle code untrimmed
    beside = neighbour(code, residual)
    runs = [("trimmed", code), ("neighbour", beside)]
    if current_code not in (code, beside):
        runs.append(("current", current_code))
    if not layout and MIDDLE not in {run[1] for run in runs}:
        runs.append(("middle", MIDDLE))
    saved = sorted({term[1:] for terms in branches.values() for term in terms})
    transient = ngspice.run(folder, "transient", transient_deck(runs, saved))
    before = re.findall(r"^calibration_swing_code0 = \S+ (\S+)$", calibration, re.MULTILINE)
    again = value(transient, "out0") - float(before[0])
    if abs(again) > 1e-6:
        raise MeasurementError(f"the second run drew another mismatch sample (output moved {again:.3g} V)")

    ratios = {}
    for label, _ in runs:
        cm_off = value(transient, f"cm_off_{label}")
        plot = raw.read(folder / f"carrier_{label}.raw").plot("transient")
        time = np.asarray(plot["time"], dtype=float)
        check_settled({"if_cm_v": window_mean(time, (plot["v(ifp)"] + plot["v(ifn)"]) / 2)}, cm_off, label)
        ratios[label] = carrier_ratio(time, plot)
        if label == "trimmed":
            quad_difference(plot, time, branches, step_v)
            use = [window_mean(time, plot[f"v(xdut.{node})"]) for node in ("d1p", "d1n")]
            held = [levels(transient, f"d1_calibration{direction}") for direction in (0, 1)]
            show("d1_use_v", sum(use) / 2)
            show("d1_calibration_v", sum(sum(pair) for pair in held) / 4)

    step, in_phase, quadrature = split(ratios["trimmed"], ratios["neighbour"], (code, beside))
    show("carrier_step_dbc", 20 * np.log10(abs(step)))
    show("carrier_in_phase_steps", in_phase)
    show("carrier_quadrature_steps", quadrature)
    show("calibration_to_use_steps", in_phase - residual)
    show("suppression_trimmed_dbc", -20 * np.log10(abs(ratios["trimmed"])))
    by_code = {run_code: ratios[label] for label, run_code in runs}
    if not layout:
        show("suppression_current_dbc", -20 * np.log10(abs(by_code[current_code])))
        show("suppression_readings_dbc", worse_suppression(ratios["trimmed"], by_code[current_code]))
    # The DAC's levels are odd multiples of a unit, so a core without offset lies half a step from
    # every code. The carrier at the calibration's own null leaves that step out: it is what the
    # circuit alone adds to the trim.
    show("suppression_at_null_dbc", -20 * np.log10(abs(ratios["trimmed"] - residual * step)))
    if not layout:
        show("suppression_untrimmed_dbc", -20 * np.log10(abs(by_code[MIDDLE])))


def levels(text, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+) (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"expected one '{name} = ... ...' line in the log, found {len(found)}")
    return [float(number) for number in found[0]]


if __name__ == "__main__":
    command("carrier", main)
