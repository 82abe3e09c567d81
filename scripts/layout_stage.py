"""kiebal_stage: lv switch under twelve hv cascodes, with the cascode gate network beside them."""

import math

import gdstk

from layout import GRID, LAYER, METALS, VIAS, label, pcells, rect

# cut size, space, space in large arrays, and the insets needed for it inside the metal below
# and above (um); the large-array space is only needed in one direction (V1.b1, Vn.b1, Cnt.b1)
CUTS = {
    "Cont": (0.16, 0.18, 0.20, 0.07, 0.05),
    "Via1": (0.19, 0.22, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.22, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.22, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.22, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.42, 0.10, 0.42),
    "TopVia2": (0.90, 1.06, 1.06, 0.50, 0.50),
}
LARGE_ARRAY = {"Cont": 4, "Via1": 3, "Via2": 3, "Via3": 3, "Via4": 3}

# floorplan (um); y = 0 is the bottom of the switch's active area and x = 0 the left edge of
# the first cascode column
SWITCH_X = 6.45
SWITCH_FINGERS = 140
SWITCH_FINGER = 7.85
LIFT = SWITCH_FINGER - 5.0
ROW_Y = 10.85 + LIFT
ROW_PITCH = 7.3
ROWS = 6
COLUMN_X = (0.0, 42.8)
BLOCK_RIGHT = 84.6
TIE_LEFT = (-1.5, -0.8)
TIE_RIGHT = (85.4, 86.1)
THICK_OXIDE_BOTTOM = 7.5 + LIFT
BUS = (85.2, 88.2)

# clamp: a thick-oxide PMOS of CLAMP_FINGERS fingers CLAMP_FINGER um wide at the pmosHV PCell's
# 0.78 um pitch, drawn in its own frame and placed turned by 90 degrees, with its drains towards
# the bus. The two thin-oxide PMOS that keep its n-well at the higher of vddpa and cgate sit in
# the same n-well past the row's end, outside the thick oxide.
# 800 um at L = 0.4 um as in the schematic (23 ohm at ss, -40 C, doc/notes/stage-clamp.md); fingers
# of 16 um keep every part of the p+ active within 20 um of the n-well tie (LU.a)
CLAMP_FINGERS = 50
CLAMP_FINGER = 16.0
CLAMP_PITCH = 0.78
CLAMP_L = 0.4
# the two well PMOS, 2 um each (doc/notes/stage-clamp.md)
WELL_PMOS_W = 2.0
# frame: n-well tie, drain plate and the Metal3 band into the bus, above the fingers
TIE = (CLAMP_FINGER + 0.75, CLAMP_FINGER + 1.45)
DRAIN_PLATE = (CLAMP_FINGER + 1.65, CLAMP_FINGER + 2.35)
DRAIN_BAND_TOP = CLAMP_FINGER + 3.35
CLAMP_LAST = 0.15 + CLAMP_PITCH * CLAMP_FINGERS
WELL_PMOS_X = (CLAMP_LAST + 2.5, CLAMP_LAST + 5.5)
WELL_PMOS_Y = CLAMP_FINGER - 2.0
CLAMP_WELL_END = WELL_PMOS_X[1] + 1.42
# the drain band overlaps the bus by 0.1 um
CLAMP_ORIGIN = (BUS[1] - 0.1 + DRAIN_BAND_TOP, 1.5)
BIAS_ORIGIN = (CLAMP_ORIGIN[0] + 5.6, CLAMP_ORIGIN[1] + 3.0)
BOOT_ORIGIN = (CLAMP_ORIGIN[0] + 8.6, -1.8)
PLATE_SPLIT = (27.9, 31.5)
VSS_BAR = (-5.2, -2.7)
GATE_STRAP = (-2.4, -0.3)
COLLECTOR = (6.4 + LIFT, 8.6 + LIFT)
TOP_PITCH = 5.2

# under each finger row: gate pads down to PAD_BOTTOM (0.3 x 0.495 um for M2.d), and the
# downward strips join one Metal2 plate from PLATE_TOP, 0.21 um below the pads
PAD_BOTTOM = -0.71
PLATE_TOP = -0.92

# Straps are sized for 63 mA DC (95 mA peak) a stage, half of a section's 126 mA, against the
# DC limits of the SG13G2 process specification, section 2.15 (Metal2 to Metal5 2 mA/um,
# TopMetal1 15 mA/um, TopMetal2 16 mA/um, 0.4 mA a Via1 to Via4 cut):
#   switch strips carry two fingers each, 0.9 mA (1.4 mA peak). Sources leave on 0.555 um of
#   Metal2 (1.1 mA), drains on 0.3 um of Metal2 under 0.6 um of Metal3 (1.8 mA), each strip
#   fed along its finger by 12 Via1 cuts (4.8 mA)
#   cascode strips carry 0.21 mA on 0.3 um of Metal2 (0.6 mA)
#   mid: 16 Metal4 straps of 3 um (96 mA), each landing on the collector with 30 Via3 cuts
#   drain: 4.5 um of TopMetal2 a row (72 mA) into a 10 um spine (160 mA)
#   vss: the Metal2 plate under the switch into 2.5 um of Metal2 to Metal5 and 13 um of
#   TopMetal1 (195 mA)


def units(value):
    return int(round(value / GRID))


def grid(cell, layer, x0, y0, x1, y1):
    """Cuts of one layer inside a box, centred, on the manufacturing grid; returns the count.

    The start is put on the grid before the pitch is added, so every gap stays exact.
    """
    size, space, wide, _, _ = CUTS[layer]
    counts = []
    for low, high in ((x0, x1), (y0, y1)):
        counts.append(max(0, int(math.floor((high - low - size) / (size + space) + 1e-6)) + 1))
    limit = LARGE_ARRAY.get(layer)
    spaces = [space, space]
    if limit and counts[0] > limit and counts[1] > limit:
        spaces[0] = wide
        counts[0] = max(0, int(math.floor((x1 - x0 - size) / (size + wide) + 1e-6)) + 1)
    starts = []
    for (low, high), count, gap in zip(((x0, x1), (y0, y1)), counts, spaces):
        span = count * size + (count - 1) * gap
        starts.append(units((low + high - span) / 2))
    pitch = [units(size + spaces[0]), units(size + spaces[1])]
    side = units(size)
    number, datatype = LAYER[layer] if layer in LAYER else (6, 0)
    for i in range(counts[0]):
        for j in range(counts[1]):
            x = (starts[0] + i * pitch[0]) * GRID
            y = (starts[1] + j * pitch[1]) * GRID
            cell.add(gdstk.rectangle((round(x, 4), round(y, 4)), (round(x + side * GRID, 4), round(y + side * GRID, 4)),
                                     layer=number, datatype=datatype))
    return counts[0] * counts[1]


def vias(cell, via, x0, y0, x1, y1):
    """Cuts of one via layer under a box that both of its metals cover."""
    _, _, _, below, above = CUTS[via]
    inset = max(below, above)
    return grid(cell, via, x0 + inset, y0 + inset, x1 - inset, y1 - inset)


def stack(cell, bottom, top, x0, y0, x1, y1, skip=()):
    """Every metal from bottom to top over a box, with full via arrays between them."""
    low, high = METALS.index(bottom), METALS.index(top)
    for index in range(low, high + 1):
        rect(cell, METALS[index], x0, y0, x1, y1)
    for index in range(low, high):
        if VIAS[index] not in skip:
            vias(cell, VIAS[index], x0, y0, x1, y1)


def tie(cell, taken, x0, y0, x1, y1):
    """A p+ substrate tie strip with Metal1 over it. Contacts sit on one global 0.36 um grid, so
    strips that cross share their contacts instead of landing them too close."""
    rect(cell, "Activ", x0, y0, x1, y1)
    rect(cell, "pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    rect(cell, "Metal1", x0, y0, x1, y1)
    pitch, size = 72, 32
    for i in range(math.ceil(units(x0 + 0.07) / pitch), math.floor(units(x1 - 0.07 - 0.16) / pitch) + 1):
        for j in range(math.ceil(units(y0 + 0.07) / pitch), math.floor(units(y1 - 0.07 - 0.16) / pitch) + 1):
            if (i, j) in taken:
                continue
            taken.add((i, j))
            x, y = i * pitch * GRID, j * pitch * GRID
            cell.add(gdstk.rectangle((round(x, 4), round(y, 4)), (round(x + size * GRID, 4), round(y + size * GRID, 4)),
                                     layer=LAYER["Cont"][0], datatype=LAYER["Cont"][1]))


def fingers(cell, strips, polys, poly_width, lower, plate_bottom, upper_reach, height=5.0):
    """Straps one multi-finger PCell in its own frame, active area from y = 0 to height.

    strips are the source/drain Metal1 centres; those in lower leave downwards across the gate
    bar into a Metal2 plate that reaches down to plate_bottom, the others leave upwards on
    Metal2 up to upper_reach. The PCell leaves every gate strip apart and its Metal1 strips
    0.16 um wide, so we add a poly bar with a contact on each finger under the active area and
    widen each strip to 0.21 um for a Via1 column under Metal2. The gate is lifted to Metal3
    through a pad under every other upward strip. A downward strip is 0.3 um wide where it
    passes a pad and widens into the free slot on its other side, so that it leaves with
    0.555 um of Metal2.
    """
    left, right = polys[0] - 0.1, polys[-1] + poly_width + 0.1

    # gate bar
    rect(cell, "GatPoly", left, -0.70, right, -0.18)
    for x in polys:
        centre = x + poly_width / 2
        rect(cell, "Cont", centre - 0.08, -0.52, centre + 0.08, -0.36)
    rect(cell, "Metal1", left - 0.04, -0.60, right + 0.04, -0.30)

    # gate pads, each feeding the four fingers around it
    upper = [index for index in range(len(strips)) if index not in lower]
    pads = set(upper[0::2])
    for index in pads:
        x = strips[index]
        rect(cell, "Via1", x - 0.095, -0.545, x + 0.095, -0.355)
        rect(cell, "Metal2", x - 0.15, PAD_BOTTOM, x + 0.15, -0.215)
        rect(cell, "Via2", x - 0.095, -0.545, x + 0.095, -0.355)

    # source/drain strips
    for index, x in enumerate(strips):
        rect(cell, "Metal1", x - 0.105, 0, x + 0.105, height)
        grid(cell, "Via1", x - 0.095, 0.1, x + 0.095, height - 0.1)
        if index in lower:
            rect(cell, "Metal2", x - 0.15, -0.215, x + 0.15, height)
            reach_left = 0.15 if index - 1 in pads else 0.405
            reach_right = 0.15 if index + 1 in pads else 0.405
            rect(cell, "Metal2", x - reach_left, PLATE_TOP, x + reach_right, -0.215)
        else:
            rect(cell, "Metal2", x - 0.15, 0, x + 0.15, height + 0.25)
            rect(cell, "Metal2", x - 0.38, height + 0.25, x + 0.38, upper_reach)
    rect(cell, "Metal2", strips[0] - 0.405, plate_bottom, strips[-1] + 0.405, PLATE_TOP)
    return upper


def switch_cell(device):
    """The lv switch with its straps: sources (vss) down to the tie bar, drains (mid) up to the
    collector under the cascodes."""
    cell = gdstk.Cell("kiebal_stage_switch")
    cell.add(gdstk.Reference(device))
    strips = [0.15 + 0.51 * i for i in range(SWITCH_FINGERS + 1)]
    polys = [0.34 + 0.51 * j for j in range(SWITCH_FINGERS)]
    drains = fingers(cell, strips, polys, 0.13, set(range(0, SWITCH_FINGERS + 1, 2)), VSS_BAR[1] - 0.05, COLLECTOR[1],
                     SWITCH_FINGER)

    # drains doubled on Metal3 up into the collector
    for i in drains:
        x = strips[i]
        grid(cell, "Via2", x - 0.095, 0.1, x + 0.095, SWITCH_FINGER - 0.1)
        grid(cell, "Via2", x - 0.33, COLLECTOR[0] + 0.05, x + 0.33, COLLECTOR[1] - 0.05)
        rect(cell, "Metal3", x - 0.3, 0, x + 0.3, COLLECTOR[0])
    return cell


def clamp_cell(device, well_pmos):
    """The clamp PMOS in its own frame: drains (cgate) up across the n-well tie to the drain
    plate, sources (vddpa) down across the gate bar to the vddpa bar. Past the row's end, in the
    same n-well, two thin PMOS hold the well (the tie) at the higher of vddpa and cgate. It is
    placed turned by 90 degrees."""
    cell = gdstk.Cell("kiebal_stage_clamp")
    cell.add(gdstk.Reference(device))
    count = CLAMP_FINGERS
    strips = [0.15 + CLAMP_PITCH * i for i in range(count + 1)]
    polys = [0.34 + CLAMP_PITCH * j for j in range(count)]
    fingers(cell, strips, polys, CLAMP_L, set(range(0, count + 1, 2)), -2.75, DRAIN_PLATE[1], CLAMP_FINGER)
    rect(cell, "ThickGateOx", -1.0, -1.0, strips[-1] + 1.0, TIE[1] + 0.4)

    # n-well tie on the well net, along the drain side; the drains cross it on Metal2
    rect(cell, "NWell", -0.62, -0.62, CLAMP_WELL_END, TIE[1] + 0.65)
    rect(cell, "Activ", 0, TIE[0], strips[-1] + 0.15, TIE[1])
    grid(cell, "Cont", 0.07, TIE[0] + 0.07, strips[-1] + 0.08, TIE[1] - 0.07)
    rect(cell, "Metal1", 0, TIE[0], WELL_PMOS_X[1] + 0.765, TIE[1])

    # drain plate, and the Metal3 band that runs into the bus
    right = WELL_PMOS_X[1] + 0.6
    rect(cell, "Metal2", 0, DRAIN_PLATE[0], right, DRAIN_PLATE[1])
    rect(cell, "Metal3", 0, DRAIN_PLATE[0], right, DRAIN_BAND_TOP)
    vias(cell, "Via2", 0, DRAIN_PLATE[0], right, DRAIN_PLATE[1])

    # vddpa bar
    rect(cell, "Metal2", -0.3, -4.7, WELL_PMOS_X[1] + 1.65, -2.7)

    # well PMOS: a (source vddpa, gate cgate) and b (source cgate, gate vddpa), drains on the tie
    for x, source_up in ((WELL_PMOS_X[0], False), (WELL_PMOS_X[1], True)):
        y = WELL_PMOS_Y
        cell.add(gdstk.Reference(well_pmos, (x, y)))
        for strip in (0.15, 0.66):
            rect(cell, "Metal1", x + strip - 0.105, y, x + strip + 0.105, y + WELL_PMOS_W)
        grid(cell, "Via1", x + 0.055, y + 0.1, x + 0.245, y + WELL_PMOS_W - 0.1)
        rect(cell, "Metal1", x + 0.555, y + WELL_PMOS_W - 0.1, x + 0.765, TIE[0] + 0.1)
        # gate head under the finger, carried aside to a Via1
        rect(cell, "GatPoly", x + 0.255, y - 0.70, x + 0.555, y - 0.18)
        rect(cell, "Cont", x + 0.325, y - 0.52, x + 0.485, y - 0.36)
        rect(cell, "Metal1", x + 0.255, y - 0.60, x + 1.35, y - 0.30)
        grid(cell, "Via1", x + 1.08, y - 0.545, x + 1.27, y - 0.355)
        if source_up:
            rect(cell, "Metal2", x, y, x + 0.3, DRAIN_PLATE[1])
            rect(cell, "Metal2", x + 1.0, -2.7, x + 1.35, y - 0.30)
        else:
            rect(cell, "Metal2", x, -2.7, x + 0.3, y + WELL_PMOS_W)
            rect(cell, "Metal2", x + 1.0, y - 0.60, x + 1.35, DRAIN_PLATE[1])

    # gate strap, carried down to the switch's gate strap
    stack(cell, "Metal3", "Metal5", -4.0, -2.4, strips[-1] + 0.4, -0.3)
    return cell


def cascode_row(cell, taken, y):
    """One row of two cascodes (mid below, drain above in Metal3) at active-area bottom y."""
    for column in COLUMN_X:
        strips = [column + 0.15 + 0.83 * i for i in range(51)]
        polys = [column + 0.34 + 0.83 * j for j in range(50)]
        rect(cell, "GatPoly", polys[0] - 0.04, y - 0.70, polys[-1] + 0.49, y - 0.18)
        for x in polys:
            rect(cell, "Cont", x + 0.145, y - 0.52, x + 0.305, y - 0.36)
        for index, x in enumerate(strips):
            rect(cell, "Metal1", x - 0.105, y, x + 0.105, y + 5.0)
            grid(cell, "Via1", x - 0.095, y + 0.1, x + 0.095, y + 4.9)
            rect(cell, "Metal2", x - 0.15, y, x + 0.15, y + 5.0)
            if index % 2 == 0:
                grid(cell, "Via2", x - 0.095, y + 0.05, x + 0.095, y + 2.25)
            else:
                grid(cell, "Via2", x - 0.095, y + 2.75, x + 0.095, y + 4.95)

    # gate bar up to the cgate strap, which runs on into the bus
    rect(cell, "Metal1", 0.2, y - 0.60, BLOCK_RIGHT - 0.2, y - 0.30)
    rect(cell, "Metal2", 0.2, y - 0.60, BLOCK_RIGHT - 0.2, y - 0.30)
    grid(cell, "Via1", 0.25, y - 0.545, BLOCK_RIGHT - 0.25, y - 0.355)
    grid(cell, "Via2", 0.25, y - 0.545, BLOCK_RIGHT - 0.25, y - 0.355)
    rect(cell, "Metal3", 0, y - 2.0, BUS[1], y - 0.30)

    # mid and drain bands
    rect(cell, "Metal3", 0, y, BLOCK_RIGHT, y + 2.3)
    rect(cell, "Metal3", 0, y + 2.7, BLOCK_RIGHT, y + 5.0)
    rect(cell, "Metal5", 0, y + 2.7, BLOCK_RIGHT, y + 5.0)
    for k in range(16):
        x = k * TOP_PITCH
        vias(cell, "Via3", x, y, x + 3.0, y + 2.3)
        rect(cell, "Metal4", x + 3.3, y + 2.7, x + 4.9, y + 5.0)
        vias(cell, "Via3", x + 3.3, y + 2.7, x + 4.9, y + 5.0)
        vias(cell, "Via4", x + 3.3, y + 2.7, x + 4.9, y + 5.0)
    rect(cell, "TopMetal1", 0, y + 2.7, BLOCK_RIGHT - 1.5, y + 5.0)
    vias(cell, "TopVia1", 0, y + 2.7, BLOCK_RIGHT - 1.5, y + 5.0)
    rect(cell, "TopMetal2", -6.0, y + 1.5, BLOCK_RIGHT - 1.5, y + 6.0)
    vias(cell, "TopVia2", 0, y + 2.7, BLOCK_RIGHT - 1.5, y + 5.0)

    # substrate tie above the row
    tie(cell, taken, TIE_LEFT[0], y + 5.5, TIE_RIGHT[1], y + 6.2)


def draw(folder):
    devices = pcells({
        "kiebal_stage_sw": ("nmos", {"w": f"{SWITCH_FINGER * SWITCH_FINGERS:.6g}u", "l": "0.13u",
                                     "ng": SWITCH_FINGERS}),
        "kiebal_stage_cascode": ("nmosHV", {"w": "250u", "l": "0.45u", "ng": 50}),
        "kiebal_stage_clamp_pmos": ("pmosHV", {"w": f"{CLAMP_FINGER * CLAMP_FINGERS:.6g}u", "l": f"{CLAMP_L:g}u",
                                               "ng": CLAMP_FINGERS}),
        "kiebal_stage_well_pmos": ("pmos", {"w": f"{WELL_PMOS_W:g}u", "l": "0.13u", "ng": 1}),
        "kiebal_stage_boot": ("cmim", {"w": "63u", "l": "63u"}),
        "kiebal_stage_bias": ("rppd", {"w": "1u", "l": "20u", "b": 0}),
    }, folder)
    top = gdstk.Cell("kiebal_stage")
    taken = set()
    rows = [ROW_Y + ROW_PITCH * r for r in range(ROWS)]
    last = rows[-1]

    # switch
    top.add(gdstk.Reference(switch_cell(devices["kiebal_stage_sw"]), (SWITCH_X, 0)))

    # cascodes
    for y in rows:
        for x in COLUMN_X:
            top.add(gdstk.Reference(devices["kiebal_stage_cascode"], (x, y)))
        cascode_row(top, taken, y)
    rect(top, "ThickGateOx", TIE_LEFT[0] - 0.3, THICK_OXIDE_BOTTOM, TIE_RIGHT[1] + 0.3, last + 6.55)

    # mid: collector over the switch drains, Metal4 straps up through the rows
    rect(top, "Metal3", 0, COLLECTOR[0], BLOCK_RIGHT, COLLECTOR[1])
    for k in range(16):
        x = k * TOP_PITCH
        rect(top, "Metal4", x, COLLECTOR[0], x + 3.0, last + 2.3)
        vias(top, "Via3", x, COLLECTOR[0], x + 3.0, COLLECTOR[1])

    # drain spine
    rect(top, "TopMetal2", -6.0, rows[0] + 1.5, 4.0, last + 6.0)

    # substrate ties: ring around the nmos block, a strip over the switch
    tie(top, taken, TIE_LEFT[0], -4.9, TIE_RIGHT[1], -3.0)
    tie(top, taken, TIE_LEFT[0], SWITCH_FINGER + 0.5, TIE_RIGHT[1], SWITCH_FINGER + 1.2)
    for x0, x1 in (TIE_LEFT, TIE_RIGHT):
        tie(top, taken, x0, -4.9, x1, THICK_OXIDE_BOTTOM - 0.35)
        tie(top, taken, x0, THICK_OXIDE_BOTTOM + 0.35, x1, last + 6.2)
        rect(top, "Metal1", x0, -4.9, x1, last + 6.2)

    # ties closing a second ring around the clamp's n-well
    clamp_tie = (CLAMP_ORIGIN[0] + 3.5, CLAMP_ORIGIN[0] + 4.2)
    clamp_top = CLAMP_ORIGIN[1] + CLAMP_WELL_END + 0.7
    tie(top, taken, TIE_RIGHT[1], -4.9, clamp_tie[1], -3.0)
    tie(top, taken, clamp_tie[0], -3.0, clamp_tie[1], clamp_top + 0.7)
    tie(top, taken, TIE_RIGHT[1], clamp_top, clamp_tie[0], clamp_top + 0.7)

    # vss bar under the switch, up to a TopMetal1 plate over it
    rect(top, "Metal2", TIE_LEFT[0], VSS_BAR[0], TIE_RIGHT[1], VSS_BAR[1])
    vias(top, "Via1", TIE_LEFT[0], -4.9, TIE_RIGHT[1], -3.0)
    stack(top, "Metal2", "Metal5", TIE_LEFT[0], VSS_BAR[0], BLOCK_RIGHT - 1.6, VSS_BAR[1])
    rect(top, "TopMetal1", TIE_LEFT[0], VSS_BAR[0], BLOCK_RIGHT - 1.6, 8.0 + LIFT)
    vias(top, "TopVia1", TIE_LEFT[0], VSS_BAR[0], BLOCK_RIGHT - 1.6, VSS_BAR[1])

    # gate strap from the switch to the bootstrap capacitor's bottom plate. Its cuts stop short
    # of the clamp's own strap, which crosses it with cuts on another grid.
    clamp_strap = CLAMP_ORIGIN[0] + 0.3
    stack(top, "Metal3", "Metal5", SWITCH_X, GATE_STRAP[0], clamp_strap - 0.5, GATE_STRAP[1])
    for metal in ("Metal3", "Metal4"):
        rect(top, metal, clamp_strap - 0.5, GATE_STRAP[0], clamp_strap + 0.5, GATE_STRAP[1])
    rect(top, "Metal5", clamp_strap - 0.5, GATE_STRAP[0], BOOT_ORIGIN[0], GATE_STRAP[1])

    # cgate bus beside the block, up to the capacitor's top plate on two TopMetal1 plates, each
    # under 30 um across (Slt.c.TM1)
    stack(top, "Metal3", "Metal5", BUS[0], CLAMP_ORIGIN[1], BUS[1], last - 0.3)
    for y0, y1 in ((BOOT_ORIGIN[1], PLATE_SPLIT[0]), (PLATE_SPLIT[1], BOOT_ORIGIN[1] + 63.0)):
        rect(top, "TopMetal1", BUS[0], y0, BOOT_ORIGIN[0], y1)
        vias(top, "TopVia1", BUS[0], max(y0, CLAMP_ORIGIN[1]), BUS[1], min(y1, last - 0.3))

    # clamp, turned so that its drains face the bus
    top.add(gdstk.Reference(clamp_cell(devices["kiebal_stage_clamp_pmos"], devices["kiebal_stage_well_pmos"]),
                            CLAMP_ORIGIN, rotation=math.pi / 2))

    # bias resistor beside the vddpa bar: its lower end on the bar, its upper end up to the cgate
    # plate on TopMetal1
    bias_x, bias_y = BIAS_ORIGIN
    top.add(gdstk.Reference(devices["kiebal_stage_bias"], BIAS_ORIGIN))
    vddpa_x = (CLAMP_ORIGIN[0] + 2.7, CLAMP_ORIGIN[0] + 4.7)
    rect(top, "Metal2", vddpa_x[1] - 0.2, bias_y - 0.75, bias_x + 1.1, bias_y + 0.2)
    grid(top, "Via1", bias_x + 0.07, bias_y - 0.375, bias_x + 0.93, bias_y - 0.185)
    rect(top, "Metal2", bias_x - 0.2, bias_y + 19.9, bias_x + 1.2, bias_y + 21.3)
    grid(top, "Via1", bias_x + 0.07, bias_y + 20.185, bias_x + 0.93, bias_y + 20.375)
    stack(top, "Metal2", "Metal5", bias_x - 0.2, bias_y + 19.9, bias_x + 1.2, bias_y + 21.3)
    vias(top, "TopVia1", bias_x - 0.2, bias_y + 19.9, bias_x + 1.2, bias_y + 21.3)

    # bootstrap capacitor, bottom plate on gate and top plate on cgate
    top.add(gdstk.Reference(devices["kiebal_stage_boot"], BOOT_ORIGIN))

    # ports
    label(top, "TopMetal2", "drain", -1.0, rows[2] + 3.75)
    label(top, "Metal5", "gate", SWITCH_X + 10.0, (GATE_STRAP[0] + GATE_STRAP[1]) / 2)
    label(top, "Metal2", "vddpa", (vddpa_x[0] + vddpa_x[1]) / 2, 10.0)
    label(top, "TopMetal1", "vss", 40.0, 1.0)

    # put the lower-left corner at the origin
    (left, bottom), _ = top.bounding_box()
    shift = (-round(left / GRID) * GRID, -round(bottom / GRID) * GRID)
    for polygon in top.polygons:
        polygon.translate(*shift)
    for reference in top.references:
        reference.origin = (round(reference.origin[0] + shift[0], 4), round(reference.origin[1] + shift[1], 4))
    for text in top.labels:
        text.origin = (round(text.origin[0] + shift[0], 4), round(text.origin[1] + shift[1], 4))
    return top
