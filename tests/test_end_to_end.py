import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kiebal import netlist, post, raw
from kiebal.measure import MeasureError

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "bench"


@pytest.fixture(scope="module")
def ngspice_run(tmp_path_factory):
    """The bench case simulated by ngspice with the kit's models, in a fresh folder."""
    # A missing simulator or kit fails here instead of skipping, so the suite never passes without it.
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert spiceinit.exists(), f"{spiceinit} does not exist"

    folder = tmp_path_factory.mktemp("pa")
    for name in ("run.sp", "cells.spice"):
        shutil.copy(CASE / name, folder / name)
    shutil.copy(spiceinit, folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (folder / "pa.raw").exists(), result.stdout + result.stderr
    return folder


def test_ngspice_names_and_ascii_copy(ngspice_run):
    binary = raw.read(ngspice_run / "pa.raw")
    ascii_copy = raw.read(ngspice_run / "pa_ascii.raw")
    assert binary.kind == "transient"
    assert {"time", "v(rfout)", "i(vpa)", "v(x1.drain_a)", "i(v.x1.va)"} <= set(binary.vectors)
    assert sorted(binary.vectors) == sorted(ascii_copy.vectors)
    for name, values in binary.vectors.items():
        assert np.allclose(values, ascii_copy.vectors[name], rtol=1e-12, atol=1e-300), name

    for device in netlist.devices(ngspice_run / "run.sp"):
        for net in (device.drain, device.gate, device.source, device.bulk):
            binary.voltage(net)


def test_pa_figures_from_ngspice(ngspice_run):
    figures = post.run("pa", ngspice_run)
    pdc_pa = 1.2 * (1.2 / 12 + 2 * 1.2 / 6e3)
    pdc_dd = 1.2 * 1.2 / 24
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=5e-3)
    assert figures["pdc_pa_mw"] == pytest.approx(pdc_pa * 1e3, rel=1e-4)
    assert figures["pdc_dd_mw"] == pytest.approx(pdc_dd * 1e3, rel=1e-4)
    assert figures["pdc_mw"] == pytest.approx((pdc_pa + pdc_dd) * 1e3, rel=1e-4)
    assert figures["drain_eff_pct"] == pytest.approx(100 * 0.01 / pdc_pa, rel=2e-3)
    assert figures["overall_eff_pct"] == pytest.approx(100 * 0.01 / (pdc_pa + pdc_dd), rel=2e-3)

    # x1.xma sees 0.6 + 0.5 V on its drain, x2.xmc sees 1.0 V less 0.6 - 0.45 V
    assert figures["vds_lv_v"] == pytest.approx(1.1, abs=2e-3)
    assert figures["vds_hv_v"] == pytest.approx(0.85, abs=2e-3)
    assert figures["vsec1_mean_v"] == pytest.approx(1.0, abs=1e-4)
    assert figures["vsec2_mean_v"] == pytest.approx(1.0, abs=1e-4)
    assert figures["vdrain_a1_mean_v"] == pytest.approx(0.6, abs=1e-4)
    assert figures["vdrain_a2_mean_v"] == pytest.approx(0.55, abs=1e-4)
    assert figures["vdrain_b1_mean_v"] == pytest.approx(0.6, abs=1e-4)
    assert figures["vdrain_b2_mean_v"] == pytest.approx(0.6, abs=1e-4)

    # the stand-in cascodes sit on 0.1 and 0.05 V (A) and 0.2 and 0.25 V (B); their sources read the same current
    plot = raw.read(ngspice_run / "pa.raw")
    sense = {name: -float(np.mean(plot.current(f"v.{name}.vsense"))) * 1e3
             for name in ("x1.xst_a", "x2.xst_a", "x1.xst_b", "x2.xst_b")}
    assert sense["x1.xst_a"] > sense["x2.xst_a"] and sense["x2.xst_b"] > sense["x1.xst_b"]
    assert figures["istage_a_peak_ma"] == pytest.approx(sense["x1.xst_a"], rel=1e-3)
    assert figures["istage_b_peak_ma"] == pytest.approx(sense["x2.xst_b"], rel=1e-3)
    assert figures["istage_on_peak_ma"] == pytest.approx(max(sense.values()), rel=1e-3)

    # loss budget: each section's 0.2 mA through the 0.2 V above VSEC and through its feed coils,
    # each series coil (5 kohm) across the two drain sources, and Rout1, Rout2 and Rpa
    assert figures["loss_header_mw"] == pytest.approx(2 * 0.2 * 0.2, rel=1e-3)
    assert figures["loss_feed_mw"] == pytest.approx(2 * 0.2, rel=1e-3)
    series = 0.75 ** 2 / 2 + (0.75 ** 2 / 2 + 0.05 ** 2)
    assert figures["loss_balun_mw"] == pytest.approx(series / 5e3 * 1e3, rel=1e-3)
    assert figures["loss_route_mw"] == pytest.approx(5 + 5 + 1, rel=1e-3)
    drains = {"x1.xst_a": 0.1, "x2.xst_a": 0.05, "x1.xst_b": 0.2, "x2.xst_b": 0.25}
    channel = sum(drains[name] * current for name, current in sense.items())
    assert figures["loss_stacks_channel_mw"] == pytest.approx(channel, rel=1e-3)
    assert figures["budget_mw"] == pytest.approx(figures["pdc_pa_mw"])


def test_pa_command_line(ngspice_run):
    environment = dict(os.environ, SIGNOFF_DIR=str(ngspice_run))
    result = subprocess.run([sys.executable, "-m", "kiebal.post", "pa"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    printed = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        printed[name] = float(value)
    expected = post.run("pa", ngspice_run)
    assert list(printed) == list(expected)
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, rel=1e-5)


def test_stress_keeps_to_its_scope(ngspice_run):
    # x1.xma sees 0.6 + 0.5 V, the largest lv Vds of the deck; in x2 the largest is x2.xmb, 0.6 + 0.45 V
    whole = post.run("stress", ngspice_run, raw_path="pa.raw", scope="x1,x2", kinds="lv,hv")
    second = post.run("stress", ngspice_run, raw_path="pa.raw", scope="x2", kinds="lv")
    assert whole["vds_lv_v"] == pytest.approx(1.1, abs=2e-3)
    assert second["vds_lv_v"] == pytest.approx(1.05, abs=2e-3)
    assert "vds_hv_v" not in second
    # x2.xmb has its gate on ground and its source swinging to 1.05 V; x2.xma its drain to 0.85 V
    assert second["vgs_lv_v"] == pytest.approx(1.05, abs=2e-3)
    assert second["vgd_lv_v"] == pytest.approx(0.85, abs=2e-3)

    with pytest.raises(MeasureError, match="no kit MOS device under x3"):
        post.run("stress", ngspice_run, raw_path="pa.raw", scope="x2,x3", kinds="lv")
    with pytest.raises(MeasureError, match="cannot read the instance list"):
        post.run("stress", ngspice_run, raw_path="pa.raw", scope="x2,,x1", kinds="lv")
