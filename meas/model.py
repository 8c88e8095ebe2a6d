"""Model bench: block runs, the fit, and the Verilog-A model against the transistors at 7 GHz output."""

import functools
import json
import math
from dataclasses import dataclass, replace

import numpy as np

from model import fit

from . import carrier, ngspice, raw, sources, sparam, spectrum
from .errors import MeasurementError, command
from .post import (IF_HZ, LOAD_OHM, P1DB_WINDOW, PORTS, WINDOW, check_settled, header_and_netlist, if_available_dbm,
                   run_folder, show, supply_volts, window_mean)

LO_HZ = 6.5e9
# the transconductor's sweep holds the on gate 50 mV above the LO common mode, so d1 sits near its
# level with the LO running; the off gate is 550 mV below it
ON_GATE_V = 0.05
GATE_STEP_V = 0.6
FEEDTHROUGH_PROBE_S = 1e-3
# the trim line's scale and the feedthrough come from codes either side of the null, where the trim line
# sets most of the carrier
FIT_CODES = (8, 24)
# the large-signal run, near the transistors' 1 dB point and still settled at every corner
LARGE_DBM = -6.0
PROBED = ("large", *(f"code{code}" for code in FIT_CODES))
PARAMETERS = ("rf", "cin", "afb", "tfb", "vcm", "gm", "imax", "b3", "iq", "k2", "ctail", "beta", "vt", "w", "theta", "eta",
              "clo", "cgate", "rbias", "vlo", "rl", "cout", "cc", "crf", "ioff", "istep", "gft", "cft", "irest")


def cells():
    header, netlist = header_and_netlist()
    return [f'.include "{header}"', f'.include "{netlist}"']


def blocks(drive):
    """The mixer's blocks wired as in the mixer subcircuit, every port net at the top."""
    return "\n".join([
        ".param cal_enable=0",
        "vsupply vdd 0 {vdd}",
        "edac ifcm 0 vcm_if 0 1",
        drive,
        "vcode code 0 dc 16",
        *[f"bt{bit} t{bit} 0 v = vdd*(floor((v(code)+0.5)/{2 ** bit}) - 2*floor((v(code)+0.5)/{2 ** (bit + 1)}))"
          for bit in range(4, -1, -1)],
        "vcal_en cal_en 0 {cal_enable*vdd}",
        "vcal_dir cal_dir 0 dc 0",
        "xcore ifp ifn d1p d1n d1p d1n lgp lgn outp outn pb_fb nb_ls pb_inj vdd 0 core",
        "xbias vdd 0 ifp ifn pb_fb pb_inj nb_ls pb_dac pc_dac vlo_p vlo_n vcm_if cal_en cal_dir d1p d1n bias",
        "xdac t4 t3 t2 t1 t0 d1p d1n pb_dac pc_dac vdd 0 trim_dac",
    ])


SMALL_SIGNAL = """.param if_ac=0 lo_ac=0 out_ac=0 tail_ac=0
vifp ifp_emf ifcm dc 0 ac {if_ac}
rifp ifp_emf ifp 50
vifn ifn_emf ifcm dc 0 ac {if_ac} 180
rifn ifn_emf ifn 50
vlop lop_emf 0 dc 0 ac {lo_ac}
rlop lop_emf lop 50
vlon lon_emf 0 dc 0 ac {lo_ac} 180
rlon lon_emf lon 50
rtermp rfp 0 50
rtermn rfn 0 50
ioutp outp 0 dc 0 ac {out_ac}
ioutn outn 0 dc 0 ac {out_ac} 180
itailp d1p 0 dc 0 ac {tail_ac}
itailn d1n 0 dc 0 ac {tail_ac} 180
.param hold=1e-18
choldp d1p 0 {hold}
choldn d1n 0 {hold}
xac lop lon lgp lgn outp outn rfp rfn vlo_p vlo_n 0 ac_coupling"""

# the gates are held by sources, so the coupling cell's gate side is left on its own nets
STATIC_GATES = """.param gate_cm=0.9 gate_dc=0 gate_k=0 gate_cmk=0 if_dc=0 if_k=0
vsweep sweep 0 dc 0
bifp ifp_emf ifcm v = if_dc/2 + if_k*v(sweep)/2
bifn ifn_emf ifcm v = -if_dc/2 - if_k*v(sweep)/2
rifp ifp_emf ifp 50
rifn ifn_emf ifn 50
bgatep lgp 0 v = gate_cm + gate_cmk*v(sweep) + (gate_dc + gate_k*v(sweep))/2
bgaten lgn 0 v = gate_cm + gate_cmk*v(sweep) - (gate_dc + gate_k*v(sweep))/2
rlop lop 0 50
rlon lon 0 50
rtermp rfp 0 50
rtermn rfn 0 50
xac lop lon lgp_free lgn_free outp outn rfp rfn vlo_p vlo_n 0 ac_coupling"""


def small_signal_deck():
    supply = supply_volts()
    return "\n".join([
        "* model bench: operating point, small-signal ports and calibration sweep",
        *cells(), blocks(SMALL_SIGNAL), ".control", "set num_threads=1", "set filetype=binary",
        "op",
        "echo op_vlo = $&v(vlo_p)", "echo op_vcm_if = $&v(vcm_if)", "echo op_return = $&v(xbias.vy)",
        "let out_mean = (v(outp) + v(outn)) / 2", "echo op_out = $&out_mean",
        "let supply_current = -i(vsupply)", "echo op_supply_current = $&supply_current",
        "destroy",
        "alterparam if_ac=1", "reset", "save frequency v(ifp) v(ifn) i(vifp) i(vifn) v(d1p) v(d1n)",
        "ac dec 20 1meg 1g", "write model_if.raw", "destroy",
        # the tails held at AC ground, which opens the feedback loop through the followers
        "alterparam hold=1", "reset", "save frequency v(ifp) v(ifn) i(vifp) i(vifn)",
        "ac dec 20 1meg 1g", "write model_if_held.raw", "destroy", "alterparam hold=1e-18",
        "alterparam if_ac=0", "alterparam lo_ac=1", "reset", "save frequency v(lop) v(lgp) i(vlop)",
        "ac lin 9 5g 9g", "write model_lo.raw", "destroy",
        "alterparam lo_ac=0", "alterparam out_ac=1", "reset", "save frequency v(outp) v(outn) v(rfp) v(rfn)",
        "ac dec 10 10meg 10g", "write model_output.raw", "destroy",
        "alterparam out_ac=0", "alterparam tail_ac=1", "reset", "save frequency v(d1p) v(d1n)",
        "ac lin 9 5g 9g", "write model_tail.raw", "destroy",
        # the 32 codes as one DC sweep of the code node, so that each point starts from the last
        "alterparam tail_ac=0", "alterparam cal_enable=1", "reset", "save v(code) v(outp) v(outn)",
        "dc vcode 0 31 1", "write model_calibration_0.raw", "destroy",
        f"alter vcal_dir dc = {supply:.6g}",
        "dc vcode 0 31 1", "write model_calibration_1.raw", "destroy",
        ".endc", ".end", ""])


def static_deck(vlo, held_return):
    sweeps = [("transfer", [f"alterparam gate_cm={vlo + ON_GATE_V - GATE_STEP_V / 2:.6g}", f"alterparam gate_dc={GATE_STEP_V}",
                            "alterparam if_k=1"], "-0.5 0.5 0.005"),
              ("switch", [f"alterparam gate_cm={vlo:.6g}", "alterparam gate_dc=0", "alterparam gate_k=1",
                          "alterparam if_k=0", "alterparam if_dc=0.1"], "-0.6 0.6 0.02"),
              ("common", ["alterparam gate_k=0", "alterparam gate_cmk=1", "alterparam if_dc=0"], "-0.3 0.3 0.02")]
    # The return loop would move M13/M14 to follow the held gates' d1, so its amplifier output is held
    # at the operating point, as the servo is by the gate sources
    lines = ["* model bench: sweeps with the quad gates held", *cells(), blocks(STATIC_GATES),
             f"vhold_return xbias.vy 0 dc {held_return:.6g}", ".control",
             "set num_threads=1", "set filetype=binary"]
    for name, settings, span in sweeps:
        lines += settings + ["reset", "save v(ifp) v(ifn) v(lgp) v(lgn) v(d1p) v(d1n) v(outp) v(outn)",
                             f"dc vsweep {span}", f"write model_{name}.raw", "destroy"]
    return "\n".join(lines + [".endc", ".end", ""])


def complex_list(values):
    values = np.asarray(values, dtype=complex)
    return {"re": values.real.tolist(), "im": values.imag.tolist()}


def block_record(folder, small_log):
    record = {"supply_v": supply_volts(),
              "op": {"vlo": carrier.value(small_log, "op_vlo"), "vcm_if": carrier.value(small_log, "op_vcm_if"),
                     "out": carrier.value(small_log, "op_out"), "supply_current": carrier.value(small_log, "op_supply_current")}}

    plot = raw.read(folder / "model_if.raw").plot("ac")
    current = -(plot["i(vifp)"] - plot["i(vifn)"]) / 2
    record["if_port"] = {"frequency": np.real(plot["frequency"]).tolist(),
                         "z": complex_list((plot["v(ifp)"] - plot["v(ifn)"]) / 2 / current),
                         "tail_per_current": complex_list((plot["v(d1p)"] - plot["v(d1n)"]) / 2 / current)}
    plot = raw.read(folder / "model_if_held.raw").plot("ac")
    current = -(plot["i(vifp)"] - plot["i(vifn)"]) / 2
    record["if_port"]["z_held"] = complex_list((plot["v(ifp)"] - plot["v(ifn)"]) / 2 / current)

    plot = raw.read(folder / "model_lo.raw").plot("ac")
    record["lo_port"] = {"frequency": np.real(plot["frequency"]).tolist(), "v_pin": complex_list(plot["v(lop)"]),
                         "v_gate": complex_list(plot["v(lgp)"]), "current": complex_list(-plot["i(vlop)"])}

    # the sources draw 1 A out of each output, in antiphase
    plot = raw.read(folder / "model_output.raw").plot("ac")
    record["output"] = {"frequency": np.real(plot["frequency"]).tolist(),
                        "v_out": complex_list(-(plot["v(outp)"] - plot["v(outn)"]) / 2),
                        "v_pin": complex_list(-(plot["v(rfp)"] - plot["v(rfn)"]) / 2)}

    plot = raw.read(folder / "model_tail.raw").plot("ac")
    record["tail"] = {"frequency": np.real(plot["frequency"]).tolist(),
                      "y": complex_list(1.0 / (-(plot["v(d1p)"] - plot["v(d1n)"]) / 2))}

    record["dc"] = {}
    for name in ("transfer", "switch", "common"):
        plot = raw.read(folder / f"model_{name}.raw").plot("dc")
        record["dc"][name] = {node: np.real(plot[f"v({node})"]).tolist() for node in ("ifp", "ifn", "lgp", "lgn", "d1p", "d1n", "outp", "outn")}

    outputs = []
    for direction in (0, 1):
        plot = raw.read(folder / f"model_calibration_{direction}.raw").plot("dc")
        outputs.append(np.real(plot["v(outp)"] - plot["v(outn)"]))
        codes = np.real(plot["v(code)"])
    record["calibration"] = {"code": np.round(codes).tolist(), "swing": (outputs[1] - outputs[0]).tolist()}
    return record


@dataclass(frozen=True)
class Condition:
    """One transient of the transistors and of the model."""
    stem: str
    code: int
    f_lo: float = LO_HZ
    level_dbm: float = -20.0
    offset_v: float = 0.0
    settle: bool = False
    stop_s: float = 6e-9
    window: tuple = P1DB_WINDOW

    @property
    def emf(self):
        return if_emf_volts() * 10 ** ((self.level_dbm + 20) / 20) if self.offset_v == 0 else 0.0


@functools.cache
def if_emf_volts():
    """The fixture's IF EMF a side, which makes -20 dBm available."""
    return sources.differential_source(PORTS.read_text(), "vifp", "vifn").emf_v


def conditions(code):
    """The null run that the agreement row reads, the runs that the fit reads, and the checks that it does not.

    The extra runs last 6 ns and are read from 2 to 6 ns, as the p1db bench does. The IF at 10 MHz is
    taken in its quasi-static limit, a DC difference at the pins, since a window of one 10 MHz period
    would be 100 ns long: the output at the LO then carries the DC's conversion.
    """
    return {
        "null": Condition("model_transistors", code, stop_s=8e-9, window=WINDOW),
        **{f"code{fit_code}": Condition(f"transistors_code{fit_code}", fit_code) for fit_code in FIT_CODES},
        "6g0": Condition("transistors_6g0", code, f_lo=5.5e9),
        "8g5": Condition("transistors_8g5", code, f_lo=8.0e9),
        "10mhz": Condition("transistors_10mhz", code, offset_v=2 * if_emf_volts()),
        "16dbm": Condition("transistors_16dbm", code, level_dbm=-16.0),
        "large": Condition("transistors_large", code, level_dbm=LARGE_DBM, settle=True),
    }


def transistor_deck(runs, saved):
    """The whole mixer, extracted core: the carrier bench's settling at the null code, then each run.

    Every run starts from the LO common mode settled for the one before, since code, LO frequency
    and a small IF hardly move it; the large-signal run settles again.
    """
    lines = [carrier.head(), ".control", "set num_threads=1", "set filetype=binary"]
    for index, (name, run) in enumerate(runs.items()):
        probes = ["v(xdut.d1p) v(xdut.d1n)", *saved] if name in PROBED else []
        lines += [f"alterparam f_lo={run.f_lo:.12g}", f"alterparam if_emf={run.emf:.9g}",
                  f"alterparam if_offset={run.offset_v:.9g}", *carrier.code_lines(run.code),
                  "reset", "op",
                  "let cm_off = (v(ifp) + v(ifn)) / 2", f"echo cm_off_{name} = $&cm_off", 'set cm_off = "$&cm_off"',
                  *(["let vlo_free = v(xdut.xbias.vlo_cm)", 'set vlo_try = "$&vlo_free"'] if index == 0 else []),
                  "let sense_free = v(xdut.xbias.ifcm)", "alterparam sense_start=$&sense_free",
            "let return_free = v(xdut.xbias.vy)", "alterparam return_start=$&return_free", "destroy",
                  carrier.SETTLE if index == 0 or run.settle else "",
                  "alterparam vlo_start=$vlo_try", "reset",
                  " ".join(["save time v(rfout) v(ifp) v(ifn)", *probes]),
                  f"tran 2p {run.stop_s:.12g} 0 2p", f"write {run.stem}.raw", "destroy"]
    return "\n".join(lines + [".endc", ".end", ""])


def model_card(params, code):
    values = " ".join(f"{name}={params[name]:.9g}" for name in PARAMETERS)
    return f".model mixer_fitted mixer code={code} {values}"


def model_deck(params, run, stem, port=False):
    header, _ = header_and_netlist()
    lines = [
        f"* model bench: the fitted model, {stem}",
        f'.include "{header}"',
        f'.include "{carrier.ROOT}/benches/ports.inc"',
        model_card(params, run.code),
        "vsupply vdd 0 {vdd}",
        "nmixer ifp ifn vcm_if lop lon rfp rfn vdd 0 mixer_fitted",
        ".control", "set num_threads=1", "set filetype=binary",
        f"alterparam f_lo={run.f_lo:.12g}", f"alterparam if_emf={run.emf:.9g}", f"alterparam if_offset={run.offset_v:.9g}",
        "reset", "save time v(rfout)", f"tran 2p {run.stop_s:.12g} 0 2p", f"write {stem}.raw", "destroy"]
    if port:
        lines += ["alterparam if_emf=0", "alterparam if_offset=0", "reset", "save frequency v(ifp) v(ifn) i(vifp) i(vifn)",
                  "ac dec 20 10meg 510meg", f"write {stem}_if.raw"]
    return "\n".join(lines + [".endc", ".end", ""])


def output_tones(folder, stem, run):
    plot = raw.read(folder / f"{stem}.raw").plot("transient")
    time = np.asarray(plot["time"], dtype=float)
    signal = np.asarray(plot["v(rfout)"], dtype=float)
    upper, carrier_phasor = spectrum.tones(time, signal, [run.f_lo + IF_HZ, run.f_lo], *run.window)
    return upper, carrier_phasor


def carrier_dbc(upper, carrier_phasor):
    return float(spectrum.dbm(upper, LOAD_OHM) - spectrum.dbm(carrier_phasor, LOAD_OHM))


def gain_db(upper, level_dbm=-20.0):
    """USB gain for an IF source level_dbm available, the fixture's -20 dBm scaled."""
    return float(spectrum.dbm(upper, LOAD_OHM)) - if_available_dbm() - (level_dbm + 20.0)


def if_port(folder, stem):
    """Worst S11 over the baseband, and the R0 and L0 that the model's port shows."""
    plot = raw.read(folder / f"{stem}_if.raw").plot("ac")
    frequency = np.real(plot["frequency"])
    voltage = plot["v(ifp)"] - plot["v(ifn)"]
    current = -(plot["i(vifp)"] - plot["i(vifn)"]) / 2
    worst, _ = sparam.worst_s11_db(frequency, voltage, current, 10e6, 510e6, z0=100.0)
    return worst, fit.if_port(frequency, voltage / 2 / current)


def tails(folder, run, groups):
    """Harmonics of the IF pins' difference, the quad's difference current and the d1 difference."""
    plot = raw.read(folder / f"{run.stem}.raw").plot("transient")
    time = np.asarray(plot["time"], dtype=float)
    frequencies = IF_HZ * np.arange(1, fit.LARGE_SIGNAL_HARMONICS + 1)
    traces = {"v": plot["v(ifp)"] - plot["v(ifn)"],
              "quad": carrier.summed(plot, groups["quad_p"]) - carrier.summed(plot, groups["quad_n"]),
              "d1": plot["v(xdut.d1p)"] - plot["v(xdut.d1n)"]}
    return {name: complex_list(spectrum.tones(time, np.asarray(trace, dtype=float), frequencies, *run.window))
            for name, trace in traces.items()}


def transistor_runs(folder, code):
    """Every transistor run, each checked for a settled servo: the output tones and the tails' harmonics."""
    runs = conditions(code)
    groups = carrier.quad_branches(carrier.core_devices())
    saved = sorted({term[1:] for name in ("quad_p", "quad_n") for term in groups[name]})
    log = ngspice.run(folder, "model_transistors", transistor_deck(runs, saved))
    tones, harmonics = {}, {}
    for name, run in runs.items():
        plot = raw.read(folder / f"{run.stem}.raw").plot("transient")
        time = np.asarray(plot["time"], dtype=float)
        check_settled({"if_cm_v": window_mean(time, (plot["v(ifp)"] + plot["v(ifn)"]) / 2, run.window)},
                      carrier.value(log, f"cm_off_{name}"), "transistors" if name == "null" else name)
        tones[name] = output_tones(folder, run.stem, run)
        if name in PROBED:
            harmonics[name] = tails(folder, run, groups)
    return runs, tones, harmonics


def if_dc_gain_db(offset_run, dc_carrier, null_carrier):
    """USB gain at an IF far below the band, from the carrier that a DC difference adds at the LO.

    An IF of EMF e a side in its quasi-static limit gives an upper sideband of half the LO line that
    a DC EMF difference of 2e gives, so the gain is that line scaled to e, against -20 dBm available.
    """
    line = abs(dc_carrier - null_carrier)
    if not (np.isfinite(line) and line > 0) or not offset_run.offset_v > 0:
        raise MeasurementError("the DC difference at the IF pins left no line at the LO")
    return gain_db(line * if_emf_volts() / offset_run.offset_v)


def main():
    folder = run_folder()
    small_log = ngspice.run(folder, "model_small_signal", small_signal_deck())
    vlo = carrier.value(small_log, "op_vlo")
    ngspice.run(folder, "model_static", static_deck(vlo, carrier.value(small_log, "op_return")))
    record = block_record(folder, small_log)
    calibration = record["calibration"]
    code, _, _ = carrier.null_of_swings(dict(zip((int(code) for code in calibration["code"]), calibration["swing"])))
    show("trim_code", code)

    runs, transistors, harmonics = transistor_runs(folder, code)
    record["lo_running"] = {"frequency": IF_HZ, "small": [harmonics[f"code{fit_code}"] for fit_code in FIT_CODES],
                            "large": harmonics["large"]}
    (folder / "model_record.json").write_text(json.dumps(record))
    try:
        params = fit.fit(record)
    except fit.FitError as error:
        raise MeasurementError(f"fit: {error}") from None

    # the trim line's scale and the feedthrough that the DC null cannot see, from the carriers at the fit codes
    params |= {"gft": 0.0, "cft": 0.0}
    codes = np.asarray(calibration["code"], dtype=float)
    swing = np.asarray(calibration["swing"], dtype=float)
    bare = {}
    for fit_code in FIT_CODES:
        run = runs[f"code{fit_code}"]
        matched = params | {"ioff": fit.code_offset(codes, swing, params["rl"], params["istep"], fit_code)}
        ngspice.run(folder, f"model_bare_{fit_code}", model_deck(matched, run, f"model_bare_{fit_code}"))
        bare[fit_code] = output_tones(folder, f"model_bare_{fit_code}", run)[1]
        if fit_code == FIT_CODES[0]:
            ngspice.run(folder, "model_probe", model_deck(matched | {"gft": FEEDTHROUGH_PROBE_S}, run, "model_probe"))
            per_siemens = (output_tones(folder, "model_probe", run)[1] - bare[fit_code]) / FEEDTHROUGH_PROBE_S
    try:
        params |= fit.carrier_line({fit_code: transistors[f"code{fit_code}"][1] for fit_code in FIT_CODES}, bare,
                                   per_siemens, LO_HZ)
    except fit.FitError as error:
        raise MeasurementError(f"fit: {error}") from None
    params["ioff"] *= params["trim_scale"]
    params["istep"] *= params["trim_scale"]
    (folder / "model_parameters.json").write_text(json.dumps(params, indent=1))

    # the model at its own null code, with and without the feedthrough
    model_code = int(min(31, max(0, round(16 - params["ioff"] / params["istep"]))))
    model = {}
    for name, run in runs.items():
        if name.startswith("code"):
            continue
        stem = "model_fitted" if name == "null" else f"model_{name}"
        ngspice.run(folder, stem, model_deck(params, replace(run, code=model_code), stem, port=name == "null"))
        model[name] = output_tones(folder, stem, replace(run, code=model_code))
    ngspice.run(folder, "model_no_feedthrough", model_deck(params | {"gft": 0.0, "cft": 0.0},
                                                             replace(runs["null"], code=model_code), "model_no_feedthrough"))
    _, carrier_no_feedthrough = output_tones(folder, "model_no_feedthrough", runs["null"])

    for name in ("r0", "l0") + PARAMETERS:
        show(f"param_{name}", params[name])
    show("param_gm_lo_running", params["gm_lo"])
    show("param_trim_scale", params["trim_scale"])
    show("transistor_gain_db", gain_db(transistors["null"][0]))
    show("model_gain_db", gain_db(model["null"][0]))
    show("gain_error_db", abs(gain_db(model["null"][0]) - gain_db(transistors["null"][0])))
    show("model_trim_code", model_code)

    transistor_carrier = carrier_dbc(*transistors["null"])
    model_carrier = carrier_dbc(*model["null"])
    show("transistor_carrier_dbc", transistor_carrier)
    show("model_carrier_dbc", model_carrier)
    show("carrier_error_db", abs(model_carrier - transistor_carrier))
    show("model_carrier_no_feedthrough_dbc", carrier_dbc(model["null"][0], carrier_no_feedthrough))
    # the feedthrough against one DAC step of the transistors' carrier line
    step = (transistors[f"code{FIT_CODES[1]}"][1] - transistors[f"code{FIT_CODES[0]}"][1]) / (FIT_CODES[1] - FIT_CODES[0])
    show("feedthrough_steps", abs((params["gft"] + 2j * math.pi * LO_HZ * params["cft"]) * per_siemens / step))

    # checks that the fit does not use: other outputs, an IF at the band's foot, a larger IF
    for name in ("6g0", "8g5", "16dbm"):
        level = runs[name].level_dbm
        transistor, fitted = gain_db(transistors[name][0], level), gain_db(model[name][0], level)
        show(f"transistor_gain_{name}_db", transistor)
        show(f"model_gain_{name}_db", fitted)
        show(f"gain_error_{name}_db", abs(fitted - transistor))
    transistor = if_dc_gain_db(runs["10mhz"], transistors["10mhz"][1], transistors["null"][1])
    fitted = if_dc_gain_db(runs["10mhz"], model["10mhz"][1], model["null"][1])
    show("transistor_gain_10mhz_db", transistor)
    show("model_gain_10mhz_db", fitted)
    show("gain_error_10mhz_db", abs(fitted - transistor))
    # the large-signal run, whose tails the fit reads
    show("transistor_gain_large_db", gain_db(transistors["large"][0], LARGE_DBM))
    show("model_gain_large_db", gain_db(model["large"][0], LARGE_DBM))

    s11, port = if_port(folder, "model_fitted")
    show("model_s11_db", s11)
    show("model_r0_ohm", port["r0"])
    show("model_l0_nh", 1e9 * port["l0"])


if __name__ == "__main__":
    command("model", main)
