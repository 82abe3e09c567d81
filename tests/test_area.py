import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "area"
sys.path.insert(0, str(ROOT / "scripts"))

import area  # noqa: E402


@pytest.fixture
def case():
    return area.read_subcircuits([CASES / "deck.spice"])


def test_values():
    assert area.evaluate("1155u", {}) == pytest.approx(1155e-6)
    assert area.evaluate("3.5n", {}) == pytest.approx(3.5e-9)
    assert area.evaluate("10meg", {}) == pytest.approx(10e6)
    assert area.evaluate("{2*x1+1e-12}", {"x1": 1.0}) == pytest.approx(2.0)
    assert area.evaluate("{sqrt(c*1e-12/1.5e-15)*1e-6}", {"c": 0.15}) == pytest.approx(10e-6)
    with pytest.raises(area.AreaError, match="no value"):
        area.evaluate("{missing*2}", {})
    with pytest.raises(area.AreaError, match="cannot evaluate"):
        area.evaluate("{__import__('os')}", {})


def test_subcircuits(case):
    assert sorted(case) == ["logic", "section", "top"]
    # A continuation line carries the section's parameters, and spaces around = are allowed
    assert case["section"].defaults["lf"] == "1.5n"
    names = [instance[0] for instance in case["top"].instances]
    assert names == ["x1", "x2", "xdec"]
    assert case["top"].instances[1][2] == {"ctrim": "0.6", "lf": "2n"}


def test_leaves(case):
    found = {leaf.path: leaf for leaf in area.leaves(case, "top")}
    assert sorted(found) == [
        "x1.xfeed", "x1.xlogic.xn", "x1.xlogic.xp", "x1.xlogic.xr", "x1.xst", "x1.xtrim", "x1.xw",
        "x2.xfeed", "x2.xlogic.xn", "x2.xlogic.xp", "x2.xlogic.xr", "x2.xst", "x2.xtrim", "x2.xw",
        "xdec",
    ]
    # Defaults at X1, the instance's own values at X2, and a default that follows them
    assert found["x1.xfeed"].params["l"] == pytest.approx(1.5e-9)
    assert found["x2.xfeed"].params["l"] == pytest.approx(2e-9)
    assert found["x1.xtrim"].params["w"] == pytest.approx(10e-6)
    assert found["x2.xtrim"].params["l"] == pytest.approx(20e-6)
    assert found["xdec"].params["w"] * found["xdec"].params["l"] == pytest.approx(100e-6 * 200e-6)
    assert found["x1.xst"].model == "kiebal_stage"


def test_device_area(case):
    # 4 and 8 um of 0.13 um gate and a 2 x 10 um rppd
    assert area.device_area(case, "logic") == pytest.approx(0.52 + 1.04 + 20)


def test_undefined_cell(case):
    with pytest.raises(area.AreaError, match="nowhere is not defined"):
        area.leaves(case, "nowhere")


def test_coil_size():
    for inductance in (1.44e-9, 3.5e-9, 5.29e-9):
        outer = area.coil_outer(inductance)
        assert area.wheeler(outer)[0] == pytest.approx(inductance, rel=1e-9)
        assert area.wheeler(outer)[1] > 0
    assert area.coil_outer(5e-9) > area.coil_outer(2e-9)


def test_drawn_area(tmp_path):
    with pytest.raises(area.AreaError, match="is missing.*signoff run signoff/kiebal_stage.toml"):
        area.drawn_area("kiebal_stage", tmp_path)

    report = tmp_path / "signoff" / "kiebal_stage" / "report.json"
    report.parent.mkdir(parents=True)
    report.write_text(json.dumps({"figures": {}}))
    with pytest.raises(area.AreaError, match="holds no kiebal_stage.area_um2"):
        area.drawn_area("kiebal_stage", tmp_path)

    report.write_text(json.dumps({"figures": {"kiebal_stage.area_um2": 11430.2},
                                  "inputs": {"build/gds/kiebal_stage.gds": "0" * 64,
                                             "spice/nothing.spice": "0" * 64}}))
    value, path, stale = area.drawn_area("kiebal_stage", tmp_path)
    assert value == pytest.approx(11430.2)
    assert stale == ["spice/nothing.spice"]
