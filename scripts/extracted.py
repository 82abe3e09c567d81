#!/usr/bin/env python3
"""Merges Magic's finger-by-finger extraction of a drawn cell into one device for each drawn PCell instance.

The kit's MOS models are written for one instance per PCell: the gate resistance is a constant of
each instance and the lv outer fringe is divided by ng. Magic writes one line per finger, which
simulates a different circuit and runs 20 to 45 times slower. The fingers of each schematic device
are found by their model, length and nets, their w, ad, as, pd and ps are summed with the side on
the schematic's drain net into ad, and ng is their count. Where several schematic devices share the
same model, length and nets (the stage's twelve cascode instances), Magic's netlist carries no
positions to tell their fingers apart, so each gets the group's sums in proportion to its ng.
Every other line, the wiring capacitors included, is kept as Magic gave it.
"""

import argparse
import pathlib
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.I)

# the drawn width may differ from the schematic's by the manufacturing grid
WIDTH_TOLERANCE = 0.01


class MergeError(Exception):
    pass


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MergeError(f"cannot read the number {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MergeError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line.split(";")[0].split(" $ ")[0].strip())
    return lines


def subcircuit(text, name):
    """Ports and body lines of the subcircuit name."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            if ports is not None:
                raise MergeError(f"the subcircuit {name} is defined twice")
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
        elif keyword == ".ends" and inside:
            inside = False
        elif keyword == ".subckt" and inside:
            raise MergeError(f"a subcircuit starts inside {name}")
        elif inside:
            body.append(line)
    if ports is None:
        raise MergeError(f"no subcircuit {name}")
    if inside:
        raise MergeError(f"the subcircuit {name} has no .ends")
    return ports, body


def mos(line):
    """(name, [d, g, s, b], model, {parameter: value}) of a kit MOS line, or None for any other line."""
    words = line.split()
    models = [index for index, word in enumerate(words) if word.lower() in MOS]
    if not words[0][0] in "xXmM" or not models:
        return None
    index = models[0]
    if index != 5:
        raise MergeError(f"cannot read the terminals of {line!r}")
    values = {}
    for word in words[index + 1:]:
        key, equals, value = word.partition("=")
        if not equals or not key:
            raise MergeError(f"cannot read {word!r} in {line!r}")
        values[key.lower()] = value
    return words[0], words[1:5], words[index].lower(), values


def group_key(model, nodes, length):
    drain, gate, source, bulk = nodes
    return model, round(length * 1e9), gate, bulk, frozenset((drain, source))


def merge(schematic_text, magic_text, name):
    """The merged netlist of cell name as text."""
    schematic_ports, schematic_body = subcircuit(schematic_text, name)
    ports, body = subcircuit(magic_text, name)
    if ports != schematic_ports:
        raise MergeError(f"the extracted ports {ports} differ from the schematic's {schematic_ports}")

    groups = {}
    for line in schematic_body:
        found = mos(line)
        if found:
            device, nodes, model, values = found
            ng = int(number(values.get("ng", "1")))
            key = group_key(model, nodes, number(values["l"]))
            groups.setdefault(key, {"devices": [], "fingers": []})["devices"].append((device, nodes, ng, number(values["w"])))

    kept = []
    for line in body:
        found = mos(line)
        if not found:
            kept.append(line)
            continue
        device, nodes, model, values = found
        key = group_key(model, nodes, number(values["l"]))
        if key not in groups:
            raise MergeError(f"the extracted {device} ({model} on {' '.join(nodes)}) matches no schematic device")
        groups[key]["fingers"].append((nodes, values))

    lines = [f"* {name}, merged by scripts/extracted.py from Magic's extraction: one device for each drawn PCell instance",
             f".subckt {name} {' '.join(ports)}"]
    for key, group in groups.items():
        devices, fingers = group["devices"], group["fingers"]
        count = sum(ng for _, _, ng, _ in devices)
        if len(fingers) != count:
            raise MergeError(f"{devices[0][0]} and its group have {count} fingers in the schematic "
                             f"and {len(fingers)} in the extraction")
        drain_net = devices[0][1][0]
        totals = dict.fromkeys(SUMMED, 0.0)
        for nodes, values in fingers:
            totals["w"] += number(values["w"])
            drain_side, source_side = ("d", "s") if nodes[0] == drain_net else ("s", "d")
            for area in ("a", "p"):
                totals[area + "d"] += number(values.get(area + drain_side, "0"))
                totals[area + "s"] += number(values.get(area + source_side, "0"))
        drawn = sum(width for *_, width in devices)
        if abs(totals["w"] - drawn) > WIDTH_TOLERANCE * drawn:
            raise MergeError(f"{devices[0][0]} and its group are {drawn * 1e6:.6g} um wide in the schematic "
                             f"and {totals['w'] * 1e6:.6g} um in the extraction")
        model, length = key[0], key[1] * 1e-9
        for device, nodes, ng, _ in devices:
            share = ng / count
            sizes = " ".join(f"{field}={totals[field] * share:.6g}" for field in SUMMED)
            lines.append(f"{device} {' '.join(nodes)} {model} l={length:.6g} {sizes} ng={ng} pre_layout=0")
    lines += kept
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("--schematic", help="default: spice/CELL.spice")
    parser.add_argument("--magic", help="Magic's netlist from signoff extract (default: build/extracted/CELL.spice)")
    parser.add_argument("--out", help="default: build/merged/CELL.spice")
    args = parser.parse_args(argv)
    schematic = pathlib.Path(args.schematic or f"spice/{args.cell}.spice")
    magic = pathlib.Path(args.magic or f"build/extracted/{args.cell}.spice")
    out = pathlib.Path(args.out or f"build/merged/{args.cell}.spice")
    try:
        text = merge(schematic.read_text(), magic.read_text(), args.cell)
    except (OSError, MergeError) as error:
        print(f"extracted.py {args.cell}: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"{args.cell}: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
