import json
import math
import os
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"

# boxes are (layer, datatype, x1, y1, x2, y2) in um
ACTIV, PSD, GATPOLY, NWELL = (1, 0), (14, 0), (5, 0), (31, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)

PTAP = [(*ACTIV, 0, 0, 2, 2), (*PSD, -0.5, -0.5, 2.5, 2.5)]
NWELL_DEVICES = [
    (*NWELL, 40, 0, 60, 20),
    (*ACTIV, 45, 5, 47, 7),
    (*ACTIV, 50, 5, 55, 7),
    (*PSD, 49.5, 4.5, 55.5, 7.5),
]


def pair(layer, width, space, run):
    return [(*layer, 0, 0, width, run), (*layer, width + space, 0, 2 * width + space, run)]


CASES = {
    "clean": PTAP + NWELL_DEVICES + [
        (*ACTIV, 10, 5, 15, 7),
        (*GATPOLY, 12, 4, 12.5, 8),
        *pair(METAL1, 0.5, 0.25, 2),
        *pair(METAL2, 0.5, 0.3, 2),
        *pair(TOPMETAL2, 6, 5, 60),
    ],
    "lub_far": PTAP + [(*ACTIV, 32, 0, 34, 2)],
    "lub_partly_far": PTAP + [(*ACTIV, 12, 0, 27, 2)],
    "m1_wide": pair(METAL1, 0.5, 0.2, 2),
    "m2_wide": pair(METAL2, 0.5, 0.23, 2),
    "m4_wide": pair(METAL4, 0.5, 0.23, 2),
    "m3_huge": pair(METAL3, 12, 0.5, 12),
    "m5_beside_narrow": [(*METAL5, 0, 0, 0.5, 2), (*METAL5, 0.73, 0, 0.98, 2)],
    "tm2_wide": pair(TOPMETAL2, 6, 4, 60),
    "m1_narrow": pair(METAL1, 0.25, 0.2, 2),
    "m2_short_run": pair(METAL2, 0.5, 0.23, 0.8),
    "tm2_short_run": pair(TOPMETAL2, 6, 4, 40),
    "no_cell": None,
}

BUILDER = """
import json, sys
import klayout.db as db

for name, boxes in json.load(open(sys.argv[1])).items():
    layout = db.Layout()
    layout.dbu = 0.001
    if boxes is not None:
        top = layout.create_cell("TOP")
        for layer, datatype, *corners in boxes:
            top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*corners))
    layout.write(sys.argv[2] + "/" + name + ".gds")
"""


@pytest.fixture(scope="module")
def python_exe():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set, so the layout rules cannot be run")
    probe = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True)
    if probe.returncode != 0:
        pytest.fail(f"{python} cannot import klayout.db: {probe.stderr.strip()}")
    return python


@pytest.fixture(scope="module")
def cases(python_exe, tmp_path_factory):
    folder = tmp_path_factory.mktemp("layouts")
    (folder / "cases.json").write_text(json.dumps(CASES))
    (folder / "build.py").write_text(BUILDER)
    subprocess.run([python_exe, folder / "build.py", folder / "cases.json", folder], check=True)
    return folder


def run(python_exe, path):
    return subprocess.run([python_exe, SCRIPT, path], capture_output=True, text=True)


def figures(python_exe, path):
    result = run(python_exe, path)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_clean_layout(python_exe, cases):
    found = figures(python_exe, cases / "clean.gds")
    assert found["lub_violations"] == 0
    assert found["wide_spacing_violations"] == 0

    # far corner of the NMOS active from the near corner of the tie
    assert found["lub_max_um"] == pytest.approx(math.hypot(13, 5), abs=0.1)


def test_nplus_beyond_tie_reach(python_exe, cases):
    found = figures(python_exe, cases / "lub_far.gds")
    assert found["lub_violations"] >= 1
    assert found["lub_max_um"] == pytest.approx(32, abs=0.1)


def test_nplus_partly_beyond_tie_reach(python_exe, cases):
    found = figures(python_exe, cases / "lub_partly_far.gds")
    assert found["lub_violations"] == 1
    assert found["lub_max_um"] == pytest.approx(25, abs=0.1)


@pytest.mark.parametrize("case, rule", [
    ("m1_wide", "m1_e"),
    ("m2_wide", "m2_e"),
    ("m4_wide", "m4_e"),
    ("m5_beside_narrow", "m5_e"),
    ("m3_huge", "m3_f"),
    ("tm2_wide", "tm2_br"),
])
def test_wide_spacing_caught(python_exe, cases, case, rule):
    found = figures(python_exe, cases / f"{case}.gds")
    assert found[f"wide_spacing_{rule}"] >= 1
    assert found["wide_spacing_violations"] >= 1


@pytest.mark.parametrize("case", ["m1_narrow", "m2_short_run", "tm2_short_run"])
def test_wide_spacing_near_miss(python_exe, cases, case):
    found = figures(python_exe, cases / f"{case}.gds")
    assert found["wide_spacing_violations"] == 0


def test_no_nplus_is_a_note(python_exe, cases):
    result = run(python_exe, cases / "m1_wide.gds")
    assert "lub_max_um = 0.000" in result.stdout
    assert "no N+" in result.stderr


@pytest.mark.parametrize("content", [None, b"", b"this is not a layout\n" * 20, "no_cell"])
def test_bad_input_fails(python_exe, cases, tmp_path, content):
    path = tmp_path / "bad.gds"
    if content == "no_cell":
        path = cases / "no_cell.gds"
    elif content is not None:
        path.write_bytes(content)
    result = run(python_exe, path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr
