import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "layout_driver" / "driver.spice"
sys.path.insert(0, str(ROOT / "scripts"))

import layout_driver  # noqa: E402

# the first drawing's sizes with every width about 0.6 times, as drawn and signed off once
SCALED = {"nor_n": "w=68u l=0.13u ng=17", "nor_p": "w=144u l=0.13u ng=36", "hold_n": "w=200u l=0.13u ng=50",
          "run_p": "w=540u l=0.2u ng=54", "out_n": "w=324u l=0.13u ng=90", "out_p": "w=480u l=0.13u ng=96"}


def _netlist(tmp_path, sizes=None, replace=None):
    """The case netlist with some devices' sizes or whole lines replaced."""
    lines = []
    for line in CASE.read_text().splitlines():
        words = line.split()
        name = words[0][1:].lower() if words and words[0].startswith("X") else None
        if name in (sizes or {}):
            line = " ".join(words[:6]) + " " + sizes[name]
        lines.append((replace or {}).get(name, line))
    path = tmp_path / "driver.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sizes_come_from_the_netlist():
    sizes = layout_driver.read_sizes("kiebal_driver", CASE)
    assert list(sizes) == list(layout_driver.DEVICES)
    assert sizes["out_n"] == (540, 0.13, 150) and sizes["run_p"] == (900, 0.2, 90)
    plan = layout_driver.floorplan(sizes)
    assert plan.height == {"out_n": 3.6, "out_p": 5.0, "nor_n": 4.0, "hold_n": 4.0, "nor_p": 4.0, "run_p": 10.0}


def test_first_sizes_keep_the_first_floorplan():
    # the module's constants before the sizes were read from the netlist
    plan = layout_driver.floorplan(layout_driver.read_sizes("kiebal_driver", CASE))
    assert plan.width == pytest.approx({"out_n": 76.8, "out_p": 81.9, "nor_n": 14.58, "hold_n": 41.1,
                                        "nor_p": 30.9, "run_p": 52.5})
    assert plan.row_p == 8.0
    expected = {
        "band": (4.4, 7.4), "vss_bar": (-3.9, -1.6), "vddd_bar": (15.0, 17.6), "mid_bar": (20.2, 22.2),
        "p_tie": (-3.5, -2.5), "n_tie": (15.6, 16.6), "n_tie_nor": (22.8, 23.8), "nwell_y": (7.65, 24.1),
        "output_span": (-0.5, 82.2), "nor_out_column": (83.4, 84.4), "rfin_column": (85.6, 86.6),
        "nor_span": (88.2, 146.02), "run_span": (147.62, 200.52), "hold_column": (201.92, 202.92),
        "nwell_x": (-0.9, 201.32),
    }
    for key, value in expected.items():
        assert getattr(plan, key) == pytest.approx(value), key
    assert plan.origin == pytest.approx({"out_p": 0.0, "out_n": 3.06, "nor_n": 88.4, "hold_n": 104.72,
                                         "nor_p": 88.4, "run_p": 147.82})
    assert plan.vss_end == pytest.approx(146.32) and plan.tie_end == pytest.approx(200.92)
    assert plan.plate_top == pytest.approx(24.3)
    assert plan.lifts == pytest.approx([149.62, 173.07, 196.52])


@pytest.mark.parametrize("sizes, width", [({}, 203.82), (SCALED, 128.88)], ids=["first", "scaled"])
def test_the_floorplan_follows_the_widths(tmp_path, sizes, width):
    plan = layout_driver.floorplan(layout_driver.read_sizes("kiebal_driver", _netlist(tmp_path, sizes)))
    ends = {name: plan.origin[name] + plan.width[name] for name in plan.origin}
    # both output devices under the output band, on strips of the same parity, the columns
    # between it and the NOR
    assert plan.output_span[0] < min(plan.origin["out_n"], 0)
    assert plan.output_span[1] > max(ends["out_n"], ends["out_p"])
    assert plan.origin["out_n"] / 1.02 == pytest.approx(round(plan.origin["out_n"] / 1.02))
    assert plan.output_span[1] < plan.nor_out_column[0] < plan.rfin_column[0] < plan.nor_span[0]
    # the hold pull-down past the NOR pull-down, the run PMOS past both NOR rows, the hold column past it
    assert ends["nor_n"] + 1.0 < plan.origin["hold_n"] and ends["hold_n"] < plan.nor_span[1]
    assert max(ends["nor_p"], ends["hold_n"]) + 1.5 < plan.run_span[0]
    assert ends["run_p"] < plan.run_span[1] < plan.hold_column[0]
    # the cell runs from the n-well's left edge to the hold column
    assert plan.hold_column[1] - plan.nwell_x[0] == pytest.approx(width)


def test_taller_fingers_move_the_band_and_the_bars(tmp_path):
    sizes = {"out_n": "w=450u l=0.13u ng=100", "out_p": "w=360u l=0.13u ng=60"}
    plan = layout_driver.floorplan(layout_driver.read_sizes("kiebal_driver", _netlist(tmp_path, sizes)))
    assert plan.band == pytest.approx((4.9, 7.9)) and plan.row_p == pytest.approx(8.5)
    assert plan.vddd_bar == pytest.approx((16.5, 19.1)) and plan.n_tie == pytest.approx((17.1, 18.1))
    assert plan.mid_bar == pytest.approx((20.7, 22.7))


def test_the_cells_own_netlist_is_drawable():
    sizes = layout_driver.read_sizes("kiebal_driver")
    plan = layout_driver.floorplan(sizes)
    assert set(plan.height) == set(layout_driver.DEVICES)


@pytest.mark.parametrize("replace, message", [
    ({"out_n": "Xout_n gate nor_out vss vss sg13_lv_nmos w=540u l=0.13u ng=149"}, "not on the 0.005 um grid"),
    ({"nor_p": "Xnor_p nor_out rfin vddd vddd sg13_lv_pmos w=240u l=0.13u ng=60"}, "is not the pmos from rfin"),
    ({"hold_n": "Xhold_n nor_out hold vss vss sg13_hv_nmos w=320u l=0.45u ng=80"}, "is not the nmos from hold"),
    ({"run_p": "* no run PMOS"}, "has no Xrun_p"),
    ({"run_p": "Xrun_q mid hold vddd vddd sg13_lv_pmos w=900u l=0.2u ng=90"}, "does not draw"),
])
def test_netlists_the_layout_cannot_draw(tmp_path, replace, message):
    with pytest.raises(ValueError, match=message):
        layout_driver.read_sizes("kiebal_driver", _netlist(tmp_path, replace=replace))


def test_another_cell_name_reads_its_own_subcircuit(tmp_path):
    path = tmp_path / "kiebal_driver_q.spice"
    path.write_text(CASE.read_text().replace("kiebal_driver", "kiebal_driver_q"))
    assert layout_driver.read_sizes("kiebal_driver_q", path)["nor_n"] == (112, 0.13, 28)
    with pytest.raises(ValueError, match="no subcircuit kiebal_driver_q"):
        layout_driver.read_sizes("kiebal_driver_q", CASE)
