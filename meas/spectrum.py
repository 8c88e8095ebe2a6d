"""Tone amplitude and phase at exact frequencies in a transient record."""

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

PERIOD_TOLERANCE = 1e-3
MIN_POINTS_PER_PERIOD = 10


def dbm(amplitude, load_ohm):
    """Power in dBm of a sine with the given peak amplitude (V) into load_ohm."""
    if load_ohm <= 0:
        raise MeasurementError(f"load resistance must be positive, got {load_ohm}")
    power = np.abs(amplitude) ** 2 / (2.0 * load_ohm)
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(power / 1e-3)


def _record(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be 1-D arrays of equal length (2 or more)")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("record holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must be strictly increasing")
    return time, signal


def _check_window(time, t0, t1, frequencies, period_tolerance, min_points_per_period):
    if not t1 > t0:
        raise MeasurementError(f"window end {t1} s is not after its start {t0} s")
    slack = 1e-9 * (t1 - t0)
    if t0 < time[0] - slack or t1 > time[-1] + slack:
        raise MeasurementError(
            f"window [{t0}, {t1}] s is outside the record [{time[0]}, {time[-1]}] s")

    span = t1 - t0
    for frequency in frequencies:
        if not (np.isfinite(frequency) and frequency > 0):
            raise MeasurementError(f"tone frequency must be positive, got {frequency}")
        cycles = frequency * span
        if cycles < 1 - period_tolerance:
            raise MeasurementError(
                f"window of {span} s is shorter than one period at {frequency} Hz")
        if abs(cycles - round(cycles)) > period_tolerance:
            raise MeasurementError(
                f"window of {span} s holds {cycles:.6f} periods at {frequency} Hz, "
                "not an integer number")

    # The largest step that overlaps the window limits the interpolation error.
    inside = (time[1:] > t0) & (time[:-1] < t1)
    largest_step = np.max(np.diff(time)[inside])
    shortest_period = 1.0 / max(frequencies)
    if largest_step * min_points_per_period > shortest_period * (1 + 1e-6):
        raise MeasurementError(
            f"record is too coarse: a step of {largest_step:.3e} s against a period of "
            f"{shortest_period:.3e} s (at least {min_points_per_period} points a period)")


def _resample(time, signal, t0, t1, highest_frequency):
    samples = np.count_nonzero((time >= t0) & (time <= t1))
    count = int(max(4 * samples, 32 * highest_frequency * (t1 - t0), 1024))
    grid = t0 + (t1 - t0) * np.arange(count) / count
    return grid, np.interp(grid, time, signal)


def tones(time, signal, frequencies, t0, t1, *,
          period_tolerance=PERIOD_TOLERANCE, min_points_per_period=MIN_POINTS_PER_PERIOD):
    """Complex phasors of the tones at the given frequencies (Hz) over [t0, t1] (s).

    Each phasor holds the single-sided peak amplitude (V) and the phase of
    a cosine referred to t = 0. The window must hold an integer number of
    periods of every tone.
    """
    time, signal = _record(time, signal)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    _check_window(time, t0, t1, frequencies, period_tolerance, min_points_per_period)

    grid, values = _resample(time, signal, t0, t1, frequencies.max())
    phasors = np.empty(frequencies.size, dtype=complex)
    for index, frequency in enumerate(frequencies):
        phasors[index] = 2.0 * np.mean(values * np.exp(-2j * np.pi * frequency * grid))
    return phasors


def tone(time, signal, frequency, t0, t1, **options):
    """Peak amplitude (V) and phase (deg, cosine at t = 0) of one tone."""
    phasor = tones(time, signal, [frequency], t0, t1, **options)[0]
    return float(abs(phasor)), float(np.degrees(np.angle(phasor)))


def line_spectrum(time, signal, t0, t1, f_max, *, min_points_per_period=MIN_POINTS_PER_PERIOD):
    """Frequencies (Hz) k/(t1 - t0) up to f_max and the peak amplitude (V) of each line."""
    time, signal = _record(time, signal)
    _check_window(time, t0, t1, [f_max], np.inf, min_points_per_period)

    grid, values = _resample(time, signal, t0, t1, f_max)
    lines = int(np.floor(f_max * (t1 - t0) * (1 + 1e-9)))
    if lines < 1:
        raise MeasurementError(f"window of {t1 - t0} s is shorter than one period at {f_max} Hz")
    spectrum = np.fft.rfft(values)[1:lines + 1] * 2.0 / values.size
    return np.arange(1, lines + 1) / (t1 - t0), np.abs(spectrum)


@dataclass(frozen=True)
class MixerTones:
    upper_dbm: float
    lower_dbm: float
    carrier_dbm: float
    wanted: str
    image_dbc: float
    carrier_dbc: float


def mixer_tones(time, out_p, out_n, f_lo, f_if, t0, t1, load_ohm, wanted="upper", **options):
    """Sidebands and carrier at a differential output, in dBm into load_ohm.

    load_ohm is the resistance across the differential output. image_dbc is
    the unwanted sideband and carrier_dbc the carrier, both relative to the
    wanted sideband ('upper' is f_lo + f_if, 'lower' is f_lo - f_if).
    """
    if wanted not in ("upper", "lower"):
        raise MeasurementError(f"wanted sideband must be 'upper' or 'lower', got {wanted!r}")
    if not 0 < f_if < f_lo:
        raise MeasurementError(f"IF {f_if} Hz must be positive and below the LO {f_lo} Hz")

    out_p = np.asarray(out_p, dtype=float)
    out_n = np.asarray(out_n, dtype=float)
    if out_p.shape != out_n.shape:
        raise MeasurementError("the two output traces differ in length")
    differential = out_p - out_n
    phasors = tones(time, differential, [f_lo + f_if, f_lo - f_if, f_lo], t0, t1, **options)
    upper, lower, carrier = (float(value) for value in dbm(phasors, load_ohm))

    wanted_dbm, image_dbm = (upper, lower) if wanted == "upper" else (lower, upper)
    return MixerTones(
        upper_dbm=upper,
        lower_dbm=lower,
        carrier_dbm=carrier,
        wanted=wanted,
        image_dbc=image_dbm - wanted_dbm,
        carrier_dbc=carrier - wanted_dbm,
    )
