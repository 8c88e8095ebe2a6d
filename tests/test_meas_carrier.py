import pytest

from meas.carrier import code_lines, null_code
from meas.errors import MeasurementError


def swing_log(swings):
    return "\n".join(f"calibration_swing_code{code} = {value:.6e} 0.0" for code, value in enumerate(swings))


@pytest.mark.parametrize("sign", [1, -1])
def test_null_is_the_code_nearest_zero_either_slope(sign):
    # zero crossing at code 20.3, so code 20 is nearest
    swings = [sign * 0.004 * (code - 20.3) for code in range(32)]
    code, found = null_code(swing_log(swings))
    assert code == 20
    assert found[20] == pytest.approx(swings[20])


def test_null_at_the_end_of_the_range():
    swings = [0.004 * (code + 3.0) for code in range(32)]
    assert null_code(swing_log(swings))[0] == 0


def test_non_monotonic_swing_fails():
    swings = [0.004 * (code - 10) for code in range(32)]
    swings[5], swings[6] = swings[6], swings[5]
    with pytest.raises(MeasurementError):
        null_code(swing_log(swings))


def test_missing_code_fails():
    text = "\n".join(line for line in swing_log([0.004 * code for code in range(32)]).splitlines() if "code7 " not in line)
    with pytest.raises(MeasurementError):
        null_code(text)


def test_code_bits_offset_binary():
    assert code_lines(16) == ["alterparam code4=1", "alterparam code3=0", "alterparam code2=0", "alterparam code1=0", "alterparam code0=0"]
    assert code_lines(11) == ["alterparam code4=0", "alterparam code3=1", "alterparam code2=0", "alterparam code1=1", "alterparam code0=1"]
