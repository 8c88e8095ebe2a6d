import subprocess
import sys
from pathlib import Path

import pytest

XSCHEM = Path(__file__).resolve().parent.parent / "xschem"


@pytest.mark.parametrize("cell", ["trim_dac", "ac_coupling"])
def test_schematic_matches_its_script(cell):
    written = subprocess.run([sys.executable, str(XSCHEM / f"{cell}.py")], capture_output=True, text=True, check=True)
    assert written.stdout.strip() == (XSCHEM / f"{cell}.sch").read_text().strip()
