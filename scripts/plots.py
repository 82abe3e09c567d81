#!/usr/bin/env python3
"""Datasheet plots from the raw files of a sign-off run (default build/signoff/kiebal/spec)."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kiebal import measure, raw  # noqa: E402

F0 = 2.45e9
CORNERS = ("tt", "slow", "fast")


def waveforms(runs, out):
    plot = raw.read(runs / "pa" / "tt" / "pa.raw")
    start = 36e-9
    time = plot.time
    keep = (time >= start) & (time <= start + 2 / F0)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    for node, label in (("xtop.x1.gate_a", "gate A"), ("xtop.x1.drain_a", "drain A"),
                        ("xtop.x1.drain_b", "drain B"), ("rfout", "RFOUT")):
        axes.plot((time[keep] - start) * 1e12, plot.voltage(node)[keep], label=label)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("Section 1 at tt, both sections on (pa bench, schematic)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "pa_waveforms_tt.png")
    plt.close(figure)


def envelope(runs, out, bench, title, name):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    for corner in CORNERS:
        path = runs / bench / corner / f"{bench}.raw"
        plot = raw.read(path)
        centres, amplitudes = measure.envelope(plot.time, plot.voltage("rfout"), F0, 1e-9, plot.time[-1])
        with np.errstate(divide="ignore"):
            axes.plot(centres * 1e9, measure.power_dbm(amplitudes), label=corner)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("Pout per carrier period (dBm)")
    axes.set_ylim(-10, 22)
    axes.set_title(title)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / name)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", type=pathlib.Path, default=ROOT / "build" / "signoff" / "kiebal" / "spec")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "img")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    waveforms(args.runs, args.out)
    envelope(args.runs, args.out, "wake", "Wake-up, both enables rise at 10 ns (wake bench, schematic)",
             "wake_envelope.png")
    envelope(args.runs, args.out, "step", "EN2 falls at 40 ns and rises at 120 ns (step bench, schematic)",
             "step_envelope.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
