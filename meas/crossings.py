"""IF S11 at the crossings of supply and temperature that the three corners leave out."""

import re
from pathlib import Path

from .errors import MeasurementError, command
from .passives import swapped_header
from .post import header_and_netlist, run_folder
from .skewed import MOS_LIB, deck_text, run_bench

# every crossing of 1.14 and 1.26 V with -20 and 85 C, for tt, ss and ff MOS, the passives following
# the MOS as at the three corners; ss_cold and ff_hot are two of them and run in the corner rows
CROSSINGS = {
    "tt_cold_low": ("tt", 1.14, -20),
    "tt_cold_high": ("tt", 1.26, -20),
    "tt_hot_low": ("tt", 1.14, 85),
    "tt_hot_high": ("tt", 1.26, 85),
    "ss_cold_high": ("ss", 1.26, -20),
    "ss_hot_low": ("ss", 1.14, 85),
    "ss_hot_high": ("ss", 1.26, 85),
    "ff_cold_low": ("ff", 1.14, -20),
    "ff_cold_high": ("ff", 1.26, -20),
    "ff_hot_low": ("ff", 1.14, 85),
}
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
DAC_CM_ERRORS = (-0.02, 0.0, 0.02)
DIODE_LIB = re.compile(r"^(\.lib\s+\S*cornerDIO\.lib\s+)dio_\w+\s*$", re.MULTILINE)
TEMP = re.compile(r"^\.temp\s+\S+\s*$", re.MULTILINE | re.IGNORECASE)
VDD = re.compile(r"^(\.param\s+.*\bvdd\s*=\s*)[^\s]+", re.MULTILINE | re.IGNORECASE)


def crossing_header(text, process, vdd, temp, dac_cm_error):
    """The corner's header moved to another process, supply and temperature, with the DAC's error."""
    names = [match.group(2) for match in MOS_LIB.finditer(text)]
    if len(names) != 2:
        raise MeasurementError(f"expected the two MOS .lib lines in the header, found {len(names)}")
    if any("mismatch" in name for name in names):
        raise MeasurementError("the crossings carry no mismatch: run this bench without samples")
    if len(TEMP.findall(text)) != 1 or len(VDD.findall(text)) != 1:
        raise MeasurementError("expected one .temp line and one vdd parameter in the header")
    text = MOS_LIB.sub(lambda match: f"{match.group(1)}mos_{process}", text)
    # the kit's diode sections follow the MOS, as signoff's own corners set them
    text = DIODE_LIB.sub(lambda match: f"{match.group(1)}dio_{process}", text)
    text = swapped_header(text, PASSIVES[process])
    text = TEMP.sub(f".temp {temp:g}", text)
    text = VDD.sub(lambda match: f"{match.group(1)}{vdd:g}", text)
    return text + f".param dac_cm_error={dac_cm_error:g}\n"


def worst(results):
    """The highest S11 and where it fell, from {(crossing, dac_cm_error): dB}."""
    if not results:
        raise MeasurementError("no S11 was measured")
    where = max(results, key=results.get)
    return results[where], where


def main():
    top = run_folder()
    header, netlist = header_and_netlist()
    header_text = Path(header).read_text()
    results = {}
    # one ngspice run at a time, since signoff has already handed out the cores
    for name, (process, vdd, temp) in CROSSINGS.items():
        for error in DAC_CM_ERRORS:
            folder = top / f"{name}_dac_cm_{error:+.2f}"
            folder.mkdir(exist_ok=True)
            moved = folder / "header.spice"
            moved.write_text(crossing_header(header_text, process, vdd, temp, error))
            figures = run_bench(folder, "s11", deck_text("s11", moved, netlist))
            if "s11_max_db" not in figures:
                raise MeasurementError(f"the s11 post printed no s11_max_db in {folder}")
            results[name, error] = figures["s11_max_db"]
    for name in CROSSINGS:
        print(f"s11_max_db_{name} = {max(results[name, error] for error in DAC_CM_ERRORS):.6g}")
    value, (name, error) = worst(results)
    print(f"s11_max_db = {value:.6g}")
    print(f"s11_worst_dac_cm_error_mv = {1e3 * error:.6g}")


if __name__ == "__main__":
    command("crossings", main)
