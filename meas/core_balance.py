"""Capacitive balance of the mirror-image nets of the extracted core."""

import os
import re
import sys
from collections import defaultdict

from .errors import MeasurementError

NETS = ("d1p", "d1n", "outp", "outn", "lgp", "lgn")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise MeasurementError(f"capacitor value {text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def capacitors(text):
    """Capacitance in F between each pair of nets of the core, parallel capacitors summed."""
    cells = defaultdict(lambda: defaultdict(float))
    cell = None
    for line in re.sub(r"\n\+", " ", text).lower().splitlines():
        words = line.split() or [""]
        if words[0] == ".subckt" and len(words) > 1:
            cell = words[1]
        elif words[0] == ".ends":
            cell = None
        elif words[0].startswith("c"):
            if len(words) < 4:
                raise MeasurementError(f"capacitor line {line.strip()!r} is incomplete")
            if words[1] != words[2]:
                cells[cell][frozenset(words[1:3])] += value(words[3].removeprefix("c="))
    return cells["core"] if "core" in cells else cells[None]


def figures(caps):
    """Mismatch figures in fF."""
    def total(net, partner):
        return sum(c for pair, c in caps.items() if net in pair and partner not in pair)

    def between(first, second):
        return caps.get(frozenset((first, second)), 0.0)

    for net in NETS:
        if not any(net in pair for pair in caps):
            raise MeasurementError(f"the netlist holds no capacitor on {net}")
    feedthrough = (between("outp", "lgp") - between("outp", "lgn")) - (between("outn", "lgp") - between("outn", "lgn"))
    return {
        "d1_cap_mismatch_ff": abs(total("d1p", "d1n") - total("d1n", "d1p")) * 1e15,
        "out_cap_mismatch_ff": abs(total("outp", "outn") - total("outn", "outp")) * 1e15,
        "lo_feedthrough_mismatch_ff": abs(feedthrough) * 1e15,
    }


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    try:
        if not path:
            raise MeasurementError("SIGNOFF_NETLIST is not set: run this as a signoff command bench")
        try:
            text = open(path).read()
        except (OSError, UnicodeDecodeError) as error:
            raise MeasurementError(f"cannot read {path}: {error}") from None
        results = figures(capacitors(text))
    except MeasurementError as error:
        print(f"core_balance: {error}", file=sys.stderr)
        return 1
    for name, number in results.items():
        print(f"{name} = {number:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
