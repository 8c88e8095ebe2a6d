"""Two-tone, multitone and compression runs on the fitted Verilog-A model, and compression on the transistors."""

import json
import math
import re
import resource
import shutil
import sys
import textwrap
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import compression, ngspice, post, raw, spectrum
from .carrier import value
from .errors import MeasurementError, command
from .model import PARAMETERS, model_card

ROOT = post.ROOT
RUNS = ROOT / "build" / "model-runs"
FIT = RUNS / "fit" / "spec" / "model" / "tt"
FIT_COMMAND = "signoff sim signoff/mixer.toml model --corner tt --out build/model-runs/fit"
TRANSISTOR_COMMAND = "signoff sim studies/compression.toml p1db_full --corner tt --out build/compression"
TRANSISTORS = ROOT / "build" / "compression" / "spec" / "p1db_full" / "tt"
OSDI = ROOT / "build" / "model" / "mixer.osdi"
# the options of signoff/mixer.toml, so that these runs match the fit bench's own model run
OPTIONS = "method=gear reltol=1e-4 klu noopiter"

SOURCE_OHM = 50.0
LOAD_OHM = post.LOAD_OHM
LO_HZ = 6.5e9
TWO_TONE_HZ = (250e6, 260e6)
TWO_TONE_WINDOW_S = 100e-9
TWO_TONE_LEVELS_DBM = (-20.0, -30.0)
SPACING_HZ = 4.125e6
BAND_HZ = (10e6, 510e6)
# the nearest multiple of the tone spacing to 6.5 GHz, so that the window holds whole LO periods
MULTITONE_LO_HZ = 1576 * SPACING_HZ
MULTITONE_DBM = -20.0
SEED = 1
UNUSED_BINS = 10
COMPRESSION_IF_HZ = 500e6
COMPRESSION_WINDOW_S = 4e-9
# settling, in time constants of the LO gate's bias network, the longest on the way to the output
TIME_CONSTANTS = 7


# inputs

def fitted(folder=FIT):
    """Fitted parameters and supply of a model bench run."""
    try:
        params = json.loads((folder / "model_parameters.json").read_text())
        supply = float(json.loads((folder / "model_record.json").read_text())["supply_v"])
    except OSError as error:
        raise MeasurementError(f"cannot read the fit in {folder} ({error.strerror}); run {FIT_COMMAND}") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError):
        raise MeasurementError(f"the fit in {folder} is garbled") from None
    missing = [name for name in PARAMETERS if not isinstance(params.get(name), (int, float))]
    if missing:
        raise MeasurementError(f"the fit in {folder} lacks {', '.join(missing)}")
    return params, supply


def fit_summary(folder=FIT):
    try:
        text = (folder / "command.log").read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"cannot read {folder / 'command.log'} ({error.strerror})") from None
    return {name: value(text, name) for name in ("model_gain_db", "transistor_gain_db")}


def trim_code(params):
    return int(min(31, max(0, round(16 - params["ioff"] / params["istep"]))))


def lo_time_constant(params):
    return params["rbias"] * (params["clo"] + params["cgate"])


def settling_s(params):
    return math.ceil(TIME_CONSTANTS * lo_time_constant(params) / 1e-9) * 1e-9


def emf_volts(available_dbm):
    """Peak EMF a side of the antiphase IF sources, each behind 50 ohm, for an available power."""
    return math.sqrt(4 * SOURCE_OHM * 1e-3 * 10 ** (available_dbm / 10))


def tone_plan(seed=SEED):
    """Tone frequencies k times the spacing inside the band, and their phases."""
    first = math.ceil(BAND_HZ[0] / SPACING_HZ)
    last = math.floor(BAND_HZ[1] / SPACING_HZ)
    frequencies = np.arange(first, last + 1) * SPACING_HZ
    phases = np.random.default_rng(seed).uniform(0, 2 * math.pi, frequencies.size)
    return frequencies, phases


# decks

def tone_sources(emf, frequencies, phases):
    """The tones enter as Norton currents across the fixture's 50 ohm source resistors, with its own
    sine at zero, so that benches/ports.inc stays as it is. One node carries their sum."""
    terms = [f"sin({2 * math.pi * frequency:.12g}*time+{phase:.9f})" for frequency, phase in zip(frequencies, phases)]
    lines = [f"btones tones 0 v = {emf:.9g}*("]
    for start in range(0, len(terms), 4):
        lines.append("+ " + "+".join(terms[start:start + 4]) + ("" if start + 4 >= len(terms) else "+"))
    lines[-1] += ")"
    return lines + ["bifp ifcm ifp i = v(tones)/{if_rsource}", "bifn ifcm ifn i = -v(tones)/{if_rsource}"]


def model_deck(params, supply, stem, stop_s, f_lo, if_emf=0.0, sources=()):
    return "\n".join([
        f"* model runs: {stem}",
        f".param vdd={supply:.6g}",
        f".option {OPTIONS}",
        f'.include "{ROOT}/benches/ports.inc"',
        model_card(params, trim_code(params)),
        "vsupply vdd 0 {vdd}",
        "nmixer ifp ifn vcm_if lop lon rfp rfn vdd 0 mixer_fitted",
        *sources,
        ".control",
        f"pre_osdi {OSDI}",
        "set num_threads=1", "set filetype=binary",
        f"alterparam f_lo={f_lo:.12g}", f"alterparam f_if={COMPRESSION_IF_HZ:.12g}", f"alterparam if_emf={if_emf:.9g}",
        "reset", "save time v(rfout)", f"tran 2p {stop_s:.12g} 0 2p", f"write {stem}.raw",
        ".endc", ".end", ""])


def fresh_folder(name):
    folder = RUNS / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


class Runner:
    def __init__(self):
        self.wall = 0.0
        self.cpu = 0.0

    def run(self, folder, stem, text):
        start_wall = clock.monotonic()
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        start_cpu = usage.ru_utime + usage.ru_stime
        ngspice.run(folder, stem, text)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.wall += clock.monotonic() - start_wall
        self.cpu += usage.ru_utime + usage.ru_stime - start_cpu
        plot = raw.read(folder / f"{stem}.raw").plot("transient")
        return np.asarray(plot["time"], dtype=float), np.asarray(plot["v(rfout)"], dtype=float)


# measurements

@dataclass(frozen=True)
class TwoTone:
    available_dbm: float
    output_dbm: tuple
    im3_dbm: tuple
    output_mean_dbm: float
    gain_db: float
    im3_dbc: float
    oip3_dbm: float
    iip3_dbm: float


def two_tone(time, signal, f_lo, f_if, available_dbm, window, load_ohm=LOAD_OHM):
    """Upper-sideband tones at f_lo + f_if and their third-order products, available_dbm a tone in."""
    low, high = sorted(f_if)
    spacing = high - low
    frequencies = [f_lo + low, f_lo + high, f_lo + low - spacing, f_lo + high + spacing]
    powers = spectrum.dbm(spectrum.tones(time, signal, frequencies, *window), load_ohm)
    wanted, products = powers[:2], powers[2:]
    if not np.all(np.isfinite(powers)):
        raise MeasurementError("a tone or third-order product is exactly zero")
    output = float(np.mean(wanted))
    im3 = float(np.max(products)) - output
    if im3 >= 0:
        raise MeasurementError(f"the third-order products are {im3:.1f} dB above the wanted tones")
    oip3 = output - im3 / 2
    gain = output - available_dbm
    return TwoTone(available_dbm, tuple(float(value) for value in wanted), tuple(float(value) for value in products),
                   output, gain, im3, oip3, oip3 - gain)


def im3_slope(high, low):
    """dB of third-order product per dB of drive between two two-tone results (3 for a cubic)."""
    drive = high.available_dbm - low.available_dbm
    if drive == 0:
        raise MeasurementError("both two-tone runs are at the same level")
    return (max(high.im3_dbm) - max(low.im3_dbm)) / drive


@dataclass(frozen=True)
class Multitone:
    frequencies: np.ndarray
    upper_dbm: np.ndarray
    lower_dbm: np.ndarray
    gain_db: np.ndarray
    mean_gain_db: float
    ripple_db: float
    mean_tone_dbm: float
    total_dbm: float
    carrier_dbm: float
    worst_lower_hz: float
    worst_lower_dbm: float
    regrowth_dbc: float


def power_sum_dbm(values_dbm):
    return float(10 * np.log10(np.sum(10 ** (np.asarray(values_dbm) / 10))))


def multitone(time, signal, f_lo, frequencies, available_dbm, window, load_ohm=LOAD_OHM):
    """Per-tone upper and lower sidebands and the carrier, available_dbm a tone in.

    The mean tone is the mean power of the upper-sideband tones and the total their summed power.
    Regrowth is the strongest line in the unused bins just above the band, against the mean tone.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2:
        raise MeasurementError("a multitone needs two or more tone frequencies")
    spacing = float(np.min(np.diff(frequencies)))
    unused = frequencies[-1] + spacing * np.arange(1, UNUSED_BINS + 1)
    lines = np.concatenate([f_lo + frequencies, f_lo - frequencies, [f_lo], f_lo + unused])
    powers = spectrum.dbm(spectrum.tones(time, signal, lines, *window), load_ohm)
    count = frequencies.size
    upper, lower, carrier, above = powers[:count], powers[count:2 * count], float(powers[2 * count]), powers[2 * count + 1:]
    if not np.all(np.isfinite(upper)):
        raise MeasurementError("an upper-sideband tone is exactly zero")

    gain = upper - available_dbm
    mean_tone = power_sum_dbm(upper) - 10 * math.log10(count)
    worst = int(np.argmax(lower))
    return Multitone(frequencies, upper, lower, gain, float(np.mean(gain)), float(np.max(gain) - np.min(gain)),
                     mean_tone, power_sum_dbm(upper), carrier, float(f_lo - frequencies[worst]), float(lower[worst]),
                     float(np.max(above)) - mean_tone)


@dataclass(frozen=True)
class Sweep:
    levels: list
    outputs: list
    p1db_dbm: float
    bound: bool
    largest_rise_db: float

    @property
    def gains(self):
        return [output - level for level, output in zip(self.levels, self.outputs)]


def sweep_result(levels, outputs, reference_dbm):
    p1db, bound = compression.input_p1db_or_bound(levels, outputs, reference_dbm=reference_dbm)
    gains = np.asarray(outputs) - np.asarray(levels)
    return Sweep(list(levels), list(outputs), p1db, bound, float(np.max(gains) - gains[0]))


def compression_sweep(output_dbm, start_dbm=-30.0, step_db=1.0, beyond=3, top_dbm=10.0):
    """Steps the available power up from start_dbm until the gain has fallen 1 dB, then beyond more
    steps; output_dbm(level) runs one level."""
    levels, outputs = [], []
    after = None
    index = 0
    while after is None or after < beyond:
        level = round(start_dbm + index * step_db, 6)
        if level > top_dbm:
            break
        levels.append(level)
        outputs.append(float(output_dbm(level)))
        if after is not None:
            after += 1
        elif (outputs[0] - levels[0]) - (outputs[-1] - level) >= 1.0:
            after = 0
        index += 1
    return sweep_result(levels, outputs, start_dbm)


def level_name(level):
    return f"{abs(level):g}" if level <= 0 else f"plus{level:g}"


def transistor_sweep(folder):
    """Upper-sideband output at each level of a p1db_full run, each level's IF common mode checked,
    and the LO common-mode servo's output (V) and its drift over the window (mV)."""
    if abs(post.if_available_dbm() + 20.0) > 0.05:
        raise MeasurementError("the fixture's IF source is not -20 dBm")
    levels = []
    for path in Path(folder).glob("p1db_*.raw"):
        try:
            levels.append(int(path.stem.split("_", 1)[1]))
        except ValueError:
            raise MeasurementError(f"{path}: not a level's record") from None
    if not levels:
        raise MeasurementError(f"{folder}: no p1db_LEVEL.raw records")
    levels.sort()
    try:
        cm_off = post.cm_off_volts(Path(folder))
    except OSError as error:
        raise MeasurementError(f"{folder}: no run log ({error.strerror})") from None
    outputs, servo = [], []
    for level in levels:
        _, _, mean, result = post.settled_tones(Path(folder) / f"p1db_{level}.raw", cm_off, f"{level_name(level)}dbm",
                                                LO_HZ, post.P1DB_WINDOW)
        outputs.append(result.upper_dbm)
        servo.append((mean["vlo_cm_v"], mean["vlo_cm_drift_mv"]))
    return [float(level) for level in levels], outputs, servo


# reports

def paragraph(*sentences):
    """Sentences filled to 115 columns, never breaking a command in backticks or a number from its unit."""
    text = re.sub(r"`[^`]*`", lambda match: match.group(0).replace(" ", "\0"), " ".join(sentences))
    text = re.sub(r"(\d|LO) (?=\+ |dBm|dBc|dB|GHz|MHz|ns|mV|V\b|s\b)", "\\1\0", text)
    text = re.sub(r"\+ (?=\d)", "+\0", text)
    return textwrap.fill(text, 115, break_on_hyphens=False).replace("\0", " ")


def fit_sentences(command_line, folder):
    summary = fit_summary()
    return (f"Made by `{command_line}` (runs in {folder.relative_to(ROOT)}), on the Verilog-A model fitted at tt by "
            f"`{FIT_COMMAND}`.",
            f"In that run the model converts 500 MHz at -20 dBm to 7 GHz with {summary['model_gain_db']:.2f} dB of gain, "
            f"against {summary['transistor_gain_db']:.2f} dB on the transistors with the extracted core.")


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def slope_sentence(slope, fall_db, drive_db):
    text = (f"Between the two levels the products move {slope:.2f} dB per dB of drive, so IM3 falls by {fall_db:.1f} dB "
            f"for {drive_db:.0f} dB less drive ({2 * drive_db:.0f} dB for a third-order product).")
    if abs(slope - 3) > 0.3:
        text += " This is not the 3:1 slope of a third-order product, so the intercept depends on the level it is read at."
    return text


def two_tone_main():
    folder = fresh_folder("two-tone")
    params, supply = fitted()
    settle = settling_s(params)
    runner = Runner()
    results = []
    for level in TWO_TONE_LEVELS_DBM:
        stem = f"two_tone_{level_name(level)}dbm"
        sources = tone_sources(emf_volts(level), TWO_TONE_HZ, (0.0, 0.0))
        time, signal = runner.run(folder, stem, model_deck(params, supply, stem, settle + TWO_TONE_WINDOW_S, LO_HZ, sources=sources))
        results.append(two_tone(time, signal, LO_HZ, TWO_TONE_HZ, level, (settle, settle + TWO_TONE_WINDOW_S)))
    high, low = results
    slope = im3_slope(high, low)
    fall = high.im3_dbc - low.im3_dbc

    for result in results:
        name = level_name(result.available_dbm)
        post.show(f"output_250_{name}dbm", result.output_dbm[0])
        post.show(f"output_260_{name}dbm", result.output_dbm[1])
        post.show(f"gain_{name}dbm_db", result.gain_db)
        post.show(f"im3_{name}dbm_dbc", result.im3_dbc)
        post.show(f"oip3_{name}dbm", result.oip3_dbm)
        post.show(f"iip3_{name}dbm", result.iip3_dbm)
    post.show("im3_slope", slope)
    post.show("im3_fall_db", fall)
    post.show("ngspice_wall_s", runner.wall)
    post.show("ngspice_cpu_s", runner.cpu)

    rows = [[f"{result.available_dbm:.0f}", f"{result.output_dbm[0]:.2f}", f"{result.output_dbm[1]:.2f}",
             f"{result.gain_db:.2f}", f"{result.im3_dbm[0]:.1f}", f"{result.im3_dbm[1]:.1f}", f"{result.im3_dbc:.1f}",
             f"{result.oip3_dbm:.1f}", f"{result.iip3_dbm:.1f}"] for result in results]
    text = [
        paragraph(*fit_sentences("make two-tone", folder)), "",
        paragraph(
            "Two IF tones at 250 and 260 MHz drive the model through the bench fixture (benches/ports.inc), with the LO at "
            f"6.5 GHz and -3 dBm and trim code {trim_code(params)}.",
            "The tones are read at LO + 250 and LO + 260 MHz and the third-order products at LO + 240 and LO + 270 MHz, "
            f"over 100 ns after {settle * 1e9:.0f} ns of settling.",
            f"That is {TIME_CONSTANTS} times the longest time constant on the model's way to the output, "
            f"{lo_time_constant(params) * 1e9:.2f} ns of the LO gate's bias network (rbias with clo and cgate).",
            "The output coupling capacitors with the balun's 1 Mohm returns are far slower, but that mode is common to both "
            "sides and the balun passes only their difference.",
            "IM3 is the worse product against the mean of the two tones, `OIP3 = Pout + (Pout - PIM3)/2` and "
            "`IIP3 = OIP3 - gain`."),
        "",
        *table(["IF a tone (dBm)", "LO+250 (dBm)", "LO+260 (dBm)", "Gain (dB)", "LO+240 (dBm)", "LO+270 (dBm)",
                "IM3 (dBc)", "OIP3 (dBm)", "IIP3 (dBm)"], rows),
        "",
        paragraph(slope_sentence(slope, fall, high.available_dbm - low.available_dbm),
                  f"The two runs took {runner.wall:.1f} s of wall time and {runner.cpu:.1f} s of CPU time in ngspice."),
    ]
    (ROOT / "doc" / "two-tone.txt").write_text("\n".join(text) + "\n")


def multitone_main():
    folder = fresh_folder("multitone")
    params, supply = fitted()
    settle = settling_s(params)
    frequencies, phases = tone_plan()
    per_tone = MULTITONE_DBM - 10 * math.log10(frequencies.size)
    window = (settle, settle + 1 / SPACING_HZ)
    runner = Runner()
    sources = tone_sources(emf_volts(per_tone), frequencies, phases)
    time, signal = runner.run(folder, "multitone", model_deck(params, supply, "multitone", window[1], MULTITONE_LO_HZ, sources=sources))
    result = multitone(time, signal, MULTITONE_LO_HZ, frequencies, per_tone, window)

    post.show("tones", frequencies.size)
    post.show("mean_gain_db", result.mean_gain_db)
    post.show("ripple_db", result.ripple_db)
    post.show("carrier_dbc_tone", result.carrier_dbm - result.mean_tone_dbm)
    post.show("carrier_dbc_total", result.carrier_dbm - result.total_dbm)
    post.show("worst_lower_mhz", result.worst_lower_hz / 1e6)
    post.show("worst_lower_dbc_tone", result.worst_lower_dbm - result.mean_tone_dbm)
    post.show("regrowth_dbc", result.regrowth_dbc)
    post.show("ngspice_wall_s", runner.wall)
    post.show("ngspice_cpu_s", runner.cpu)

    first, last = frequencies[0] / SPACING_HZ, frequencies[-1] / SPACING_HZ
    figures = [
        ["Mean per-tone gain", f"{result.mean_gain_db:.2f} dB"],
        ["In-band ripple (highest minus lowest per-tone gain)", f"{result.ripple_db:.2f} dB"],
        ["Mean upper-sideband tone", f"{result.mean_tone_dbm:.2f} dBm"],
        ["Summed upper-sideband tones", f"{result.total_dbm:.2f} dBm"],
        ["Carrier at the LO", f"{result.carrier_dbm:.1f} dBm"],
        ["Carrier against the mean tone", f"{result.carrier_dbm - result.mean_tone_dbm:.1f} dBc"],
        ["Carrier against the summed tones", f"{result.carrier_dbm - result.total_dbm:.1f} dBc"],
        ["Worst lower-sideband tone", f"{result.worst_lower_dbm:.2f} dBm at {result.worst_lower_hz / 1e6:.3f} MHz, "
                                      f"{result.worst_lower_dbm - result.mean_tone_dbm:.2f} dBc against the mean tone"],
        [f"Strongest line in the {UNUSED_BINS} unused bins above the band", f"{result.regrowth_dbc:.1f} dBc against the mean tone"],
        ["ngspice time", f"{runner.wall:.1f} s wall, {runner.cpu:.1f} s CPU ({window[1] * 1e9:.1f} ns simulated)"],
    ]
    columns = 3
    rows = []
    for start in range(0, frequencies.size, columns):
        row = []
        for index in range(start, start + columns):
            row += ([f"{frequencies[index] / 1e6:.3f}", f"{result.upper_dbm[index]:.2f}", f"{result.gain_db[index]:.2f}"]
                    if index < frequencies.size else ["", "", ""])
        rows.append(row)
    text = [
        paragraph(*fit_sentences("make multitone", folder)), "",
        paragraph(
            f"An MB-OFDM-like baseband of {frequencies.size} tones, k times 4.125 MHz for k = {first:.0f} to {last:.0f} "
            f"({frequencies[0] / 1e6:.3f} to {frequencies[-1] / 1e6:.3f} MHz), with phases drawn by numpy's "
            f"default_rng({SEED}), shares {MULTITONE_DBM:.0f} dBm of available IF power equally ({per_tone:.2f} dBm a tone).",
            f"The LO is at {MULTITONE_LO_HZ / 1e9:.3f} GHz and -3 dBm, 1576 times the tone spacing, so that the window of one "
            f"spacing period ({1e9 / SPACING_HZ:.2f} ns) holds whole periods of every line.",
            f"The window follows {settle * 1e9:.0f} ns of settling, and the trim code is {trim_code(params)}.",
            "One B source sums the sines, and the sum enters as a Norton current across each IF side's 50 ohm source resistor.",
            "The mean tone is the mean power of the upper-sideband tones, and the summed tones their total power."),
        "",
        *table(["Figure", "Value"], figures),
        "",
        "Per-tone output at LO + f (dBm) and gain (dB):",
        "",
        *table(["f (MHz)", "Out", "Gain"] * columns, rows),
    ]
    (ROOT / "doc" / "multitone.txt").write_text("\n".join(text) + "\n")


def p1db_text(sweep):
    if sweep.bound:
        return f"not reached up to {sweep.levels[-1]:g} dBm"
    return f"{sweep.p1db_dbm:.2f}"


def servo_sentence(levels, servo, p1db_dbm):
    """The transistors' LO common-mode servo over the sweep, from the levels' vlo_cm and drift."""
    unsettled = [level for level in levels if abs(servo[level][1]) > 1.0]
    settled = [level for level in levels if level not in unsettled]
    text = (f"On the transistors the LO common-mode servo's output climbs from {servo[levels[0]][0]:.3f} V at {levels[0]:g} dBm "
            f"to {servo[settled[-1]][0]:.3f} V at {settled[-1]:g} dBm.")
    if unsettled:
        text += (f" From {unsettled[0]:g} dBm up it had not settled within the window (drift {servo[unsettled[0]][1]:.1f} mV "
                 "there), so the gains there are not steady-state values")
        text += ", but the 1 dB point lies below them." if p1db_dbm < unsettled[0] else "."
    return text


def compression_main():
    folder = fresh_folder("compression")
    params, supply = fitted()
    settle = settling_s(params)
    window = (settle, settle + COMPRESSION_WINDOW_S)
    runner = Runner()

    def output_dbm(level):
        stem = f"compression_{level_name(level)}dbm"
        time, signal = runner.run(folder, stem, model_deck(params, supply, stem, window[1], LO_HZ, if_emf=emf_volts(level)))
        phasor = spectrum.tones(time, signal, [LO_HZ + COMPRESSION_IF_HZ], *window)[0]
        return float(spectrum.dbm(phasor, LOAD_OHM))

    model = compression_sweep(output_dbm)
    levels, outputs, servo = transistor_sweep(TRANSISTORS)
    transistors = sweep_result(levels, outputs, -30.0)
    servo = dict(zip(levels, servo))

    for label, sweep in (("model", model), ("transistors", transistors)):
        for level, gain in zip(sweep.levels, sweep.gains):
            post.show(f"{label}_gain_{level_name(level)}dbm_db", gain)
        post.show(f"{label}_gain_rise_max_db", sweep.largest_rise_db)
        post.show(f"{label}_ip1db_lower_bound", int(sweep.bound))
        post.show(f"{label}_ip1db_dbm", sweep.p1db_dbm)
    post.show("ngspice_wall_s", runner.wall)
    post.show("ngspice_cpu_s", runner.cpu)
    if model.bound:
        raise MeasurementError(f"the model has not compressed by 1 dB at {model.levels[-1]:g} dBm")

    model_gain = dict(zip(model.levels, model.gains))
    transistor_gain = dict(zip(transistors.levels, transistors.gains))
    rows = []
    for level in sorted(set(model_gain) | set(transistor_gain)):
        row = [f"{level:g}"]
        for gains in (model_gain, transistor_gain):
            row += [f"{gains[level]:.3f}", f"{gains[level] - next(iter(gains.values())):.3f}"] if level in gains else ["", ""]
        rows.append(row + ([f"{servo[level][0]:.3f}", f"{servo[level][1]:.2f}"] if level in servo else ["", ""]))
    summary = [
        ["Gain at -30 dBm (dB)", f"{model.gains[0]:.3f}", f"{transistors.gains[0]:.3f}"],
        ["Input 1 dB compression (dBm)", p1db_text(model), p1db_text(transistors)],
        ["Largest rise above the -30 dBm gain (dB)", f"{model.largest_rise_db:.3f}", f"{transistors.largest_rise_db:.3f}"],
    ]
    if transistors.bound:
        difference = f"The transistors did not lose 1 dB up to {transistors.levels[-1]:g} dBm, so only a bound on the difference is known."
    else:
        difference = (f"The model compresses {abs(model.p1db_dbm - transistors.p1db_dbm):.1f} dB "
                      f"{'earlier' if model.p1db_dbm < transistors.p1db_dbm else 'later'} than the transistors "
                      f"(model minus transistors {model.p1db_dbm - transistors.p1db_dbm:+.2f} dB).")
    text = [
        paragraph(*fit_sentences("make compression", folder),
                  f"The transistor sweep is `{TRANSISTOR_COMMAND}` (runs in build/compression), with the core extracted "
                  "from its layout and the bias, trim DAC and AC coupling cells from their schematics."), "",
        paragraph(
            "Both drive 500 MHz into the IF port at the available power below, with the LO at 6.5 GHz and -3 dBm, and read "
            "the 7 GHz upper sideband.",
            "The model steps 1 dB from -30 dBm until its gain is 1 dB down and goes three steps further, each level a run "
            f"of its own with a {COMPRESSION_WINDOW_S * 1e9:.0f} ns window after {settle * 1e9:.0f} ns.",
            "The transistor deck is the p1db bench's with its levels carried on (build/study/p1db_full.sp, written by the "
            "Makefile). It settles the LO common-mode servo with two steps at every level and reads 2 to 6 ns, as the p1db "
            "bench does.",
            "The 1 dB point is interpolated in dB between the two levels around it (meas.compression.input_p1db)."), "",
        *table(["", "Model", "Transistors"], summary),
        "",
        paragraph(difference, servo_sentence(transistors.levels, servo, transistors.p1db_dbm),
                  f"The model's runs took {runner.wall:.1f} s of wall time and {runner.cpu:.1f} s of CPU time in ngspice."),
        "",
        paragraph(
            "Gain and its change from the -30 dBm gain (dB) at each available IF power.",
            "For the transistors, vlo_cm is the LO common-mode servo's output (xbias.vlo_cm) over the window, and the drift "
            "is the change of its mean from the first half of the window to the second.",
            "A level whose drift is more than about a millivolt was read before the servo had settled."),
        "",
        *table(["IF (dBm)", "Model gain", "Model change", "Transistor gain", "Transistor change", "vlo_cm (V)", "Drift (mV)"], rows),
    ]
    (ROOT / "doc" / "compression.txt").write_text("\n".join(text) + "\n")


def p1db_full_main():
    levels, outputs, servo = transistor_sweep(post.run_folder())
    gains = np.array(outputs) - np.array(levels)
    for level, gain, (vlo, drift) in zip(levels, gains, servo):
        post.show(f"gain_{level_name(level)}dbm_db", gain)
        post.show(f"vlo_cm_{level_name(level)}dbm_v", vlo)
        post.show(f"vlo_cm_drift_{level_name(level)}dbm_mv", drift)
    post.show("gain_rise_max_db", float(np.max(gains) - gains[0]))
    post.show("ip1db_dbm", compression.input_p1db(levels, outputs, reference_dbm=-30.0))


RUNS_BY_NAME = {"two-tone": two_tone_main, "multitone": multitone_main, "compression": compression_main,
                "p1db_full": p1db_full_main}


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in RUNS_BY_NAME:
        raise SystemExit(f"usage: python3 -m meas.model_runs {'|'.join(RUNS_BY_NAME)}")
    command(sys.argv[1], RUNS_BY_NAME[sys.argv[1]])
