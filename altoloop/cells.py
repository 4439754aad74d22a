# ----------------------------------------------------------------------------
# cells.py: kit cell pins, functions, arcs and side states
# ----------------------------------------------------------------------------

import itertools
import os
import re
from dataclasses import dataclass
from pathlib import Path

from altoloop import liberty


class CellError(ValueError):
    pass


SUPPLY_PINS = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


def pdk_root():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def kit_paths(corner="tt_025C_1v80"):
    library = pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    return {
        "spice": library / "spice" / "sky130_fd_sc_hd.spice",
        "lef": library / "lef" / "sky130_fd_sc_hd.lef",
        "liberty": library / "lib" / f"sky130_fd_sc_hd__{corner}.lib",
        "models": pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice",
    }


# ----------------------------------------------------------------------------
# Boolean functions
# ----------------------------------------------------------------------------

BOOLEAN_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()])")


def evaluate(expression, values):
    """Evaluate a Liberty function or when string for pin values (0 or 1).

    Precedence, highest first: !, then a postfix ', then & (or * or juxtaposition),
    then ^, then | (or +)."""
    stream = []
    position = 0
    text = expression.strip()
    while position < len(text):
        match = BOOLEAN_TOKEN.match(text, position)
        if not match:
            raise CellError(f"cannot read function {expression!r} at {text[position:]!r}")
        stream.append(match.group(1))
        position = match.end()
    index = 0

    def peek():
        return stream[index] if index < len(stream) else None

    def take():
        nonlocal index
        index += 1
        return stream[index - 1]

    def primary():
        token = peek()
        if token is None:
            raise CellError(f"function {expression!r} ends early")
        if token == "!":
            take()
            result = 1 - primary()
        elif token == "(":
            take()
            result = either()
            if peek() != ")":
                raise CellError(f"function {expression!r}: unbalanced parentheses")
            take()
        elif token in ("0", "1"):
            take()
            result = int(token)
        elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            take()
            if token not in values:
                raise CellError(f"function {expression!r}: no value for pin {token}")
            result = int(values[token])
        else:
            raise CellError(f"function {expression!r}: unexpected {token!r}")
        while peek() == "'":
            take()
            result = 1 - result
        return result

    def both():
        result = primary()
        while peek() is not None and peek() not in ("|", "+", "^", ")"):
            if peek() in ("&", "*"):
                take()
            result &= primary()
        return result

    def differ():
        result = both()
        while peek() == "^":
            take()
            result ^= both()
        return result

    def either():
        result = differ()
        while peek() in ("|", "+"):
            take()
            result |= differ()
        return result

    result = either()
    if index != len(stream):
        raise CellError(f"function {expression!r}: text after the end")
    return result


def when_string(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    sense: str
    states: tuple

    @property
    def inverting(self):
        return self.sense == "negative_unate"


@dataclass(frozen=True)
class Cell:
    """A cell's pins, functions and arcs.

    The project's own cells add a netlist of their own, bias ports that the
    corner's params drive (port to param), a legal expression of their inputs,
    dont_use, and a settling time beyond the kit cells' window."""
    name: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    functions: dict
    arcs: tuple
    area: float
    netlist: object = None
    bias: tuple = ()
    legal: str = None
    dont_use: bool = False
    settle: float = 0.0

    @property
    def short(self):
        return self.name.split("__")[-1]

    def when(self, values):
        return when_string({pin: values[pin] for pin in self.inputs})

    def output_value(self, output, values):
        return evaluate(self.functions[output], values)

    def is_legal(self, values):
        return self.legal is None or bool(evaluate(self.legal, values))

    def states(self):
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            state = dict(zip(self.inputs, bits))
            if self.is_legal(state):
                yield state


def subckt_ports(spice, name):
    pattern = re.compile(r"^\.subckt\s+" + re.escape(name) + r"\s+(.*)$", re.IGNORECASE | re.MULTILINE)
    # Continuation lines are joined first, because a long port list goes on
    # to a line that starts with '+'.
    text = re.sub(r"\n\+", " ", Path(spice).read_text())
    match = pattern.search(text)
    if not match:
        raise CellError(f"{spice}: no subckt {name}")
    return tuple(word for word in match.group(1).split() if "=" not in word)


# ----------------------------------------------------------------------------
# Transistors of a subcircuit
# ----------------------------------------------------------------------------

SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkgt])?$",
                          re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9, "t": 1e12}
DEVICE_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")


def spice_number(text):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise CellError(f"{text!r} is not a SPICE number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


@dataclass(frozen=True)
class Transistor:
    """One device line of a subcircuit; w and l in um, as the kit writes them."""
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float

    @property
    def polarity(self):
        return "n" if "nfet" in self.model else "p"


def subckt_block(text, name, source="netlist"):
    """Header and body lines of one subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    lines = joined.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            body = []
            for inner in lines[index + 1:]:
                first = inner.split()[0].lower() if inner.split() else ""
                if first == ".ends":
                    return words, body
                if first == ".subckt":
                    raise CellError(f"{source}: subckt {name} has no .ends before "
                                    f"{' '.join(inner.split()[:2])}")
                body.append(inner)
            raise CellError(f"{source}: subckt {name} has no .ends")
    raise CellError(f"{source}: no subckt {name}")


def subckt_transistors(text, name, parameters=None, source="netlist"):
    """The transistors of a subcircuit, sizes resolved from its parameters.

    A size is a number or a bare parameter in braces; the subcircuit's own
    defaults stand unless parameters overrides them."""
    header, body = subckt_block(text, name, source)
    defaults = {}
    for word in header[2:]:
        if "=" in word:
            key, value = word.split("=", 1)
            defaults[key.lower()] = spice_number(value)
    unknown = sorted({key.lower() for key in parameters or {}} - set(defaults))
    if unknown:
        raise CellError(f"{source}: subckt {name} has no parameter {', '.join(unknown)}")
    values = {**defaults, **{k.lower(): float(v) for k, v in (parameters or {}).items()}}

    def size(text, line):
        braced = re.fullmatch(r"\{\s*(\w+)\s*\}", text)
        if braced:
            key = braced.group(1).lower()
            if key not in values:
                raise CellError(f"{source}: {name}: no parameter {key} in {line.strip()!r}")
            return values[key]
        return spice_number(text)

    found = []
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if not words[0].upper().startswith("X"):
            raise CellError(f"{source}: {name}: {line.strip()!r} is not a transistor instance")
        if len(words) < 6 or words[5] not in DEVICE_MODELS:
            raise CellError(f"{source}: {name}: {line.strip()!r} is not a transistor of "
                            f"{' or '.join(DEVICE_MODELS)}")
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise CellError(f"{source}: {name}: {words[0]} has no w or l")
        found.append(Transistor(words[0], *words[1:5], words[5], size(sizes["w"], line),
                                size(sizes["l"], line)))
    if not found:
        raise CellError(f"{source}: subckt {name} holds no transistor")
    return tuple(found)


def lef_area(lef, name):
    text = Path(lef).read_text()
    match = re.search(r"^MACRO\s+" + re.escape(name) + r"\s*$(.*?)^END\s+" + re.escape(name), text,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise CellError(f"{lef}: no macro {name}")
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", match.group(1))
    if not size:
        raise CellError(f"{lef}: macro {name} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def sensitising_states(function, related, inputs, legal=None):
    """Side-input states in which a change of related changes the output.

    With a legal expression, a state counts only where both levels of related
    are legal."""
    sides = [pin for pin in inputs if pin != related]
    found = []
    for bits in itertools.product((0, 1), repeat=len(sides)):
        state = dict(zip(sides, bits))
        if legal is not None and not (evaluate(legal, {**state, related: 0})
                                      and evaluate(legal, {**state, related: 1})):
            continue
        low = evaluate(function, {**state, related: 0})
        high = evaluate(function, {**state, related: 1})
        if low != high:
            found.append((state, "positive_unate" if high > low else "negative_unate"))
    return found


def kit_cell(name, corner="tt_025C_1v80"):
    """Pins, functions and declared arcs of a kit cell; no table is read."""
    paths = kit_paths(corner)
    ports = subckt_ports(paths["spice"], name)
    block = liberty.parse(liberty.cell_block(paths["liberty"], name), str(paths["liberty"])).one("cell")

    inputs, outputs, functions, arcs = [], [], {}, []
    for pin in block.find("pin"):
        pin_name = pin.args[0]
        if pin_name not in ports:
            raise CellError(f"{name}: Liberty pin {pin_name} is not a port of the SPICE netlist")
        direction = pin.attributes.get("direction")
        if direction == "input":
            inputs.append(pin_name)
        elif direction == "output":
            outputs.append(pin_name)
            if "function" not in pin.attributes:
                raise CellError(f"{name}: output {pin_name} has no function")
            functions[pin_name] = pin.attributes["function"]
        else:
            raise CellError(f"{name}: pin {pin_name} has direction {direction!r}")

    for output in outputs:
        for pin in block.find("pin", output):
            for timing in pin.find("timing"):
                related = timing.attributes.get("related_pin")
                if related not in inputs:
                    raise CellError(f"{name}: arc from unknown pin {related!r}")
                sense = timing.attributes.get("timing_sense")
                found = sensitising_states(functions[output], related, inputs)
                states = tuple(state for state, s in found if s == sense)
                if not states:
                    raise CellError(f"{name}: no state makes {related} to {output} {sense}")
                arcs.append(Arc(related, output, sense, states))
        for related in inputs:
            declared = {arc.sense for arc in arcs if arc.related == related and arc.output == output}
            senses = {s for _, s in sensitising_states(functions[output], related, inputs)}
            if senses - declared:
                raise CellError(f"{name}: Liberty declares no {sorted(senses - declared)} arc "
                                f"from {related} to {output}")

    for port in ports:
        if port not in inputs and port not in outputs and port not in SUPPLY_PINS:
            raise CellError(f"{name}: port {port} is neither a pin nor a supply")
    return Cell(name, ports, tuple(inputs), tuple(outputs), functions, tuple(arcs),
                lef_area(paths["lef"], name))
