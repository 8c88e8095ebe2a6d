#!/usr/bin/env python3
"""Datasheet plots and results table from the last whole run, and the gain sweep's table (make plots, make gain-sweep)."""

import argparse
import csv
import datetime
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import raw, sparam  # noqa: E402

DOC = ROOT / "doc"
RUN = ROOT / "build" / "signoff" / "mixer"
RUN_COMMAND = "signoff run signoff/mixer.toml"
CONFIG = ROOT / "signoff" / "mixer.toml"
PENDING = ROOT / "signoff" / "pending"
SWEEP_RUN = ROOT / "build" / "gain-sweep"
SWEEP_COMMAND = "signoff sim studies/gain_sweep.toml gain_sweep --corner tt,ss_cold,ff_hot --out build/gain-sweep -j 2"
SWEEP_TEXT = DOC / "gain_sweep.txt"
MODEL_COMPRESSION = DOC / "compression.txt"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
IF_HZ = 500e6
# the p1db bench stops at -10 dBm, so a 1 dB point printed there is a lower bound
P1DB_TOP_DBM = -10.0
TABLE_HEADER = "| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |"
WRITTEN_BY = "Written by doc/plots.py"

LAYER_PROPS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# KLayout's Python has the klayout module but no matplotlib, so the layout is drawn in a child process
LAYOUT_SCRIPT = """
import sys
import klayout.lay as lay
view = lay.LayoutView()
view.load_layout(sys.argv[1], 0)
view.load_layer_props(sys.argv[3])
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 420, 640)
"""


class MissingInput(Exception):
    pass


def need(path, how):
    if not path.exists():
        raise MissingInput(f"{os.path.relpath(path, ROOT)} is missing: {how}")
    return path


def need_run(run):
    need(run / "report.json", f"make the whole run first ({RUN_COMMAND})")


def file_date(path):
    return datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).date().isoformat()


def run_note(run, netlist):
    return f"{RUN_COMMAND}, {file_date(run / 'report.json')}, {netlist}"


def printed(path):
    """The 'name = value' lines of a bench's log."""
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                values[words[0]] = float(words[2])
            except ValueError:
                raise MissingInput(f"{os.path.relpath(path, ROOT)}: '{line.strip()}' is not a number") from None
    return values


# plots

def new_figure():
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.grid(True, color="0.85", linewidth=0.6)
    return figure, axes


def save(figure, name, note):
    figure.text(0.99, 0.01, note, fontsize=7, color="0.4", ha="right", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(DOC / name, dpi=100)
    plt.close(figure)
    print(f"wrote doc/{name}")


def plot_s11(run):
    figure, axes = new_figure()
    for corner in CORNERS:
        path = need(run / "spec" / "s11" / corner / "s11.raw", f"the s11 bench of {RUN_COMMAND} did not run at {corner}")
        plot = raw.read(path).plot("ac")
        frequency = np.real(plot["frequency"])
        # the source current flows from its EMF side through it, so into each pin it is -I
        reflection = sparam.differential_s11(plot["v(ifp)"], plot["v(ifn)"], -plot["i(vifp)"], -plot["i(vifn)"])
        keep = frequency >= 5e6
        axes.semilogx(frequency[keep] / 1e6, sparam.to_db(reflection[keep]), color=COLOURS[corner], label=corner)
    axes.axvspan(10, 510, color="0.93", zorder=0, label="baseband")
    axes.axhline(-10, color="k", linestyle="--", linewidth=1, label="limit")
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("IF S11 (dB, 100 ohm differential)")
    axes.legend(loc="upper left", fontsize=8)
    save(figure, "if_s11.png", run_note(run, "extracted core"))


def read_gain_sweep():
    path = need(SWEEP_TEXT, "run make gain-sweep")
    lines = path.read_text().splitlines()
    header = next((index for index, line in enumerate(lines) if line.split()[:2] == ["output_ghz", "lo_ghz"]), None)
    if header is None:
        raise MissingInput(f"{path.relative_to(ROOT)} has no output_ghz table: run make gain-sweep")
    names = lines[header].split()
    rows = np.array([[float(word) for word in line.split()] for line in lines[header + 1:] if line.strip()])
    return lines[0], {name: rows[:, index] for index, name in enumerate(names)}


def plot_gain():
    first_line, table = read_gain_sweep()
    figure, axes = new_figure()
    for corner in CORNERS:
        axes.plot(table["output_ghz"], table[corner], marker="o", markersize=3, color=COLOURS[corner], label=corner)
    axes.axhline(-8, color="k", linestyle="--", linewidth=1, label="limit")
    axes.set_xlabel("Output frequency (GHz), LO 500 MHz below")
    axes.set_ylabel("USB gain (dB)")
    axes.legend(loc="lower right", fontsize=8)
    date = re.search(r"\d{4}-\d\d-\d\d", first_line)
    save(figure, "usb_gain.png", f"make gain-sweep, {date.group(0) if date else 'date not recorded'}, extracted core")


def compression_gains(log):
    """Available IF power (dBm) and gain (dB) from the gain_NNdbm_db lines of a compression run."""
    points = sorted((-int(match.group(1)), value) for name, value in log.items()
                    if (match := re.fullmatch(r"gain_(\d+)dbm_db", name)))
    return np.array([level for level, _ in points]), np.array([gain for _, gain in points])


def model_compression():
    """The model's gain against available IF power from doc/compression.txt, or None before make compression."""
    if not MODEL_COMPRESSION.exists():
        return None
    text = MODEL_COMPRESSION.read_text()
    lines = [line.strip() for line in text.splitlines()]
    header = next((index for index, line in enumerate(lines) if line.startswith("| IF (dBm) | Model gain |")), None)
    if header is None:
        raise MissingInput(f"{os.path.relpath(MODEL_COMPRESSION, ROOT)} has no table headed '| IF (dBm) | Model gain |'")
    levels, gains = [], []
    for line in lines[header + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[1]:
            levels.append(float(cells[0]))
            gains.append(float(cells[1]))
    corner = re.search(r"fitted at (\w+)", text)
    return f"model, fitted at {corner.group(1)}" if corner else "model", np.array(levels), np.array(gains)


def plot_compression(run):
    figure, axes = new_figure()
    for corner in CORNERS:
        # p1db is a command bench, so its figures are in its command log
        log = need(run / "spec" / "p1db" / corner / "command.log", f"the p1db bench of {RUN_COMMAND} did not run at {corner}")
        levels, gains = compression_gains(printed(log))
        if not levels.size:
            raise MissingInput(f"{os.path.relpath(log, ROOT)} prints no gain_NNdbm_db lines")
        axes.plot(levels, gains, marker="o", markersize=3, color=COLOURS[corner], label=f"{corner}, extracted core")
    model = model_compression()
    note = run_note(run, "extracted core")
    if model:
        label, levels, gains = model
        axes.plot(levels, gains, linestyle=":", marker=".", color="0.3", label=label)
        note += "; model from doc/compression.txt"
    else:
        note += "; no model curve, doc/compression.txt not written"
    axes.set_xlabel("Available IF power (dBm)")
    axes.set_ylabel("USB gain at 7 GHz output (dB)")
    axes.legend(loc="lower left", fontsize=8)
    save(figure, "compression.png", note)


def plot_carrier(run):
    values = read_values(run)
    figure, axes = new_figure()
    for index, corner in enumerate(CORNERS):
        trimmed = samples(values, "carrier_trimmed", corner)
        untrimmed = samples(values, "carrier_untrimmed", corner)
        if len(trimmed) != 10 or set(trimmed) != set(untrimmed):
            raise MissingInput(f"{os.path.relpath(run, ROOT)}/spec/values.csv lacks the 10 carrier samples at {corner}")
        x = index * 12 + np.array(sorted(trimmed))
        before = np.array([untrimmed[sample] for sample in sorted(trimmed)])
        after = np.array([trimmed[sample] for sample in sorted(trimmed)])
        axes.vlines(x, before, after, color=COLOURS[corner], linewidth=0.8)
        axes.plot(x, before, "o", markerfacecolor="white", color=COLOURS[corner], markersize=4,
                  label="middle code 16" if index == 0 else None)
        axes.plot(x, after, "o", color=COLOURS[corner], markersize=4, label="trimmed" if index == 0 else None)
    axes.axhline(35, color="k", linestyle="--", linewidth=1, label="limit")
    axes.set_xticks([index * 12 + 5.5 for index in range(len(CORNERS))], [f"{corner}\nsamples 1 to 10" for corner in CORNERS])
    axes.set_ylabel("Carrier suppression (dBc)")
    axes.set_ylim(top=axes.get_ylim()[1] + 6)
    axes.legend(loc="upper center", ncol=3, fontsize=8)
    save(figure, "carrier.png", run_note(run, "schematic leaves of the core"))


def draw_layout():
    gds = need(ROOT / "build" / "layout" / "core.gds", "run make layout")
    python, kit = os.environ.get("PYTHON_EXE"), os.environ.get("PDK_ROOT")
    if not python or not kit:
        raise MissingInput("PYTHON_EXE must name the Python with the klayout module, and PDK_ROOT the kit's folder")
    layers = need(Path(kit) / LAYER_PROPS, "PDK_ROOT must hold the IHP SG13G2 kit")
    subprocess.run([python, "-c", LAYOUT_SCRIPT, str(gds), str(DOC / "core_layout.png"), str(layers)], check=True)
    print("wrote doc/core_layout.png")


# results table

def read_values(run):
    path = need(run / "spec" / "values.csv", f"make the whole run first ({RUN_COMMAND})")
    with path.open(newline="") as handle:
        return list(csv.DictReader(handle))


def samples(values, row, corner):
    """Sample number to value, for one sampled row at one corner."""
    found = {}
    for entry in values:
        words = entry["where"].split()
        if entry["row"] == row and words[0] == corner and words[1:2] == ["sample"]:
            found[int(words[2])] = float(entry["value"])
    return found


def spec_rows():
    """The [[spec]] rows of the limits file and then the configuration's own, each marked own or not."""
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return [dict(row, own=False) for row in limits.get("spec", [])] + [dict(row, own=True) for row in config.get("spec", [])]


def signoff_status(run):
    """The run's status of each row, keyed by the row's about text as table.md prints it."""
    status = {}
    for line in need(run / "spec" / "table.md", f"make the whole run first ({RUN_COMMAND})").read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        # signoff names every netlist here the schematic; the column Netlist says what was simulated
        status[cells[0]] = re.sub(r" on the [a-z ]+?(?=( \(|$))", "", cells[-1])
    return status


def pending_rows():
    keys = [line.split()[0] for line in PENDING.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return {key.split(":")[2] for key in keys if key.startswith("mixer:spec:")}


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return "none"


def worst(row, entries):
    """The worst entry of one corner: the one nearest its limits or farthest beyond them.

    A row without limits reports its lowest figure.
    """
    if "min" not in row and "max" not in row:
        return min(entries, key=lambda entry: float(entry["value"]))

    def margin(entry):
        value = float(entry["value"])
        return min(value - row.get("min", -np.inf), row.get("max", np.inf) - value)
    return min(entries, key=margin)


def cell_text(row, entries):
    """The worst figure of one corner, with the sample or setting where it fell when that matters."""
    entry = worst(row, entries)
    value = float(entry["value"])
    text = f"{value:.4g}"
    if row["figure"].endswith("ip1db_dbm") and value == P1DB_TOP_DBM:
        text = f"{value:g} or better"
    detail = " ".join(entry["where"].split()[1:])
    if not detail or all(float(other["value"]) == value for other in entries):
        return text
    return f"{text} ({detail})"


def netlist_text(row):
    bench = row["figure"].split(".")[0]
    # the carrier and return-offset benches run the core's schematic leaves, one mismatch draw a device
    if bench in ("carrier", "return_offset"):
        return "schematic"
    if bench != "model":
        return "extracted"
    return "model and extracted" if row["name"] == "model_agreement" else "model"


def results_table(run):
    need_run(run)
    values = read_values(run)
    status = signoff_status(run)
    pending = pending_rows()
    rows = spec_rows()
    lines = [TABLE_HEADER, "|---|---|---|---|---|---|---|"]
    for row in [row for row in rows if not row.get("stretch")] + [row for row in rows if row.get("stretch")]:
        label = row["name"] + (" (own)" if row["own"] else "") + (" (stretch)" if row.get("stretch") else "")
        cells = []
        for corner in CORNERS:
            entries = [entry for entry in values if entry["row"] == row["name"] and entry["where"].split()[0] == corner]
            if entries:
                cells.append(cell_text(row, entries))
            elif corner not in row.get("corners", CORNERS):
                cells.append("not judged")
            else:
                cells.append("")
        state = status.get(row["about"], "not in this run")
        sampled = [float(entry["value"]) for entry in values if entry["row"] == row["name"] and " sample " in entry["where"]]
        outside = sum(1 for value in sampled if value < row.get("min", -np.inf) or value > row.get("max", np.inf))
        if outside:
            state += f", {outside} of {len(sampled)} samples outside"
        if row["name"] in pending and not state.startswith("met"):
            state += ", pending"
        lines.append(f"| {label} | {limit_text(row)} | {' | '.join(cells)} | {netlist_text(row)} | {state} |")
    return lines


def run_commit(run):
    """The commit of the checkout that holds the run folder, and whether its tree had changes."""
    def git(*words):
        done = subprocess.run(["git", "-C", str(run), *words], capture_output=True, text=True, check=False)
        if done.returncode != 0:
            raise MissingInput(f"{run} is not inside a git checkout, so its commit is unknown")
        return done.stdout.strip()
    commit = git("rev-parse", "--short=7", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no")
    top = Path(git("rev-parse", "--show-toplevel")).resolve()
    place = os.path.relpath(run, top) + ("" if top == ROOT.resolve() else " of another checkout")
    return commit + (" with uncommitted changes" if changed else ""), place


def results_block(run):
    """The line that names the run and its commit, then the results table."""
    table = results_table(run)
    report = json.loads((run / "report.json").read_text())
    commit, place = run_commit(run)
    first = (f"{WRITTEN_BY} from the whole run `{RUN_COMMAND}` of {file_date(run / 'report.json')} "
             f"on commit {commit} ({place}), verdict SIGNOFF {report['verdict']}.")
    return [first, "", *table]


def replace_block(path, block):
    """Puts the block in place of the one that an earlier call wrote into a Markdown file."""
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(WRITTEN_BY)]
    if len(starts) != 1 or lines[starts[0] + 2:starts[0] + 3] != [TABLE_HEADER]:
        raise MissingInput(f"{path.relative_to(ROOT)} must hold exactly one results block, a line starting "
                         f"'{WRITTEN_BY}', a blank line and the table")
    end = starts[0] + 2
    while end < len(lines) and lines[end].startswith("|"):
        end += 1
    path.write_text("\n".join(lines[:starts[0]] + block + lines[end:]) + "\n")
    print(f"updated the results in {path.relative_to(ROOT)}")


def write_results(run):
    block = results_block(run)
    (DOC / "results.md").write_text("\n".join(block) + "\n")
    print("wrote doc/results.md")
    for path in (ROOT / "README.md", DOC / "datasheet.md"):
        replace_block(path, block)


# gain sweep

def write_gain_sweep(sweep_run):
    gains, dates = {}, []
    for corner in CORNERS:
        log = need(sweep_run / "spec" / "gain_sweep" / corner / "post.log", f"the gain sweep did not run at {corner}")
        dates.append(file_date(log))
        gains[corner] = {int(match.group(1)): value for name, value in printed(log).items()
                         if (match := re.fullmatch(r"usb_gain_(\d+)mhz_db", name))}
    outputs = sorted(gains["tt"])
    if not outputs or any(sorted(gains[corner]) != outputs for corner in CORNERS):
        raise MissingInput("the gain sweep's corners do not hold the same output frequencies")
    lines = [f"{SWEEP_COMMAND} (make gain-sweep), extracted core, {max(dates)}",
             "USB gain (dB) into 100 ohm through the balun, IF 500 MHz at -20 dBm available, LO -3 dBm 500 MHz below the output.",
             "",
             f"{'output_ghz':>10} {'lo_ghz':>7} {'tt':>7} {'ss_cold':>7} {'ff_hot':>7}"]
    for output in outputs:
        lines.append(f"{output / 1e3:10.2f} {(output - IF_HZ / 1e6) / 1e3:7.2f} "
                     + " ".join(f"{gains[corner][output]:7.2f}" for corner in CORNERS))
    SWEEP_TEXT.write_text("\n".join(lines) + "\n")
    print("wrote doc/gain_sweep.txt")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", nargs="?", default="all", choices=("all", "gain-sweep"),
                        help="all: plots and results table; gain-sweep: doc/gain_sweep.txt from build/gain-sweep")
    parser.add_argument("--run", type=Path, default=RUN, help="whole-run folder (default build/signoff/mixer)")
    arguments = parser.parse_args()
    run = arguments.run.resolve()
    try:
        if arguments.what == "gain-sweep":
            write_gain_sweep(SWEEP_RUN)
            return
        need_run(run)
        plot_s11(run)
        plot_gain()
        plot_compression(run)
        plot_carrier(run)
        draw_layout()
        write_results(run)
    except MissingInput as error:
        sys.exit(f"plots.py: {error}")


if __name__ == "__main__":
    main()
