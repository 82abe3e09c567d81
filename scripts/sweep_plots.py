"""Datasheet curves from the model sweep: Pout and drain efficiency against VDDPA."""

import argparse
import csv
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COLOURS = {-40.0: "tab:blue", 27.0: "tab:green", 85.0: "tab:red"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", nargs="?", default=os.path.join(ROOT, "doc", "sweep.csv"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "img", "model_pout_eff.png"))
    args = parser.parse_args()

    with open(args.csv) as handle:
        rows = [row for row in csv.DictReader(handle) if row["corner"] == args.corner]
    if not rows:
        raise SystemExit(f"{args.csv} holds no rows of corner {args.corner}")

    figure, (power, efficiency) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=80)
    for temp, colour in COLOURS.items():
        for sections, style in ((2, "-"), (1, "--")):
            curve = sorted((float(row["vddpa_v"]), float(row["pout_dbm"]), float(row["drain_eff_pct"]))
                           for row in rows if float(row["temp_c"]) == temp and int(row["sections"]) == sections)
            if not curve:
                raise SystemExit(f"no points at {temp:g} C with {sections} section(s) on")
            supply, pout, eff = zip(*curve)
            label = f"{temp:g} C, {sections} on"
            power.plot(supply, pout, style, color=colour, marker="o", markersize=3, label=label)
            efficiency.plot(supply, eff, style, color=colour, marker="o", markersize=3, label=label)

    power.set_xlabel("VDDPA = VDDD (V)")
    power.set_ylabel("Pout (dBm)")
    efficiency.set_xlabel("VDDPA = VDDD (V)")
    efficiency.set_ylabel("Drain efficiency (%)")
    for axis in (power, efficiency):
        axis.grid(True, alpha=0.3)
    power.legend(fontsize=7, ncol=2)
    figure.suptitle(f"Model, {args.corner} process, 50 ohm load", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out)
    print(args.out)


if __name__ == "__main__":
    main()
