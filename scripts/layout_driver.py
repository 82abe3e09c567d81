"""kiebal_driver: the RF pre-driver's NOR and output inverter, with supply bars and ties."""

import gdstk

from layout import cut_array, label, pcells, rect, snap, tap_box, via_stack

# Devices: PCell, w (um), l (um), ng, finger height (um), mirrored, and the nets of the even and
# odd strips. The first net leaves across the gate side on Metal3 to an outer bar, the second goes
# to the band between the rows on Metal2.
DEVICES = {
    "out_n": ("nmos", 540, 0.13, 150, 3.6, False, ("vss", "gate")),
    "out_p": ("pmos", 800, 0.13, 160, 5.0, True, ("vddd", "gate")),
    "nor_n": ("nmos", 112, 0.13, 28, 4.0, False, ("vss", "nor_out")),
    "hold_n": ("nmos", 320, 0.13, 80, 4.0, False, ("vss", "nor_out")),
    "nor_p": ("pmos", 240, 0.13, 60, 4.0, True, ("mid", "nor_out")),
    "run_p": ("pmos", 900, 0.2, 90, 10.0, True, ("mid", "vddd")),
}
PITCH = {0.13: 0.51, 0.2: 0.58}

# The hold pull-down switches only with hold, so its strips need no stacked metal along the
# fingers. Stacked like the others, 400 um of it put 0.16 pF between nor_out and vss, which cost
# 4 ps at slow (driver bench). Light, the same device added 0.07 pF.
LIGHT = {"hold_n"}
LIGHT_END = 0.8


def width(name):
    _, _, length, fingers, *_ = DEVICES[name]
    return snap(0.3 + fingers * PITCH[length])


# floorplan (um): NMOS row from y = 0 up, PMOS row from ROW_P up, the band between them
ROW_P = 8.0
BAND = (4.4, 7.4)
VSS_BAR = (-3.9, -1.6)
VDDD_BAR = (15.0, 17.6)
MID_BAR = (20.2, 22.2)
P_TIE = (-3.5, -2.5)
N_TIE = (15.6, 16.6)
N_TIE_NOR = (22.8, 23.8)
NWELL_Y = (7.65, 24.1)

# In x, the output inverter is centred under its PMOS, on a strip pitch of the same parity, so
# both rows land their gate strips on the band at the same places. The columns follow, then the
# NOR, whose two rows share one origin for the same reason. The hold pull-down lands on the
# nor_out band too, so the run PMOS, whose band is vddd, starts past it.
OUTPUT_SPAN = (-0.5, width("out_p") + 0.3)
NOR_OUT_COLUMN = (OUTPUT_SPAN[1] + 1.2, OUTPUT_SPAN[1] + 2.2)
RFIN_COLUMN = (OUTPUT_SPAN[1] + 3.4, OUTPUT_SPAN[1] + 4.4)
NOR_X = snap(OUTPUT_SPAN[1] + 6.2)
ORIGIN = {
    "out_p": 0.0,
    "out_n": snap(1.02 * round((width("out_p") - width("out_n")) / 2.04)),
    "nor_n": NOR_X,
    "hold_n": snap(NOR_X + 1.02 * (int(width("nor_n") / 1.02) + 2)),
    "nor_p": NOR_X,
}
NOR_END = max(NOR_X + width("nor_p"), ORIGIN["hold_n"] + width("hold_n"))
ORIGIN["run_p"] = snap(NOR_END + 2.0)
NOR_SPAN = (NOR_X - 0.2, NOR_END + 0.2)
RUN_SPAN = (ORIGIN["run_p"] - 0.2, ORIGIN["run_p"] + width("run_p") + 0.2)
VSS_END = ORIGIN["hold_n"] + width("hold_n") + 0.5
HOLD_COLUMN = (RUN_SPAN[1] + 1.4, RUN_SPAN[1] + 2.4)
TIE_END = RUN_SPAN[1] + 0.4
NWELL_X = (-0.9, TIE_END + 0.4)

# Supply current. VDDD draws 25 to 32 mA a driver (driver bench, slow to fast, extracted), nearly
# all of it through the output inverter, and the same charge returns through vss. Against the DC
# limits of the kit's technology LEF (Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, Via1 to Via4
# 0.4 mA a cut, TopVia1 1.4 mA a cut):
#   Strips to the band, 0.30 um of Metal2 (0.6 mA): out_n's 75 at 0.45 mA, out_p's 80 at 0.4 mA
#   and nor_n's 14 at 0.55 mA of the NOR's 7.5 mA, each landing through 7 or more Via2 cuts.
#   The hold pull-down's strips carry only the discharge of nor_out when hold rises.
#   Strips to the bars carry Metal2 and Metal3 over the active area and 0.6 um of Metal3 beyond
#   it (1.2 mA).
#   vss bar, 2.3 um, and vddd bar, 2.6 um, each Metal3 to TopMetal1 stacked: 48 and 55 mA.
#   mid bar, 2 um of Metal3 to Metal5, 12 mA against the NOR's 7 mA.


def tie(cell, x0, y0, x1, y1, p_type):
    """A tie strip with its contacts, lifted to Metal3 along its whole length."""
    tap_box(cell, x0, y0, x1, y1, p_type)
    via_stack(cell, "Metal1", "Metal3", x0, y0, x1, y1)


def frame(name, device, fingers, pitch, length, height, band, bar, light=False):
    """One PCell instance with its gate and strips in its own frame (active area from y = 0).

    The PCell leaves every gate strip apart and its Metal1 strips 0.16 um wide, so a poly bar
    with a contact on each finger joins the gates under the active area, with a Metal1 bus and a
    Metal2 strap along it. Each strip is widened to 0.21 um for a Via1 column. Odd strips go up
    on Metal2 to the band (y0, y1). Even strips also get Metal3 over the active area and carry it
    down across the gate strap to y = bar, so the two nets of a device run side by side only over
    its active area. A light device's strips leave Metal1 only in the last LIGHT_END um towards
    their own way out, so there the two nets face each other on Metal1 alone.
    """
    cell = gdstk.Cell(f"kiebal_driver_{name}")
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


def draw(folder):
    devices = pcells({
        f"kiebal_driver_{name}_pcell": (pcell, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
        for name, (pcell, w, l, ng, *_) in DEVICES.items()
    }, folder)
    top = gdstk.Cell("kiebal_driver")

    # devices
    # A mirrored frame is placed at its active area's top, so its band side faces down. Strips
    # to an outer bar end 0.6 um inside it.
    outer = {"vss": VSS_BAR[1], "vddd": VDDD_BAR[0], "mid": MID_BAR[0]}
    gates = {}
    for name, (pcell, w, l, ng, height, mirrored, nets) in DEVICES.items():
        x = ORIGIN[name]
        if mirrored:
            base = ROW_P + height
            band = (snap(base - BAND[1]), snap(base - BAND[0]))
            bar = snap(base - outer[nets[0]])
            strap = (base + 0.30, base + 1.30)
        else:
            base = 0.0
            band, bar, strap = BAND, outer[nets[0]], (-1.30, -0.30)
        cell, (left, right) = frame(name, devices[f"kiebal_driver_{name}_pcell"], ng, PITCH[l], l, height,
                                    band, bar - 0.6, light=name in LIGHT)
        top.add(gdstk.Reference(cell, (x, base), x_reflection=mirrored))
        gates[name] = (x + left, x + right, *strap)

    # band: gate under the output inverter, nor_out under the NOR, vddd under the run PMOS
    via_stack(top, "Metal3", "Metal5", OUTPUT_SPAN[0], BAND[0], OUTPUT_SPAN[1], BAND[1])
    rect(top, "Metal3", NOR_OUT_COLUMN[0], BAND[0], NOR_SPAN[1], BAND[1])
    via_stack(top, "Metal3", "Metal4", NOR_OUT_COLUMN[0], BAND[0], NOR_OUT_COLUMN[1], BAND[1])
    via_stack(top, "Metal3", "TopMetal1", RUN_SPAN[0], BAND[0], RUN_SPAN[1], BAND[1])

    # vss bar over the substrate tie
    tie(top, OUTPUT_SPAN[0], P_TIE[0], VSS_END, P_TIE[1], True)
    via_stack(top, "Metal3", "TopMetal1", OUTPUT_SPAN[0], VSS_BAR[0], VSS_END, VSS_BAR[1])

    # vddd bar over the output PMOS's n-well tie, and its TopMetal1 on to the run PMOS
    tie(top, OUTPUT_SPAN[0], N_TIE[0], OUTPUT_SPAN[1], N_TIE[1], False)
    via_stack(top, "Metal3", "TopMetal1", OUTPUT_SPAN[0], VDDD_BAR[0], OUTPUT_SPAN[1], VDDD_BAR[1])
    rect(top, "TopMetal1", OUTPUT_SPAN[1], VDDD_BAR[0], RUN_SPAN[0], VDDD_BAR[1])
    rect(top, "TopMetal1", RUN_SPAN[0], BAND[0], RUN_SPAN[1], N_TIE_NOR[1] + 0.5)

    # mid bar over the NOR's PMOS, and the n-well tie above it, lifted to the run PMOS's plate
    via_stack(top, "Metal3", "Metal5", NOR_SPAN[0], MID_BAR[0], RUN_SPAN[1], MID_BAR[1])
    tap_box(top, NOR_SPAN[0], N_TIE_NOR[0], TIE_END, N_TIE_NOR[1], False)
    for x in (RUN_SPAN[0] + 2.0, (RUN_SPAN[0] + RUN_SPAN[1]) / 2 - 1.0, RUN_SPAN[1] - 4.0):
        via_stack(top, "Metal1", "TopMetal1", x, N_TIE_NOR[0] - 0.2, x + 2.0, N_TIE_NOR[1] + 0.5)
    rect(top, "NWell", NWELL_X[0], NWELL_Y[0], NWELL_X[1], NWELL_Y[1])

    # columns: nor_out to both output gates, rfin and hold to their two gates each
    # Every gate strap runs out on Metal2 to its column and climbs to Metal4 there.
    routes = [
        ("out_n", NOR_OUT_COLUMN), ("out_p", NOR_OUT_COLUMN),
        ("nor_n", RFIN_COLUMN), ("nor_p", RFIN_COLUMN),
        ("hold_n", HOLD_COLUMN), ("run_p", HOLD_COLUMN),
    ]
    for name, (c0, c1) in routes:
        left, right, s0, s1 = gates[name]
        rect(top, "Metal2", min(left, c0), s0, max(right, c1), s1)
        via_stack(top, "Metal2", "Metal4", c0, s0, c1, s1)
    for low, high, (c0, c1) in (("out_n", "out_p", NOR_OUT_COLUMN), ("nor_n", "nor_p", RFIN_COLUMN),
                                ("hold_n", "run_p", HOLD_COLUMN)):
        rect(top, "Metal4", c0, gates[low][2], c1, gates[high][3])

    # ports
    label(top, "Metal4", "rfin", sum(RFIN_COLUMN) / 2, 2.0)
    label(top, "Metal4", "hold", sum(HOLD_COLUMN) / 2, 8.0)
    label(top, "Metal5", "gate", 50.0, sum(BAND) / 2)
    label(top, "TopMetal1", "vddd", 50.0, sum(VDDD_BAR) / 2)
    label(top, "TopMetal1", "vss", 50.0, sum(VSS_BAR) / 2)
    return top
