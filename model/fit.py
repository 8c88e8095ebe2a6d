"""Parameters of the Verilog-A mixer model from the block runs of the model bench."""

import json
import math

import numpy as np
from scipy.optimize import least_squares

SOURCE_OHM = 50.0
IF_BAND_HZ = (10e6, 510e6)
OUTPUT_TERMINATION_OHM = 50.0


class FitError(Exception):
    pass


def _array(record, *keys, complex_values=False):
    try:
        value = record
        for key in keys:
            value = value[key]
    except (KeyError, TypeError, IndexError):
        raise FitError(f"the block record has no {'/'.join(keys)}") from None
    try:
        if complex_values:
            array = np.asarray(value["re"], dtype=float) + 1j * np.asarray(value["im"], dtype=float)
        else:
            array = np.atleast_1d(np.asarray(value, dtype=float))
    except (KeyError, TypeError, ValueError):
        raise FitError(f"the block record's {'/'.join(keys)} is not a list of numbers") from None
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise FitError(f"the block record's {'/'.join(keys)} is empty or not finite")
    return array


def _number(record, *keys):
    array = _array(record, *keys)
    if array.size != 1:
        raise FitError(f"the block record's {'/'.join(keys)} should be one number")
    return float(array[0])


def _same_length(*arrays):
    if len({array.size for array in arrays}) != 1:
        raise FitError("the block record's traces differ in length")


# IF port: R0 + j w L0 a side, least squares over the baseband
def if_port(frequency, impedance):
    _same_length(frequency, impedance)
    band = (frequency >= IF_BAND_HZ[0]) & (frequency <= IF_BAND_HZ[1])
    if band.sum() < 3:
        raise FitError("too few IF port points inside the baseband")
    omega = 2 * math.pi * frequency[band]
    r0 = float(np.mean(impedance[band].real))
    l0 = float(np.sum(omega * impedance[band].imag) / np.sum(omega * omega))
    if r0 <= 0 or l0 < 0:
        raise FitError(f"the IF port fit gave R0 = {r0:.3g} ohm, L0 = {l0:.3g} H")
    return {"r0": r0, "l0": l0}


def if_feedback(frequency, impedance, tail_per_current, held):
    """rf and cin from the port with the tails held, then the follower's gain afb and lag tfb.

    With the tails held the port is cin in parallel with rf. With them free, the follower
    drives rf's far end with afb / (1 + j w tfb) times the tails' difference (half a side).
    """
    _same_length(frequency, impedance, tail_per_current, held)
    band = (frequency >= IF_BAND_HZ[0]) & (frequency <= IF_BAND_HZ[1])
    if band.sum() < 3:
        raise FitError("too few IF port points inside the baseband")
    omega = 2 * math.pi * frequency[band]
    admittance = 1 / held[band]
    rf = float(1 / np.mean(admittance.real))
    cin = float(np.mean(admittance.imag / omega))
    # port current per amp: 1 = V (j w cin) + (V - gain D) / rf, with V = Z and D the tails per amp
    gain = (impedance[band] - rf * (1 - 1j * omega * cin * impedance[band])) / tail_per_current[band]
    inverse = 1 / gain
    slope = np.polyfit(omega, inverse.imag, 1)[0]
    afb = float(1 / np.mean(inverse.real))
    tfb = float(slope * afb)
    if rf <= 0 or cin < 0 or not 0 < afb < 2 or tfb < 0:
        raise FitError(f"the IF feedback fit gave rf = {rf:.3g}, cin = {cin:.3g}, afb = {afb:.3g}, tfb = {tfb:.3g}")
    return {"rf": rf, "cin": cin, "afb": afb, "tfb": tfb}


# LO network: coupling capacitor into the gate, gate capacitance and bias resistor to AC ground
def lo_network(frequency, v_pin, v_gate, current):
    _same_length(frequency, v_pin, v_gate, current)
    omega = 2 * math.pi * frequency
    coupling = current / (1j * omega * (v_pin - v_gate))
    gate = current / v_gate
    clo = float(np.mean(coupling.real))
    cgate = float(np.mean(gate.imag / omega))
    conductance = float(np.mean(gate.real))
    if clo <= 0 or cgate < 0 or conductance <= 0:
        raise FitError("the LO network fit gave a negative capacitance or conductance")
    return {"clo": clo, "cgate": cgate, "rbias": 1.0 / conductance}


# Output network: load rl, cout at the quad output, cc in series, crf at the pin, 50 ohm termination
def output_response(params, frequency):
    omega = 2 * math.pi * frequency
    pin = 1.0 / OUTPUT_TERMINATION_OHM + 1j * omega * params["crf"]
    series = 1.0 / (1.0 / (1j * omega * params["cc"]) + 1.0 / pin)
    v_out = 1.0 / (1.0 / params["rl"] + 1j * omega * params["cout"] + series)
    v_pin = v_out * series / pin
    return v_out, v_pin


def output_network(frequency, v_out, v_pin):
    _same_length(frequency, v_out, v_pin)
    names = ("rl", "cout", "cc", "crf")
    scale = np.array([100.0, 1e-13, 1e-12, 1e-14])

    def residual(x):
        model_out, model_pin = output_response(dict(zip(names, np.exp(x) * scale)), frequency)
        error = np.concatenate([(model_out - v_out) / np.abs(v_out), (model_pin - v_pin) / np.abs(v_out)])
        return np.concatenate([error.real, error.imag])

    start = np.log(np.array([abs(v_out[0]), 3e-13, 3e-12, 3e-14]) / scale)
    found = least_squares(residual, start, method="lm")
    worst = float(np.max(np.abs(residual(found.x))))
    if not found.success or worst > 0.05:
        raise FitError(f"the output network fit leaves a {100 * worst:.1f} % error")
    return dict(zip(names, (float(value) for value in np.exp(found.x) * scale)))


# Quad switch law, as in the model: the source's body effect enters through eta
def switch_current(gate, source, beta, vt, w, theta, eta):
    z = (np.asarray(gate, dtype=float) - (1 + eta) * np.asarray(source, dtype=float) - vt) / w
    q = w * np.where(z > 40, z, np.log1p(np.exp(np.minimum(z, 40))))
    return beta * q * q / (1 + theta * q)


def quad_currents(law, gate_p, gate_n, d1p, d1n):
    """The four switch currents: gate p from d1p, gate n from d1p, gate p from d1n, gate n from d1n."""
    return (switch_current(gate_p, d1p, *law), switch_current(gate_n, d1p, *law),
            switch_current(gate_p, d1n, *law), switch_current(gate_n, d1n, *law))


# a load that drops more than this puts its switch in triode, which the law leaves out
SATURATED_DROP_V = 0.45


def quad_switch(sweeps, supply, rl):
    """beta, vt, w, theta and eta from the load currents of the static-gate sweeps."""
    columns = [np.concatenate([sweep[key] for sweep in sweeps]) for key in ("lgp", "lgn", "d1p", "d1n", "outp", "outn")]
    saturated = np.minimum(columns[4], columns[5]) > supply - SATURATED_DROP_V
    if saturated.sum() < 20:
        raise FitError("too few points of the static-gate sweeps with both switches saturated")
    gate_p, gate_n, d1p, d1n, outp, outn = (column[saturated] for column in columns)
    current_p, current_n = (supply - outp) / rl, (supply - outn) / rl
    scale = float(np.max(np.abs(np.concatenate([current_p, current_n]))))

    def law(x):
        return (math.exp(x[0]), x[1], math.exp(x[2]), math.exp(x[3]), x[4])

    def residual(x):
        pp, np_, pn, nn = quad_currents(law(x), gate_p, gate_n, d1p, d1n)
        return np.concatenate([pp + nn - current_p, np_ + pn - current_n]) / scale

    best = None
    for theta in (0.1, 1.0, 10.0):
        for eta in (0.0, 0.3):
            found = least_squares(residual, [math.log(0.05), 0.4, math.log(0.05), math.log(theta), eta], method="trf")
            if best is None or found.cost < best.cost:
                best = found
    worst = float(np.max(np.abs(residual(best.x))))
    if worst > 0.05:
        raise FitError(f"the quad switch fit leaves {100 * worst:.1f} % of the largest load current")
    return dict(zip(("beta", "vt", "w", "theta", "eta"), (float(value) for value in law(best.x))))


def transconductor(sweep, law, supply, rl):
    """gm, imax and b3 of the tails' difference against the IF pins' difference, and k2.

    The gates are held fully steered, so each load carries its own tail less the off switch's current,
    which the law gives.
    """
    v = sweep["ifp"] - sweep["ifn"]
    _, off_p, _, off_n = quad_currents(law, sweep["lgp"], sweep["lgn"], sweep["d1p"], sweep["d1n"])
    tail_p = (supply - sweep["outp"]) / rl - off_n + off_p
    tail_n = (supply - sweep["outn"]) / rl - off_p + off_n
    difference = tail_p - tail_n
    common = (tail_p + tail_n) / 2
    middle = int(np.argmin(np.abs(v)))
    scale = float(np.max(np.abs(difference)))
    small = np.abs(v) < 0.05
    if small.sum() < 3 or scale <= 0:
        raise FitError("the transconductor sweep has too few points near zero")

    def residual(x):
        gm, imax, b3 = x
        return (imax * np.tanh(gm * v / imax + b3 * v ** 3) - difference) / scale

    slope = float(np.polyfit(v[small], difference[small], 1)[0])
    found = least_squares(residual, [slope, scale, 0.0], method="lm")
    worst = float(np.max(np.abs(residual(found.x))))
    if not found.success or worst > 0.05 or found.x[0] <= 0 or found.x[1] <= 0:
        raise FitError(f"the transconductor fit leaves {100 * worst:.1f} % of the largest tail difference")
    inside = np.abs(v) < 0.15
    k2 = float(np.sum((common[inside] - common[middle]) * v[inside] ** 2) / np.sum(v[inside] ** 4))
    return {"gm": float(found.x[0]), "imax": float(found.x[1]), "b3": float(found.x[2]), "k2": k2}


def tail_capacitance(frequency, admittance):
    omega = 2 * math.pi * frequency
    ctail = float(np.mean(admittance.imag / omega))
    if ctail < 0:
        raise FitError("the tail admittance is inductive")
    return {"ctail": ctail}


def trim(codes, swing, rl):
    """Tail difference against code from the calibration swing, which reads -2 rl times it."""
    if codes.size != 32 or sorted(codes.astype(int)) != list(range(32)):
        raise FitError("the calibration sweep must hold each of the 32 codes once")
    difference = -swing / (2 * rl)
    istep, ioff = np.polyfit(codes - 16, difference, 1)
    if istep == 0:
        raise FitError("the calibration swing does not move with the code")
    return {"ioff": float(ioff), "istep": float(istep)}


def fit(record):
    """Model parameters from a block record (see the model bench)."""
    if not isinstance(record, dict):
        raise FitError("the block record is not a mapping")
    supply = _number(record, "supply_v")
    params = {"vcm": _number(record, "op", "vcm_if"), "vlo": _number(record, "op", "vlo"),
              "iq": (supply - _number(record, "op", "out")) / 1.0}

    frequency = _array(record, "if_port", "frequency")
    impedance = _array(record, "if_port", "z", complex_values=True)
    params |= if_port(frequency, impedance)
    params |= if_feedback(frequency, impedance, _array(record, "if_port", "tail_per_current", complex_values=True),
                          _array(record, "if_port", "z_held", complex_values=True))
    params |= lo_network(_array(record, "lo_port", "frequency"), _array(record, "lo_port", "v_pin", complex_values=True),
                         _array(record, "lo_port", "v_gate", complex_values=True),
                         _array(record, "lo_port", "current", complex_values=True))
    params |= output_network(_array(record, "output", "frequency"), _array(record, "output", "v_out", complex_values=True),
                             _array(record, "output", "v_pin", complex_values=True))
    params["iq"] = (supply - _number(record, "op", "out")) / params["rl"]
    params["irest"] = _number(record, "op", "supply_current") - 2 * params["iq"]

    sweeps = {}
    for name in ("transfer", "switch", "common"):
        sweeps[name] = {key: _array(record, "dc", name, key) for key in ("ifp", "ifn", "lgp", "lgn", "d1p", "d1n", "outp", "outn")}
        _same_length(*sweeps[name].values())
    params |= quad_switch(list(sweeps.values()), supply, params["rl"])
    law = (params["beta"], params["vt"], params["w"], params["theta"], params["eta"])
    params |= transconductor(sweeps["transfer"], law, supply, params["rl"])
    params |= tail_capacitance(_array(record, "tail", "frequency"), _array(record, "tail", "y", complex_values=True))
    params |= trim(_array(record, "calibration", "code"), _array(record, "calibration", "swing"), params["rl"])
    return params


def read(path):
    try:
        return json.loads(open(path).read())
    except OSError as error:
        raise FitError(f"cannot read the block record {path} ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise FitError(f"the block record {path} is not JSON ({error.msg})") from None
