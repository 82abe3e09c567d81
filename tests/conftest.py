import shutil
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
F0 = 2.45e9

# Resistors of the pa loss budget, as benches/losses.sp saves their power
LOSS_RESISTORS = [f"@r.xtop.x{section}.{leaf}[p]" for section in (1, 2) for leaf in (
    "xfeed_a.rs", "xfeed_a.rp", "xfeed_b.rs", "xfeed_b.rp",
    "xser_l.rs", "xser_l.rp", "xblock.r1", "xser_c.r1", "xtrim_a.r1", "xtrim_b.r1", "xdec.r1")]
LOSS_RESISTORS += [f"@r.xtop.{name}[p]" for name in ("rout1", "rout2", "rpa1", "rpa2", "xdpa.r1", "xdpa_d.r1")]
LOSS_RESISTORS += ["@rpa[p]"]


def _make_time(t_stop, points_per_period=200, seed=1):
    """Uneven time points from 0 to t_stop, like a transient's, from a fixed seed."""
    rng = np.random.default_rng(seed)
    mean_step = 1 / (F0 * points_per_period)
    steps = mean_step * rng.uniform(0.5, 1.5, size=int(t_stop / mean_step * 1.1) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < t_stop]
    return np.append(time, t_stop)


def _write_raw(path, vectors, binary=True, plotname="Transient Analysis"):
    """An ngspice-style raw file holding the given vectors, the first being the scale."""
    names = list(vectors)
    complex_values = any(np.iscomplexobj(vectors[name]) for name in names)
    columns = np.column_stack([np.asarray(vectors[name], dtype=complex if complex_values else float)
                               for name in names])
    kinds = []
    for name in names:
        if name in ("time", "frequency"):
            kinds.append(name)
        elif name.startswith("i(") or name.endswith("#branch"):
            kinds.append("current")
        elif name.endswith("[p]"):
            kinds.append("power")
        else:
            kinds.append("voltage")
    header = [
        "Title: * synthetic waveforms",
        "Command: tests/conftest.py",
        f"Plotname: {plotname}",
        "Flags: complex" if complex_values else "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(columns)}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(header) + "\nBinary:\n").encode("ascii"))
            handle.write(columns.astype("<c16" if complex_values else "<f8").tobytes())
        else:
            lines = header + ["Values:"]
            for index, row in enumerate(columns):
                text = [f"{value.real:.17e},{value.imag:.17e}" if complex_values else f"{value:.17e}"
                        for value in row]
                lines.append(f" {index}\t{text[0]}")
                lines += [f"\t{value}" for value in text[1:]]
                lines.append("")
            handle.write(("\n".join(lines) + "\n").encode("ascii"))
    return path


def _quiet_vectors(time):
    """Every vector that the bench case's netlist and the post benches read, held at rest.

    The pa loss budget reads 1 mW in each resistor and 10 mW in each header.
    """
    ones = np.ones_like(time)
    vectors = {
        "time": time,
        "v(rfout)": np.cos(2 * np.pi * F0 * time),
        "v(vpa_src)": 1.2 * ones,
        "v(vddpa)": 1.2 * ones,
        "i(vpa)": -0.1 * ones,
        "v(vdd_src)": 1.2 * ones,
        "v(vddd)": 1.2 * ones,
        "i(vdd)": -0.05 * ones,
        "v(en1)": 1.2 * ones,
        "v(en2)": 1.2 * ones,
        "v(xtop.x1.vsec)": 1.0 * ones,
        "v(xtop.x2.vsec)": 1.0 * ones,
        "v(xtop.x1.drain_a)": 0.5 * ones,
        "v(xtop.x1.drain_b)": 0.5 * ones,
        "v(xtop.x2.drain_a)": 0.5 * ones,
        "v(xtop.x2.drain_b)": 0.5 * ones,
        "v(xtop.x1.gate_a)": 0 * ones,
        "v(xtop.x1.gate_b)": 0 * ones,
        "v(xtop.x2.gate_a)": 0 * ones,
        "v(xtop.x2.gate_b)": 0 * ones,
        "i(@n.xtop.x1.xst_a.xmc0.nsg13_hv_nmos[ids])": 0.025 * ones,
        "i(@n.xtop.x1.xst_a.xmc1.nsg13_hv_nmos[ids])": 0.025 * ones,
        "i(@n.xtop.x1.xst_b.xmc0.nsg13_hv_nmos[ids])": 0.025 * ones,
        "i(@n.xtop.x1.xst_b.xmc1.nsg13_hv_nmos[ids])": 0.025 * ones,
        "i(@n.xtop.x2.xst_a.xmc0.nsg13_hv_nmos[ids])": 0.025 * ones,
        "i(@n.xtop.x2.xst_a.xmc1.nsg13_hv_nmos[ids])": 0.025 * ones,
        "i(@n.xtop.x2.xst_b.xmc0.nsg13_hv_nmos[ids])": 0.025 * ones,
        "i(@n.xtop.x2.xst_b.xmc1.nsg13_hv_nmos[ids])": 0.025 * ones,
        "v(xtop.vddpa_1)": 1.2 * ones,
        "v(xtop.vddpa_2)": 1.2 * ones,
        "i(@r.xtop.rpa1[i])": 0.05 * ones,
        "i(@r.xtop.rpa2[i])": 0.05 * ones,
        "v(xtop.dpa_r)": 0 * ones,
        "i(@r.xtop.xdpa_d.r1[i])": 0 * ones,
    }
    vectors.update({name: 1e-3 * ones for name in LOSS_RESISTORS})
    return vectors


@pytest.fixture
def make_time():
    return _make_time


@pytest.fixture
def write_raw():
    return _write_raw


@pytest.fixture
def quiet_vectors():
    return _quiet_vectors


@pytest.fixture
def run_folder(tmp_path):
    """A run folder holding the whole-circuit case's run.sp and cells.spice."""
    for name in ("run.sp", "cells.spice"):
        shutil.copy(CASES / "top" / name, tmp_path / name)
    return tmp_path
