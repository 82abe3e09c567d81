"""kiebal_driver: the RF pre-driver's NOR and output inverter, with supply bars and ties.

The sizes come from the drawn cell's own schematic: w, l and ng of Xnor_n ... Xout_p in
spice/CELL.spice, where CELL is the name scripts/layout.py hands to draw(). So kiebal_driver, and
a scaled copy such as kiebal_driver_q with its own netlist, are drawn as their netlists say.
"""

import pathlib
from types import SimpleNamespace

import gdstk

from extracted import MergeError, mos, number, subcircuit
from layout import ROOT, cut_array, label, pcells, rect, snap, tap_box, via_stack

# What the drawing fixes for each device, by its schematic name less the X: PCell, mirrored into
# the PMOS row, the gate's net, and the nets of the even and odd strips. The first strip net
# leaves across the gate side on Metal3 to an outer bar, the second goes to the band between the
# rows on Metal2. The finger height is w / ng.
DEVICES = {
    "out_n": ("nmos", False, "nor_out", ("vss", "gate")),
    "out_p": ("pmos", True, "nor_out", ("vddd", "gate")),
    "nor_n": ("nmos", False, "rfin", ("vss", "nor_out")),
    "hold_n": ("nmos", False, "hold", ("vss", "nor_out")),
    "nor_p": ("pmos", True, "rfin", ("mid", "nor_out")),
    "run_p": ("pmos", True, "hold", ("mid", "vddd")),
}

# The hold pull-down switches only with hold, so its strips need no stacked metal along the
# fingers. Stacked like the others, 400 um of it put 0.16 pF between nor_out and vss, which cost
# 4 ps at slow (driver bench). Light, the same device added 0.07 pF.
LIGHT = {"hold_n"}
LIGHT_END = 0.8


def read_sizes(cell, schematic=None):
    """{device: (w, l, ng)} in um from the subcircuit cell in its schematic (default spice/CELL.spice).

    Every device of DEVICES must be there once, as the kit MOS its PCell draws, on the nets that
    the drawing gives it, with a finger height w / ng on the manufacturing grid.
    """
    path = pathlib.Path(schematic) if schematic else ROOT / "spice" / f"{cell}.spice"
    try:
        _, body = subcircuit(path.read_text(), cell)
    except MergeError as error:
        raise ValueError(f"{path}: {error}") from None
    sizes = {}
    for line in body:
        found = mos(line)
        if not found:
            continue
        instance, (drain, gate, source, _), model, values = found
        name = instance[1:].lower()
        if name not in DEVICES:
            raise ValueError(f"{path}: {cell} has {instance}, which the driver's layout does not draw")
        if name in sizes:
            raise ValueError(f"{path}: {instance} is there twice")
        pcell, _, gate_net, nets = DEVICES[name]
        if model != f"sg13_lv_{pcell}" or gate != gate_net or {drain, source} != set(nets):
            raise ValueError(f"{path}: {instance} is not the {pcell} from {gate_net} between {' and '.join(nets)} "
                             "that the layout draws")
        w, l = round(number(values["w"]) * 1e6, 6), round(number(values["l"]) * 1e6, 6)
        ng = int(number(values.get("ng", "1")))
        if abs(snap(w / ng) - w / ng) > 1e-6:
            raise ValueError(f"{path}: {instance}'s fingers, {w:g} / {ng} um, are not on the 0.005 um grid")
        sizes[name] = (w, l, ng)
    missing = [f"X{name}" for name in DEVICES if name not in sizes]
    if missing:
        raise ValueError(f"{path}: {cell} has no {', '.join(missing)}")
    return {name: sizes[name] for name in DEVICES}


def pitch(length):
    """The kit PCell's finger pitch: a 0.16 um contact strip 0.11 um from the gate on each side."""
    return snap(length + 0.38)


def floorplan(sizes):
    """Where everything goes (um) for one size set from read_sizes.

    The NMOS row's active area starts at y = 0 and the PMOS row's at row_p; the band between
    them clears the tallest NMOS finger, and each outer bar and tie above keeps its distance to
    the top of the PMOS it serves. Spans, columns, the bars' ends and the n-well follow the
    devices' widths.
    """
    def width(name):
        _, length, fingers = sizes[name]
        return snap(0.3 + fingers * pitch(length))

    def height(name):
        w, _, fingers = sizes[name]
        return snap(w / fingers)

    plan = SimpleNamespace(width={name: width(name) for name in DEVICES},
                           height={name: height(name) for name in DEVICES})

    # in y: the band 0.4 um above the tallest NMOS finger, the PMOS row 0.6 um above the band,
    # the vddd bar and its tie over the output PMOS, the mid bar and the NOR's n-well tie over the
    # taller of the NOR's PMOS and the run PMOS
    top_n = max(plan.height[name] for name, (_, mirrored, *_) in DEVICES.items() if not mirrored)
    plan.band = (snap(top_n + 0.4), snap(top_n + 3.4))
    plan.row_p = snap(plan.band[1] + 0.6)
    plan.vss_bar = (-3.9, -1.6)
    plan.p_tie = (-3.5, -2.5)
    top_out = plan.row_p + plan.height["out_p"]
    plan.vddd_bar = (snap(top_out + 2.0), snap(top_out + 4.6))
    plan.n_tie = (snap(top_out + 2.6), snap(top_out + 3.6))
    top_nor = plan.row_p + max(plan.height["nor_p"], plan.height["run_p"])
    plan.mid_bar = (snap(top_nor + 2.2), snap(top_nor + 4.2))
    plan.n_tie_nor = (snap(top_nor + 4.8), snap(top_nor + 5.8))
    plan.plate_top = snap(plan.n_tie_nor[1] + 0.5)
    plan.nwell_y = (snap(plan.row_p - 0.35), snap(max(plan.n_tie[1], plan.n_tie_nor[1]) + 0.3))
    if plan.vddd_bar[1] > plan.plate_top:
        raise ValueError("the vddd bar over the output PMOS would reach past the run PMOS's plate")

    # In x, the output NMOS is centred under its PMOS, on a strip pitch of the same parity, so
    # both rows land their gate strips on the band at the same places. The columns follow, then
    # the NOR, whose two rows share one origin for the same reason. The hold pull-down lands on the
    # nor_out band too, so the run PMOS, whose band is vddd, starts past it.
    step = 2 * pitch(sizes["out_p"][1])
    out_n = snap(step * round((plan.width["out_p"] - plan.width["out_n"]) / (2 * step)))
    plan.output_span = (min(0.0, out_n) - 0.5, max(plan.width["out_p"], out_n + plan.width["out_n"]) + 0.3)
    end = plan.output_span[1]
    plan.nor_out_column = (end + 1.2, end + 2.2)
    plan.rfin_column = (end + 3.4, end + 4.4)
    nor_x = snap(end + 6.2)
    step = 2 * pitch(sizes["hold_n"][1])
    plan.origin = {
        "out_p": 0.0,
        "out_n": out_n,
        "nor_n": nor_x,
        "hold_n": snap(nor_x + step * (int(plan.width["nor_n"] / step) + 2)),
        "nor_p": nor_x,
    }
    nor_end = max(nor_x + plan.width["nor_p"], plan.origin["hold_n"] + plan.width["hold_n"])
    plan.origin["run_p"] = snap(nor_end + 2.0)
    plan.nor_span = (nor_x - 0.2, nor_end + 0.2)
    plan.run_span = (plan.origin["run_p"] - 0.2, plan.origin["run_p"] + plan.width["run_p"] + 0.2)
    plan.vss_end = plan.origin["hold_n"] + plan.width["hold_n"] + 0.5
    plan.hold_column = (plan.run_span[1] + 1.4, plan.run_span[1] + 2.4)
    plan.tie_end = plan.run_span[1] + 0.4
    plan.nwell_x = (plan.output_span[0] - 0.4, plan.tie_end + 0.4)

    # the n-well tie over the NOR is lifted to the run PMOS's plate by 2 um stacks near both
    # ends and in the middle, as many of them as fit 1 um apart
    run0, run1 = plan.run_span
    plan.lifts = []
    for x in (run0 + 2.0, (run0 + run1) / 2 - 1.0, run1 - 4.0):
        if (not plan.lifts or x >= plan.lifts[-1] + 3.0) and x + 2.0 <= run1:
            plan.lifts.append(x)
    if not plan.lifts:
        raise ValueError("the run PMOS is too short for a lift from the n-well tie to its plate")
    return plan


# Supply current. VDDD drew 25 to 32 mA a driver with the 540/800 um output inverter (driver bench,
# slow to fast, extracted), nearly all of it through the output inverter, and the same charge
# returns through vss.
# Against the DC limits of the kit's technology LEF (Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um,
# Via1 to Via4 0.4 mA a cut, TopVia1 1.4 mA a cut):
#   A strip to the band, 0.30 um of Metal2, may carry 0.6 mA and lands through 7 or more Via2
#   cuts; it takes the device's current over ng / 2. With those sizes that was 0.55 mA in the
#   NOR pull-down (28 fingers) and 0.45 mA in the output NMOS (150). It holds where a resize
#   scales a device's current and ng alike, and wants a new look where ng falls faster.
#   The hold pull-down's strips carry only the discharge of nor_out when hold rises.
#   Strips to the bars carry Metal2 and Metal3 over the active area and 0.6 um of Metal3 beyond
#   it (1.2 mA).
#   vss bar, 2.3 um, and vddd bar, 2.6 um, each Metal3 to TopMetal1 stacked: 48 and 55 mA,
#   whatever the widths. mid bar, 2 um of Metal3 to Metal5: 12 mA against the NOR's 7 mA then.


def tie(cell, x0, y0, x1, y1, p_type):
    """A tie strip with its contacts, lifted to Metal3 along its whole length."""
    tap_box(cell, x0, y0, x1, y1, p_type)
    via_stack(cell, "Metal1", "Metal3", x0, y0, x1, y1)


def frame(cell_name, name, device, fingers, pitch, length, height, band, bar, light=False):
    """One PCell instance with its gate and strips in its own frame (active area from y = 0).

    The PCell leaves every gate strip apart and its Metal1 strips 0.16 um wide, so a poly bar
    with a contact on each finger joins the gates under the active area, with a Metal1 bus and a
    Metal2 strap along it. Each strip is widened to 0.21 um for a Via1 column. Odd strips go up
    on Metal2 to the band (y0, y1). Even strips also get Metal3 over the active area and carry it
    down across the gate strap to y = bar, so the two nets of a device run side by side only over
    its active area. A light device's strips leave Metal1 only in the last LIGHT_END um towards
    their own way out, so there the two nets face each other on Metal1 alone.
    """
    cell = gdstk.Cell(f"{cell_name}_{name}")
    cell.add(gdstk.Reference(device))
    strips = [snap(0.15 + pitch * i) for i in range(fingers + 1)]
    centres = [snap(0.34 + pitch * j + length / 2) for j in range(fingers)]

    # gate
    left, right = centres[0] - 0.3, centres[-1] + 0.3
    rect(cell, "GatPoly", centres[0] - length / 2 - 0.1, -0.70, centres[-1] + length / 2 + 0.1, -0.18)
    for x in centres:
        rect(cell, "Cont", x - 0.08, -0.52, x + 0.08, -0.36)
    rect(cell, "Metal1", left, -0.60, right, -0.30)
    cut_array(cell, "Via1", left, -0.60, right, -0.30, enclosure=(0.06, 0.055))
    rect(cell, "Metal2", left, -1.30, right, -0.30)

    # source/drain strips
    for index, x in enumerate(strips):
        rect(cell, "Metal1", x - 0.105, 0, x + 0.105, height)
        low, high = 0, height
        if light:
            low, high = (height - LIGHT_END, height) if index % 2 else (0, LIGHT_END)
        cut_array(cell, "Via1", x - 0.105, low, x + 0.105, high, enclosure=(0.01, 0.06))
        if index % 2:
            rect(cell, "Metal2", x - 0.15, low, x + 0.15, band[1])
            cut_array(cell, "Via2", x - 0.15, band[0], x + 0.15, band[1], enclosure=(0.055, 0.06))
        else:
            rect(cell, "Metal2", x - 0.15, low, x + 0.15, high)
            cut_array(cell, "Via2", x - 0.15, low, x + 0.15, high, enclosure=(0.055, 0.06))
            rect(cell, "Metal3", x - 0.15, low, x + 0.15, high)
            rect(cell, "Metal3", x - 0.3, bar, x + 0.3, 0)
    return cell, (left, right)


def draw(folder, cell_name="kiebal_driver", schematic=None):
    """The cell cell_name as its schematic sizes it (default spice/CELL.spice)."""
    sizes = read_sizes(cell_name, schematic)
    plan = floorplan(sizes)
    devices = pcells({
        f"{cell_name}_{name}_pcell": (DEVICES[name][0], {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
        for name, (w, l, ng) in sizes.items()
    }, folder)
    top = gdstk.Cell(cell_name)

    # devices
    # A mirrored frame is placed at its active area's top, so its band side faces down. Strips
    # to an outer bar end 0.6 um inside it.
    outer = {"vss": plan.vss_bar[1], "vddd": plan.vddd_bar[0], "mid": plan.mid_bar[0]}
    gates = {}
    for name, (_, mirrored, _, nets) in DEVICES.items():
        _, length, fingers = sizes[name]
        height = plan.height[name]
        x = plan.origin[name]
        if mirrored:
            base = plan.row_p + height
            band = (snap(base - plan.band[1]), snap(base - plan.band[0]))
            bar = snap(base - outer[nets[0]])
            strap = (base + 0.30, base + 1.30)
        else:
            base = 0.0
            band, bar, strap = plan.band, outer[nets[0]], (-1.30, -0.30)
        cell, (left, right) = frame(cell_name, name, devices[f"{cell_name}_{name}_pcell"], fingers, pitch(length),
                                    length, height, band, bar - 0.6, light=name in LIGHT)
        top.add(gdstk.Reference(cell, (x, base), x_reflection=mirrored))
        gates[name] = (x + left, x + right, *strap)

    # band: gate under the output inverter, nor_out under the NOR, vddd under the run PMOS
    band0, band1 = plan.band
    via_stack(top, "Metal3", "Metal5", plan.output_span[0], band0, plan.output_span[1], band1)
    rect(top, "Metal3", plan.nor_out_column[0], band0, plan.nor_span[1], band1)
    via_stack(top, "Metal3", "Metal4", plan.nor_out_column[0], band0, plan.nor_out_column[1], band1)
    via_stack(top, "Metal3", "TopMetal1", plan.run_span[0], band0, plan.run_span[1], band1)

    # vss bar over the substrate tie
    tie(top, plan.output_span[0], plan.p_tie[0], plan.vss_end, plan.p_tie[1], True)
    via_stack(top, "Metal3", "TopMetal1", plan.output_span[0], plan.vss_bar[0], plan.vss_end, plan.vss_bar[1])

    # vddd bar over the output PMOS's n-well tie, and its TopMetal1 on to the run PMOS
    tie(top, plan.output_span[0], plan.n_tie[0], plan.output_span[1], plan.n_tie[1], False)
    via_stack(top, "Metal3", "TopMetal1", plan.output_span[0], plan.vddd_bar[0], plan.output_span[1],
              plan.vddd_bar[1])
    rect(top, "TopMetal1", plan.output_span[1], plan.vddd_bar[0], plan.run_span[0], plan.vddd_bar[1])
    rect(top, "TopMetal1", plan.run_span[0], band0, plan.run_span[1], plan.plate_top)

    # mid bar over the NOR's PMOS, and the n-well tie above it, lifted to the run PMOS's plate
    via_stack(top, "Metal3", "Metal5", plan.nor_span[0], plan.mid_bar[0], plan.run_span[1], plan.mid_bar[1])
    tap_box(top, plan.nor_span[0], plan.n_tie_nor[0], plan.tie_end, plan.n_tie_nor[1], False)
    for x in plan.lifts:
        via_stack(top, "Metal1", "TopMetal1", x, plan.n_tie_nor[0] - 0.2, x + 2.0, plan.plate_top)
    rect(top, "NWell", plan.nwell_x[0], plan.nwell_y[0], plan.nwell_x[1], plan.nwell_y[1])

    # columns: nor_out to both output gates, rfin and hold to their two gates each
    # Every gate strap runs out on Metal2 to its column and climbs to Metal4 there.
    routes = [
        ("out_n", plan.nor_out_column), ("out_p", plan.nor_out_column),
        ("nor_n", plan.rfin_column), ("nor_p", plan.rfin_column),
        ("hold_n", plan.hold_column), ("run_p", plan.hold_column),
    ]
    for name, (c0, c1) in routes:
        left, right, s0, s1 = gates[name]
        rect(top, "Metal2", min(left, c0), s0, max(right, c1), s1)
        via_stack(top, "Metal2", "Metal4", c0, s0, c1, s1)
    for low, high, (c0, c1) in (("out_n", "out_p", plan.nor_out_column), ("nor_n", "nor_p", plan.rfin_column),
                                ("hold_n", "run_p", plan.hold_column)):
        rect(top, "Metal4", c0, gates[low][2], c1, gates[high][3])

    # ports; gate, vddd and vss in the middle of the output inverter, where all three bars are
    middle = sum(plan.output_span) / 2
    label(top, "Metal4", "rfin", sum(plan.rfin_column) / 2, 2.0)
    label(top, "Metal4", "hold", sum(plan.hold_column) / 2, 8.0)
    label(top, "Metal5", "gate", middle, sum(plan.band) / 2)
    label(top, "TopMetal1", "vddd", middle, sum(plan.vddd_bar) / 2)
    label(top, "TopMetal1", "vss", middle, sum(plan.vss_bar) / 2)
    return top
