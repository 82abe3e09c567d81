import math
import re

import numpy as np
import pytest

from kiebal import post
from kiebal.measure import MeasureError
from kiebal.raw import Plot

F0 = 2.45e9


def _carrier(time, amplitude):
    return amplitude * np.cos(2 * np.pi * F0 * time)


def _bump(time, centre, height, width=2e-9):
    return height * np.clip(1 - np.abs(time - centre) / width, 0, None)


def _ramp(time, edge, start, stop, length=100e-12):
    share = np.clip((time - edge) / length, 0, 1)
    return start + (stop - start) * share


def test_spice_numbers():
    assert post.spice_number("20n") == pytest.approx(20e-9)
    assert post.spice_number("20ns") == pytest.approx(20e-9)
    assert post.spice_number("2e-8") == pytest.approx(20e-9)
    assert post.spice_number("10meg") == pytest.approx(10e6)
    assert post.spice_number("2.45G") == pytest.approx(2.45e9)
    assert post.spice_number("50") == 50
    with pytest.raises(Exception, match="not a number"):
        post.spice_number("20 ns")


def test_section_tags_come_from_the_section_instance():
    ones = np.ones(3)
    plot = Plot(vectors={"time": np.arange(3.0), "v(xtop.x1.vsec)": ones, "v(x2.vsec)": ones,
                         "v(xa.xb.x7.vsec)": ones, "v(xtop.x1.vsec_i)": ones, "v(vsec)": ones})
    assert post._section_nodes(plot, "vsec") == [("1", "xtop.x1.vsec"), ("2", "x2.vsec"), ("7", "xa.xb.x7.vsec")]
    with pytest.raises(MeasureError, match=r"no node named \*\.gate_a"):
        post._section_nodes(plot, "gate_a")

    plot.vectors["v(xother.x1.vsec)"] = ones
    with pytest.raises(MeasureError, match="both give section 1"):
        post._section_nodes(plot, "vsec")


def test_pa_figures(run_folder, write_raw, make_time, quiet_vectors):
    time = make_time(40e-9)
    vectors = quiet_vectors(time)
    harmonics = {2: 0.2, 3: 0.02, 4: 2e-3, 5: 0.05}
    vectors["v(rfout)"] = _carrier(time, 2.0) + sum(
        amplitude * np.sin(2 * np.pi * order * F0 * time) for order, amplitude in harmonics.items())
    vectors["v(xtop.x1.drain_b)"] = 0.2 * np.ones_like(time)
    vectors["v(xtop.x2.drain_b)"] = 0.2 + _bump(time, 30e-9, 1.8)
    vectors["v(xtop.x1.vsec)"] = 1.0 + 0.1 * np.sin(2 * np.pi * F0 * time)
    vectors["v(xtop.x2.vsec)"] = 0.9 * np.ones_like(time)
    # stack currents, each the sum of two cascodes: A peaks in section 1, B in section 2, and a
    # larger pulse before the window is left out
    for stage, (first, second) in {"x1.xst_a": (0.05, 0.039), "x2.xst_a": (0.05, 0.035),
                                   "x1.xst_b": (0.05, 0.048), "x2.xst_b": (0.05, 0.054)}.items():
        vectors[f"i(@n.xtop.{stage}.xmc0.nsg13_hv_nmos[ids])"] = _bump(time, 30e-9, first)
        vectors[f"i(@n.xtop.{stage}.xmc1.nsg13_hv_nmos[ids])"] = _bump(time, 30.5e-9, second, 1e-9)
    vectors["i(@n.xtop.x2.xst_a.xmc1.nsg13_hv_nmos[ids])"] += _bump(time, 10e-9, 0.2)
    write_raw(run_folder / "pa.raw", vectors)
    figures = post.run("pa", run_folder)

    pout = 4.0 / 100
    assert figures["pout_dbm"] == pytest.approx(16.0206, abs=2e-3)
    assert figures["pdc_pa_mw"] == pytest.approx(120.0)
    assert figures["pdc_dd_mw"] == pytest.approx(60.0)
    assert figures["pdc_mw"] == pytest.approx(180.0)
    assert figures["drain_eff_pct"] == pytest.approx(100 * pout / 0.12, rel=1e-3)
    assert figures["overall_eff_pct"] == pytest.approx(100 * pout / 0.18, rel=1e-3)
    assert figures["h2_dbc"] == pytest.approx(-20.0, abs=0.01)
    assert figures["h3_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert figures["h4_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert figures["h5_dbc"] == pytest.approx(-32.04, abs=0.05)

    # xtop.x2.xmc sees vsec 0.9 less a drain bump to 2.0; xtop.x2.xmb sees the bump reversed
    assert figures["vds_hv_v"] == pytest.approx(1.1, abs=0.02)
    assert figures["vds_lv_v"] == pytest.approx(2.0, abs=0.02)
    assert figures["vsec1_mean_v"] == pytest.approx(1.0, abs=1e-3)
    assert figures["vsec2_mean_v"] == pytest.approx(0.9)
    assert figures["vdrain_a1_mean_v"] == pytest.approx(0.5)
    assert figures["vdrain_b2_mean_v"] == pytest.approx(0.2 + 1.8 * 2e-9 / 20e-9, rel=1e-3)
    assert set(figures) >= {"vdrain_a2_mean_v", "vdrain_b1_mean_v"}
    # the two bumps add to 0.05 * 0.75 + second at 30.5 ns
    assert figures["istage_a_peak_ma"] == pytest.approx(1e3 * (0.0375 + 0.039), abs=0.3)
    assert figures["istage_b_peak_ma"] == pytest.approx(1e3 * (0.0375 + 0.054), abs=0.3)
    # Only section 1's drains stay at 0.2 V through the bumps, so its B stage sets the peak
    # with the stack conducting.
    assert figures["istage_on_peak_ma"] == pytest.approx(1e3 * (0.0375 + 0.048), abs=0.3)


def test_pa_fails_without_a_cascode_current(run_folder, write_raw, make_time, quiet_vectors):
    time = make_time(40e-9)
    vectors = quiet_vectors(time)
    vectors["v(xtop.x1.drain_b)"] = 0.2 * np.ones_like(time)
    vectors["v(xtop.x2.drain_b)"] = 0.2 * np.ones_like(time)
    write_raw(run_folder / "pa.raw", vectors)
    assert post.run("pa", run_folder)["istage_on_peak_ma"] == pytest.approx(50.0)

    del vectors["i(@n.xtop.x2.xst_b.xmc1.nsg13_hv_nmos[ids])"]
    write_raw(run_folder / "pa.raw", vectors)
    with pytest.raises(MeasureError, match=r"@n.xtop.x2.xst_b.xmc1.nsg13_hv_nmos\[ids\] is not saved"):
        post.run("pa", run_folder)


def test_pa_fails_when_no_stack_conducts(run_folder, write_raw, make_time, quiet_vectors):
    # quiet drains sit at 0.5 V, above the conducting stack's 0.3 V
    write_raw(run_folder / "pa.raw", quiet_vectors(make_time(40e-9)))
    with pytest.raises(MeasureError, match="never falls to 0.3 V"):
        post.run("pa", run_folder)


def _sine(time, mean, swing, order=1):
    return mean + swing * np.sin(2 * np.pi * order * F0 * time)


def test_pa_loss_budget(run_folder, write_raw, make_time, quiet_vectors):
    time = make_time(40e-9)
    vectors = quiet_vectors(time)
    vectors["v(rfout)"] = _carrier(time, 2.0) + 0.2 * np.sin(2 * np.pi * 2 * F0 * time)

    # Section 1's header carries 80 mA with 40 mV across it, each swinging in phase. Section 2
    # keeps its quiet 10 mW.
    vectors["i(@r.xtop.rpa1[i])"] = _sine(time, 0.08, 0.02)
    vectors["v(xtop.x1.vsec)"] = 1.2 - _sine(time, 0.04, 0.01)

    # one feed coil and one series coil above the quiet 1 mW, and the damper's 0.5 mW
    vectors["@r.xtop.x1.xfeed_b.rp[p]"] = _sine(time, 4e-3, 4e-3, order=2)
    vectors["@r.xtop.x2.xser_l.rp[p]"] = 7e-3 * np.ones_like(time)
    vectors["v(xtop.dpa_r)"] = _sine(time, 0, 0.05)
    vectors["i(@r.xtop.xdpa_d.r1[i])"] = _sine(time, 0, 0.02)

    # Both cascodes of every stage hang on drain_b: 40 mA and 0.2 V, with swings in phase
    for section in (1, 2):
        vectors[f"v(xtop.x{section}.drain_b)"] = _sine(time, 0.2, 0.1)
        for stage in ("xst_a", "xst_b"):
            for cascode in ("xmc0", "xmc1"):
                vectors[f"i(@n.xtop.x{section}.{stage}.{cascode}.nsg13_hv_nmos[ids])"] = _sine(time, 0.02, 0.01)
    write_raw(run_folder / "pa.raw", vectors)
    figures = post.run("pa", run_folder)

    assert figures["pout_mw"] == pytest.approx(40.0, rel=1e-3)
    assert figures["pout_harmonics_mw"] == pytest.approx(0.4, abs=0.01)
    assert figures["loss_header_mw"] == pytest.approx(3.3 + 10.0, rel=1e-3)
    assert figures["loss_feed_mw"] == pytest.approx(7 + 4.0, rel=1e-3)
    assert figures["loss_balun_mw"] == pytest.approx(11 + 7.0, rel=1e-3)
    # the output, strap, bond and decoupling resistors at 1 mW each, and the damper
    assert figures["loss_route_mw"] == pytest.approx(9 + 0.5, rel=1e-3)
    assert figures["loss_stacks_mw"] == pytest.approx(120 - 40.4 - 13.3 - 11 - 18 - 9.5, abs=0.05)
    assert figures["loss_stacks_pct"] == pytest.approx(100 * figures["loss_stacks_mw"] / 120)
    assert figures["loss_stacks_channel_mw"] == pytest.approx(4 * 9.0, rel=1e-3)
    assert figures["budget_mw"] == pytest.approx(figures["pdc_pa_mw"])


@pytest.mark.parametrize("name", ["@r.xtop.x2.xser_l.rp[p]", "@rpa[p]", "i(@r.xtop.rpa2[i])"])
def test_pa_fails_without_a_loss_vector(run_folder, write_raw, make_time, quiet_vectors, name):
    vectors = quiet_vectors(make_time(40e-9))
    vectors["v(xtop.x1.drain_b)"] = 0.2 * np.ones_like(vectors["time"])
    vectors["v(xtop.x2.drain_b)"] = 0.2 * np.ones_like(vectors["time"])
    del vectors[name]
    write_raw(run_folder / "pa.raw", vectors)
    saved = name[2:-1] if name.startswith("i(") else name
    with pytest.raises(MeasureError, match=re.escape(saved) + " is not saved"):
        post.run("pa", run_folder)


def test_pa_fails_when_the_stacks_come_out_negative(run_folder, write_raw, make_time, quiet_vectors):
    vectors = quiet_vectors(make_time(40e-9))
    vectors["v(xtop.x1.drain_b)"] = 0.2 * np.ones_like(vectors["time"])
    vectors["v(xtop.x2.drain_b)"] = 0.2 * np.ones_like(vectors["time"])
    vectors["@r.xtop.rout1[p]"] = 0.1 * np.ones_like(vectors["time"])
    write_raw(run_folder / "pa.raw", vectors)
    with pytest.raises(MeasureError, match="the stacks come out at -38 mW"):
        post.run("pa", run_folder)


# Die nodes move with the die ground. The drive, enables, supply sources and load stay on the board.
BOARD_NODES = ("v(rfout)", "v(vpa_src)", "v(vdd_src)", "v(en1)", "v(en2)")


def _on_die_ground(run_folder, vectors, bounce):
    deck = run_folder / "run.sp"
    deck.write_text(deck.read_text().replace("vddd 0 kiebal_top", "vddd vss_die kiebal_top"))
    moved = {name: values + bounce if name.startswith("v(") and name not in BOARD_NODES else values
             for name, values in vectors.items()}
    moved["v(vss_die)"] = bounce
    return moved


def _bounce(time):
    return 0.05 + 0.05 * np.sin(2 * np.pi * 2 * F0 * time)


def test_pa_on_a_die_ground(run_folder, write_raw, make_time, quiet_vectors):
    time = make_time(40e-9)
    vectors = quiet_vectors(time)
    vectors["v(rfout)"] = _carrier(time, 2.0)
    vectors["v(xtop.x1.drain_b)"] = 0.2 * np.ones_like(time)
    vectors["v(xtop.x2.drain_b)"] = 0.2 + _bump(time, 30e-9, 1.8)
    write_raw(run_folder / "pa.raw", vectors)
    ideal = post.run("pa", run_folder)
    assert "ground_peak_v" not in ideal

    write_raw(run_folder / "pa.raw", _on_die_ground(run_folder, vectors, _bounce(time)))
    figures = post.run("pa", run_folder, ground="vss_die")
    assert figures["ground_peak_v"] == pytest.approx(0.1, abs=1e-3)
    for name, value in ideal.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name

    # Device peaks follow the netlist's die node even when the post is not told of it
    board = post.run("pa", run_folder)
    assert (board["vds_hv_v"], board["vds_lv_v"]) == pytest.approx((ideal["vds_hv_v"], ideal["vds_lv_v"]))
    assert board["vsec1_mean_v"] == pytest.approx(ideal["vsec1_mean_v"] + 0.05, abs=1e-3)


def test_restart_on_a_die_ground(run_folder, write_raw, make_time, quiet_vectors, capsys, monkeypatch):
    vectors = _restart_vectors(make_time, quiet_vectors, 0.3, 0.5)
    write_raw(run_folder / "restart.raw", vectors)
    ideal = post.run("restart", run_folder)

    write_raw(run_folder / "restart.raw", _on_die_ground(run_folder, vectors, _bounce(vectors["time"])))
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder))
    assert post.main(["restart", "--ground", "vss_die"]) == 0
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed.pop("ground_peak_v") == pytest.approx(0.1, abs=1e-3)
    assert printed == pytest.approx(ideal, rel=1e-5)

    # Against the board ground the supply peak takes in the bounce
    assert post.run("restart", run_folder)["vddpa_peak_v"] > ideal["vddpa_peak_v"] + 0.01

def test_step_figures(run_folder, write_raw, make_time, quiet_vectors):
    time = make_time(160e-9)
    vectors = quiet_vectors(time)
    amplitude = np.where(time < 60e-9, 1.0, np.where(time < 120e-9, 0.5, 0.9))
    vectors["v(rfout)"] = _carrier(time, amplitude)
    vectors["v(xtop.x1.drain_a)"] = 0.5 - _bump(time, 10e-9, 1.0) - _bump(time, 50e-9, 0.8)
    vectors["v(xtop.x2.drain_b)"] = 0.5 + _bump(time, 20e-9, 2.5) + _bump(time, 90e-9, 0.7)
    vectors["v(vddpa)"] = 1.2 + _bump(time, 20e-9, 0.3) + _bump(time, 70e-9, 0.08)
    write_raw(run_folder / "step.raw", vectors)
    figures = post.run("step", run_folder)

    assert figures["pout_on_dbm"] == pytest.approx(10.0, abs=2e-3)
    assert figures["pout_one_dbm"] == pytest.approx(10 - 20 * math.log10(2), abs=2e-3)
    assert figures["drop_db"] == pytest.approx(20 * math.log10(2), abs=2e-3)
    assert figures["drop_back_db"] == pytest.approx(20 * math.log10(1.8), abs=2e-3)

    # The bumps before the EN2 edge at 40 ns are outside the span
    assert figures["vdrain_min_v"] == pytest.approx(-0.3, abs=0.01)
    assert figures["vds_lv_v"] == pytest.approx(1.2, abs=0.01)
    assert figures["vds_hv_v"] == pytest.approx(0.5, abs=0.01)
    assert figures["vddpa_peak_v"] == pytest.approx(1.28, abs=5e-3)


def test_pulse_figures(run_folder, write_raw, make_time, quiet_vectors):
    time = make_time(80e-9)
    vectors = quiet_vectors(time)
    amplitude = np.where(time < 45e-9, 1.0, 0.9)
    vectors["v(rfout)"] = _carrier(time, amplitude)
    vectors["v(xtop.x2.drain_a)"] = 0.5 + _bump(time, 20e-9, 2.5) + _bump(time, 50e-9, 0.7)
    vectors["v(vddpa)"] = 1.2 + _bump(time, 20e-9, 0.3) + _bump(time, 35e-9, 0.05)
    write_raw(run_folder / "pulse.raw", vectors)
    figures = post.run("pulse", run_folder)

    assert figures["pout_before_dbm"] == pytest.approx(10.0, abs=2e-3)
    assert figures["pout_after_dbm"] == pytest.approx(10 + 20 * math.log10(0.9), abs=2e-3)
    assert figures["pout_change_db"] == pytest.approx(20 * math.log10(0.9), abs=2e-3)

    # The bumps before the first EN2 edge at 30 ns are outside the span
    assert figures["vds_lv_v"] == pytest.approx(1.2, abs=0.01)
    assert figures["vds_hv_v"] == pytest.approx(0.5, abs=0.01)
    assert figures["vddpa_peak_v"] == pytest.approx(1.25, abs=5e-3)


def test_wake_figures(run_folder, write_raw, make_time, quiet_vectors):
    time = make_time(120e-9)
    vectors = quiet_vectors(time)
    vectors["v(vdd_src)"] = 1.14 * np.ones_like(time)
    vectors["v(en1)"] = _ramp(time, 10e-9, 0.0, 1.14)
    edge, tau = 10.05e-9, 6e-9
    envelope = 1.5 * (1 - np.exp(-np.clip(time - edge, 0, None) / tau))
    vectors["v(rfout)"] = _carrier(time, envelope)
    vectors["v(vddpa)"] = 1.2 + _bump(time, 5e-9, 0.3) + _bump(time, 50e-9, 0.06)
    vectors["v(xtop.x1.drain_a)"] = 0.5 + _bump(time, 5e-9, 1.0) + _bump(time, 60e-9, 0.7)
    vectors["v(xtop.x2.vsec)"] = 1.0 + _bump(time, 5e-9, 2.0) + _bump(time, 40e-9, 0.9)
    write_raw(run_folder / "wake.raw", vectors)
    figures = post.run("wake", run_folder)

    expected = -math.log(1 - 10 ** (-1 / 20)) * tau
    assert figures["wake_ns"] == pytest.approx(expected * 1e9, abs=0.3)
    assert figures["pout_final_dbm"] == pytest.approx(10 + 20 * math.log10(1.5), abs=2e-3)

    # The bumps at 5 ns come before the enable edge and are left out
    assert figures["vddpa_peak_v"] == pytest.approx(1.26, abs=5e-3)
    assert figures["vds_lv_v"] == pytest.approx(1.2, abs=0.01)
    assert figures["vds_hv_v"] == pytest.approx(1.4, abs=0.01)


def test_wake_needs_a_rising_edge(run_folder, write_raw, make_time, quiet_vectors):
    time = make_time(120e-9)
    vectors = quiet_vectors(time)
    vectors["v(en1)"] = _ramp(time, 10e-9, 1.2, 0.0)
    write_raw(run_folder / "wake.raw", vectors)
    with pytest.raises(MeasureError, match="no rising crossing"):
        post.run("wake", run_folder)


def test_shutdown_figures(run_folder, write_raw, make_time, quiet_vectors):
    time = make_time(60e-9)
    vectors = quiet_vectors(time)
    vectors["v(en1)"] = _ramp(time, 30e-9, 1.2, 0.0)
    vectors["v(vddd)"] = 1.2 + _bump(time, 20e-9, 0.2) + _bump(time, 35e-9, 0.1)
    vectors["v(vddpa)"] = 1.2 + _bump(time, 40e-9, 0.05)
    vectors["v(xtop.x2.vsec)"] = np.where(time < 31e-9, 1.0, 0.0) - _bump(time, 45e-9, 0.08) - _bump(time, 10e-9, 1.3)
    vectors["v(xtop.x1.drain_b)"] = 0.5 + _bump(time, 5e-9, 1.0)
    write_raw(run_folder / "shutdown.raw", vectors)
    figures = post.run("shutdown", run_folder)

    assert figures["vddd_peak_v"] == pytest.approx(1.3, abs=5e-3)
    assert figures["vddpa_peak_v"] == pytest.approx(1.25, abs=5e-3)
    assert figures["vsec_min_v"] == pytest.approx(-0.08, abs=5e-3)

    # Device peaks count from the drive start at 1 ns, so the bumps at 5 ns and 10 ns are in
    assert figures["vds_lv_v"] == pytest.approx(1.5, abs=0.01)
    assert figures["vds_hv_v"] == pytest.approx(0.8, abs=0.01)


def _powerdown_vectors(make_time, quiet_vectors):
    """12 uA of leakage, while vddd falls by 1 mV and each vsec rises by 2 mV inside the window."""
    time = make_time(65e-9)
    vectors = quiet_vectors(time)
    vectors["v(vddd)"] = 1.2 - 5e-3 * np.clip((time - 20e-9) / 2e-9, 0, 1) - 1e-3 * np.clip((time - 50e-9) / 5e-9, 0, 1)
    for section in (1, 2):
        vectors[f"v(xtop.x{section}.vsec)"] = 0.01 + 2e-3 * np.clip((time - 52e-9) / 4e-9, 0, 1)

    # vddd's 1.5 nF gives 75 uA to the load, and the two 200 pF take 40 uA from VDDPA
    vectors["i(vpa)"] = -(5e-6 + 40e-6) + 1e-6 * np.sin(2 * np.pi * F0 * time)
    vectors["i(vdd)"] = -(7e-6 - 75e-6) * np.ones_like(time)
    return vectors


def test_powerdown_removes_the_supply_charge(run_folder, write_raw, make_time, quiet_vectors):
    write_raw(run_folder / "powerdown.raw", _powerdown_vectors(make_time, quiet_vectors))
    figures = post.run("powerdown", run_folder, caps="vddpa=1.2n, vddd=1.5n, vsec=200p")
    assert figures["idd_pa_ua"] == pytest.approx(45.0, abs=0.01)
    assert figures["idd_dd_ua"] == pytest.approx(-68.0, abs=1e-6)
    assert figures["correction_ua"] == pytest.approx(-75.0 + 40.0, abs=1e-6)
    assert figures["idd_ua"] == pytest.approx(12.0, abs=0.01)

    # Without the correction the same run reads -23 uA, and with vddd alone 52 uA
    assert post.run("powerdown", run_folder)["idd_ua"] == pytest.approx(-23.0, abs=0.01)
    assert post.run("powerdown", run_folder, caps="vddd=1.5n")["idd_ua"] == pytest.approx(52.0, abs=0.01)


@pytest.mark.parametrize("options, message", [
    ({"caps": "vbogus=1n"}, "no node named vbogus"),
    ({"caps": "vddd1.5n"}, "cannot read 'vddd1.5n'"),
    ({"caps": "vddd=1.5x"}, "cannot read 'vddd=1.5x'"),
    ({"caps": "vddd=1n,vddd=2n"}, "cannot read 'vddd=2n'"),
    ({"stop": 64e-9}, "not a whole number"),
    ({"start": 25e-9, "stop": 45e-9}, "less than 40 ns"),
])
def test_powerdown_fails_on_bad_options(run_folder, write_raw, make_time, quiet_vectors, options, message):
    write_raw(run_folder / "powerdown.raw", _powerdown_vectors(make_time, quiet_vectors))
    with pytest.raises(MeasureError, match=message):
        post.run("powerdown", run_folder, **options)



def _powerup_vectors(make_time, quiet_vectors, vsec_one, vsec_two):
    """VDDPA ramps in at 5 ns, VDDD at 25 ns, and 6 uA of leakage remain while VDDPA
    still sags by 1 uV inside the window."""
    time = make_time(100e-9)
    vectors = quiet_vectors(time)
    vectors["v(rfout)"] = 0 * time
    vectors["v(vpa_src)"] = 1.2 * np.clip((time - 5e-9) / 10e-9, 0, 1)
    vectors["v(vddpa)"] = vectors["v(vpa_src)"] + _bump(time, 16e-9, 0.15) - 1e-6 * np.clip((time - 85e-9) / 5e-9, 0, 1)
    vectors["v(vdd_src)"] = 1.2 * np.clip((time - 25e-9) / 10e-9, 0, 1)
    vectors["v(vddd)"] = vectors["v(vdd_src)"]
    vectors["v(xtop.x1.vsec)"] = 0.02 + _bump(time, 30e-9, 1.0) + _bump(time, 90e-9, vsec_one)
    vectors["v(xtop.x2.vsec)"] = 0.02 + _bump(time, 92e-9, vsec_two)
    vectors["v(xtop.x1.drain_a)"] = 0.5 + _bump(time, 10e-9, 0.8)

    # the 4 nF on VDDPA gives back 200 nA over the 20 ns window
    vectors["i(vpa)"] = -(6e-6 - 0.2e-6) * np.ones_like(time)
    vectors["i(vdd)"] = -2e-6 * np.ones_like(time)
    return vectors


@pytest.mark.parametrize("vsec_one, vsec_two", [(0.03, 0.06), (0.06, 0.03)])
def test_powerup_figures(run_folder, write_raw, make_time, quiet_vectors, vsec_one, vsec_two):
    write_raw(run_folder / "powerup.raw", _powerup_vectors(make_time, quiet_vectors, vsec_one, vsec_two))
    figures = post.run("powerup", run_folder, caps="vddpa=4n")
    assert figures["ipa_ua"] == pytest.approx(6.0, abs=0.01)
    assert figures["idd_dd_ua"] == pytest.approx(2.0, abs=1e-6)

    # The VSEC bump during the ramps is left out, the larger of the late ones counts
    assert figures["vsec_max_v"] == pytest.approx(0.08, abs=1e-3)

    # Device peaks count over the whole run, the ramps included
    assert figures["vds_lv_v"] == pytest.approx(1.3, abs=0.01)
    assert figures["vds_hv_v"] == pytest.approx(1.02 - 0.5, abs=0.01)

    assert post.run("powerup", run_folder)["ipa_ua"] == pytest.approx(5.8, abs=0.01)


def test_powerup_fails_on_a_bad_window(run_folder, write_raw, make_time, quiet_vectors):
    write_raw(run_folder / "powerup.raw", _powerup_vectors(make_time, quiet_vectors, 0.03, 0.06))
    with pytest.raises(MeasureError, match="not after the run's start"):
        post.run("powerup", run_folder, start=90e-9, stop=80e-9)
    with pytest.raises(MeasureError, match="no node named vbogus"):
        post.run("powerup", run_folder, caps="vbogus=1n")

def _restart_vectors(make_time, quiet_vectors, gate_one, gate_two):
    time = make_time(90e-9)
    vectors = quiet_vectors(time)
    amplitude = np.where(time < 30e-9, 1.0, np.where(time < 50e-9, 0.0, 0.8))
    vectors["v(rfout)"] = _carrier(time, amplitude)
    vectors["v(vddpa)"] = 1.2 + _bump(time, 20e-9, 0.3) + _bump(time, 32e-9, 0.09)
    vectors["v(vddd)"] = 1.2 + _bump(time, 10e-9, 0.4) + _bump(time, 52e-9, 0.05)
    vectors["v(xtop.x1.drain_a)"] = 0.5 + _bump(time, 15e-9, 1.0) + _bump(time, 60e-9, 0.7)
    vectors["v(xtop.x2.vsec)"] = 1.0 + _bump(time, 10e-9, 2.0) + _bump(time, 40e-9, 0.9)

    # The last drive edge ends 0.3 ns into the park, inside the first carrier period
    drive = 1.2 * np.clip((30.3e-9 - time) / 0.1e-9, 0, 1)
    vectors["v(xtop.x1.gate_a)"] = drive + _bump(time, 40e-9, gate_one, 1e-9)
    vectors["v(xtop.x2.gate_b)"] = drive + _bump(time, 45e-9, gate_two, 1e-9)
    vectors["v(xtop.x1.gate_b)"] = drive + _bump(time, 55e-9, 0.9, 1e-9)
    vectors["v(xtop.x2.gate_a)"] = drive + _bump(time, 25e-9, 1.0, 1e-9)
    return vectors


@pytest.mark.parametrize("gate_one, gate_two", [(0.3, 0.5), (0.5, 0.3)])
def test_restart_figures(run_folder, write_raw, make_time, quiet_vectors, gate_one, gate_two):
    write_raw(run_folder / "restart.raw", _restart_vectors(make_time, quiet_vectors, gate_one, gate_two))
    figures = post.run("restart", run_folder)
    assert figures["pout_before_dbm"] == pytest.approx(10.0, abs=2e-3)
    assert figures["pout_after_dbm"] == pytest.approx(10 + 20 * math.log10(0.8), abs=2e-3)

    # Bumps before the park at 30 ns are left out
    assert figures["vddpa_peak_v"] == pytest.approx(1.29, abs=5e-3)
    assert figures["vddd_peak_v"] == pytest.approx(1.25, abs=5e-3)
    assert figures["vds_lv_v"] == pytest.approx(1.2, abs=0.01)
    assert figures["vds_hv_v"] == pytest.approx(1.4, abs=0.01)

    # Gate bumps after the restart at 50 ns and the drive edge just after the park are left out
    assert figures["gate_park_max_v"] == pytest.approx(max(gate_one, gate_two), abs=5e-3)
    one = post.run("restart", run_folder, sections="1")
    assert one["gate_park_max_v"] == pytest.approx(gate_one, abs=5e-3)


def test_restart_command_line_takes_the_sections(run_folder, write_raw, make_time, quiet_vectors, capsys,
                                                 monkeypatch):
    write_raw(run_folder / "restart.raw", _restart_vectors(make_time, quiet_vectors, 0.3, 0.5))
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder))
    assert post.main(["restart", "--sections", "2"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gate_park_max_v"]) == pytest.approx(0.5, abs=5e-3)
    assert post.main(["restart", "--sections", "3"]) == 1
    assert "section 3 has no gate_a node" in capsys.readouterr().err


@pytest.mark.parametrize("options, message", [
    ({"sections": "1,,2"}, "cannot read the section list"),
    ({"sections": "1,1"}, "cannot read the section list"),
    ({"park": 50e-9, "restart": 30e-9}, "not in order"),
    ({"end": 100e-9}, "before the window end 100 ns"),
])
def test_restart_fails_on_bad_options(run_folder, write_raw, make_time, quiet_vectors, options, message):
    write_raw(run_folder / "restart.raw", _restart_vectors(make_time, quiet_vectors, 0.3, 0.5))
    with pytest.raises(MeasureError, match=message):
        post.run("restart", run_folder, **options)


def test_ripple_figures(run_folder, write_raw, make_time, quiet_vectors):
    time = make_time(120e-9)
    vectors = quiet_vectors(time)
    vectors["v(rfout)"] = (_carrier(time, 1.0)
                           + 0.02 * np.cos(2 * np.pi * (F0 - 10e6) * time)
                           + 0.05 * np.cos(2 * np.pi * (F0 + 10e6) * time))
    write_raw(run_folder / "ripple.raw", vectors)
    figures = post.run("ripple", run_folder)
    assert figures["sideband_low_dbc"] == pytest.approx(20 * math.log10(0.02), abs=0.02)
    assert figures["sideband_high_dbc"] == pytest.approx(20 * math.log10(0.05), abs=0.02)
    assert figures["sideband_dbc"] == figures["sideband_high_dbc"]
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=2e-3)


def test_stability_driven_figures(run_folder, write_raw, make_time, quiet_vectors):
    time = make_time(120e-9)
    vectors = quiet_vectors(time)
    vectors["v(rfout)"] = (_carrier(time, 1.0)
                           + 0.2 * np.cos(2 * np.pi * 3 * F0 * time)
                           + 1e-3 * np.cos(2 * np.pi * 1.2e9 * time)
                           + 5e-4 * np.cos(2 * np.pi * 3.3e9 * time))
    write_raw(run_folder / "stability_driven.raw", vectors)
    figures = post.run("stability_driven", run_folder)
    assert figures["spur_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert figures["spur_mhz"] == pytest.approx(1200.0)


def test_stability_stopped_figures(run_folder, write_raw, make_time, quiet_vectors):
    time = make_time(160e-9)
    vectors = quiet_vectors(time)
    driven = time < 40e-9
    vectors["v(rfout)"] = (np.where(driven, _carrier(time, 1.0), _carrier(time, 0.002))
                           + 1e-3 * np.cos(2 * np.pi * 50e6 * time))
    vectors["v(xtop.x1.drain_a)"] = 0.5 + _bump(time, 45e-9, 0.6)
    write_raw(run_folder / "stability_stopped.raw", vectors)
    figures = post.run("stability_stopped", run_folder)
    assert figures["spur_dbc"] == pytest.approx(20 * math.log10(0.002), abs=0.05)
    assert figures["spur_mhz"] == pytest.approx(2450.0)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert figures["vds_lv_v"] == pytest.approx(1.1, abs=0.01)


def test_short_run_fails(run_folder, write_raw, make_time, quiet_vectors):
    write_raw(run_folder / "pa.raw", quiet_vectors(make_time(35e-9)))
    with pytest.raises(MeasureError, match="before the window end 40 ns"):
        post.run("pa", run_folder)


def test_cli_prints_figures(run_folder, write_raw, make_time, quiet_vectors, capsys, monkeypatch):
    write_raw(run_folder / "powerdown.raw", quiet_vectors(make_time(65e-9)))
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder))
    assert post.main(["powerdown", "--caps", "vddd=1.5n,vsec=200p"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["idd_ua = 150000", "idd_pa_ua = 100000", "idd_dd_ua = 50000", "correction_ua = 0"]


@pytest.mark.parametrize("damage", ["missing", "garbled", "vector"])
def test_cli_fails_on_bad_input(run_folder, write_raw, make_time, quiet_vectors, capsys, monkeypatch, damage):
    vectors = quiet_vectors(make_time(40e-9))
    path = run_folder / "pa.raw"
    if damage == "garbled":
        write_raw(path, vectors)
        path.write_bytes(path.read_bytes()[:5000])
    elif damage == "vector":
        del vectors["i(vdd)"]
        write_raw(path, vectors)
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder))
    assert post.main(["pa"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("kiebal.post pa: ")
    assert {"missing": "does not exist", "garbled": "truncated", "vector": "'vdd' is absent"}[damage] in captured.err


def test_cli_fails_without_a_run_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["pa"]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_cli_fails_on_a_broken_netlist(run_folder, write_raw, make_time, quiet_vectors, capsys, monkeypatch):
    write_raw(run_folder / "pa.raw", quiet_vectors(make_time(40e-9)))
    with open(run_folder / "cells.spice", "a") as cells:
        cells.write("Xstray a b mystery_cell\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder))
    assert post.main(["pa"]) == 1
    assert "undefined subcircuit mystery_cell" in capsys.readouterr().err
