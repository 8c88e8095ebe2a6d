"""Gain and compression at the kit's skewed MOS sections, fs (fast NMOS, slow PMOS) and sf (the reverse).

A signoff command bench, `python3 -m meas.skewed conversion` or `python3 -m meas.skewed p1db`: for
each section it copies the corner's header with the MOS sections swapped, runs the project's own deck
of that name on it, measures it with meas.post and prints each figure with the section's name, then
the worst of the two sections. Supply, temperature and passives stay those of the corner. The two
deck types are two benches, so that signoff can give them two cores while each runs one ngspice at
a time.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import ngspice
from .errors import MeasurementError, command
from .post import header_and_netlist, run_folder

ROOT = Path(__file__).resolve().parent.parent
SECTIONS = ("fs", "sf")
BENCHES = ("conversion", "p1db")
MOS_LIB = re.compile(r"^(\.lib\s+\S*cornerMOS(?:lv|hv)\.lib\s+)mos_(\w+)\s*$", re.MULTILINE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.MULTILINE)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def skewed_header(text, section):
    """The header with both MOS sections (low and high voltage) replaced by the skewed one."""
    names = [match.group(2) for match in MOS_LIB.finditer(text)]
    if len(names) != 2:
        raise MeasurementError(f"expected the two MOS .lib lines in the header, found {len(names)}")
    if any("mismatch" in name for name in names):
        raise MeasurementError("the skewed sections carry no mismatch: run this bench without samples")
    return MOS_LIB.sub(lambda match: f"{match.group(1)}mos_{section}", text)


def deck_text(bench, header, netlist):
    """The project's bench deck with its includes made absolute, after the header and the cells."""
    source = ROOT / "benches" / f"{bench}.sp"
    lines = source.read_text().splitlines()

    def absolute(match):
        path = (source.parent / match.group(1)).resolve()
        if not path.exists():
            raise MeasurementError(f"{source}: include {match.group(1)} not found")
        # the extracted core comes in the netlist
        if path == ROOT / "spice" / "core.spice" and ngspice.defines(netlist, "core"):
            return "* core from the netlist"
        return f'.include "{path}"'

    body = INCLUDE.sub(absolute, "\n".join(lines[1:]))
    # The last .param wins and ports.inc sets its own defaults (dac_cm_error=0), so the corner's
    # parameters come again after the deck, followed by spares as signoff writes them for a plain
    # deck against ngspice losing a parameter after one defined twice
    again = [line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param")]
    if not again:
        raise MeasurementError(f"{header}: no .param line, so not a corner header")
    spares = ".param " + " ".join(f"spare{index}=0" for index in range(100))
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', body, *again, spares, ""])


def run_bench(folder, bench, text):
    """Runs one deck in its own folder and returns what meas.post prints for it."""
    ngspice.run(folder, "run", text)
    post = subprocess.run([sys.executable, "-m", "meas.post", bench], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)}, check=False)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        raise MeasurementError(f"meas.post {bench} failed in {folder}: {post.stderr.strip()[-300:]}")
    figures = {name: float(value) for name, value in FIGURE.findall(post.stdout)}
    if not figures:
        raise MeasurementError(f"meas.post {bench} printed no figures in {folder}")
    return figures


def one(section, bench, header_text, netlist, top):
    folder = top / f"{section}_{bench}"
    folder.mkdir(exist_ok=True)
    header = folder / "header.spice"
    header.write_text(skewed_header(header_text, section))
    return section, bench, run_bench(folder, bench, deck_text(bench, header, netlist))


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise MeasurementError(f"name one deck of {', '.join(BENCHES)}: python3 -m meas.skewed DECK")
    bench = argv[0]
    top = run_folder()
    header, netlist = header_and_netlist()
    header_text = Path(header).read_text()
    # one ngspice run at a time, since signoff has already handed out the cores
    figures = {section: one(section, bench, header_text, netlist, top)[2] for section in SECTIONS}
    for section, values in figures.items():
        for name in ("usb_gain_min_db", "d1_v_6g5", "ip1db_dbm", "ip1db_lower_bound", "gain_rise_max_db",
                     "d1_least_v_16dbm"):
            if name in values:
                print(f"{name}_{section} = {values[name]:.6g}")
    worst = "usb_gain_min_db" if bench == "conversion" else "ip1db_dbm"
    missing = [section for section in SECTIONS if worst not in figures[section]]
    if missing:
        raise MeasurementError(f"meas.post {bench} printed no {worst} for {', '.join(missing)}")
    print(f"{worst} = {min(figures[section][worst] for section in SECTIONS):.6g}")


if __name__ == "__main__":
    command("skewed", main, sys.argv[1:])
