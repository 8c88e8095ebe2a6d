"""Branch currents of the core at -16 dBm IF, and the least current of each quad half over the cycle."""

import numpy as np

from . import carrier, ngspice, probes, raw, spectrum
from .errors import command
from .post import WINDOW, check_settled, run_folder, show, window_mean

LEVEL_DBM = -16


def branches():
    devices = carrier.core_devices()
    return {"quad_p": probes.quad_side(devices, "p"), "quad_n": probes.quad_side(devices, "n"),
            "m1": probes.m1_side(devices, "p"), "m2": probes.m1_side(devices, "n")}


def deck(saved):
    emf = 44.7e-3 * 10 ** ((LEVEL_DBM + 20) / 20)
    lines = [carrier.head(), ".control", "set num_threads=1", "set filetype=binary",
             "alterparam f_lo=6.5g", f"alterparam if_emf={emf:.6g}",
             "op",
             "let cm_off = (v(ifp) + v(ifn)) / 2", "echo cm_off = $&cm_off", 'set cm_off = "$&cm_off"',
             "let vlo_free = v(xdut.xbias.vlo_cm)", 'set vlo_try = "$&vlo_free"',
             "let sense_free = v(xdut.xbias.ifcm)", "alterparam sense_start=$&sense_free",
            "let return_free = v(xdut.xbias.vy)", "alterparam return_start=$&return_free", "destroy",
             carrier.SETTLE,
             "alterparam vlo_start=$vlo_try", "reset",
             "save time v(ifp) v(ifn) v(xdut.d1p) " + " ".join(saved),
             "tran 2p 8n 0 2p", "write quad_current.raw", "destroy"]
    return "\n".join(lines + [".endc", ".end", ""])


def main():
    folder = run_folder()
    groups = branches()
    saved = sorted({term[1:] for terms in groups.values() for term in terms})
    log = ngspice.run(folder, "quad_current", deck(saved))
    cm_off = carrier.value(log, "cm_off")

    plot = raw.read(folder / "quad_current.raw").plot("transient")
    time = np.asarray(plot["time"], dtype=float)
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    check_settled({"if_cm_v": window_mean(time, (plot["v(ifp)"] + plot["v(ifn)"]) / 2)}, cm_off, "16dbm")

    currents = {name: carrier.summed(plot, terms) for name, terms in groups.items()}
    for name, values in currents.items():
        show(f"{name}_mean_ma", 1e3 * window_mean(time, values))
    least = {side: float(np.min(currents[f"quad_{side}"][inside])) for side in ("p", "n")}
    for side, value in least.items():
        show(f"quad_{side}_least_ma", 1e3 * value)
    show("quad_least_ma", 1e3 * min(least.values()))

    # the tail's share at twice the LO, which charges the capacitance on d1
    twice_lo = 2 * 6.5e9
    ripple = abs(spectrum.tones(time, plot["v(xdut.d1p)"], [twice_lo], *WINDOW)[0])
    tail = abs(spectrum.tones(time, currents["quad_p"], [twice_lo], *WINDOW)[0])
    show("d1_ripple_2lo_mv", 1e3 * ripple)
    show("quad_2lo_ma", 1e3 * tail)
    show("d1_capacitance_ff", 1e15 * tail / (2 * np.pi * twice_lo * ripple))


if __name__ == "__main__":
    command("quad_current", main)
