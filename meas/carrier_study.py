"""Carrier study: which mismatch group leaves a carrier that the DC null cannot trim."""

import os
from pathlib import Path

import numpy as np

from . import carrier, ngspice, raw, spectrum
from .errors import MeasurementError, command
from .post import IF_HZ, WINDOW, header_and_netlist, run_folder, show, window_mean

LO_HZ = carrier.LO_HZ
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rsil", "rppd", "rhigh", "cap_cmim")
SWITCHES = [f"@n.xdut.xcore.xquad.xm{index}.nsg13_lv_nmos[ids]" for index in (3, 4, 5, 6)]
TRACES = [f"i({name})" for name in SWITCHES]

# instances whose mismatch is switched off in each group, by subcircuit
GROUPS = {
    "all_on": {},
    "quad": {"quad": ["XM3", "XM4", "XM5", "XM6"]},
    "m1_m2": {"gm_stage": ["XM1", "XM2"]},
    "followers": {"gm_stage": ["XM9", "XM10", "XM11", "XM12", "XRG1", "XRG2"]},
    "level_shift": {"gm_stage": ["XM13", "XM14"]},
    "injection": {"injection": ["XM7", "XM8"]},
    "rf_rl": {"gm_stage": ["XRF1", "XRF2"], "quad": ["XRL1", "XRL2"]},
    "dac": {"trim_dac": ["*"]},
    "coupling": {"ac_coupling": ["*"]},
    "bias": {"bias": ["*"]},
}


def quiet(netlist, group):
    """The netlist with one group's mismatch off.

    The kit draws no random numbers for an instance with mm_ok=0, which would hand every later
    instance another draw. Each quieted instance therefore gets a twin that keeps its draw, with
    all its terminals on one rail so it carries nothing.
    """
    lines = []
    cell = None
    rail = None
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
            rail = "vss" if "vss" in words[2:] else words[-1]
        elif words and words[0].lower() == ".ends":
            cell = None
        names = group.get(cell, [])
        if cell and words and words[0][0] in "Xx" and ("*" in names or words[0].upper() in names):
            model = next((index for index, word in enumerate(words) if word in MODELS), None)
            # wire loads carry no mismatch
            if model is None and "*" in names:
                lines.append(line)
                continue
            if model is None:
                raise MeasurementError(f"no device model on the line '{line}'")
            lines.append(line + " mm_ok=0")
            lines.append(" ".join([words[0] + "_draw"] + [rail] * (model - 1) + words[model:]))
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def transient_deck(codes):
    middle = codes[1]
    lines = [carrier.head(), ".control", "set num_threads=1", "set filetype=binary", "alterparam f_lo=6.5g"]
    lines += carrier.code_lines(middle) + [
        "reset", "op",
        "let cm_off = (v(ifp) + v(ifn)) / 2", 'set cm_off = "$&cm_off"',
        "let vlo_free = v(xdut.xbias.vlo_cm)", 'set vlo_try = "$&vlo_free"',
        "let sense_free = v(xdut.xbias.ifcm)", "alterparam sense_start=$&sense_free",
            "let return_free = v(xdut.xbias.vy)", "alterparam return_start=$&return_free", "destroy",
        carrier.SETTLE,
        "alterparam vlo_start=$vlo_try"]
    for code in codes:
        lines += carrier.code_lines(code) + [
            "reset", "save time v(rfout) " + " ".join(SWITCHES), "tran 2p 8n 0 2p",
            f"write study_code{code}.raw", "destroy"]
    return "\n".join(lines + [".endc", ".end", ""])


def phasors(path):
    """Load and quad-current phasors at the carrier and the upper sideband, and the quad's DC difference."""
    plot = raw.read(path).plot("transient")
    time = np.asarray(plot["time"], dtype=float)
    m3, m4, m5, m6 = (np.asarray(plot[name], dtype=float) for name in TRACES)
    frequencies = [LO_HZ, LO_HZ + IF_HZ]
    load = spectrum.tones(time, plot["v(rfout)"], frequencies, *WINDOW)
    quad = spectrum.tones(time, (m3 + m6) - (m4 + m5), frequencies, *WINDOW)
    difference = window_mean(time, (m3 + m4) - (m5 + m6))
    return load[0] / load[1], quad[0] / quad[1], difference


def split(ratios, middle):
    """In-phase and quadrature parts of the middle code's carrier, against the carrier step per code."""
    step = (ratios[2] - ratios[0]) / 2
    unit = step / abs(step)
    part = ratios[1] / unit
    return abs(step), float(part.real), float(part.imag)


def study(folder, header, netlist, label, group):
    work = folder / label
    work.mkdir(parents=True, exist_ok=True)
    (work / "cells.spice").write_text(quiet(netlist, group))
    (work / "header.spice").write_text(header)
    os.environ["SIGNOFF_NETLIST"] = str(work / "cells.spice")
    os.environ["SIGNOFF_HEADER"] = str(work / "header.spice")

    calibration = ngspice.run(work, "calibration", carrier.calibration_deck())
    code, swings, step_v = carrier.null_code(calibration)
    residual = swings[code] / step_v * np.sign(swings[31] - swings[0])
    code = min(max(code, 1), 30)
    codes = [code - 1, code, code + 1]
    ngspice.run(work, "transient", transient_deck(codes))

    loads, quads, differences = [], [], []
    for value in codes:
        load, quad, difference = phasors(work / f"study_code{value}.raw")
        loads.append(load)
        quads.append(quad)
        differences.append(difference)
    step_a = abs(differences[2] - differences[0]) / 2
    load_step, load_in, load_quadrature = split(loads, code)
    quad_step, quad_in, quad_quadrature = split(quads, code)

    show(f"{label}_code", code)
    show(f"{label}_null_residual_steps", residual)
    show(f"{label}_quad_dc_steps", differences[1] / step_a * np.sign(differences[2] - differences[0]))
    show(f"{label}_load_dbc", 20 * np.log10(abs(loads[1])))
    show(f"{label}_quad_dbc", 20 * np.log10(abs(quads[1])))
    show(f"{label}_load_neighbours_dbc_low", 20 * np.log10(abs(loads[0])))
    show(f"{label}_load_neighbours_dbc_high", 20 * np.log10(abs(loads[2])))
    show(f"{label}_load_step_dbc", 20 * np.log10(load_step))
    show(f"{label}_load_in_phase_steps", load_in / load_step)
    show(f"{label}_load_quadrature_dbc", 20 * np.log10(abs(load_quadrature)))
    show(f"{label}_quad_in_phase_steps", quad_in / quad_step)
    show(f"{label}_quad_quadrature_dbc", 20 * np.log10(abs(quad_quadrature)))


def main():
    folder = run_folder()
    seeds = os.environ.get("CARRIER_STUDY_SEEDS", "9").split(",")
    groups = os.environ.get("CARRIER_STUDY_GROUPS", ",".join(GROUPS)).split(",")
    seed = os.environ.get("SIGNOFF_SEED", "")
    header_path, netlist_path = header_and_netlist()
    header = Path(header_path).read_text()
    netlist = Path(netlist_path).read_text()
    # the other samples of the run are not studied
    if seed not in seeds:
        show("studied", 0)
        return
    for name in groups:
        study(folder, header, netlist, f"seed{seed}_{name}", GROUPS[name])
    show("studied", 1)


if __name__ == "__main__":
    command("carrier_study", main)
