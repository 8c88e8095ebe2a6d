"""The p1db deck as a command bench, with the follower current and the device margins at -16 dBm."""

from pathlib import Path

import numpy as np

from . import ngspice, post, probes, raw
from .errors import MeasurementError, command
from .skewed import deck_text

ROOT = Path(__file__).resolve().parent.parent
LEVEL_DBM = -16
PROBE_LINE = "  * meas.p1db puts the device probes of the -16 dBm run here"
SAVES_PER_LINE = 20
# An off steering switch carries leakage only, far under 1 % of the largest bit's current
CONDUCTING_SHARE = 0.01
DRAIN_TOLERANCE_V = 1e-3
SIDES = {"m1": "p", "m2": "n", "m9": "p", "m10": "n"}


def with_probes(text, saved):
    """The deck with the -16 dBm run saving the device outputs too."""
    lines = text.split("\n")
    marks = [index for index, line in enumerate(lines) if line == PROBE_LINE]
    if len(marks) != 1:
        raise MeasurementError(f"expected the probe line once in the p1db deck, found it {len(marks)} times")
    if not saved:
        raise MeasurementError("no device outputs to save")
    block = [f"  if $level = {LEVEL_DBM}"]
    block += ["    save " + " ".join(saved[start:start + SAVES_PER_LINE]) for start in range(0, len(saved), SAVES_PER_LINE)]
    block += ["  end"]
    return "\n".join(lines[:marks[0]] + block + lines[marks[0] + 1:])


def trace(plot, device, quantity):
    """One operating-point output of one device over time; an output that was never there reads zero."""
    name = f"{'i' if quantity == 'ids' else 'v'}({device.output(quantity)})"
    values = np.asarray(plot[name], dtype=float)
    if values.size == 0 or not np.any(values):
        raise MeasurementError(f"{name} reads zero throughout, so it names no output of the model")
    return values


def inside(time, window):
    chosen = (time >= window[0]) & (time <= window[1])
    if chosen.sum() < 100:
        raise MeasurementError(f"too few points from {window[0]} to {window[1]} s")
    return chosen


def least_current(time, plot, devices, window):
    """Least over the window of the devices' summed conduction current, in A."""
    if not devices:
        raise MeasurementError("no devices to sum")
    total = sum(trace(plot, device, "ids") for device in devices)
    return float(np.min(total[inside(time, window)]))


def margin(time, plot, device, window):
    """Least Vds - Vdsat of one device over the window, in V; negative in triode."""
    return float(np.min((trace(plot, device, "vds") - trace(plot, device, "vdss"))[inside(time, window)]))


def least_margin(time, plot, devices, window):
    """Least Vds - Vdsat over the window and over every finger of a device, in V."""
    if not devices:
        raise MeasurementError("no devices to take a margin of")
    return min(margin(time, plot, device, window) for device in devices)


def check_drain(time, plot, devices, node, window):
    """Each finger's vds against the node that its drain sits on, with the source on vss.

    This shows that the outputs read are the model's own Vds, in volts and with its sign.
    """
    level = post.window_mean(time, np.asarray(plot[f"v({node})"], dtype=float), window)
    for device in devices:
        mean = post.window_mean(time, trace(plot, device, "vds"), window)
        if abs(mean - level) > DRAIN_TOLERANCE_V:
            raise MeasurementError(f"{device.path}: vds reads {mean:.4f} V on average against {level:.4f} V at {node}")


def conducting(currents, share=CONDUCTING_SHARE):
    """The names whose mean current is at least share of the largest."""
    if not currents:
        raise MeasurementError("no steering switches")
    largest = max(currents.values())
    if not largest > 0:
        raise MeasurementError("no steering switch conducts")
    return sorted(name for name, value in currents.items() if value >= share * largest)


def dac_groups(devices):
    """The trim DAC's current devices (units MU, cascodes MC) and its steering switches (MSP, MSN)."""
    current = [device for device in devices if device.name.startswith(("mu", "mc"))]
    switches = [device for device in devices if device.name.startswith(("msp", "msn"))]
    if not any(device.name.startswith("mu") for device in current):
        raise MeasurementError("no unit source (MU...) in the trim DAC")
    if not switches:
        raise MeasurementError("no steering switch (MSP..., MSN...) in the trim DAC")
    names = [device.name for device in current + switches]
    if len(set(names)) != len(names):
        raise MeasurementError("two trim DAC devices share a name, so their figures would too")
    return current, switches


def devices_of(netlist):
    core = probes.netlist_devices(netlist, ROOT / "spice" / "core.spice")
    gm = {name: probes.m1_devices(core, SIDES[name]) for name in ("m1", "m2")}
    follower = {name: probes.follower_devices(core, SIDES[name]) for name in ("m9", "m10")}
    current, switches = dac_groups(probes.dac_devices(netlist, ROOT / "spice" / "mixer.spice"))
    return gm, follower, current, switches


def saved_outputs(gm, follower, current, switches):
    saved = [device.output(quantity) for group in gm.values() for device in group for quantity in ("vds", "vdss")]
    saved += [device.current for group in follower.values() for device in group]
    saved += [device.output(quantity) for device in current + switches for quantity in ("ids", "vds", "vdss")]
    return saved


def margins(time, plot, gm, follower, current, switches, window=post.P1DB_WINDOW):
    """Prints the follower's least current and the margins of M1/M2 and of the DAC's devices."""
    least = {name: least_current(time, plot, group, window) for name, group in follower.items()}
    for name, value in least.items():
        post.show(f"{name}_least_ma", 1e3 * value)
    post.show("m9_m10_least_ma", 1e3 * min(least.values()))

    for name, group in gm.items():
        check_drain(time, plot, group, f"xdut.d1{SIDES[name]}", window)
    worst = {name: least_margin(time, plot, group, window) for name, group in gm.items()}
    for name, value in worst.items():
        post.show(f"{name}_margin_mv", 1e3 * value)
    post.show("m1_m2_margin_mv", 1e3 * min(worst.values()))

    units = {device.name: margin(time, plot, device, window) for device in current}
    for name, value in sorted(units.items()):
        post.show(f"dac_{name}_margin_mv", 1e3 * value)
    post.show("dac_unit_margin_mv", 1e3 * min(units.values()))
    means = {device.name: post.window_mean(time, trace(plot, device, "ids"), window) for device in switches}
    on = conducting(means)
    steering = {device.name: margin(time, plot, device, window) for device in switches if device.name in on}
    for name, value in sorted(steering.items()):
        post.show(f"dac_{name}_margin_mv", 1e3 * value)
    post.show("dac_switch_margin_mv", 1e3 * min(steering.values()))


def main():
    folder = post.run_folder()
    header, netlist = post.header_and_netlist()
    gm, follower, current, switches = devices_of(netlist)
    text = with_probes(deck_text("p1db", header, netlist), saved_outputs(gm, follower, current, switches))
    ngspice.run(folder, "p1db", text)
    post.p1db(folder, "p1db.log")
    plot = raw.read(folder / f"p1db_{LEVEL_DBM}.raw").plot("transient")
    margins(np.asarray(plot["time"], dtype=float), plot, gm, follower, current, switches)


if __name__ == "__main__":
    command("p1db", main)
