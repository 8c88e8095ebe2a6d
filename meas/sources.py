"""Available power of a testbench's own differential sine source, from the deck as spicelib reads it."""

import ast
import math
import operator
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from spicelib.editor.base_editor import PARAM_REGEX
from spicelib.editor.editor_errors import MissingExpectedClauseError, UnrecognizedSyntaxError
from spicelib.editor.primitives import Primitive
from spicelib.editor.spice_components import SpiceComponent, component_replace_regexs, tokenize_params
from spicelib.editor.spice_editor import SpiceEditor
from spicelib.editor.spice_subcircuit import IncludeFile, get_line_command

from .errors import MeasurementError

# spicelib 1.6.4 finds an element's pattern by its first letter as written and knows only capitals,
# while ngspice decks are in lower case. The patterns themselves ignore case.
for _letter, _pattern in list(component_replace_regexs.items()):
    component_replace_regexs.setdefault(_letter.lower(), _pattern)

# spicelib keeps values and expressions as text, and its own number reader takes 500meg for 0.5,
# so numbers and the .param expressions are evaluated here
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.I)
_GROUND = ("0", "gnd")
_OPERATORS = {
    ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
    ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos,
}
_FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "exp": math.exp, "ln": math.log, "log10": math.log10,
              "sin": math.sin, "cos": math.cos, "min": min, "max": max}


def _scaled(match):
    return float(match.group(1)) * _SCALE.get((match.group(2) or "").lower(), 1.0)


def spice_number(text):
    """Value of a SPICE number such as 44.7m, 500meg, 6.5g or 1e-3."""
    text = text.strip()
    match = _NUMBER.fullmatch(text[1:] if text.startswith(("+", "-")) else text)
    if not match:
        raise MeasurementError(f"'{text}' is not a SPICE number")
    return -_scaled(match) if text.startswith("-") else _scaled(match)


def _load(path):
    try:
        return SpiceEditor(path, encoding="utf-8", include_file=True)
    except (OSError, UnicodeError, SyntaxError, MissingExpectedClauseError) as error:
        raise MeasurementError(f"cannot read deck {path} ({error})") from None


def read_deck(path, title=True):
    """The deck at path as spicelib reads it, its .include files followed from the deck's folder.

    ngspice takes the first line of a deck for its title; spicelib does not, so it is dropped here.
    """
    editor = _load(path)
    if title and editor.netlist:
        editor.netlist.pop(0)
    return Deck(editor)


def _from_text(text, title):
    lines = text.splitlines(keepends=True)
    if title and lines:
        lines[0] = "* title\n"
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "deck.sp"
        path.write_text("".join(lines))
        return _load(path)


class Deck:
    """Top-level elements and .param values of a deck read by spicelib."""

    def __init__(self, editor):
        self.elements = {}
        self.nodes = {}
        self.parameters = {}
        self._read(editor)

    def _read(self, circuit):
        for line in circuit.netlist:
            if isinstance(line, IncludeFile):
                self._read(_included(circuit, line))
            elif isinstance(line, SpiceComponent):
                try:
                    name = line.reference.lower()
                    nodes = [node.lower() for node in line.port_list()]
                except (NotImplementedError, UnrecognizedSyntaxError):
                    raise MeasurementError(f"spicelib cannot read '{line.obj.strip()}'") from None
                if name in self.elements:
                    raise MeasurementError(f"element '{name}' is defined twice")
                self.elements[name] = line
                self.nodes[name] = nodes
            elif isinstance(line, Primitive) and get_line_command(line) in (".PARAM", ".PARAMS"):
                body = line.obj.split(None, 1)[-1]
                unread = re.split(r"[;$]", re.sub(PARAM_REGEX(r"\w+"), "", body))[0].strip()
                if unread:
                    raise MeasurementError(f"spicelib cannot read '{unread}' in '{line.obj.strip()}'")
                # ngspice keeps the last definition of a name and uses it everywhere, even above it
                for match in re.finditer(PARAM_REGEX(r"\w+"), body):
                    self.parameters[match.group("name").lower()] = match.group("value")

    def element(self, name):
        if name.lower() not in self.elements:
            raise MeasurementError(f"element '{name}' is not in the deck")
        return self.elements[name.lower()]

    def value(self, text, _pending=()):
        """Value of a number, a parameter name or a {} or '' expression over the .param values."""
        text = text.strip()
        if len(text) >= 2 and (text[0], text[-1]) in (("{", "}"), ("'", "'")):
            text = text[1:-1].strip()
        try:
            tree = ast.parse(_NUMBER.sub(lambda match: repr(_scaled(match)), text).replace("^", "**"),
                             mode="eval")
            return float(self._evaluate(tree.body, text, _pending))
        except SyntaxError:
            raise MeasurementError(f"cannot evaluate '{text}'") from None
        except (ArithmeticError, ValueError, TypeError) as error:
            raise MeasurementError(f"cannot evaluate '{text}' ({error})") from None

    def _evaluate(self, node, text, pending):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name):
            name = node.id.lower()
            if name not in self.parameters:
                raise MeasurementError(f"parameter '{name}' is not defined in the deck")
            if name in pending:
                raise MeasurementError(f"parameter '{name}' is defined in terms of itself")
            return self.value(self.parameters[name], pending + (name,))
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](self._evaluate(node.left, text, pending),
                                             self._evaluate(node.right, text, pending))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](self._evaluate(node.operand, text, pending))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id.lower() in _FUNCTIONS and not node.keywords):
            return _FUNCTIONS[node.func.id.lower()](
                *(self._evaluate(argument, text, pending) for argument in node.args))
        raise MeasurementError(f"unsupported expression '{text}'")


def _included(circuit, line):
    """The editor spicelib made for an .include; spicelib 1.6.4 looks for a quoted name with its quotes."""
    if line.editor is not None:
        return line.editor
    name = line.obj.split(None, 1)[-1].strip()
    if name[:1] in "'\"" and name[-1:] == name[:1]:
        path = Path(circuit.editor.circuit_file).parent / name[1:-1]
        if path.is_file():
            return _load(path)
    raise MeasurementError(f"cannot read '{line.obj.strip()}' from {circuit.editor.circuit_file}")


def _phasor(deck, name):
    """Complex EMF (V) and frequency (Hz) of the SIN voltage source name, its delay turned into phase."""
    source = deck.element(name)
    if source.reference[0] != "V":
        raise MeasurementError(f"'{name}' is not a voltage source")
    sine = re.search(r"\bsin\s*\((.*)\)", source.value_str or "", re.I | re.S)
    if not sine:
        raise MeasurementError(f"source '{name}' has no SIN definition")
    # spicelib keeps the '+' of a continuation line inside the parentheses
    arguments = [token for token in tokenize_params(sine.group(1)) if token not in (",", "+")]
    if not 2 <= len(arguments) <= 6:
        raise MeasurementError(f"source '{name}' has {len(arguments)} SIN arguments")
    _, amplitude, frequency, delay, damping, phase = (
        [deck.value(argument) for argument in arguments] + [None] * (6 - len(arguments)))
    if damping:
        raise MeasurementError(f"source '{name}' has a damped SIN")
    phase = (phase or 0.0) - 360.0 * (frequency or 0.0) * (delay or 0.0)
    return amplitude * complex(math.cos(math.radians(phase)), math.sin(math.radians(phase))), frequency


def series_resistance(deck, name):
    """Value (ohm) of the one resistor that alone loads a terminal of the source name.

    Ground, a shared common-mode node or a node with any other load cannot be the driven node.
    """
    deck.element(name)
    candidates, seen = [], []
    for node in deck.nodes[name.lower()]:
        if node in _GROUND:
            continue
        # a K line's "nodes" are the names of the inductors it couples
        others = [other for other, nodes in deck.nodes.items()
                  if other != name.lower() and other[0] != "k" and node in nodes]
        seen.append(f"{node} joins {', '.join(others) or 'nothing else'}")
        if len(others) == 1 and others[0][0] == "r":
            candidates.append(others[0])
    if len(candidates) != 1:
        raise MeasurementError(f"source '{name}' has no series resistor alone on a terminal "
                               f"({'; '.join(seen)})")
    resistance = deck.value(deck.element(candidates[0]).value_str or "")
    if not resistance > 0:
        raise MeasurementError(f"resistor '{candidates[0]}' must be positive, got {resistance}")
    return resistance


@dataclass(frozen=True)
class DifferentialSource:
    emf_v: float
    resistance_ohm: float
    frequency_hz: float | None
    available_power_dbm: float


def differential_source(deck, positive_source, negative_source, title=True):
    """Peak EMF of each side (V), series resistance of each side (ohm) and available power.

    deck is the text of a deck (title=False when it has no title line) or a Deck from read_deck.
    The two sides must be SIN sources of equal amplitude in antiphase, each behind its own
    resistor of equal value. The differential EMF 2e into the differential source resistance 2R
    gives an available power of (2e)^2 / (8 * 2R) = e^2 / (4R).
    """
    if not isinstance(deck, Deck):
        deck = Deck(_from_text(deck, title))
    phasor_p, frequency_p = _phasor(deck, positive_source)
    phasor_n, frequency_n = _phasor(deck, negative_source)
    if (frequency_p is None) != (frequency_n is None) or (
            frequency_p is not None and not math.isclose(frequency_p, frequency_n, rel_tol=1e-9)):
        raise MeasurementError(f"sources run at different frequencies: {frequency_p} and {frequency_n} Hz")
    if phasor_p == 0:
        raise MeasurementError(f"source '{positive_source}' has zero amplitude")
    if not math.isclose(abs(phasor_p), abs(phasor_n), rel_tol=1e-6):
        raise MeasurementError(f"source amplitudes differ: {abs(phasor_p)} V and {abs(phasor_n)} V")
    if abs(phasor_p + phasor_n) > 1e-6 * abs(phasor_p):
        raise MeasurementError(f"sources '{positive_source}' and '{negative_source}' are not in antiphase")

    resistance_p = series_resistance(deck, positive_source)
    resistance_n = series_resistance(deck, negative_source)
    if not math.isclose(resistance_p, resistance_n, rel_tol=1e-6):
        raise MeasurementError(f"series resistors differ: {resistance_p} and {resistance_n} ohm")

    emf = abs(phasor_p)
    power = (2.0 * emf) ** 2 / (8.0 * 2.0 * resistance_p)
    return DifferentialSource(emf_v=emf, resistance_ohm=resistance_p, frequency_hz=frequency_p,
                              available_power_dbm=10.0 * math.log10(power / 1e-3))


def available_power_dbm(deck, positive_source, negative_source, title=True):
    """Available power (dBm) of the differential source made of the two named sides."""
    return differential_source(deck, positive_source, negative_source, title).available_power_dbm
