"""IF S11 at the crossings of supply and temperature that the three corners leave out."""

import re
import tomllib
from pathlib import Path

from .errors import MeasurementError, command
from .passives import swapped_header
from .post import header_and_netlist, run_folder
from .skewed import MOS_LIB, deck_text, run_bench

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "studies" / "crossings.toml"
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
DAC_CM_ERRORS = (-0.02, 0.0, 0.02)
DIODE_LIB = re.compile(r"^(\.lib\s+\S*cornerDIO\.lib\s+)dio_\w+\s*$", re.MULTILINE)
TEMP = re.compile(r"^\.temp\s+\S+\s*$", re.MULTILINE | re.IGNORECASE)
VDD = re.compile(r"^(\.param\s+.*\bvdd\s*=\s*)[^\s]+", re.MULTILINE | re.IGNORECASE)


def supply_crossings(study=STUDY):
    """The study's corners at both ends of supply and temperature whose passives follow the MOS.

    ss_cold and ff_hot are two of them and stand in the locked corners, so they run in the corner rows.
    """
    try:
        corners = tomllib.loads(Path(study).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"cannot read the crossings from {study}: {error}") from None
    found = {}
    for corner in corners:
        process = corner.get("process")
        sides = {corner.get(section, "typ") for section in ("res", "cap", "hbt")}
        if (process in PASSIVES and sides == {PASSIVES[process]} and corner.get("vdd") in (1.14, 1.26)
                and corner.get("temp") in (-20, 85)):
            found[corner["name"]] = (process, corner["vdd"], corner["temp"])
    if not found:
        raise MeasurementError(f"{study} holds no crossing of supply and temperature")
    return found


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
    crossings = supply_crossings()
    results = {}
    # one ngspice run at a time, since signoff has already handed out the cores
    for name, (process, vdd, temp) in crossings.items():
        for error in DAC_CM_ERRORS:
            folder = top / f"{name}_dac_cm_{error:+.2f}"
            folder.mkdir(exist_ok=True)
            moved = folder / "header.spice"
            moved.write_text(crossing_header(header_text, process, vdd, temp, error))
            figures = run_bench(folder, "s11", deck_text("s11", moved, netlist))
            if "s11_max_db" not in figures:
                raise MeasurementError(f"the s11 post printed no s11_max_db in {folder}")
            results[name, error] = figures["s11_max_db"]
    for name in crossings:
        print(f"s11_max_db_{name} = {max(results[name, error] for error in DAC_CM_ERRORS):.6g}")
    value, (name, error) = worst(results)
    print(f"s11_max_db = {value:.6g}")
    print(f"s11_worst_dac_cm_error_mv = {1e3 * error:.6g}")


if __name__ == "__main__":
    command("crossings", main)
