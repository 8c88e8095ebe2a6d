"""Input reflection from the simulated port voltage and current."""

import numpy as np

from .errors import MeasurementError

PASSIVE_LIMIT = 1.0 + 1e-6


def s11(voltage, current, z0=50.0, *, allow_gain=False):
    """Complex S11 of a port from its voltage (V) and the current into it (A).

    The current is positive when it flows from the source into the port. In
    ngspice this is i(vsense) for a sense source written as
    `vsense source_node port_node dc 0`, because ngspice counts a source
    current from its + node through the source to its - node. A reversed
    current turns a passive port into one with |S11| > 1, which raises
    unless allow_gain is set.
    """
    voltage = np.asarray(voltage, dtype=complex)
    current = np.asarray(current, dtype=complex)
    if voltage.shape != current.shape:
        raise MeasurementError("voltage and current must have the same shape")
    if z0 <= 0:
        raise MeasurementError(f"reference impedance must be positive, got {z0}")

    # Written without Z = V/I so that an open port (I = 0) gives S11 = 1.
    denominator = voltage + z0 * current
    if np.any(denominator == 0):
        raise MeasurementError("port impedance equals -z0, S11 is undefined")
    reflection = (voltage - z0 * current) / denominator

    if not allow_gain and np.any(np.abs(reflection) > PASSIVE_LIMIT):
        worst = np.max(np.abs(reflection))
        raise MeasurementError(
            f"|S11| reaches {20 * np.log10(worst):+.2f} dB, above 0 dB. Check that the "
            "current is counted flowing into the port, or set allow_gain for an active port")
    return reflection


def differential_s11(voltage_p, voltage_n, current_p, current_n, z0_per_side=50.0, **options):
    """Complex differential S11 (reference 2 * z0_per_side) of a port pair.

    current_p and current_n each flow into their own pin, so a purely
    differential drive has current_n = -current_p.
    """
    voltage = np.asarray(voltage_p, dtype=complex) - np.asarray(voltage_n, dtype=complex)
    current = (np.asarray(current_p, dtype=complex) - np.asarray(current_n, dtype=complex)) / 2
    return s11(voltage, current, 2.0 * z0_per_side, **options)


def to_db(reflection):
    """Magnitude in dB (20 log10) of a reflection coefficient."""
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(reflection))


def worst_in_band(frequency, value_db, f_low, f_high):
    """Largest value (dB) over [f_low, f_high] Hz and the frequency (Hz) where it occurs.

    Band edges between samples are interpolated linearly. The data must
    cover the whole band.
    """
    frequency = np.asarray(frequency, dtype=float)
    value_db = np.asarray(value_db, dtype=float)
    if frequency.ndim != 1 or frequency.shape != value_db.shape or frequency.size < 2:
        raise MeasurementError("frequency and values must be 1-D arrays of equal length")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be strictly increasing")
    if not f_high > f_low:
        raise MeasurementError(f"band [{f_low}, {f_high}] Hz is empty")
    slack = 1e-9 * f_high
    if frequency[0] > f_low + slack or frequency[-1] < f_high - slack:
        raise MeasurementError(
            f"data [{frequency[0]}, {frequency[-1]}] Hz does not cover the band "
            f"[{f_low}, {f_high}] Hz")

    inside = (frequency > f_low) & (frequency < f_high)
    edges = np.array([f_low, f_high])
    candidates = np.concatenate([edges, frequency[inside]])
    values = np.concatenate([np.interp(edges, frequency, value_db), value_db[inside]])
    index = int(np.argmax(values))
    return float(values[index]), float(candidates[index])


def worst_s11_db(frequency, voltage, current, f_low, f_high, z0=50.0, **options):
    """Worst (largest) S11 in dB over the band and the frequency (Hz) where it occurs."""
    return worst_in_band(frequency, to_db(s11(voltage, current, z0, **options)), f_low, f_high)
