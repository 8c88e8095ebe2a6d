import subprocess

import numpy as np
import pytest

from meas import MeasurementError, raw, spectrum


def uneven_time(stop, largest_step, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.0, int(2 * stop / largest_step)) * largest_step
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def amplitude_for(dbm, load_ohm):
    return np.sqrt(2 * load_ohm * 1e-3 * 10 ** (dbm / 10))


def test_dbm_of_peak_amplitude():
    assert spectrum.dbm(1.0, 50.0) == pytest.approx(10.0)
    assert spectrum.dbm(amplitude_for(-13.0, 100.0), 100.0) == pytest.approx(-13.0)


def test_known_tone_on_uneven_steps():
    frequency = 1.3e9
    time = uneven_time(12e-9, 1 / frequency / 25)
    signal = (0.5 + 0.3162 * np.cos(2 * np.pi * frequency * time + np.radians(30))
              + 0.1 * np.cos(2 * np.pi * 2 * frequency * time))
    t0 = 2e-9
    t1 = t0 + 10 / frequency

    amplitude, phase = spectrum.tone(time, signal, frequency, t0, t1)
    assert 20 * np.log10(amplitude / 0.3162) == pytest.approx(0.0, abs=0.1)
    assert phase == pytest.approx(30.0, abs=1.0)

    frequencies, amplitudes = spectrum.line_spectrum(time, signal, t0, t1, 3e9)
    assert frequencies[np.argmax(amplitudes)] == pytest.approx(frequency)
    assert np.sort(amplitudes)[-2] == pytest.approx(0.1, rel=0.02)


def test_window_checks():
    frequency = 1e9
    time = uneven_time(10e-9, 1 / frequency / 25)
    signal = np.sin(2 * np.pi * frequency * time)
    end = time[-1]

    with pytest.raises(MeasurementError, match="outside"):
        spectrum.tone(time, signal, frequency, end - 5e-9, end + 1e-9)
    with pytest.raises(MeasurementError, match="outside"):
        spectrum.tone(time, signal, frequency, -1e-9, 4e-9)
    with pytest.raises(MeasurementError, match="shorter"):
        spectrum.tone(time, signal, 1e8, 1e-9, 3e-9)
    with pytest.raises(MeasurementError, match="not an integer"):
        spectrum.tone(time, signal, frequency, 1e-9, 3.5e-9)
    with pytest.raises(MeasurementError, match="not after"):
        spectrum.tone(time, signal, frequency, 3e-9, 1e-9)
    with pytest.raises(MeasurementError, match="too coarse"):
        spectrum.tone(time, signal, 8e9, 1e-9, 3e-9)


def mixer_output(upper_dbm, lower_dbm, carrier_dbm, load_ohm, f_lo, f_if, time):
    differential = (
        amplitude_for(upper_dbm, load_ohm) * np.cos(2 * np.pi * (f_lo + f_if) * time + 0.3)
        + amplitude_for(lower_dbm, load_ohm) * np.cos(2 * np.pi * (f_lo - f_if) * time - 1.1)
        + amplitude_for(carrier_dbm, load_ohm) * np.cos(2 * np.pi * f_lo * time))
    common = 0.9 + 0.05 * np.cos(2 * np.pi * 2 * f_lo * time)
    return common + differential / 2, common - differential / 2


@pytest.mark.parametrize("upper_dbm, lower_dbm", [(-10.0, -25.0), (-25.0, -10.0)])
def test_sidebands_told_apart(upper_dbm, lower_dbm):
    f_lo, f_if, load = 6.5e9, 500e6, 100.0
    time = uneven_time(7e-9, 1 / (2 * f_lo) / 20)
    out_p, out_n = mixer_output(upper_dbm, lower_dbm, -40.0, load, f_lo, f_if, time)

    result = spectrum.mixer_tones(time, out_p, out_n, f_lo, f_if, 2e-9, 6e-9, load)
    assert result.upper_dbm == pytest.approx(upper_dbm, abs=0.1)
    assert result.lower_dbm == pytest.approx(lower_dbm, abs=0.1)
    assert result.carrier_dbm == pytest.approx(-40.0, abs=0.1)
    assert result.image_dbc == pytest.approx(lower_dbm - upper_dbm, abs=0.1)
    assert result.carrier_dbc == pytest.approx(-40.0 - upper_dbm, abs=0.1)

    lower = spectrum.mixer_tones(time, out_p, out_n, f_lo, f_if, 2e-9, 6e-9, load, wanted="lower")
    assert lower.image_dbc == pytest.approx(upper_dbm - lower_dbm, abs=0.1)


MULTIPLIER = """ideal multiplier
vlo lo 0 sin(0 1 6.5g)
vif if 0 sin(0 0.2 500meg)
bp outp 0 v=0.5*v(lo)*v(if)
bn outn 0 v=-0.5*v(lo)*v(if)
.control
set num_threads=1
set filetype=binary
tran 1p 6n 0 5p
write product.raw v(outp) v(outn)
.endc
.end
"""


def test_ngspice_multiplier(tmp_path):
    (tmp_path / "multiplier.cir").write_text(MULTIPLIER)
    run = subprocess.run(["ngspice", "-b", "multiplier.cir"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    data = raw.read(tmp_path / "product.raw")

    # The product of 1 V and 0.2 V sines puts 0.1 V in each sideband.
    result = spectrum.mixer_tones(data["time"], data["v(outp)"], data["v(outn)"],
                                  6.5e9, 500e6, 2e-9, 6e-9, 100.0)
    expected = spectrum.dbm(0.1, 100.0)
    assert result.upper_dbm == pytest.approx(expected, abs=0.1)
    assert result.lower_dbm == pytest.approx(expected, abs=0.1)
    assert result.carrier_dbc < -60
