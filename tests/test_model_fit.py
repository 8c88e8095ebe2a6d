import json
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from model import fit

TRUE = {"r0": 70.0, "l0": 1.2e-9, "rf": 151.0, "cin": 0.28e-12, "afb": 0.85, "tfb": 34e-12, "clo": 1.35e-12, "cgate": 0.15e-12, "rbias": 1900.0,
        "rl": 134.0, "cout": 0.14e-12, "cc": 3.0e-12, "crf": 30e-15,
        "beta": 0.09, "vt": 0.44, "w": 0.09, "theta": 3.6, "eta": 0.22,
        "gm": 0.032, "imax": 0.006, "b3": 25.0, "iq": 2.2e-3, "k2": 0.015,
        "ctail": 0.57e-12, "ioff": 11e-6, "istep": 21.5e-6, "irest": 9.7e-3}
SUPPLY = 1.2
VLO = 0.937
VCM = 0.593


def law(params):
    return tuple(params[name] for name in ("beta", "vt", "w", "theta", "eta"))


def complex_list(values):
    return {"re": np.real(values).tolist(), "im": np.imag(values).tolist()}


def solve_tail(params, gate_p, gate_n, tail):
    """The source voltage at which two switches carry the tail current."""
    def excess(source):
        return (fit.switch_current(gate_p, source, *law(params)) + fit.switch_current(gate_n, source, *law(params))) - tail
    return brentq(excess, -1.0, 2.0)


def sweep(params, gate_p, gate_n, v):
    """Static-gate sweep points: the IF pins' difference v, tails from the transconductor law."""
    gate_p, gate_n, v = np.broadcast_arrays(np.asarray(gate_p, float), np.asarray(gate_n, float), np.asarray(v, float))
    columns = {key: [] for key in ("ifp", "ifn", "lgp", "lgn", "d1p", "d1n", "outp", "outn")}
    for gp, gn, x in zip(gate_p, gate_n, v):
        difference = params["imax"] * math.tanh(params["gm"] * x / params["imax"] + params["b3"] * x ** 3)
        common = params["iq"] + params["k2"] * x * x
        d1p = solve_tail(params, gp, gn, common + difference / 2)
        d1n = solve_tail(params, gp, gn, common - difference / 2)
        current_p = fit.switch_current(gp, d1p, *law(params)) + fit.switch_current(gn, d1n, *law(params))
        current_n = fit.switch_current(gn, d1p, *law(params)) + fit.switch_current(gp, d1n, *law(params))
        values = (VCM + x / 2, VCM - x / 2, gp, gn, d1p, d1n, SUPPLY - params["rl"] * current_p, SUPPLY - params["rl"] * current_n)
        for key, value in zip(columns, values):
            columns[key].append(float(value))
    return columns


def if_port(params, f_if):
    """A port that reads exactly R0 + j w L0, and the tails' response that the follower loop needs for it."""
    omega = 2 * math.pi * f_if
    impedance = params["r0"] + 1j * omega * params["l0"]
    gain = params["afb"] / (1 + 1j * omega * params["tfb"])
    tails = (impedance * (1j * omega * params["cin"] + 1 / params["rf"]) - 1) * params["rf"] / gain
    held = 1 / (1 / params["rf"] + 1j * omega * params["cin"])
    return {"frequency": f_if.tolist(), "z": complex_list(impedance), "tail_per_current": complex_list(tails),
            "z_held": complex_list(held)}


def record(params=TRUE):
    f_if = np.logspace(6, 9, 61)
    f_lo = np.linspace(5e9, 9e9, 9)
    omega_lo = 2 * math.pi * f_lo
    gate = 1 / (1 / params["rbias"] + 1j * omega_lo * params["cgate"])
    port = 1 / (1j * omega_lo * params["clo"]) + gate
    current = 1 / (50 + port)
    f_out = np.logspace(7, 10, 31)
    v_out, v_pin = fit.output_response(params, f_out)
    v = np.linspace(-0.3, 0.3, 61)
    x = np.linspace(-0.6, 0.6, 31)
    return {
        "supply_v": SUPPLY,
        "op": {"vlo": VLO, "vcm_if": VCM, "out": SUPPLY - params["rl"] * params["iq"],
               "supply_current": params["irest"] + 2 * params["iq"]},
        "if_port": if_port(params, f_if),
        "lo_port": {"frequency": f_lo.tolist(), "v_pin": complex_list(current * port),
                    "v_gate": complex_list(current * gate), "current": complex_list(current)},
        "output": {"frequency": f_out.tolist(), "v_out": complex_list(v_out), "v_pin": complex_list(v_pin)},
        "tail": {"frequency": f_lo.tolist(), "y": complex_list(0.03 + 1j * omega_lo * params["ctail"])},
        "dc": {"transfer": sweep(params, VLO + 0.05, VLO - 0.55, v),
               "switch": sweep(params, VLO + x / 2, VLO - x / 2, 0.06),
               "common": sweep(params, VLO + x / 4, VLO + x / 4, 0.0)},
        "calibration": {"code": list(range(32)),
                        "swing": [-2 * params["rl"] * (params["ioff"] + (code - 16) * params["istep"]) for code in range(32)]},
    }


@pytest.fixture(scope="module")
def fitted():
    return fit.fit(record())


@pytest.mark.parametrize("name, tolerance", [
    ("r0", 1e-6), ("l0", 1e-3), ("rf", 1e-6), ("cin", 1e-6), ("afb", 1e-3), ("tfb", 0.02), ("clo", 1e-6), ("cgate", 1e-6), ("rbias", 1e-6),
    ("rl", 1e-3), ("cout", 1e-2), ("cc", 1e-3), ("crf", 1e-2),
    ("gm", 0.02), ("imax", 0.02), ("iq", 1e-3), ("ctail", 1e-6),
    ("ioff", 1e-6), ("istep", 1e-6), ("irest", 1e-3)])
def test_known_parameters_come_back(fitted, name, tolerance):
    assert fitted[name] == pytest.approx(TRUE[name], rel=tolerance)


def test_switch_law_comes_back(fitted):
    gate = np.linspace(0.8, 1.3, 11)
    for source in (0.25, 0.35):
        expected = fit.switch_current(gate, source, *law(TRUE))
        found = fit.switch_current(gate, source, *law(fitted))
        assert found == pytest.approx(expected, rel=0.02, abs=2e-5)


def test_expansion_keeps_its_sign(fitted):
    assert fitted["b3"] > 0
    assert fitted["k2"] == pytest.approx(TRUE["k2"], rel=0.1)


def test_offset_keeps_its_sign():
    swapped = record(TRUE | {"ioff": -TRUE["ioff"]})
    found = fit.trim(np.array(swapped["calibration"]["code"], float), np.array(swapped["calibration"]["swing"]), TRUE["rl"])
    assert found["ioff"] == pytest.approx(-TRUE["ioff"], rel=1e-6)


def test_doubled_inductance_reads_double():
    f = np.logspace(6, 9, 61)
    found = fit.if_port(f, 70 + 2j * math.pi * f * 2.4e-9)
    assert found["l0"] == pytest.approx(2.4e-9, rel=1e-3)


def test_negative_port_resistance_fails():
    f = np.logspace(6, 9, 61)
    with pytest.raises(fit.FitError, match="R0"):
        fit.if_port(f, -70 + 2j * math.pi * f * 1.2e-9)


def test_missing_part_fails():
    broken = record()
    del broken["dc"]["switch"]
    with pytest.raises(fit.FitError, match="dc/switch"):
        fit.fit(broken)


def test_garbled_trace_fails():
    broken = record()
    broken["if_port"]["z"]["re"][3] = "n/a"
    with pytest.raises(fit.FitError, match="if_port/z"):
        fit.fit(broken)


def test_unequal_lengths_fail():
    broken = record()
    broken["lo_port"]["frequency"] = broken["lo_port"]["frequency"][:-1]
    with pytest.raises(fit.FitError, match="length"):
        fit.fit(broken)


def test_short_calibration_fails():
    broken = record()
    broken["calibration"] = {"code": list(range(31)), "swing": broken["calibration"]["swing"][:31]}
    with pytest.raises(fit.FitError, match="32 codes"):
        fit.fit(broken)


def test_unreadable_and_garbled_files_fail(tmp_path):
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.read(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"supply_v": 1.2, "op": ')
    with pytest.raises(fit.FitError, match="not JSON"):
        fit.read(garbled)
    truncated = tmp_path / "truncated.json"
    truncated.write_text(json.dumps({"supply_v": 1.2}))
    with pytest.raises(fit.FitError, match="op"):
        fit.fit(fit.read(truncated))
