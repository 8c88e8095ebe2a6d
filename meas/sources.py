"""Available power of a testbench's own differential sine source."""

import ast
import math
import operator
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import MeasurementError

_SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}
_NUMBER = re.compile(
    r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$")
_EMBEDDED_NUMBER = re.compile(
    r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*")
_INLINE_COMMENT = re.compile(r";|(?:^|(?<=\s))(?:\$|//)")
_GROUND = ("0", "gnd")

_OPERATORS = {
    ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
    ast.Div: operator.truediv, ast.Pow: operator.pow, ast.Mod: operator.mod,
    ast.USub: operator.neg, ast.UAdd: operator.pos,
}
_FUNCTIONS = {
    "sqrt": math.sqrt, "abs": abs, "exp": math.exp, "ln": math.log, "log": math.log,
    "log10": math.log10, "sin": math.sin, "cos": math.cos, "tan": math.tan,
    "atan": math.atan, "min": min, "max": max, "pow": math.pow,
}
_CONSTANTS = {"pi": math.pi}


def spice_number(text):
    """Value of a SPICE number such as 44.7m, 500meg, 6.5g or 1e-3."""
    match = _NUMBER.match(text.strip().lower())
    if not match:
        raise MeasurementError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * _SCALE.get(match.group(2), 1.0)


def read_deck(path, _open=()):
    """Text of a deck file with its .include files inlined, relative to the including file.

    .lib sections (the PDK models) are not followed.
    """
    path = Path(path).resolve()
    if path in _open:
        raise MeasurementError(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read deck {path} ({error.strerror})") from None

    lines = []
    for line in text.splitlines():
        match = re.match(r"^\s*\.inc(?:lude)?\s+(['\"]?)(\S+?)\1\s*$", line, re.IGNORECASE)
        if match:
            lines.append(read_deck(path.parent / match.group(2), _open + (path,)))
        else:
            lines.append(line)
    return "\n".join(lines)


def _fields(text):
    """Split on blanks and commas outside (), {} and quotes."""
    fields, current, depth, quoted = [], [], 0, False
    for char in text:
        if char == "'":
            quoted = not quoted
        elif not quoted and char in "({":
            depth += 1
        elif not quoted and char in ")}":
            depth -= 1
            if depth < 0:
                raise MeasurementError(f"unbalanced brackets in '{text}'")
        if depth == 0 and not quoted and (char.isspace() or char == ","):
            if current:
                fields.append("".join(current))
                current = []
            continue
        current.append(char)
    if depth or quoted:
        raise MeasurementError(f"unbalanced brackets or quotes in '{text}'")
    if current:
        fields.append("".join(current))
    return fields


def _statements(deck_text, title):
    """Lower-case top-level statements with comments removed and '+' lines joined."""
    lines = deck_text.splitlines()
    if title:
        lines = lines[1:]

    # comments and continuation lines
    joined = []
    for line in lines:
        if line.strip().startswith("*"):
            continue
        line = _INLINE_COMMENT.split(line, maxsplit=1)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasurementError("deck starts with a continuation line")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    # top-level statements only
    statements = []
    closing = []
    for statement in (line.lower() for line in joined):
        keyword = statement.split()[0]
        if closing:
            if keyword == ".subckt":
                closing.append(".ends")
            elif keyword == closing[-1]:
                closing.pop()
            continue
        if keyword == ".end":
            break
        if keyword == ".subckt":
            closing.append(".ends")
        elif keyword == ".control":
            closing.append(".endc")
        elif keyword == ".lib" and len(statement.split()) == 2:
            closing.append(".endl")
        else:
            statements.append(statement)
    return statements


def _element_nodes(fields):
    """Node fields of an element, generous where the syntax is ambiguous."""
    kind = fields[0][0]
    positional = []
    for field in fields[1:]:
        if "=" in field:
            break
        positional.append(field)

    if kind in "rclvidbwfh":
        return positional[:2]
    if kind in "eg":
        if len(positional) > 2 and re.match(r"^(value|vol|poly|table|cur)", positional[2]):
            return positional[:2]
        return positional[:4]
    if kind in "jz":
        return positional[:3]
    if kind in "mqtos":
        return positional[:4]
    if kind == "k":
        return []
    # subcircuit calls end with the subcircuit name
    return positional[:-1]


class Deck:
    """Parameters and top-level elements of a SPICE deck."""

    def __init__(self, deck_text, title=True):
        self.parameters = {}
        self.elements = {}
        for statement in _statements(deck_text, title):
            if statement.startswith(".param"):
                self._add_parameters(statement)
            elif not statement.startswith("."):
                fields = _fields(statement)
                name = fields[0]
                if name in self.elements:
                    raise MeasurementError(f"element '{name}' is defined twice")
                self.elements[name] = fields

        self.connections = {}
        for name, fields in self.elements.items():
            for node in _element_nodes(fields):
                self.connections.setdefault(node, []).append(name)

    def _add_parameters(self, statement):
        parts = statement.split(None, 1)
        body = re.sub(r"\s*=\s*", "=", parts[1] if len(parts) > 1 else "")
        for field in _fields(body):
            name, separator, expression = field.partition("=")
            if not separator or not re.match(r"^[a-z_]\w*$", name) or not expression:
                raise MeasurementError(f"cannot read parameter '{field}' in '{statement}'")
            # ngspice keeps the last definition and uses it everywhere, even above it.
            self.parameters[name] = expression

    def parameter(self, name, _pending=()):
        name = name.lower()
        if name in _CONSTANTS and name not in self.parameters:
            return _CONSTANTS[name]
        if name not in self.parameters:
            raise MeasurementError(f"parameter '{name}' is not defined in the deck")
        if name in _pending:
            raise MeasurementError(f"parameter '{name}' is defined in terms of itself")
        return self.value(self.parameters[name], _pending + (name,))

    def value(self, text, _pending=()):
        """Value of a number, a parameter name or a {} or '' expression."""
        text = text.strip().lower()
        if len(text) >= 2 and (text[0], text[-1]) in (("{", "}"), ("'", "'")):
            text = text[1:-1].strip()
        try:
            return spice_number(text)
        except MeasurementError:
            pass

        # SPICE suffixes to Python floats
        python = _EMBEDDED_NUMBER.sub(
            lambda match: repr(float(match.group(1)) * _SCALE.get(match.group(2), 1.0)), text)
        python = python.replace("^", "**")
        try:
            tree = ast.parse(python, mode="eval")
        except SyntaxError:
            raise MeasurementError(f"cannot evaluate '{text}'") from None
        try:
            return float(self._evaluate(tree.body, text, _pending))
        except (ArithmeticError, ValueError, TypeError) as error:
            raise MeasurementError(f"cannot evaluate '{text}' ({error})") from None

    def _evaluate(self, node, text, pending):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name):
            return self.parameter(node.id, pending)
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            left = self._evaluate(node.left, text, pending)
            right = self._evaluate(node.right, text, pending)
            return _OPERATORS[type(node.op)](left, right)
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](self._evaluate(node.operand, text, pending))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id in _FUNCTIONS and not node.keywords):
            arguments = [self._evaluate(argument, text, pending) for argument in node.args]
            return _FUNCTIONS[node.func.id](*arguments)
        raise MeasurementError(f"unsupported expression '{text}'")

    def element(self, name):
        name = name.lower()
        if name not in self.elements:
            raise MeasurementError(f"element '{name}' is not in the deck")
        return self.elements[name]


@dataclass(frozen=True)
class SineSource:
    name: str
    positive_node: str
    negative_node: str
    offset: float
    amplitude: float
    frequency: float | None
    delay: float
    damping: float
    phase_deg: float

    def phasor(self):
        """Complex amplitude (V), with the delay turned into phase."""
        phase = self.phase_deg
        if self.frequency is not None:
            phase -= 360.0 * self.frequency * self.delay
        return self.amplitude * complex(math.cos(math.radians(phase)),
                                        math.sin(math.radians(phase)))


def _sine_arguments(fields):
    for index, field in enumerate(fields):
        if field.startswith("sin(") and field.endswith(")"):
            return _fields(field[4:-1])
        if field == "sin":
            following = fields[index + 1:]
            if following and following[0].startswith("(") and following[0].endswith(")"):
                return _fields(following[0][1:-1])
            arguments = []
            for item in following:
                if re.match(r"^(dc|ac|distof\d|pulse|pwl|exp|sffm|am)\b", item):
                    break
                arguments.append(item)
            return arguments
    return None


def sine_source(deck, name):
    """SIN parameters of the voltage source name."""
    fields = deck.element(name)
    if fields[0][0] != "v":
        raise MeasurementError(f"'{name}' is not a voltage source")
    if len(fields) < 4:
        raise MeasurementError(f"source '{name}' has no value")
    arguments = _sine_arguments(fields[3:])
    if arguments is None:
        raise MeasurementError(f"source '{name}' has no SIN definition")
    if not 2 <= len(arguments) <= 6:
        raise MeasurementError(f"source '{name}' has {len(arguments)} SIN arguments")

    values = [deck.value(argument) for argument in arguments]
    values += [None] * (6 - len(values))
    offset, amplitude, frequency, delay, damping, phase = values
    return SineSource(
        name=fields[0], positive_node=fields[1], negative_node=fields[2],
        offset=offset, amplitude=amplitude, frequency=frequency,
        delay=delay or 0.0, damping=damping or 0.0, phase_deg=phase or 0.0)


def _resistance(deck, fields):
    positional = [field for field in fields[3:] if "=" not in field]
    if positional:
        return deck.value(positional[0])
    for field in fields[3:]:
        key, _, expression = field.partition("=")
        if key in ("r", "resistance"):
            return deck.value(expression)
    raise MeasurementError(f"resistor '{fields[0]}' has no value")


def series_resistance(deck, source):
    """Name and value (ohm) of the resistor in series with the source's driven node.

    The driven node is the source terminal that joins exactly one resistor
    and nothing else. Ground, a shared common-mode node or a node with any
    other load cannot be the driven node.
    """
    candidates = []
    seen = []
    for node in (source.positive_node, source.negative_node):
        if node in _GROUND:
            continue
        others = [name for name in deck.connections.get(node, []) if name != source.name]
        seen.append(f"{node} joins {', '.join(others) or 'nothing else'}")
        if len(others) == 1 and others[0][0] == "r":
            candidates.append(others[0])
    if not candidates:
        raise MeasurementError(
            f"source '{source.name}' has no series resistor alone on a terminal "
            f"({'; '.join(seen)})")
    if len(candidates) > 1:
        raise MeasurementError(
            f"source '{source.name}' has a resistor on both terminals {candidates}")

    name = candidates[0]
    resistance = _resistance(deck, deck.element(name))
    if not resistance > 0:
        raise MeasurementError(f"resistor '{name}' must be positive, got {resistance}")
    return name, resistance


@dataclass(frozen=True)
class DifferentialSource:
    emf_v: float
    resistance_ohm: float
    frequency_hz: float | None
    available_power_dbm: float


def differential_source(deck_text, positive_source, negative_source, title=True):
    """Peak EMF of each side (V), series resistance of each side (ohm) and available power.

    The two sides must be SIN sources of equal amplitude in antiphase, each
    behind its own resistor of equal value. The differential EMF 2e into the
    differential source resistance 2R gives an available power of e^2 / (4R).
    Set title=False when the text has no title line.
    """
    deck = Deck(deck_text, title)
    positive = sine_source(deck, positive_source)
    negative = sine_source(deck, negative_source)

    # amplitude and phase
    for side in (positive, negative):
        if side.damping != 0:
            raise MeasurementError(f"source '{side.name}' has a damped SIN")
    if (positive.frequency is None) != (negative.frequency is None) or (
            positive.frequency is not None
            and not math.isclose(positive.frequency, negative.frequency, rel_tol=1e-9)):
        raise MeasurementError(
            f"sources run at different frequencies: {positive.frequency} and {negative.frequency} Hz")

    phasor_p = positive.phasor()
    phasor_n = negative.phasor()
    if phasor_p == 0:
        raise MeasurementError(f"source '{positive.name}' has zero amplitude")
    if not math.isclose(abs(phasor_p), abs(phasor_n), rel_tol=1e-6):
        raise MeasurementError(
            f"source amplitudes differ: {abs(phasor_p)} V and {abs(phasor_n)} V")
    if abs(phasor_p + phasor_n) > 1e-6 * abs(phasor_p):
        raise MeasurementError(
            f"sources '{positive.name}' and '{negative.name}' are not in antiphase")

    # series resistors
    _, resistance_p = series_resistance(deck, positive)
    _, resistance_n = series_resistance(deck, negative)
    if not math.isclose(resistance_p, resistance_n, rel_tol=1e-6):
        raise MeasurementError(f"series resistors differ: {resistance_p} and {resistance_n} ohm")

    emf = abs(phasor_p)
    power = emf ** 2 / (4.0 * resistance_p)
    return DifferentialSource(
        emf_v=emf,
        resistance_ohm=resistance_p,
        frequency_hz=positive.frequency,
        available_power_dbm=10.0 * math.log10(power / 1e-3),
    )


def available_power_dbm(deck_text, positive_source, negative_source, title=True):
    """Available power (dBm) of the differential source made of the two named sides."""
    return differential_source(
        deck_text, positive_source, negative_source, title).available_power_dbm
