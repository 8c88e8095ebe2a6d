import numpy as np
import pytest

from meas import MeasurementError, sparam


def rc_port(frequency, resistance=30.0, capacitance=1e-12, current=2e-3):
    impedance = resistance + 1 / (2j * np.pi * frequency * capacitance)
    return impedance * current, np.full(frequency.shape, current, dtype=complex), impedance


def test_resistive_port():
    voltage = np.array([1.0])
    current = voltage / 25.0
    assert sparam.to_db(sparam.s11(voltage, current))[0] == pytest.approx(-9.542, abs=1e-3)


def test_current_sign_flip_is_caught():
    voltage = np.array([1.0])
    current = voltage / 25.0
    with pytest.raises(MeasurementError, match="into the port"):
        sparam.s11(voltage, -current)

    # A reversed current inverts S11, so its dB value changes sign.
    flipped = sparam.s11(voltage, -current, allow_gain=True)
    assert sparam.to_db(flipped)[0] == pytest.approx(9.542, abs=1e-3)


def test_rc_port_over_band():
    frequency = np.linspace(1e9, 10e9, 91)
    voltage, current, impedance = rc_port(frequency)
    expected = (impedance - 50) / (impedance + 50)
    np.testing.assert_allclose(sparam.s11(voltage, current), expected, rtol=1e-12)

    # The capacitor makes the match worst at the low band edge.
    worst, at = sparam.worst_s11_db(frequency, voltage, current, 2e9, 8e9)
    assert at == pytest.approx(2e9)
    assert worst == pytest.approx(20 * np.log10(abs(expected[10])), abs=1e-9)


def test_band_edge_between_points():
    frequency = np.array([1e9, 2e9, 3e9])
    worst, at = sparam.worst_in_band(frequency, np.array([-5.0, -20.0, -30.0]), 1.5e9, 3e9)
    assert (worst, at) == (pytest.approx(-12.5), pytest.approx(1.5e9))


def test_band_not_covered():
    frequency = np.linspace(1e9, 10e9, 10)
    voltage, current, _ = rc_port(frequency)
    with pytest.raises(MeasurementError, match="cover"):
        sparam.worst_s11_db(frequency, voltage, current, 0.5e9, 8e9)


def test_differential_port():
    frequency = np.linspace(1e9, 10e9, 10)
    side = 40.0 + 10j
    current = np.full(frequency.shape, 1e-3, dtype=complex)
    differential_voltage = 2 * side * current
    reflection = sparam.differential_s11(differential_voltage / 2, -differential_voltage / 2,
                                         current, -current, z0_per_side=50.0)
    np.testing.assert_allclose(reflection, (2 * side - 100) / (2 * side + 100), rtol=1e-12)
