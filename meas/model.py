"""Model bench: block runs, the fit, and the Verilog-A model against the transistors at 7 GHz output."""

import json
import math

import numpy as np

from model import fit

from . import carrier, ngspice, raw, sparam, spectrum
from .errors import MeasurementError, command
from .post import (IF_HZ, LOAD_OHM, WINDOW, check_settled, header_and_netlist, if_available_dbm, run_folder, show,
                   supply_volts, window_mean)

LO_HZ = 6.5e9
# the transconductor's sweep holds the on gate 50 mV above the LO common mode, so d1 sits near its
# level with the LO running; the off gate is 550 mV below it
ON_GATE_V = 0.05
GATE_STEP_V = 0.6
FEEDTHROUGH_PROBE_S = 1e-3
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
        "xbias vdd 0 ifp ifn pb_fb pb_inj nb_ls nb_dac nb_dac vlo_p vlo_n vcm_if cal_en cal_dir bias",
        "xdac t4 t3 t2 t1 t0 d1p d1n nb_dac vdd 0 trim_dac",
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
        "echo op_vlo = $&v(vlo_p)", "echo op_vcm_if = $&v(vcm_if)",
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


def static_deck(vlo):
    sweeps = [("transfer", [f"alterparam gate_cm={vlo + ON_GATE_V - GATE_STEP_V / 2:.6g}", f"alterparam gate_dc={GATE_STEP_V}",
                            "alterparam if_k=1"], "-0.5 0.5 0.005"),
              ("switch", [f"alterparam gate_cm={vlo:.6g}", "alterparam gate_dc=0", "alterparam gate_k=1",
                          "alterparam if_k=0", "alterparam if_dc=0.1"], "-0.6 0.6 0.02"),
              ("common", ["alterparam gate_k=0", "alterparam gate_cmk=1", "alterparam if_dc=0"], "-0.3 0.3 0.02")]
    lines = ["* model bench: sweeps with the quad gates held", *cells(), blocks(STATIC_GATES), ".control",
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


def transistor_deck(code):
    """The whole mixer, extracted core, at the null code: the carrier bench's settling, then 8 ns."""
    lines = [carrier.head(), ".control", "set num_threads=1", "set filetype=binary", "alterparam f_lo=6.5g",
             *carrier.code_lines(code), "op",
             "let cm_off = (v(ifp) + v(ifn)) / 2", "echo cm_off = $&cm_off", 'set cm_off = "$&cm_off"',
             "let vlo_free = v(xdut.xbias.vlo_cm)", 'set vlo_try = "$&vlo_free"',
             "let sense_free = v(xdut.xbias.ifcm)", "alterparam sense_start=$&sense_free", "destroy",
             carrier.SETTLE,
             "alterparam vlo_start=$vlo_try", "reset", "save time v(rfout) v(ifp) v(ifn)",
             "tran 2p 8n 0 2p", "write model_transistors.raw", "destroy"]
    return "\n".join(lines + [".endc", ".end", ""])


def model_card(params, code):
    values = " ".join(f"{name}={params[name]:.9g}" for name in PARAMETERS)
    return f".model mixer_fitted mixer code={code} {values}"


def model_deck(params, code, stem):
    header, _ = header_and_netlist()
    return "\n".join([
        f"* model bench: the fitted model, {stem}",
        f'.include "{header}"',
        f'.include "{carrier.ROOT}/benches/ports.inc"',
        model_card(params, code),
        "vsupply vdd 0 {vdd}",
        "nmixer ifp ifn vcm_if lop lon rfp rfn vdd 0 mixer_fitted",
        ".control", "set num_threads=1", "set filetype=binary",
        "alterparam f_lo=6.5g", "reset",
        "save time v(rfout)", "tran 2p 8n 0 2p", f"write {stem}.raw", "destroy",
        "alterparam if_emf=0", "reset", "save frequency v(ifp) v(ifn) i(vifp) i(vifn)",
        "ac dec 20 10meg 510meg", f"write {stem}_if.raw",
        ".endc", ".end", ""])


def output_tones(folder, stem):
    plot = raw.read(folder / f"{stem}.raw").plot("transient")
    time = np.asarray(plot["time"], dtype=float)
    signal = np.asarray(plot["v(rfout)"], dtype=float)
    upper, carrier_phasor = spectrum.tones(time, signal, [LO_HZ + IF_HZ, LO_HZ], *WINDOW)
    return upper, carrier_phasor


def gain_db(upper):
    return float(spectrum.dbm(upper, LOAD_OHM)) - if_available_dbm()


def if_port(folder, stem):
    """Worst S11 over the baseband, and the R0 and L0 that the model's port shows."""
    plot = raw.read(folder / f"{stem}_if.raw").plot("ac")
    frequency = np.real(plot["frequency"])
    voltage = plot["v(ifp)"] - plot["v(ifn)"]
    current = -(plot["i(vifp)"] - plot["i(vifn)"]) / 2
    worst, _ = sparam.worst_s11_db(frequency, voltage, current, 10e6, 510e6, z0=100.0)
    return worst, fit.if_port(frequency, voltage / 2 / current)


def main():
    folder = run_folder()
    small_log = ngspice.run(folder, "model_small_signal", small_signal_deck())
    vlo = carrier.value(small_log, "op_vlo")
    ngspice.run(folder, "model_static", static_deck(vlo))
    record = block_record(folder, small_log)
    (folder / "model_record.json").write_text(json.dumps(record))
    try:
        params = fit.fit(record)
    except fit.FitError as error:
        raise MeasurementError(f"fit: {error}") from None
    calibration = record["calibration"]
    code, _, _ = carrier.null_of_swings(dict(zip((int(code) for code in calibration["code"]), calibration["swing"])))
    show("trim_code", code)

    log = ngspice.run(folder, "model_transistors", transistor_deck(code))
    plot = raw.read(folder / "model_transistors.raw").plot("transient")
    time = np.asarray(plot["time"], dtype=float)
    check_settled({"if_cm_v": window_mean(time, (plot["v(ifp)"] + plot["v(ifn)"]) / 2)}, carrier.value(log, "cm_off"), "transistors")
    upper_transistors, carrier_transistors = output_tones(folder, "model_transistors")

    # the feedthrough that the DC null cannot see: the carrier left over at the null code, against a probe
    params |= {"gft": 0.0, "cft": 0.0}
    ngspice.run(folder, "model_bare", model_deck(params, code, "model_bare"))
    _, carrier_bare = output_tones(folder, "model_bare")
    ngspice.run(folder, "model_probe", model_deck(params | {"gft": FEEDTHROUGH_PROBE_S}, code, "model_probe"))
    _, carrier_probe = output_tones(folder, "model_probe")
    per_siemens = (carrier_probe - carrier_bare) / FEEDTHROUGH_PROBE_S
    if abs(per_siemens) == 0:
        raise MeasurementError("the feedthrough probe did not move the model's carrier")
    feedthrough = (carrier_transistors - carrier_bare) / per_siemens
    params |= {"gft": float(feedthrough.real), "cft": float(feedthrough.imag / (2 * math.pi * LO_HZ))}
    (folder / "model_parameters.json").write_text(json.dumps(params, indent=1))

    model_code = int(min(31, max(0, round(16 - params["ioff"] / params["istep"]))))
    ngspice.run(folder, "model_fitted", model_deck(params, model_code, "model_fitted"))
    upper_model, carrier_model = output_tones(folder, "model_fitted")

    for name in ("r0", "l0") + PARAMETERS:
        show(f"param_{name}", params[name])
    show("transistor_gain_db", gain_db(upper_transistors))
    show("model_gain_db", gain_db(upper_model))
    show("gain_error_db", abs(gain_db(upper_model) - gain_db(upper_transistors)))
    show("model_trim_code", model_code)
    show("transistor_carrier_dbc", float(spectrum.dbm(upper_transistors, LOAD_OHM) - spectrum.dbm(carrier_transistors, LOAD_OHM)))
    show("model_carrier_dbc", float(spectrum.dbm(upper_model, LOAD_OHM) - spectrum.dbm(carrier_model, LOAD_OHM)))
    s11, port = if_port(folder, "model_fitted")
    show("model_s11_db", s11)
    show("model_r0_ohm", port["r0"])
    show("model_l0_nh", 1e9 * port["l0"])


if __name__ == "__main__":
    command("model", main)
