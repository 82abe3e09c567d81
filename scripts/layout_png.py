#!/usr/bin/env python3
"""Writes a small PNG of each drawn cell (doc/img/layout_CELL.png) from build/gds/ with KLayout."""

import argparse
import os
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ["kiebal_stage", "kiebal_driver", "kiebal_header"]

# Runs inside klayout -zz, which has the pya module and a layout view without a window.
VIEW = """
import pya
view = pya.LayoutView()
view.load_layout({gds!r}, True)
view.load_layer_props({lyp!r})
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image_with_options({png!r}, {width}, {height}, 0, 0, 0, pya.DBox(), False)
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "img"))
    parser.add_argument("--width", type=int, default=640)
    args = parser.parse_args()

    lyp = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    status = 0
    for cell in args.cells:
        gds = pathlib.Path(args.gds) / f"{cell}.gds"
        if not gds.exists():
            print(f"{cell}: no layout at {gds} (run make layout)", file=sys.stderr)
            status = 1
            continue
        png = out / f"layout_{cell}.png"
        height = aspect_height(gds, args.width)
        with tempfile.TemporaryDirectory() as folder:
            script = pathlib.Path(folder) / "view.py"
            script.write_text(VIEW.format(gds=str(gds), lyp=str(lyp), png=str(png), width=args.width, height=height))
            result = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True)
        if result.returncode != 0 or not png.exists():
            print(f"{cell}: KLayout wrote no image\n{result.stdout}{result.stderr}", file=sys.stderr)
            status = 1
            continue
        print(f"{cell}: {png}")
    return status


def aspect_height(gds, width):
    """Image height that keeps the cell's aspect ratio, from its bounding box."""
    import gdstk

    library = gdstk.read_gds(str(gds))
    (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
    return max(200, min(2 * width, int(round(width * (y1 - y0) / (x1 - x0)))))


if __name__ == "__main__":
    sys.exit(main())
