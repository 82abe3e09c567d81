#!/usr/bin/env python3
"""Datasheet plots from the raw files of a sign-off run (default build/signoff/kiebal/spec)."""

import argparse
import inspect
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kiebal import measure, post, raw  # noqa: E402

F0 = 2.45e9
CORNERS = ("tt", "slow", "fast")
HARMONICS = range(1, 6)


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
    axes.set_title("Section 1 at tt, both sections on (pa bench, extracted core)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "pa_waveforms_tt.png")
    plt.close(figure)


def spectrum(runs, out):
    plot = raw.read(runs / "pa" / "tt" / "pa.raw")
    # the pa figures' own window, so the marked harmonics match its h2_dbc to h5_dbc
    window = inspect.signature(post.pa).parameters
    start, stop = window["start"].default, window["stop"].default
    rfout = plot.voltage("rfout")
    frequencies, amplitudes = measure.spectrum(plot.time, rfout, F0, start, stop)
    floor = -80
    keep = (frequencies > 0) & (frequencies <= 5.5 * F0)
    levels = np.maximum(measure.power_dbm(amplitudes[keep]), floor)

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=94)
    axes.vlines(frequencies[keep] / 1e9, floor, levels, color="tab:blue", linewidth=1)
    for order in HARMONICS:
        level = measure.power_dbm(measure.tone(plot.time, rfout, order * F0, start, stop, F0))
        axes.plot(order * F0 / 1e9, level, "o", color="tab:red", markersize=5)
        axes.annotate(f"H{order}\n{level:.1f}", (order * F0 / 1e9, level), textcoords="offset points",
                      xytext=(0, 6), ha="center", fontsize=8)
    axes.set_xlim(0, 5.5 * F0 / 1e9)
    axes.set_ylim(floor, 35)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("power into 50 ohm (dBm)")
    axes.set_title(f"RFOUT at tt, both sections on, {start * 1e9:.0f} to {stop * 1e9:.0f} ns (pa bench)",
                   fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "output_spectrum_tt.png")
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
    spectrum(args.runs, args.out)
    envelope(args.runs, args.out, "wake", "Wake-up, both enables rise at 10 ns (wake bench, extracted core)",
             "wake_envelope.png")
    envelope(args.runs, args.out, "step", "EN2 falls at 40 ns and rises at 120 ns (step bench, extracted core)",
             "step_envelope.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
