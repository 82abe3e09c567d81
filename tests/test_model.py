import math

import pytest

from kiebal import model


def lossless(z0=75.0):
    return {"z_l_re": 0.0, "z_l_im": z0, "z_c_re": 0.0, "z_c_im": -z0}


@pytest.mark.parametrize("sections_on", [1, 2])
def test_lossless_lattice_gives_the_balun_input_resistance(sections_on):
    ya, yb = model.drain_loads(lossless(), ron=1e-9, sections_on=sections_on)
    expected = 75.0 ** 2 / (2 * sections_on * model.LOAD) if sections_on == 2 else None
    if expected is not None:
        assert 1 / ya.real == pytest.approx(expected, rel=1e-6)
        assert 1 / yb.real == pytest.approx(expected, rel=1e-6)
    # the drains see the branches' reactance in opposite senses
    assert ya.imag == pytest.approx(-1 / 75.0, rel=1e-6)
    assert yb.imag == pytest.approx(1 / 75.0, rel=1e-6)


def test_disabled_tank_loads_the_live_section():
    ya_both, _ = model.drain_loads(lossless(), ron=2.0, sections_on=2)
    ya_one, _ = model.drain_loads(lossless(), ron=2.0, sections_on=1)
    # (Z0^2 + R^2) / (R_A + R_B) across the load, about 1407 ohm, so R_in = Z0^2 / (2 R_L')
    r_load = 1 / (1 / model.LOAD + 4.0 / (75.0 ** 2 + 4.0))
    assert 1 / ya_one.real == pytest.approx(75.0 ** 2 / (2 * r_load), rel=1e-6)
    assert 1 / ya_one.real > 1 / ya_both.real


def test_quadratic_passes_through_its_points():
    a1, a2 = model._quadratic([-67.0, 0.0, 58.0], [0.04, 0.0, -0.035])
    for x, y in ((-67.0, 0.04), (58.0, -0.035)):
        assert a1 * x + a2 * x * x == pytest.approx(y)


def test_instance_renames_nodes_only():
    words = "Xfeed_a vsec drain_a kiebal_coil l={la}".split()
    line = model.instance(words, {"drain_a": "drain", "kiebal_coil": "other"})
    assert line == "Xfeed_a vsec drain kiebal_coil l={la}"


def test_section_netlist_is_read():
    params, instances = model.section()
    assert {"la", "lb", "ls", "cs_w"} <= set(params)
    assert instances["Xser_c"][1:3] == ["drain_b", "out"]


def test_point_header_moves_supply_and_temperature(tmp_path):
    source = tmp_path / "corner.spice"
    source.write_text("* tt\n.temp 27\n.param vdd=1.2\n.param vddd=1.2\n")
    moved = model.point_header(str(source), str(tmp_path), 1.14, 1.14, 85.0)
    text = open(moved).read()
    assert ".temp 85\n" in text and ".param vdd=1.14\n" in text and ".param vddd=1.14\n" in text


def test_point_header_refuses_a_header_without_temperature(tmp_path):
    source = tmp_path / "corner.spice"
    source.write_text("* tt\n.param vdd=1.2\n.param vddd=1.2\n")
    with pytest.raises(model.BenchError):
        model.point_header(str(source), str(tmp_path), 1.14, 1.14, 85.0)


def test_load_realises_the_impedance():
    lines = model._load_lines(complex(30.0, 20.0))
    assert "Rload load_r load_x 30" in lines
    inductance = float(lines.split("Lload load_x 0 ")[1].split()[0])
    assert model.W0 * inductance - 1 / (model.W0 * 1e-9) == pytest.approx(20.0, rel=1e-4)
    assert math.isfinite(inductance)
