import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "extracted"
sys.path.insert(0, str(ROOT / "scripts"))

import extracted  # noqa: E402


def _devices(text):
    found = {}
    for line in extracted.subcircuit(text, "cell")[1]:
        device = extracted.mos(line)
        if device:
            name, nodes, model, values = device
            found[name] = (nodes, model, {key: extracted.number(value) for key, value in values.items()})
    return found


@pytest.fixture
def texts():
    return (CASES / "schematic.spice").read_text(), (CASES / "magic.spice").read_text()


def test_fingers_are_summed_with_the_drain_side_into_ad(texts):
    merged = extracted.merge(*texts, "cell")
    devices = _devices(merged)
    assert set(devices) == {"Xsw", "Xc0", "Xc1"}

    # X1 lies reversed, so its as (1p) is on mid, the schematic's drain
    nodes, model, values = devices["Xsw"]
    assert nodes == ["mid", "gate", "vss", "vss"] and model == "sg13_lv_nmos"
    assert values["w"] == pytest.approx(10e-6)
    assert values["ad"] == pytest.approx(2e-12)
    assert values["as"] == pytest.approx(5e-12)
    assert values["pd"] == pytest.approx(12e-6)
    assert values["ps"] == pytest.approx(18e-6)
    assert values["ng"] == 2 and values["pre_layout"] == 0

    # The two cascodes share one group, so each takes half of its sums
    for name in ("Xc0", "Xc1"):
        _, _, values = devices[name]
        assert values["w"] == pytest.approx(8e-6)
        assert values["ad"] == pytest.approx(2e-12)
        assert values["as"] == pytest.approx(3e-12)
        assert values["ps"] == pytest.approx(12e-6)
        assert values["l"] == pytest.approx(0.45e-6)


def test_other_lines_are_kept(texts):
    merged = extracted.merge(*texts, "cell")
    assert "X6 gate bias cap_cmim w=10u l=10u" in merged
    assert "Cw0 gate vss 12.5f" in merged and "Cw1 drain mid 3f" in merged
    assert merged.splitlines()[1] == ".subckt cell drain gate bias vss"
    assert merged.rstrip().endswith(".ends cell")


@pytest.mark.parametrize("old, new, message", [
    ("X5 drain bias mid vss\n+ sg13_hv_nmos w=4u l=0.45u ad=1p as=1p pd=5u ps=5u pre_layout=0\n", "",
     "have 4 fingers in the schematic and 3"),
    ("X0 mid gate vss vss sg13_lv_nmos w=5u", "X0 mid gate vss vss sg13_lv_nmos w=7u", "10 um wide in the schematic and 12"),
    ("X2 drain bias mid vss", "X2 drain vss mid vss", "matches no schematic device"),
    ("ad=1.0p", "ad=1.0q", "cannot read the number"),
    ("ad=1.0p", "ad 1.0p", "cannot read 'ad'"),
    (".subckt cell drain gate bias vss", ".subckt cell drain gate vss bias", "differ from the schematic"),
    (".ends", "", "has no .ends"),
    (".subckt cell", ".subckt other", "no subcircuit cell"),
])
def test_garbled_extractions_fail(texts, old, new, message):
    schematic, magic = texts
    assert old in magic
    with pytest.raises(extracted.MergeError, match=message):
        extracted.merge(schematic, magic.replace(old, new), "cell")


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "extracted.py"), "cell",
                             "--schematic", str(CASES / "schematic.spice"), "--magic", str(tmp_path / "none.spice"),
                             "--out", str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1 and "none.spice" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_merged_netlist(tmp_path):
    out = tmp_path / "merged" / "cell.spice"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "extracted.py"), "cell",
                             "--schematic", str(CASES / "schematic.spice"), "--magic", str(CASES / "magic.spice"),
                             "--out", str(out)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert set(_devices(out.read_text())) == {"Xsw", "Xc0", "Xc1"}
