#!/usr/bin/env python3
"""Draws the KIEBAL core cells (kiebal_stage, kiebal_driver, kiebal_header) into build/gds/."""

import argparse
import importlib
import os
import pathlib
import subprocess
import sys
import tempfile

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

# SG13G2 layers, (number, datatype)
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "MIM": (36, 0), "Substrate": (40, 0), "ThickGateOx": (44, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "EXTBlock": (111, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "Vmim": (129, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
LABEL_TYPE = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# cut size, cut space, enclosure by the metal below, enclosure by the metal above (um),
# from the kit's PCell technology file (V1_*, Vn_*, TV1_*, TV2_*)
CUT = {
    "Via1": (0.19, 0.22, 0.05, 0.05),
    "Via2": (0.19, 0.22, 0.05, 0.05),
    "Via3": (0.19, 0.22, 0.05, 0.05),
    "Via4": (0.19, 0.22, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.1, 0.42),
    "TopVia2": (0.9, 1.06, 0.5, 0.5),
}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on a named layer, corners in um, snapped to the manufacturing grid."""
    number, datatype = LAYER[layer]
    box = gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                          layer=number, datatype=datatype)
    cell.add(box)
    return box


def label(cell, metal, text, x, y):
    """A port label on a metal's label layer, which signoff and Magic read as the net's name."""
    number, _ = LAYER[metal]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=LABEL_TYPE))


def _centred(cell, layer, x0, y0, x1, y1, size, space_x, space_y, least):
    """Square cuts of one size inside a box, centred and on the grid; returns the count.

    An axis gets at least least cuts, even where the box is too small for them.
    """
    count_x = max(least, int((x1 - x0 - size) // (size + space_x) + 1e-6) + 1)
    count_y = max(least, int((y1 - y0 - size) // (size + space_y) + 1e-6) + 1)
    start_x = snap((x0 + x1) / 2 - (count_x * size + (count_x - 1) * space_x) / 2)
    start_y = snap((y0 + y1) / 2 - (count_y * size + (count_y - 1) * space_y) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x = snap(start_x + i * (size + space_x))
            y = snap(start_y + j * (size + space_y))
            rect(cell, layer, x, y, x + size, y + size)
    return count_x * count_y


def cut_array(cell, via, x0, y0, x1, y1, enclosure=None):
    """Cuts of one via layer inside a box less the enclosure (one value, or x and y). Large
    arrays take the wider space of V*.b1 in x, which the rules ask in one direction only."""
    size, space, below, above = CUT[via]
    if enclosure is None:
        enclosure = max(below, above)
    inset_x, inset_y = enclosure if isinstance(enclosure, tuple) else (enclosure, enclosure)
    x0, y0, x1, y1 = x0 + inset_x, y0 + inset_y, x1 - inset_x, y1 - inset_y
    count_y = max(0, int((y1 - y0 - size) // (size + space) + 1e-6) + 1)
    space_x = space + 0.07 if via.startswith("Via") and count_y > 3 else space
    count_x = max(0, int((x1 - x0 - size) // (size + space_x) + 1e-6) + 1)
    if count_x > 3 and count_y > 3 and not via.startswith("Via"):
        raise ValueError(f"{via} array too large")
    return _centred(cell, via, x0, y0, x1, y1, size, space_x, space, 0)


def contacts(cell, x0, y0, x1, y1):
    """A row or column of 0.16 um contacts, 0.18 um apart, inside a box."""
    return _centred(cell, "Cont", x0, y0, x1, y1, 0.16, 0.18, 0.18, 1)


def tap_box(cell, x0, y0, x1, y1, p_type):
    """Tie diffusion with contacts and Metal1 over it."""
    rect(cell, "Activ", x0, y0, x1, y1)
    rect(cell, "Metal1", x0, y0, x1, y1)
    if p_type:
        rect(cell, "pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    contacts(cell, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)


def via_stack(cell, bottom, top, x0, y0, x1, y1):
    """Every metal from bottom to top over a box, with a cut array between each pair."""
    low, high = METALS.index(bottom), METALS.index(top)
    for index in range(low, high + 1):
        rect(cell, METALS[index], x0, y0, x1, y1)
    for index in range(low, high):
        cut_array(cell, VIAS[index], x0, y0, x1, y1)


def pcells(devices, folder):
    """Draws kit PCells through KLayout's SG13_dev library.

    devices maps a cell name to (pcell, {parameter: string value}); the result maps the same
    names to gdstk cells read back from the GDS that KLayout wrote. KLayout runs once, and the
    PCells are made one at a time inside it.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / "pcells.gds"
    lines = [
        "import pya",
        "layout = pya.Layout()",
        "layout.technology_name = 'sg13g2'",
    ]
    for name, (pcell, params) in devices.items():
        lines += [
            f"variant = layout.create_cell({pcell!r}, 'SG13_dev', {dict(params)!r})",
            "assert variant is not None",
            f"holder = layout.create_cell({name!r})",
            "holder.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))",
            "holder.flatten(True)",
        ]
    lines.append(f"layout.write({str(gds)!r})")
    script = folder / "pcells_run.py"
    script.write_text("\n".join(lines) + "\n")
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = str(pathlib.Path(env.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout")
    result = subprocess.run(["klayout", "-zz", "-r", str(script)], env=env, capture_output=True, text=True)
    if result.returncode != 0 or not gds.exists():
        raise RuntimeError(f"KLayout could not draw the PCells:\n{result.stdout}\n{result.stderr}")
    library = gdstk.read_gds(str(gds))
    found = {cell.name: cell for cell in library.cells}
    missing = [name for name in devices if name not in found]
    if missing:
        raise RuntimeError(f"KLayout wrote no cell for {', '.join(missing)}")
    return {name: found[name] for name in devices}


def write(cell, path):
    """Writes one top cell with everything below it."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def main():
    drawers = {"kiebal_stage": "layout_stage", "kiebal_driver": "layout_driver", "kiebal_header": "layout_header"}
    # the driver's module draws any size set of the driver from the named cell's own netlist
    by_name = {"layout_driver"}
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="*", default=list(drawers), help="cells to draw (default: all)")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    for name in args.cells:
        with tempfile.TemporaryDirectory() as folder:
            module = importlib.import_module(drawers[name])
            cell = module.draw(folder, name) if drawers[name] in by_name else module.draw(folder)
            write(cell, out / f"{name}.gds")
        print(f"{name}: {out / (name + '.gds')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
