"""One batch ngspice run in its own folder, for the project's command benches."""

import os
import re
import subprocess
from pathlib import Path

from .errors import MeasurementError

ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE | re.MULTILINE)


def run(folder, name, text):
    """Writes the deck NAME.sp in folder, runs it and returns its log.

    stdout goes to NAME.log and stderr to NAME.stderr, apart, so that model warnings cannot
    split a printed line. A non-zero exit or an error line in either file raises. PDK is set
    as the kit's ngspice set-up expects for a run outside signoff.
    """
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    messages = folder / f"{name}.stderr"
    with open(log, "w") as output, open(messages, "w") as errors:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=errors,
                              env=os.environ | {"PDK": "ihp-sg13g2"}, check=False)
    printed = log.read_text(errors="replace")
    found = ERROR.search(printed) or ERROR.search(messages.read_text(errors="replace"))
    if done.returncode != 0 or found:
        raise MeasurementError(f"ngspice failed on {deck} (exit {done.returncode}"
                               + (f", '{found.group(0).strip()}'" if found else "") + f"); see {log} and {messages}")
    return printed


def defines(netlist, cell):
    """Whether the netlist file holds a subcircuit of that name, as the extracted core does."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s", re.IGNORECASE | re.MULTILINE)
    return bool(pattern.search(Path(netlist).read_text(errors="replace")))
