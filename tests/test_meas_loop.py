import numpy as np
import pytest
from scipy.optimize import brentq

from meas import MeasurementError, loop

FREQUENCY = np.logspace(1, 9, 801)


def two_pole(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def two_pole_margin(gain, first, second):
    # |T| = 1 is a quadratic in f^2.
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))
    return margin, unity


def test_single_pole_margin_near_90():
    margin, unity = loop.phase_margin(FREQUENCY, 100 / (1 + 1j * FREQUENCY / 1e3))
    assert margin == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(100 ** 2 - 1))), abs=1)
    assert unity == pytest.approx(1e3 * np.sqrt(100 ** 2 - 1), rel=0.01)


def test_two_pole_margin():
    expected_margin, expected_unity = two_pole_margin(1000, 1e3, 1e6)
    margin, unity = loop.phase_margin(FREQUENCY, two_pole(FREQUENCY, 1000, 1e3, 1e6))
    assert margin == pytest.approx(expected_margin, abs=1)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert 50 < margin < 54


def test_feedback_sign_in_loop_gain_is_refused():
    with pytest.raises(MeasurementError, match="180"):
        loop.phase_margin(FREQUENCY, -two_pole(FREQUENCY, 1000, 1e3, 1e6))


def test_loop_below_0db_fails():
    with pytest.raises(MeasurementError, match="never crosses"):
        loop.phase_margin(FREQUENCY, two_pole(FREQUENCY, 0.5, 1e3, 1e6))


def test_loop_above_0db_fails():
    with pytest.raises(MeasurementError, match="never crosses"):
        loop.phase_margin(FREQUENCY, two_pole(FREQUENCY, 1e9, 1e6, 1e8))


def shelf_loop(frequency):
    # Gain falls through 0 dB, rises above it again on a zero pair and falls for good.
    s = 1j * frequency
    return (10 * (1 + s / 2e3) ** 2
            / ((1 + s / 1e2) * (1 + s / 1e5) ** 2 * (1 + s / 1e6)))


def test_several_crossings_report_the_worst():
    found = loop.crossings(FREQUENCY, shelf_loop(FREQUENCY))
    assert len(found) == 3

    def magnitude_db(log_frequency):
        return 20 * np.log10(abs(shelf_loop(10 ** log_frequency)))

    log_grid = np.log10(FREQUENCY)
    edges = np.flatnonzero(np.diff(np.sign(magnitude_db(log_grid))))
    for (unity, margin), edge in zip(found, edges):
        exact = 10 ** brentq(magnitude_db, log_grid[edge], log_grid[edge + 1])
        assert unity == pytest.approx(exact, rel=0.01)
        # The phase lies inside (-180, 180] deg at every crossing, so np.angle needs no unwrapping.
        assert margin == pytest.approx(180 + np.degrees(np.angle(shelf_loop(exact))), abs=1)

    worst = min(margin for _, margin in found)
    assert loop.phase_margin(FREQUENCY, shelf_loop(FREQUENCY))[0] == worst


def injection_ratios(amplifier, source_impedance, load_impedance):
    """Tv and Ti of a loop broken between a driver (-A v_x behind Zs) and a load ZL."""
    ratio = source_impedance / load_impedance
    return amplifier + ratio, (amplifier + 1) / ratio


def test_middlebrook_combination():
    amplifier = two_pole(FREQUENCY, 2000, 1e3, 2e6)
    source_impedance = 500.0
    load_impedance = 1e3
    true_loop = amplifier * load_impedance / (load_impedance + source_impedance)

    voltage_ratio, current_ratio = injection_ratios(amplifier, source_impedance, load_impedance)
    combined = loop.middlebrook(voltage_ratio, current_ratio)
    np.testing.assert_allclose(combined, true_loop, rtol=1e-9)

    # Tv alone misreads this loop because Zs is not small against ZL.
    margin = loop.phase_margin(FREQUENCY, combined)[0]
    assert margin == pytest.approx(loop.phase_margin(FREQUENCY, true_loop)[0], abs=1e-6)
    assert abs(loop.phase_margin(FREQUENCY, voltage_ratio)[0] - margin) > 5
