#!/usr/bin/env python3
"""Writes doc/area.md, the macro's area by part, from the sign-off reports and the netlists."""

import argparse
import ast
import hashlib
import json
import math
import pathlib
import re
import subprocess
import sys
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = "kiebal_top"

DRAWN = ("kiebal_stage", "kiebal_driver", "kiebal_header")
SCHEMATIC_ONLY = ("kiebal_ctrl", "kiebal_header_drive")
COIL = "kiebal_coil"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTORS = ("rppd", "rhigh", "rsil")
LEAVES = DRAWN + SCHEMATIC_ONLY + (COIL, "cap_cmim", "cparasitic") + MOS + RESISTORS

# Layout area over W x L for the cells not drawn yet. We take more than the drawn driver's own
# ratio, because small minimum-length gates fill less of their cell than its wide arrays.
LAYOUT_FACTOR = 20

CMIM_FF_PER_UM2 = 1.5

# square spiral coils on TopMetal2, tracks widened from COIL_WIDTH until the DC resistance is
# kiebal_coil's own
COIL_WIDTH = 10e-6
COIL_WIDTH_STEP = 1e-6
COIL_SPACE = 2.1e-6
COIL_TURNS = (1, 2, 3, 4)
COIL_WIDTH_MAX = 60e-6
COIL_KEEPOUT = 50e-6
# typical sheet resistances of TopMetal2 and TopMetal1 (the kit's Magic extraction rules), strapped
# in parallel
TOPMETAL2_OHM_SQ = 0.011
TOPMETAL1_OHM_SQ = 0.018
COIL_OHM_SQ = 1 / (1 / TOPMETAL2_OHM_SQ + 1 / TOPMETAL1_OHM_SQ)
WHEELER_K1 = 2.34
WHEELER_K2 = 2.75
MU0 = 4e-7 * math.pi

# parts outside the cells, by instance name
LABELS = {
    "xdpa": "VDDPA decoupling",
    "xdpa_d": "VDDPA damper capacitor",
    "xrdpa": "VDDPA damper resistor (rsil)",
    "xddd": "VDDD decoupling",
    "xddd_d": "VDDD damper capacitor",
    "xrddd": "VDDD damper resistor (rsil)",
    "xdec": "VSEC decoupling",
    "xtrim_a": "Drain A trim",
    "xtrim_b": "Drain B trim",
    "xser_c": "Balun series capacitor",
    "xblock": "Balun DC block",
    "xfeed_a": "Feed coil A (la)",
    "xfeed_b": "Feed coil B (lb)",
    "xser_l": "Balun series coil (ls)",
}

GROUPS = ("Drawn core", "Schematic-only cells (estimated)", "MIM capacitors and dampers", "Coils (estimated)")


class AreaError(Exception):
    pass


# Netlist reading

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[tgkmunpf])?[a-z]*", re.IGNORECASE)
FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "min": min, "max": max, "exp": math.exp, "log": math.log,
             "pow": math.pow}


@dataclass
class Subcircuit:
    name: str
    defaults: dict
    instances: list


@dataclass
class Leaf:
    path: str
    model: str
    params: dict


def _tokens(text):
    """Whitespace-separated words, keeping braces whole and key=value together."""
    text = re.sub(r"\s*=\s*", "=", text)
    words, depth, current = [], 0, ""
    for char in text:
        if char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
        if char.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += char
    if current:
        words.append(current)
    return words


def _logical_lines(path):
    lines = []
    for number, text in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        text = re.split(r"\s;|\s\$\s", text)[0].strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise AreaError(f"{path}:{number}: continuation with no line to continue")
            lines[-1] = (lines[-1][0] + " " + text[1:], lines[-1][1])
        else:
            lines.append((text, f"{path}:{number}"))
    return lines


def read_subcircuits(paths):
    """Every .subckt in the files, with its default parameters and its X instances."""
    found = {}
    for path in paths:
        current = None
        for text, origin in _logical_lines(path):
            words = _tokens(text)
            if words[0] == ".subckt":
                params = dict(word.split("=", 1) for word in words[2:] if "=" in word)
                current = Subcircuit(words[1], params, [])
                found[current.name] = current
            elif words[0] == ".ends":
                current = None
            elif words[0].startswith("x") and current is not None:
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                model = [word for word in words[1:] if "=" not in word][-1]
                current.instances.append((words[0], model, params, origin))
    return found


def evaluate(text, scope):
    """A SPICE value (number with suffix, parameter name or braced expression) in the given scope."""
    expression = text.strip().strip("{}'\"").replace("^", "**")

    def number(match):
        value = float(match.group(1) + (match.group(2) or ""))
        return repr(value * SUFFIXES.get((match.group(3) or "").lower(), 1.0))

    try:
        tree = ast.parse(NUMBER.sub(number, expression), mode="eval")
    except SyntaxError:
        raise AreaError(f"cannot read {text!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in scope:
                raise AreaError(f"parameter {node.id} in {text!r} has no value")
            return scope[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp):
            operators = {ast.Add: float.__add__, ast.Sub: float.__sub__, ast.Mult: float.__mul__,
                         ast.Div: float.__truediv__, ast.Pow: float.__pow__}
            if type(node.op) in operators:
                return operators[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS:
            return float(FUNCTIONS[node.func.id](*(walk(argument) for argument in node.args)))
        raise AreaError(f"cannot evaluate {text!r}")

    return walk(tree)


def leaves(subcircuits, name, scope=None, prefix=""):
    """Every instance of a leaf model under the subcircuit, its parameters evaluated."""
    if name not in subcircuits:
        raise AreaError(f"subcircuit {name} is not defined in the netlists read")
    cell = subcircuits[name]
    scope = scope or {}
    local = {}
    for key, value in cell.defaults.items():
        local[key] = scope[key] if key in scope else evaluate(value, local)
    found = []
    for instance, model, params, origin in cell.instances:
        try:
            values = {key: evaluate(value, local) for key, value in params.items()}
        except AreaError as error:
            raise AreaError(f"{origin}: {error}") from None
        path = prefix + instance
        if model in LEAVES:
            found.append(Leaf(path, model, values))
        else:
            found += leaves(subcircuits, model, values, path + ".")
    return found


def device_area(subcircuits, name):
    """Sum of W x L of the cell's MOS and resistors, in um2."""
    total = 0.0
    for leaf in leaves(subcircuits, name):
        if leaf.model in MOS + RESISTORS:
            total += leaf.params["w"] * leaf.params["l"] * leaf.params.get("m", 1.0) * 1e12
    return total


# Coils

def wheeler(outer, turns=3, width=COIL_WIDTH, space=COIL_SPACE):
    """Inductance of a square spiral of the given outer dimension (modified Wheeler), and its inner one."""
    inner = outer - 2 * turns * width - 2 * (turns - 1) * space
    average = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    return WHEELER_K1 * MU0 * turns ** 2 * average / (1 + WHEELER_K2 * fill), inner


def coil_ohm_per_nh(path=ROOT / "spice" / "kiebal_coil.spice"):
    """The DC resistance per nH that kiebal_coil gives its series resistor."""
    match = re.search(r"^Rs\s+\S+\s+\S+\s+\{([0-9.eE+-]+)\s*\*\s*l\s*/\s*1n\}", path.read_text(), re.M)
    if not match:
        raise AreaError(f"{path}: no series resistor of the form {{R*l/1n}}")
    return float(match.group(1))


def coil_design(inductance, ohm_per_nh):
    """Turns, track width, outer and inner dimension and DC resistance of the smallest spiral that
    holds the DC resistance."""
    best = None
    for turns in COIL_TURNS:
        width = COIL_WIDTH
        while width <= COIL_WIDTH_MAX:
            outer = coil_outer(inductance, turns=turns, width=width)
            inner = wheeler(outer, turns=turns, width=width)[1]
            resistance = COIL_OHM_SQ * 4 * turns * (outer + inner) / 2 / width
            if inner > 0 and resistance <= ohm_per_nh * inductance * 1e9:
                if best is None or outer < best[2]:
                    best = (turns, width, outer, inner, resistance)
                break
            width += COIL_WIDTH_STEP
    if best is None:
        raise AreaError(f"no spiral of {COIL_TURNS} turns and tracks up to {COIL_WIDTH_MAX * 1e6:.0f} um "
                        f"gives {inductance * 1e9:.3g} nH at {ohm_per_nh} ohm per nH")
    return best


def coil_outer(inductance, turns=3, width=COIL_WIDTH, space=COIL_SPACE):
    """Outer dimension for the inductance, by bisection from an empty centre upwards."""
    low = 2 * turns * width + 2 * (turns - 1) * space
    high = 10e-3
    if wheeler(high, turns, width, space)[0] < inductance:
        raise AreaError(f"{inductance * 1e9:.3g} nH does not fit in a 10 mm spiral")
    for _ in range(100):
        middle = (low + high) / 2
        if wheeler(middle, turns, width, space)[0] < inductance:
            low = middle
        else:
            high = middle
    return high


# Sign-off reports

def _shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def drawn_area(cell, build):
    path = build / "signoff" / cell / "report.json"
    figure = f"{cell}.area_um2"
    if not path.exists():
        raise AreaError(f"{_shown(path)} is missing, so there is no area for {cell}. "
                        f"Run `signoff run signoff/{cell}.toml` first")
    report = json.loads(path.read_text())
    value = report.get("figures", {}).get(figure)
    if not isinstance(value, (int, float)) or value <= 0:
        raise AreaError(f"{_shown(path)} holds no {figure}, which its LVS check records")
    # The GDS holds its write time, so only the netlists and benches are compared.
    stale = []
    for name, digest in report.get("inputs", {}).items():
        source = ROOT / name
        if name.endswith(".gds"):
            continue
        if not source.exists() or hashlib.sha256(source.read_bytes()).hexdigest() != digest:
            stale.append(name)
    return float(value), path, stale


# Table

@dataclass
class Part:
    group: str
    name: str
    count: int
    each: float

    @property
    def total(self):
        return self.count * self.each


def _capacitance(farads):
    return f"{farads * 1e9:.3g} nF" if farads >= 1e-9 else f"{farads * 1e12:.3g} pF"


def parts(subcircuits, build):
    found = leaves(subcircuits, TOP)
    rows, sources, notes = [], [], {}

    for cell in DRAWN:
        area, path, stale = drawn_area(cell, build)
        sources.append(path)
        if stale:
            notes[cell] = stale
        rows.append(Part(GROUPS[0], cell, sum(leaf.model == cell for leaf in found), area))

    for cell in SCHEMATIC_ONLY:
        area = LAYOUT_FACTOR * device_area(subcircuits, cell)
        rows.append(Part(GROUPS[1], cell, sum(leaf.model == cell for leaf in found), area))

    outside = {}
    for leaf in found:
        instance = leaf.path.rpartition(".")[2]
        label = LABELS.get(instance, instance)
        if leaf.model == "cap_cmim":
            area = leaf.params["w"] * leaf.params["l"] * 1e12
            label += ", " + _capacitance(CMIM_FF_PER_UM2 * area * 1e-15)
            group = GROUPS[2]
        elif leaf.model in RESISTORS:
            area = leaf.params["w"] * leaf.params["l"] * 1e12
            group = GROUPS[2]
        elif leaf.model == COIL:
            area = (coil_design(leaf.params["l"], coil_ohm_per_nh())[2] + 2 * COIL_KEEPOUT) ** 2 * 1e12
            label += f", {leaf.params['l'] * 1e9:.3g} nH"
            group = GROUPS[3]
        else:
            continue
        key = (group, label, round(area, 3))
        outside[key] = outside.get(key, 0) + 1
    for (group, label, area), count in sorted(outside.items(), key=lambda item: -item[0][2] * item[1]):
        rows.append(Part(group, label, count, area))

    order = {group: index for index, group in enumerate(GROUPS)}
    rows.sort(key=lambda part: order[part.group])
    return rows, sources, notes


def coil_rows(subcircuits):
    """Inductance, track width, outer and inner dimension and DC resistance of each distinct coil."""
    values = sorted({leaf.params["l"] for leaf in leaves(subcircuits, TOP) if leaf.model == COIL})
    rows = []
    for inductance in values:
        rows.append((inductance, *coil_design(inductance, coil_ohm_per_nh())))
    return rows


def _commit():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "spice"], cwd=ROOT, check=True,
                                 capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return commit + (" with uncommitted netlist changes" if changed else "")


def write(rows, coils, sources, notes, netlists, subcircuits, out):
    total = sum(part.total for part in rows)
    relative = [str(_shown(path)) for path in sources + netlists]
    driver = next(part.each for part in rows if part.name == "kiebal_driver")
    driver_ratio = driver / device_area(subcircuits, "kiebal_driver")

    lines = [
        "# KIEBAL area by part",
        "",
        f"Generated by scripts/area.py at commit {_commit()} from {', '.join(relative)}. "
        "Do not edit by hand.",
        "",
        f"The macro takes about {total / 1e6:.2f} mm2 before pads and top-level routing. "
        "The drawn cells' areas are signoff's LVS figures. Everything else is read from the netlists "
        "at the section's default parameters, so a change of size there shows up here on the next run.",
        "",
        "| Part | Count | Area each (um2) | Total (um2) | Total (mm2) |",
        "|---|---|---|---|---|",
    ]
    group = None
    for part in rows:
        if part.group != group:
            group = part.group
            lines.append(f"| **{group}** | | | | |")
        lines.append(f"| {part.name} | {part.count} | {part.each:.0f} | {part.total:.0f} "
                     f"| {part.total / 1e6:.4f} |")
    lines.append(f"| **Total** | | | {total:.0f} | {total / 1e6:.3f} |")

    lines += ["", "## Share of each group", "", "| Group | Area (mm2) | Share |", "|---|---|---|"]
    for name in GROUPS:
        area = sum(part.total for part in rows if part.group == name)
        lines.append(f"| {name} | {area / 1e6:.3f} | {100 * area / total:.1f}% |")

    lines += [
        "",
        "## Estimates",
        "",
        f"The control cell and the header drive are not drawn yet. Their area is the sum of W x L of "
        f"their MOS devices and resistors times {LAYOUT_FACTOR}. The drawn kiebal_driver comes to "
        f"{driver_ratio:.0f} times its own device area on the same measure, but its devices are wide "
        "arrays, and small minimum-length gates fill less of their cell.",
        "",
        f"Every capacitor is a cap_cmim at {CMIM_FF_PER_UM2} fF/um2, counted at its plate area. "
        "The damper resistors are counted at their W x L.",
        "",
        "The coils are taken as square spirals on TopMetal2 with TopMetal1 strapped under it, at "
        f"{COIL_SPACE * 1e6:.1f} um spacing. For each turn count from {COIL_TURNS[0]} to {COIL_TURNS[-1]}, "
        f"the track is widened in {COIL_WIDTH_STEP * 1e6:.0f} um steps from {COIL_WIDTH * 1e6:.0f} um until "
        f"the DC resistance is at most the {coil_ohm_per_nh():g} ohm per nH that kiebal_coil gives, and the "
        "smallest of these spirals is taken, so the footprint belongs to the coil that the benches "
        "simulate. The outer dimension is solved for the inductance with the modified Wheeler expression "
        "(Mohan, Hershenson, Boyd and Lee, \"Simple accurate expressions for planar spiral inductances\", "
        f"IEEE JSSC 1999, K1 = {WHEELER_K1}, K2 = {WHEELER_K2}), and the footprint is that square with a "
        f"{COIL_KEEPOUT * 1e6:.0f} um keep-out ring on every side, free of other metal and devices.",
        "",
        "| Inductance (nH) | Turns | Track (um) | Outer (um) | Inner (um) | DC resistance (ohm) | Ohm per nH |",
        "|---|---|---|---|---|---|---|",
    ]
    for inductance, turns, width, outer, inner, resistance in coils:
        lines.append(f"| {inductance * 1e9:.3g} | {turns} | {width * 1e6:.0f} | {outer * 1e6:.0f} | {inner * 1e6:.0f} | {resistance:.2f} "
                     f"| {resistance / (inductance * 1e9):.2f} |")
    lines += [
        "",
        f"The DC resistance is the track length (4 x turns x mean dimension) at {COIL_OHM_SQ:.4f} ohm per "
        f"square, TopMetal2's {TOPMETAL2_OHM_SQ} and TopMetal1's {TOPMETAL1_OHM_SQ} in parallel. The coil's Q of 10 at 2.45 GHz is taken from kiebal_coil and not checked against a field "
        "solver.",
    ]
    if notes:
        lines += ["", "## Stale reports", ""]
        for cell, names in notes.items():
            lines.append(f"The sign-off report of {cell} was made from other versions of {', '.join(names)}.")
    out.write_text("\n".join(lines) + "\n")
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", type=pathlib.Path, default=ROOT / "build")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "area.md")
    args = parser.parse_args()

    netlists = sorted((ROOT / "spice").glob("*.spice"))
    try:
        subcircuits = read_subcircuits(netlists)
        rows, sources, notes = parts(subcircuits, args.build.resolve())
        total = write(rows, coil_rows(subcircuits), sources, notes, netlists, subcircuits, args.out)
    except AreaError as error:
        print(f"area.py: {error}", file=sys.stderr)
        return 1
    for cell, names in notes.items():
        print(f"area.py: the report of {cell} predates {', '.join(names)}", file=sys.stderr)
    print(f"{_shown(args.out)}: {total / 1e6:.3f} mm2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
