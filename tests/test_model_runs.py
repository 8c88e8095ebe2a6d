import json
import math

import numpy as np
import pytest

from meas import MeasurementError, model_runs, spectrum
from meas.model import PARAMETERS

LOAD = 100.0
LO = 6.5e9
PAIR = (250e6, 260e6)
WINDOW = (0.0, 100e-9)


def peak(power_dbm):
    return math.sqrt(2 * LOAD * 1e-3 * 10 ** (power_dbm / 10))


def record(lines, stop, step):
    time = np.linspace(0.0, stop, round(stop / step) + 1)
    signal = sum(peak(power) * np.cos(2 * np.pi * frequency * time + 0.3 * index)
                 for index, (frequency, power) in enumerate(lines))
    return time, signal


def two_tone_record(upper=-24.0, products=(-62.0, -60.0), lower=-14.0, lower_products=(-80.0, -80.0)):
    # the lower sideband is 10 dB stronger and far more linear, so reading it by mistake shows
    lines = [(LO + 250e6, upper), (LO + 260e6, upper), (LO + 240e6, products[0]), (LO + 270e6, products[1]),
             (LO - 250e6, lower), (LO - 260e6, lower), (LO - 240e6, lower_products[0]), (LO - 270e6, lower_products[1]),
             (LO, -55.0)]
    return record(lines, WINDOW[1], 1e-12)


def test_two_tone_known_intercept():
    result = model_runs.two_tone(*two_tone_record(), LO, PAIR, -20.0, WINDOW)
    assert result.output_mean_dbm == pytest.approx(-24.0, abs=0.01)
    assert result.gain_db == pytest.approx(-4.0, abs=0.01)
    assert result.im3_dbc == pytest.approx(-36.0, abs=0.01)
    assert result.oip3_dbm == pytest.approx(-6.0, abs=0.01)
    assert result.iip3_dbm == pytest.approx(-2.0, abs=0.01)


def test_two_tone_doubled_products_lower_the_intercept_by_3db():
    base = model_runs.two_tone(*two_tone_record(), LO, PAIR, -20.0, WINDOW)
    doubled = model_runs.two_tone(*two_tone_record(products=(-62.0 + 6.02, -60.0 + 6.02)), LO, PAIR, -20.0, WINDOW)
    assert base.oip3_dbm - doubled.oip3_dbm == pytest.approx(3.01, abs=0.01)


def test_two_tone_without_wanted_tones_is_refused():
    with pytest.raises(MeasurementError, match="above the wanted tones"):
        model_runs.two_tone(*two_tone_record(upper=-70.0), LO, PAIR, -20.0, WINDOW)


def test_two_tone_garbled_record():
    time, signal = two_tone_record()
    signal[100] = np.nan
    with pytest.raises(MeasurementError):
        model_runs.two_tone(time, signal, LO, PAIR, -20.0, WINDOW)


def test_im3_slope_of_a_cubic():
    high = model_runs.two_tone(*two_tone_record(), LO, PAIR, -20.0, WINDOW)
    low = model_runs.two_tone(*two_tone_record(upper=-34.0, products=(-92.0, -90.0)), LO, PAIR, -30.0, WINDOW)
    assert model_runs.im3_slope(high, low) == pytest.approx(3.0, abs=0.01)
    assert high.im3_dbc - low.im3_dbc == pytest.approx(20.0, abs=0.02)


SPACING = model_runs.SPACING_HZ
SMALL_LO = 100 * SPACING
TONES = np.arange(3, 8) * SPACING
UPPER = np.array([-44.0, -44.5, -43.8, -44.2, -44.0])


def multitone_record(upper=UPPER, carrier=-60.0):
    lines = [(SMALL_LO + frequency, power) for frequency, power in zip(TONES, upper)]
    lines += [(SMALL_LO - frequency, power - 20.0) for frequency, power in zip(TONES, upper)]
    # one image tone stands out, and one product lands above the band
    lines[5 + 2] = (SMALL_LO - TONES[2], -50.0)
    lines += [(SMALL_LO, carrier), (SMALL_LO + 9 * SPACING, -80.0)]
    return record(lines, 1 / SPACING, 0.02e-9)


def test_multitone_known_tones():
    result = model_runs.multitone(*multitone_record(), SMALL_LO, TONES, -40.0, (0.0, 1 / SPACING))
    mean_tone = 10 * np.log10(np.mean(10 ** (UPPER / 10)))
    np.testing.assert_allclose(result.upper_dbm, UPPER, atol=0.01)
    np.testing.assert_allclose(result.gain_db, UPPER + 40.0, atol=0.01)
    assert result.ripple_db == pytest.approx(0.7, abs=0.01)
    assert result.mean_gain_db == pytest.approx(np.mean(UPPER) + 40.0, abs=0.01)
    assert result.mean_tone_dbm == pytest.approx(mean_tone, abs=0.01)
    assert result.carrier_dbm - result.mean_tone_dbm == pytest.approx(-60.0 - mean_tone, abs=0.01)
    assert result.carrier_dbm - result.total_dbm == pytest.approx(-60.0 - mean_tone - 10 * np.log10(5), abs=0.01)
    assert result.worst_lower_hz == pytest.approx(SMALL_LO - TONES[2])
    assert result.worst_lower_dbm == pytest.approx(-50.0, abs=0.01)
    assert result.regrowth_dbc == pytest.approx(-80.0 - mean_tone, abs=0.05)


def test_multitone_doubled_carrier_reads_6db_up():
    base = model_runs.multitone(*multitone_record(), SMALL_LO, TONES, -40.0, (0.0, 1 / SPACING))
    doubled = model_runs.multitone(*multitone_record(carrier=-60.0 + 6.02), SMALL_LO, TONES, -40.0, (0.0, 1 / SPACING))
    assert doubled.carrier_dbm - base.carrier_dbm == pytest.approx(6.02, abs=0.01)


def test_multitone_window_off_the_tone_grid():
    with pytest.raises(MeasurementError, match="integer"):
        model_runs.multitone(*multitone_record(), SMALL_LO, TONES, -40.0, (0.0, 0.9 / SPACING))


def test_tone_plan():
    frequencies, phases = model_runs.tone_plan()
    assert frequencies.size == 121
    assert frequencies[0] == pytest.approx(12.375e6)
    assert frequencies[-1] == pytest.approx(507.375e6)
    np.testing.assert_array_equal(phases, model_runs.tone_plan()[1])


def test_emf_of_minus_20_dbm():
    assert model_runs.emf_volts(-20.0) == pytest.approx(44.72e-3, abs=0.01e-3)


def third_order(p1db_dbm, gain=-4.0):
    cubic = (1 - 10 ** (-1 / 20)) / peak(p1db_dbm) ** 2

    def output_dbm(level):
        amplitude = peak(level)
        return float(spectrum.dbm(10 ** (gain / 20) * (amplitude - cubic * amplitude ** 3), LOAD))
    return output_dbm


def test_compression_sweep_stops_three_steps_past_1db():
    levels = []
    measure = third_order(-12.3)

    def output_dbm(level):
        levels.append(level)
        return measure(level)
    sweep = model_runs.compression_sweep(output_dbm)
    assert not sweep.bound
    assert sweep.p1db_dbm == pytest.approx(-12.3, abs=0.1)
    assert levels == list(range(-30, -12 + 4))
    assert sweep.gains[0] == pytest.approx(measure(-30.0) + 30.0)


def test_compression_sweep_that_never_compresses():
    sweep = model_runs.compression_sweep(lambda level: level + 3.0, top_dbm=-20.0)
    assert sweep.bound
    assert sweep.levels[-1] == -20.0


def test_compression_sweep_expansion():
    # the gain rises 0.2 dB up to -20 dBm and then falls away quadratically
    def output_dbm(level):
        return level + 0.02 * (min(level, -20.0) + 30.0) - 0.1 * max(0.0, level + 20.0) ** 2
    sweep = model_runs.compression_sweep(output_dbm)
    assert sweep.largest_rise_db == pytest.approx(0.2)
    assert sweep.p1db_dbm == pytest.approx(-16.5, abs=0.2)


def test_transistor_sweep_without_records(tmp_path):
    with pytest.raises(MeasurementError, match="no p1db"):
        model_runs.transistor_sweep(tmp_path)


def test_transistor_sweep_garbled_record(tmp_path):
    (tmp_path / "p1db_-30.raw").write_bytes(b"Title: x\nNo. Variables: three\n")
    with pytest.raises(MeasurementError):
        model_runs.transistor_sweep(tmp_path)


def test_transistor_sweep_stray_file(tmp_path):
    (tmp_path / "p1db_full.raw").write_bytes(b"")
    with pytest.raises(MeasurementError, match="not a level"):
        model_runs.transistor_sweep(tmp_path)


def fit_folder(tmp_path, params):
    (tmp_path / "model_parameters.json").write_text(json.dumps(params))
    (tmp_path / "model_record.json").write_text(json.dumps({"supply_v": 1.2}))
    return tmp_path


def test_fitted_reads_a_complete_fit(tmp_path):
    params = {name: 1.0 for name in PARAMETERS}
    assert model_runs.fitted(fit_folder(tmp_path, params)) == (params, 1.2)


def test_fitted_missing_parameter(tmp_path):
    params = {name: 1.0 for name in PARAMETERS if name != "gm"}
    with pytest.raises(MeasurementError, match="gm"):
        model_runs.fitted(fit_folder(tmp_path, params))


def test_fitted_garbled_or_missing(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        model_runs.fitted(tmp_path)
    (tmp_path / "model_parameters.json").write_text("{not json")
    (tmp_path / "model_record.json").write_text("{}")
    with pytest.raises(MeasurementError, match="garbled"):
        model_runs.fitted(tmp_path)


def test_trim_code_and_settling():
    params = {"ioff": 10.8e-6, "istep": 21.6e-6 * 1.001, "rbias": 1885.0, "clo": 1.355e-12, "cgate": 0.15e-12}
    assert model_runs.trim_code(params) == 16
    assert model_runs.trim_code(params | {"ioff": 1e-3}) == 0
    assert model_runs.settling_s(params) == pytest.approx(20e-9)
