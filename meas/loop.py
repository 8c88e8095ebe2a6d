"""Loop gain, unity-gain frequency and phase margin."""

import numpy as np

from .errors import MeasurementError

# Allowed phase of T at the lowest frequency, from a type-0 loop (0 deg) to
# one with an integrator and some extra lag.
LOW_FREQUENCY_PHASE_DEG = (-135.0, 45.0)


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain T from Middlebrook's voltage and current injection ratios.

    voltage_ratio is Tv = -v_y / v_x, with v_x on the forward (load) side of
    the series injection source and v_y on the return (driver) side.
    current_ratio is Ti = -i_y / i_x, with both currents counted in the
    direction of signal flow, i_y arriving from the driver and i_x leaving
    into the load. T follows the convention of phase_margin().
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    denominator = tv + ti + 2.0
    if np.any(denominator == 0):
        raise MeasurementError("Tv + Ti + 2 is zero, the injection ratios are inconsistent")
    return (tv * ti - 1.0) / denominator


def crossings(frequency, loop_gain):
    """Every unity crossing of |T| as (frequency in Hz, phase margin in deg)."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape or frequency.size < 2:
        raise MeasurementError("frequency and loop gain must be 1-D arrays of equal length")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and strictly increasing")
    if not np.all(np.isfinite(loop_gain)) or np.any(loop_gain == 0):
        raise MeasurementError("loop gain holds zero or non-finite values")

    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    low, high = LOW_FREQUENCY_PHASE_DEG
    if not low <= phase[0] <= high:
        raise MeasurementError(
            f"loop gain phase at {frequency[0]:.3g} Hz is {phase[0]:.1f} deg. A value near "
            "180 deg means T carries the feedback sign, T must be the return ratio "
            "with the minus sign taken out")

    # log-frequency interpolation
    magnitude_db = 20.0 * np.log10(np.abs(loop_gain))
    above = magnitude_db >= 0.0
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        first, second = magnitude_db[index], magnitude_db[index + 1]
        fraction = first / (first - second)
        f_cross = frequency[index] * (frequency[index + 1] / frequency[index]) ** fraction
        phase_cross = phase[index] + fraction * (phase[index + 1] - phase[index])
        found.append((float(f_cross), 180.0 + float(phase_cross)))
    return found


def phase_margin(frequency, loop_gain):
    """Phase margin (deg) and unity-gain frequency (Hz) of the loop gain T.

    T is the return ratio with the feedback minus sign taken out, so the
    closed loop goes as 1 / (1 + T) and a negative-feedback loop has a phase
    near 0 deg at low frequency. The margin is 180 deg + phase(T) at |T| = 1,
    with the phase unwrapped from the lowest frequency. A single-pole loop
    T0 / (1 + jf/fp) has a margin near 90 deg. When |T| crosses 1 more than
    once, the crossing with the worst margin is returned. A loop whose |T|
    never crosses 1 in the data raises.
    """
    found = crossings(frequency, loop_gain)
    if not found:
        magnitude_db = 20.0 * np.log10(np.abs(np.asarray(loop_gain, dtype=complex)))
        raise MeasurementError(
            f"|T| never crosses 0 dB in the data (from {magnitude_db.min():.1f} "
            f"to {magnitude_db.max():.1f} dB)")
    f_cross, margin = min(found, key=lambda item: item[1])
    return margin, f_cross
