from pathlib import Path

import pytest

from kiebal import netlist
from kiebal.netlist import NetlistError

CASES = Path(__file__).parent / "cases" / "netlist"


def test_flattened_devices_and_nets():
    found = {device.name: device for device in netlist.devices(CASES / "deck.sp")}
    assert sorted(found) == sorted([
        "xtop.xl1.xm1", "xtop.xl2.xm1", "xtop.xsw", "xtop.xshared.xmp", "xm9", "xlate",
    ])

    # Ports take the parent's net, inner nets get the instance path, gnd becomes 0
    first, second = found["xtop.xl1.xm1"], found["xtop.xl2.xm1"]
    assert (first.kind, first.drain, first.gate, first.source) == ("hv", "vddpa", "xtop.xl1.bias", "xtop.mid")
    assert (second.drain, second.source) == ("xtop.mid", "rfout")
    assert (found["xtop.xsw"].kind, found["xtop.xsw"].drain, found["xtop.xsw"].source) == ("lv", "xtop.mid", "0")

    shared = found["xtop.xshared.xmp"]
    assert (shared.model, shared.kind, shared.drain, shared.gate, shared.source) == (
        "sg13_hv_pmos", "hv", "rfout", "xtop.xshared.gate", "0")
    assert (found["xm9"].model, found["xm9"].drain, found["xm9"].gate) == ("sg13_lv_pmos", "rfout", "en")


def test_bench_case_devices():
    found = netlist.devices(CASES.parent / "bench" / "run.sp")
    assert [(device.name, device.kind, device.drain, device.source) for device in found] == [
        ("x1.xma", "lv", "x1.drain_a", "0"),
        ("x1.xmb", "lv", "0", "x1.drain_b"),
        ("x1.xmc", "hv", "x1.vsec", "x1.drain_b"),
        ("x1.xst_a.xc0", "hv", "x1.xst_a.d", "0"),
        ("x1.xst_a.xc1", "hv", "x1.xst_a.d", "0"),
        ("x1.xst_b.xc0", "hv", "x1.xst_b.d", "0"),
        ("x1.xst_b.xc1", "hv", "x1.xst_b.d", "0"),
        ("x2.xma", "lv", "x2.drain_a", "0"),
        ("x2.xmb", "lv", "0", "x2.drain_b"),
        ("x2.xmc", "hv", "x2.vsec", "x2.drain_b"),
        ("x2.xst_a.xc0", "hv", "x2.xst_a.d", "0"),
        ("x2.xst_a.xc1", "hv", "x2.xst_a.d", "0"),
        ("x2.xst_b.xc0", "hv", "x2.xst_b.d", "0"),
        ("x2.xst_b.xc1", "hv", "x2.xst_b.d", "0"),
    ]


@pytest.mark.parametrize("case, message", [
    ("brace.sp", r"brace.sp:4: unbalanced"),
    ("stray.sp", r"stray.sp:5: cannot read line '=oops a b'"),
    ("pins.sp", r"pins.sp:2: sg13_lv_nmos needs 4 pins"),
    ("ports.sp", r"ports.sp:4: instance x1 has 2 pins but subcircuit kiebal_block"),
    ("undefined.sp", r"undefined.sp:3: instance x1 of undefined subcircuit mystery_cell"),
    ("scope.sp", r"undefined subcircuit leaf"),
    ("include.sp", r"included file .*nowhere.spice does not exist"),
    ("unclosed.sp", r"subcircuit open_cell has no \.ends"),
])
def test_bad_netlists_fail_clearly(case, message):
    with pytest.raises(NetlistError, match=message):
        netlist.devices(CASES / case)


def test_missing_deck_fails():
    with pytest.raises(NetlistError, match="does not exist"):
        netlist.devices(CASES / "absent.sp")
