import pytest

import numpy as np

from meas.carrier import code_lines, neighbour, null_code, split, worse_suppression
from meas.errors import MeasurementError


def swing_log(swings):
    return "\n".join(f"calibration_swing_code{code} = {value:.6e} 0.0" for code, value in swings.items())


def bisected(swings):
    """The codes that the calibration deck visits: both ends, then the bisection."""
    visited = {0: swings[0], 31: swings[31]}
    low, high = 0, 31
    while high - low > 1:
        middle = (low + high) // 2
        visited[middle] = swings[middle]
        if swings[middle] * swings[low] > 0:
            low = middle
        else:
            high = middle
    return visited


@pytest.mark.parametrize("sign", [1, -1])
def test_null_is_the_code_nearest_zero_either_slope(sign):
    # zero crossing at code 20.3, so code 20 is nearest
    swings = [sign * 0.004 * (code - 20.3) for code in range(32)]
    code, found, step = null_code(swing_log(bisected(swings)))
    assert code == 20
    assert found[20] == pytest.approx(swings[20])
    assert step == pytest.approx(0.004)


def test_nearer_code_above_the_crossing():
    swings = [0.004 * (code - 9.7) for code in range(32)]
    assert null_code(swing_log(bisected(swings)))[0] == 10


def test_null_at_the_end_of_the_range():
    swings = [0.004 * (code + 3.0) for code in range(32)]
    assert null_code(swing_log(bisected(swings)))[0] == 0
    assert null_code(swing_log(bisected([-value for value in swings])))[0] == 0


def test_non_monotonic_swing_fails():
    swings = {code: 0.004 * (code - 10) for code in (0, 15, 7, 8, 31)}
    swings[15], swings[7] = swings[7], swings[15]
    with pytest.raises(MeasurementError):
        null_code(swing_log(swings))


def test_missing_end_code_fails():
    swings = bisected([0.004 * (code - 12.2) for code in range(32)])
    del swings[31]
    with pytest.raises(MeasurementError):
        null_code(swing_log(swings))


def test_no_adjacent_pair_across_the_null_fails():
    swings = {code: 0.004 * (code - 12.2) for code in (0, 7, 15, 31)}
    with pytest.raises(MeasurementError):
        null_code(swing_log(swings))


def test_code_bits_offset_binary():
    assert code_lines(16) == ["alterparam code4=1", "alterparam code3=0", "alterparam code2=0", "alterparam code1=0", "alterparam code0=0"]
    assert code_lines(11) == ["alterparam code4=0", "alterparam code3=1", "alterparam code2=0", "alterparam code1=1", "alterparam code0=1"]


@pytest.mark.parametrize("beside", [12, 14])
def test_split_of_a_known_carrier(beside):
    # the use null lies 0.3 step below code 13, and 0.1 step of carrier stays in quadrature
    step = 0.03 * np.exp(0.7j)
    def ratio(code):
        return step * (code - 12.7 + 0.1j)
    found, in_phase, quadrature = split(ratio(13), ratio(beside), (13, beside))
    assert found == pytest.approx(step)
    assert in_phase == pytest.approx(0.3)
    assert quadrature == pytest.approx(0.1)


def test_split_sign_follows_the_null_side():
    step = -0.02 + 0.01j
    _, in_phase, quadrature = split(step * -0.4, step * 0.6, (20, 21))
    assert in_phase == pytest.approx(-0.4)
    assert quadrature == pytest.approx(0.0, abs=1e-12)


def test_split_without_a_step_fails():
    with pytest.raises(MeasurementError):
        split(0.01 + 0.0j, 0.01 + 0.0j, (10, 11))


def test_neighbour_towards_the_calibration_null():
    assert neighbour(13, 0.3) == 12
    assert neighbour(13, -0.3) == 14
    assert neighbour(0, 0.4) == 1
    assert neighbour(31, -0.4) == 30


def test_summed_refuses_a_branch_that_reads_zero():
    from meas.carrier import summed
    plot = {"i(@n.a[ids])": np.array([1e-3, 2e-3]), "i(@n.b[ids])": np.zeros(2)}
    assert summed(plot, ["+@n.a[ids]", "-@n.b[ids]"]) == pytest.approx([1e-3, 2e-3])
    with pytest.raises(MeasurementError):
        summed(plot, ["+@n.b[ids]"])


def test_both_mos_types_are_probed_as_osdi_instances():
    from meas.probes import Device
    assert Device("xdut.xcore.xinj.xm7", "sg13_lv_pmos", "d1p", "pb_inj", "vdd").current == \
        "@n.xdut.xcore.xinj.xm7.nsg13_lv_pmos[ids]"
    assert Device("xdut.xcore.xgm.xm1", "sg13_lv_nmos", "d1p", "ifp", "vss").current == \
        "@n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[ids]"


def current_log(currents):
    return "\n".join(f"quad_current_code{code} = {value:.6e} 0" for code, value in currents.items())


def test_quad_current_reading_read_apart_from_the_swing():
    # the swing crosses at 20.3 and the quad current at 19.4, so the readings pick codes 20 and 19
    swings = [0.004 * (code - 20.3) for code in range(32)]
    currents = [-22e-6 * (code - 19.4) for code in range(32)]
    log = swing_log(bisected(swings)) + "\n" + current_log(bisected(currents))
    assert null_code(log)[0] == 20
    code, found, step = null_code(log, "quad_current")
    assert code == 19
    assert found[19] == pytest.approx(currents[19])
    assert step == pytest.approx(22e-6)


def test_missing_quad_current_reading_fails():
    log = swing_log(bisected([0.004 * (code - 20.3) for code in range(32)]))
    with pytest.raises(MeasurementError):
        null_code(log, "quad_current")


def test_quad_current_read_twice_fails():
    currents = bisected([-22e-6 * (code - 19.4) for code in range(32)])
    with pytest.raises(MeasurementError):
        null_code(current_log(currents) + "\n" + current_log({19: currents[19]}), "quad_current")


@pytest.mark.parametrize("order", [1, -1])
def test_worse_reading_in_either_order(order):
    # 0.02 is 33.98 dBc and 0.01j is 40 dBc; the worse is the larger ratio whichever comes first
    pair = (0.02 + 0.0j, 0.01j)[::order]
    assert worse_suppression(*pair) == pytest.approx(33.979, abs=1e-3)


def test_worse_reading_of_equal_codes():
    assert worse_suppression(0.01 + 0.01j, 0.01 + 0.01j) == pytest.approx(36.99, abs=1e-2)


def test_worse_reading_refuses_a_missing_carrier():
    with pytest.raises(MeasurementError):
        worse_suppression(0.01, 0.0)
    with pytest.raises(MeasurementError):
        worse_suppression()
