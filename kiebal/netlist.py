"""Kit MOS devices of a flattened ngspice deck, with their hierarchical net names."""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_MOS = {
    "sg13_lv_nmos": "lv",
    "sg13_lv_pmos": "lv",
    "sg13_hv_nmos": "hv",
    "sg13_hv_pmos": "hv",
}

KIT_CELLS = ("cap_cmim", "cap_rfcmim", "cparasitic", "rppd", "rsil", "rhigh", "ptap1", "ntap1")

GROUND = ("0", "gnd")

# Deeper than any real hierarchy, so only a subcircuit that instantiates itself gets here.
MAX_DEPTH = 64


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass
class Line:
    text: str
    origin: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    origin: str
    body: list = field(default_factory=list)
    local: dict = field(default_factory=dict)
    parent: "Subcircuit | None" = None

    def find(self, name):
        scope = self
        while scope is not None:
            if name in scope.local:
                return scope.local[name]
            scope = scope.parent
        return None


def is_kit_cell(name):
    return name.startswith("sg13_") or name in KIT_CELLS


def devices(deck):
    """Every kit MOS instance in the deck at path deck, flattened."""
    deck = Path(deck)
    lines = _read(deck, top=True, chain=())
    top, global_nets = _definitions(lines)
    found = []
    _flatten(top, prefix="", nets={}, global_nets=global_nets, found=found, depth=0)
    return found


# Reading and joining lines

def _read(path, top, chain):
    path = Path(path)
    if path.resolve() in chain:
        raise NetlistError(f"{path}: included from itself")
    try:
        raw_lines = path.read_text(encoding="utf-8", errors="replace").splitlines()
    except FileNotFoundError:
        raise NetlistError(f"netlist {path} does not exist") from None
    except OSError as error:
        raise NetlistError(f"netlist {path} cannot be read: {error}") from None

    # The first line of a deck is its title, whatever it holds.
    start = 1 if top else 0
    logical = []
    for number, text in enumerate(raw_lines[start:], start=start + 1):
        origin = f"{path}:{number}"
        text = _strip_comment(text).strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not logical:
                raise NetlistError(f"{origin}: continuation line with no line to continue")
            logical[-1].text += " " + text[1:].strip()
            continue
        logical.append(Line(text, origin))

    result = []
    in_control = False
    in_library = False
    for line in logical:
        word = line.text.split()[0].lower()
        if in_control:
            in_control = word != ".endc"
            continue
        if in_library:
            in_library = word != ".endl"
            continue
        if word == ".control":
            in_control = True
        elif word == ".endc":
            raise NetlistError(f"{line.origin}: .endc without .control")
        elif word == ".end":
            # ngspice 45 keeps reading past .end, so the lines after it are part of the circuit.
            continue
        elif word in (".include", ".inc"):
            result += _include(line, path, chain + (path.resolve(),))
        elif word == ".lib":
            # A call into the kit is dropped. A section definition is only used through a call.
            fields = line.text.split()
            if len(fields) == 2:
                in_library = True
            elif len(fields) != 3:
                raise NetlistError(f"{line.origin}: cannot read .lib line {line.text!r}")
        elif word in (".if", ".elseif", ".else", ".endif"):
            raise NetlistError(f"{line.origin}: conditional blocks ({word}) are not supported")
        else:
            result.append(Line(line.text.lower(), line.origin))
    if in_control:
        raise NetlistError(f"{path}: .control without .endc")
    if in_library:
        raise NetlistError(f"{path}: .lib section without .endl")
    return result


def _strip_comment(text):
    cut = len(text)
    semicolon = text.find(";")
    if semicolon >= 0:
        cut = semicolon

    # ngspice reads $ on .lib and .include lines as the start of a variable such as $PDK_ROOT.
    markers = ("$", "//")
    if text.lstrip().lower().startswith((".lib", ".inc")):
        markers = ("//",)
    for marker in markers:
        for match in re.finditer(re.escape(marker), text):
            position = match.start()
            if position == 0 or text[position - 1] in " \t,":
                cut = min(cut, position)
                break
    return text[:cut]


def _include(line, path, chain):
    fields = line.text.split(None, 1)
    if len(fields) != 2:
        raise NetlistError(f"{line.origin}: .include without a file")
    name = os.path.expandvars(fields[1].strip().strip("'\""))
    target = Path(name)
    if not target.is_absolute():
        target = path.parent / target
    pdk = os.environ.get("PDK_ROOT")
    if pdk and Path(pdk).resolve() in target.resolve().parents:
        return []
    if not target.exists():
        raise NetlistError(f"{line.origin}: included file {target} does not exist")
    return _read(target, top=False, chain=chain)


# Definitions

def _definitions(lines):
    top = Subcircuit(name="", ports=[], origin="top")
    scope = top
    global_nets = set()
    for line in lines:
        word = line.text.split()[0]
        if word == ".subckt":
            tokens = _tokens(line)
            names = [token for token in tokens[1:] if "=" not in token and token != "params:"]
            if not names:
                raise NetlistError(f"{line.origin}: .subckt without a name")
            name, ports = names[0], names[1:]
            if name in scope.local:
                raise NetlistError(f"{line.origin}: subcircuit {name} defined twice")
            if len(set(ports)) != len(ports):
                raise NetlistError(f"{line.origin}: subcircuit {name} repeats a port")
            child = Subcircuit(name=name, ports=ports, origin=line.origin, parent=scope)
            scope.local[name] = child
            scope = child
        elif word == ".ends":
            if scope is top:
                raise NetlistError(f"{line.origin}: .ends without .subckt")
            fields = line.text.split()
            if len(fields) > 1 and fields[1] != scope.name:
                raise NetlistError(f"{line.origin}: .ends {fields[1]} closes subcircuit {scope.name}")
            scope = scope.parent
        elif word == ".global":
            global_nets.update(line.text.split()[1:])
        elif word.startswith("."):
            continue
        elif not word[0].isalpha():
            raise NetlistError(f"{line.origin}: cannot read line {line.text!r}")
        else:
            if len(_tokens(line)) < 3:
                raise NetlistError(f"{line.origin}: element line with too few fields: {line.text!r}")
            scope.body.append(line)
    if scope is not top:
        raise NetlistError(f"{scope.origin}: subcircuit {scope.name} has no .ends")
    return top, global_nets


def _tokens(line):
    """Split a line into fields, keeping {...}, (...) and quoted text whole and joining name=value."""
    text = line.text
    pieces = []
    current = ""
    depth = 0
    quote = None
    pairs = {"{": "}", "(": ")"}
    closing = []
    for character in text:
        if quote:
            current += character
            if character == quote:
                quote = None
            continue
        if character in "'\"":
            quote = character
            current += character
        elif character in pairs:
            closing.append(pairs[character])
            depth += 1
            current += character
        elif character in "})":
            if not closing or closing.pop() != character:
                raise NetlistError(f"{line.origin}: unbalanced {character!r} in {text!r}")
            depth -= 1
            current += character
        elif depth == 0 and character == "=":
            if current:
                pieces.append(current)
            pieces.append("=")
            current = ""
        elif depth == 0 and character.isspace():
            if current:
                pieces.append(current)
            current = ""
        else:
            current += character
    if quote or closing:
        raise NetlistError(f"{line.origin}: unbalanced {quote or closing[-1]!r} in {text!r}")
    if current:
        pieces.append(current)

    tokens = []
    index = 0
    while index < len(pieces):
        if index + 1 < len(pieces) and pieces[index + 1] == "=":
            if index + 2 >= len(pieces) or pieces[index] == "=" or pieces[index + 2] == "=":
                raise NetlistError(f"{line.origin}: parameter without a value in {text!r}")
            tokens.append(pieces[index] + "=" + pieces[index + 2])
            index += 3
        elif pieces[index] == "=":
            raise NetlistError(f"{line.origin}: stray '=' in {text!r}")
        else:
            tokens.append(pieces[index])
            index += 1
    return tokens


# Flattening

def _flatten(scope, prefix, nets, global_nets, found, depth):
    if depth > MAX_DEPTH:
        raise NetlistError(f"{scope.origin}: subcircuit {scope.name} instantiates itself")

    def net(name):
        if name in GROUND:
            return "0"
        if name in nets:
            return nets[name]
        if name in global_nets or not prefix:
            return name
        return f"{prefix}.{name}"

    def path(name):
        return f"{prefix}.{name}" if prefix else name

    for line in scope.body:
        tokens = _tokens(line)
        letter = tokens[0][0]
        positional = [token for token in tokens if "=" not in token and token != "params:"]

        if letter == "m" and len(positional) >= 6 and positional[5] in KIT_MOS:
            _add_device(found, path(tokens[0]), positional[5], positional[1:5], net)
            continue
        if letter != "x":
            continue
        if len(positional) < 2:
            raise NetlistError(f"{line.origin}: instance {tokens[0]} names no subcircuit")
        cell = positional[-1]
        pins = positional[1:-1]
        if cell in KIT_MOS:
            if len(pins) != 4:
                raise NetlistError(f"{line.origin}: {cell} needs 4 pins (d g s b), {tokens[0]} has {len(pins)}")
            _add_device(found, path(tokens[0]), cell, pins, net)
            continue
        definition = scope.find(cell)
        if definition is None:
            if is_kit_cell(cell):
                continue
            raise NetlistError(f"{line.origin}: instance {tokens[0]} of undefined subcircuit {cell}")
        if len(pins) != len(definition.ports):
            raise NetlistError(
                f"{line.origin}: instance {tokens[0]} has {len(pins)} pins but subcircuit "
                f"{cell} ({definition.origin}) has {len(definition.ports)} ports"
            )
        inner = {port: net(pin) for port, pin in zip(definition.ports, pins)}
        _flatten(definition, path(tokens[0]), inner, global_nets, found, depth + 1)


def _add_device(found, name, model, pins, net):
    drain, gate, source, bulk = (net(pin) for pin in pins)
    found.append(Device(name=name, model=model, kind=KIT_MOS[model],
                        drain=drain, gate=gate, source=source, bulk=bulk))
