#!/usr/bin/env python3
"""Prints the crossings' row figures (build/crossings/BENCH/spec/values.csv) as one Markdown table."""

import argparse
import csv
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ["stage", "driver", "header", "ctrl"]
CORNERS = ["slow_hot", "fast_hot_low", "slow_fast_passives", "fast_slow_passives", "split_pa_high", "split_pa_low"]


def limits(config):
    """Row name to (bound text, minimum, maximum) from a configuration and the files it includes."""
    import tomllib

    found = {}
    pending = [pathlib.Path(config)]
    while pending:
        path = pending.pop()
        data = tomllib.loads((ROOT / path).read_text())
        if "include" in data:
            pending.append(pathlib.Path(data["include"]))
        for spec in data.get("spec", []):
            low, high = spec.get("min"), spec.get("max")
            text = " to ".join(f"{value:g}" for value in (low, high) if value is not None)
            if low is not None and high is None:
                text = f"at least {low:g}"
            elif high is not None and low is None:
                text = f"at most {high:g}"
            found[spec["name"]] = (text, low, high)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--config", default="crossings/kiebal.toml")
    args = parser.parse_args()

    bounds = limits(args.config)
    print("| Bench | Row | Limit | Unit | " + " | ".join(CORNERS) + " |")
    print("|---" * (len(CORNERS) + 4) + "|")
    status = 0
    for bench in BENCHES:
        path = pathlib.Path(args.runs) / bench / "spec" / "values.csv"
        if not path.exists():
            print(f"no results for {bench} at {path} (run make crossings)", file=sys.stderr)
            status = 1
            continue
        figures = {}
        units = {}
        with path.open() as handle:
            for record in csv.DictReader(handle):
                if record["where"] in CORNERS:
                    figures.setdefault(record["row"], {})[record["where"]] = float(record["value"])
                    units[record["row"]] = record["unit"]
        for row, values in figures.items():
            text, low, high = bounds.get(row, ("", None, None))
            cells = []
            for corner in CORNERS:
                if corner not in values:
                    cells.append("not run")
                    continue
                value = values[corner]
                missed = (low is not None and value < low) or (high is not None and value > high)
                cells.append(f"**{value:.4g}** (missed)" if missed else f"{value:.4g}")
            print(f"| {bench} | {row} | {text} | {units[row]} | " + " | ".join(cells) + " |")
    return status


if __name__ == "__main__":
    sys.exit(main())
