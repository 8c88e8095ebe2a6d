import subprocess
import sys
from pathlib import Path

import pytest

from meas.core_balance import capacitors, figures
from meas.errors import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

# d1p 10 + 2 + 3 = 15 fF and d1n 12 + 1 + 1.5 = 14.5 fF beside their 20 fF pair;
# outp 4 + 1 + 2 + 3 = 10 fF and outn 6 + 2.5 + 0.5 = 9 fF beside their 7 fF pair;
# LO coupling (1 - 2) - (2.5 - 0.5) = -3 fF
NETLIST = """* core, extracted by Magic
.subckt core d1p d1n lgp lgn outp outn vdd vss
X0 d1p lgp outp vss sg13_lv_nmos w=5u l=0.13u
Cw0 d1n d1p 2e-14
Cw1 d1p vss 1e-14
Cw2 d1p vdd 2f
Cw3 vss d1n 1.2e-14
Cw4 d1n vdd 1e-15
Cw5 d1n lgn 1.5e-15
Cw6 outn outp 7e-15
Cw7 outp vss 4e-15
Cw8 lgp outp 1e-15
Cw9 outp lgn 2e-15
Cw10 d1p outp 3e-15
Cw11 outn vss 6e-15
Cw12 outn lgp 2.5e-15
Cw13 lgn outn 0.5e-15
.ends
"""


def run(tmp_path, text=None, environment=None):
    env = {"PATH": "/usr/bin:/bin"} if environment is None else environment
    if text is not None:
        netlist = tmp_path / "core.spice"
        netlist.write_text(text)
        env["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, "-m", "meas.core_balance"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_known_answer():
    result = figures(capacitors(NETLIST))
    assert result["d1_cap_mismatch_ff"] == pytest.approx(0.5)
    assert result["out_cap_mismatch_ff"] == pytest.approx(1.0)
    assert result["lo_feedthrough_mismatch_ff"] == pytest.approx(3.0)


def test_swapped_lo_coupling_is_not_cancelled():
    # outn to lgp and lgn swapped: (1 - 2) - (0.5 - 2.5) = 1 fF, not 3
    text = NETLIST.replace("Cw12 outn lgp", "Cw12 outn lgn").replace("Cw13 lgn outn", "Cw13 lgp outn")
    assert figures(capacitors(text))["lo_feedthrough_mismatch_ff"] == pytest.approx(1.0)


def test_mismatch_is_the_same_in_both_orders():
    mirrored = NETLIST.replace("d1p", "D1N").replace("d1n", "d1p").replace("D1N", "d1n")
    mirrored = mirrored.replace("outp", "OUTN").replace("outn", "outp").replace("OUTN", "outn")
    forward = figures(capacitors(NETLIST))
    backward = figures(capacitors(mirrored))
    assert backward["d1_cap_mismatch_ff"] == pytest.approx(forward["d1_cap_mismatch_ff"])
    assert backward["out_cap_mismatch_ff"] == pytest.approx(forward["out_cap_mismatch_ff"])


def test_parallel_capacitors_add():
    text = NETLIST.replace(".ends", "Cw14 d1p d1n 50f\nCw15 d1p vss 0.5f\n.ends")
    assert figures(capacitors(text))["d1_cap_mismatch_ff"] == pytest.approx(1.0)


def test_command_prints_every_figure(tmp_path):
    result = run(tmp_path, NETLIST)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["d1_cap_mismatch_ff"]) == pytest.approx(0.5)
    assert float(lines["out_cap_mismatch_ff"]) == pytest.approx(1.0)
    assert float(lines["lo_feedthrough_mismatch_ff"]) == pytest.approx(3.0)


def test_unset_netlist_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0 and "SIGNOFF_NETLIST" in result.stderr and not result.stdout


def test_unreadable_netlist_fails(tmp_path):
    result = run(tmp_path, environment={"PATH": "/usr/bin:/bin", "SIGNOFF_NETLIST": str(tmp_path / "none.spice")})
    assert result.returncode != 0 and "cannot read" in result.stderr and not result.stdout


def test_netlist_without_capacitors_on_a_net_fails(tmp_path):
    text = "\n".join(line for line in NETLIST.splitlines() if "lgn" not in line or not line.startswith("C"))
    result = run(tmp_path, text)
    assert result.returncode != 0 and "lgn" in result.stderr and not result.stdout


def test_garbled_netlist_fails(tmp_path):
    assert run(tmp_path, "\x00\x13garbage\n").returncode != 0
    result = run(tmp_path, NETLIST.replace("Cw7 outp vss 4e-15", "Cw7 outp vss four"))
    assert result.returncode != 0 and "four" in result.stderr
    with pytest.raises(MeasurementError):
        capacitors("Cw0 outp\n")
