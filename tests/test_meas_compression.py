import numpy as np
import pytest

from meas import MeasurementError, compression

LOAD = 50.0
SWEEP = np.array([-30.0] + list(range(-22, -9)), dtype=float)


def amplitude(power_dbm):
    return np.sqrt(2 * LOAD * 1e-3 * 10 ** (power_dbm / 10))


def power_dbm(peak):
    return 10 * np.log10(peak ** 2 / (2 * LOAD) / 1e-3)


def third_order(input_dbm, p1db_dbm, gain=10.0):
    # out = G (a - c a^3) is exactly 1 dB compressed at a1 when c a1^2 = 1 - 10^(-1/20).
    cubic = (1 - 10 ** (-1 / 20)) / amplitude(p1db_dbm) ** 2
    peak = amplitude(input_dbm)
    return power_dbm(gain * (peak - cubic * peak ** 3))


def test_known_third_order_curve():
    result = compression.input_p1db(SWEEP, third_order(SWEEP, -15.3))
    assert result == pytest.approx(-15.3, abs=0.2)


def test_never_compresses():
    with pytest.raises(MeasurementError, match="never falls"):
        compression.input_p1db(SWEEP, SWEEP + 20.0)


def test_compression_just_short_of_1db():
    # A true P1dB of -9.6 dBm lies beyond the sweep, so the last point must not pass.
    output = third_order(SWEEP, -9.6)
    assert (output[0] - SWEEP[0]) - (output[-1] - SWEEP[-1]) < 1.0
    with pytest.raises(MeasurementError):
        compression.input_p1db(SWEEP, output)


def test_reference_point_missing():
    with pytest.raises(MeasurementError, match="reference"):
        compression.input_p1db(SWEEP[1:], third_order(SWEEP[1:], -15.3))


def test_bound_when_the_sweep_ends_first():
    # P1dB beyond the sweep: the sweep's last level comes back, marked as a lower bound
    assert compression.input_p1db_or_bound(SWEEP, third_order(SWEEP, -9.6)) == (-10.0, True)


def test_bound_form_finds_a_crossing_inside_the_sweep():
    result, bound = compression.input_p1db_or_bound(SWEEP, third_order(SWEEP, -15.3))
    assert not bound
    assert result == pytest.approx(-15.3, abs=0.2)


BENCH_SWEEP = np.array([-30.0] + list(range(-18, -9, 2)), dtype=float)


def test_two_db_grid_near_the_limit():
    # the bench steps 2 dB from -18 dBm; a true P1dB near the -16 dBm limit must still come back within 0.2 dB
    for true_p1db in (-17.5, -17.0, -16.0, -15.0):
        assert compression.input_p1db(BENCH_SWEEP, third_order(BENCH_SWEEP, true_p1db)) == pytest.approx(true_p1db, abs=0.2)


def test_point_below_the_grid_still_fails_the_row():
    # a 1 dB point between the -30 dBm reference and -18 dBm is read coarsely, but under -16 dBm
    result = compression.input_p1db(BENCH_SWEEP, third_order(BENCH_SWEEP, -20.0))
    assert -30.0 < result < -16.0


@pytest.mark.parametrize("start, end", [(-5.0, -4.32), (-4.32, -5.0)])
def test_gain_change_keeps_its_sign(start, end):
    # gain on a straight line in level from -30 to -16 dBm, flat beyond
    gains = np.interp(BENCH_SWEEP, [-30.0, -16.0], [start, end])
    assert compression.gain_change(BENCH_SWEEP, BENCH_SWEEP + gains) == pytest.approx(end - start, abs=1e-9)


def test_gain_change_reads_the_levels_not_the_ends():
    # a rise at -16 dBm that has turned into a loss by -10 dBm reads as the rise
    gains = np.where(BENCH_SWEEP == -16.0, -4.5, np.where(BENCH_SWEEP > -16.0, -5.5, -5.0))
    assert compression.gain_change(BENCH_SWEEP, BENCH_SWEEP + gains) == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("missing", [-30.0, -16.0])
def test_gain_change_needs_both_levels(missing):
    keep = BENCH_SWEEP != missing
    with pytest.raises(MeasurementError, match="not in the sweep"):
        compression.gain_change(BENCH_SWEEP[keep], BENCH_SWEEP[keep] - 5.0)


def test_gain_change_rejects_a_garbled_sweep():
    output = BENCH_SWEEP - 5.0
    output[3] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        compression.gain_change(BENCH_SWEEP, output)
    with pytest.raises(MeasurementError, match="equal length"):
        compression.gain_change(BENCH_SWEEP, output[:-1])
