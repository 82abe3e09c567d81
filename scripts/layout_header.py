"""kiebal_header: the section's PMOS header array with its two current replicas."""

import gdstk

from layout import cut_array, label, pcells, rect, snap, tap_box

# finger and row geometry (um)
FINGER_W = 15.0
LENGTH = 0.3
PITCH = 0.68               # S/D strip pitch of the kit's PCell at L = 0.3 um
FULL_ROW = 150             # fingers in rows 0, 1, 3 and 4
HALF_ROW = 75              # fingers on each side of the replicas in row 2
COND_W = 20.0              # replica widths, 1/562.5 and 1/4500 of the header
COND_FINGERS = 2           # two 10 um fingers, since one 20 um finger would reach into row 3
STRONG_W = 2.5
ROWS = 5
REPLICA_ROW = 2
ROW_PITCH = 19.5
DEVICE_GAP = 1.0           # Activ to Activ between the PCell instances of row 2

# Drawn so that the widest strips stay under the DC current limits of the kit's technology
# LEF (Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, Via1 to Via4 0.4 mA a cut, TopVia1 1.4 mA
# a cut, TopMetal1 15 mA/um, TopVia2 10 mA a cut, TopMetal2 16 mA/um). Figures are for
# 84 mA average (pa at fast), with the 101 mA ramp peak (header bench, slow) in parentheses.
#   Metal1 strips, 0.28 um: one strip feeds at most two 15 um fingers, 0.22 mA (0.27 mA),
#   shared by three straps of its net, so under 0.45 mA/um (0.55 mA/um).
#   Metal2 straps, 2.16 um: each carries the fingers within half a line pitch, under 0.25 mA.
#   Lines, 2 um of Metal3, Metal4, Metal5 and TopMetal1 stacked, 15 a net: 5.6 mA (6.7 mA)
#   each against 42 mA, entering through 20 cuts a via layer at every strap crossing.
#   Bars, 5 um of TopMetal1 under TopMetal2: 155 mA from one end against 84 mA (101 mA).
M1_STRIP = 0.28
STRAPS = 6                 # Metal2 straps a row, source at the bottom, then alternating
STRAP_GAP = 0.4
LINE_W = 2.0
LINE_GAP = 1.64            # TopMetal1 space
BAR_H = 5.0

# rings
NTAP_W = 1.0
PTAP_W = 1.0
NWELL_OVER = 0.5
PTAP_SPACE = 1.0           # NWell edge to the substrate tie

# poly bar and gate bus under each row, relative to the row's Activ bottom
BAR_Y = (-0.62, -0.18)
GATE_CONT_Y = (-0.48, -0.32)
GATE_BUS_Y = (-0.53, -0.27)

# replica drains leave row 2 through its top gap on Metal2, cond to the left and strong to the right
REPLICA_WIRE_Y = (15.5, 16.1)
GAP_TAP_Y = (17.3, 17.8)   # n-well tie between rows, for LU.a


def ring(cell, x0, y0, x1, y1, width, p_type):
    """A closed tie ring whose outer edge is the box."""
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]
    for side in sides:
        tap_box(cell, *side, p_type)


def strap_edges():
    """Bottom and top of each Metal2 strap over a row."""
    height = (FINGER_W - (STRAPS - 1) * STRAP_GAP) / STRAPS
    edges = []
    for index in range(STRAPS):
        bottom = snap(index * (height + STRAP_GAP))
        top = snap(bottom + height) if index < STRAPS - 1 else FINGER_W
        edges.append((bottom, top))
    return edges


def draw(folder):
    row_w = snap(0.3 + FULL_ROW * PITCH)
    half_w = snap(0.3 + HALF_ROW * PITCH)
    cond_w = snap(0.3 + COND_FINGERS * PITCH)
    strong_w = snap(0.3 + PITCH)
    devices = pcells({
        "kiebal_header_pmos_full": ("pmos", {"w": f"{FULL_ROW * FINGER_W:g}u", "l": f"{LENGTH}u", "ng": str(FULL_ROW)}),
        "kiebal_header_pmos_half": ("pmos", {"w": f"{HALF_ROW * FINGER_W:g}u", "l": f"{LENGTH}u", "ng": str(HALF_ROW)}),
        "kiebal_header_cond": ("pmos", {"w": f"{COND_W:g}u", "l": f"{LENGTH}u", "ng": str(COND_FINGERS)}),
        "kiebal_header_strong": ("pmos", {"w": f"{STRONG_W:g}u", "l": f"{LENGTH}u", "ng": "1"}),
    }, folder)
    top = gdstk.Cell("kiebal_header")

    # placement
    # Each entry is (cell, x, fingers, height, role); role names the net of the odd strips.
    middle_w = 2 * half_w + cond_w + strong_w + 3 * DEVICE_GAP
    offset = snap((middle_w - row_w) / 2)
    rows = []
    for index in range(ROWS):
        base = index * ROW_PITCH
        if index != REPLICA_ROW:
            rows.append((base, [("kiebal_header_pmos_full", offset, FULL_ROW, FINGER_W, "vsec")]))
            continue
        x = 0.0
        members = []
        for name, fingers, height, role in [("kiebal_header_pmos_half", HALF_ROW, FINGER_W, "vsec"),
                                            ("kiebal_header_cond", COND_FINGERS, COND_W / COND_FINGERS, "cond"),
                                            ("kiebal_header_strong", 1, STRONG_W, "strong"),
                                            ("kiebal_header_pmos_half", HALF_ROW, FINGER_W, "vsec")]:
            members.append((name, snap(x), fingers, height, role))
            x += 0.3 + fingers * PITCH + DEVICE_GAP
        rows.append((base, members))
    left, right = 0.0, middle_w

    for base, members in rows:
        for name, x, fingers, height, role in members:
            top.add(gdstk.Reference(devices[name], (x, base)))

    # source and drain strips
    # The strong replica's drain is its left strip, next to the cond replica's drain,
    # so the two drain wires start side by side and run apart.
    straps = strap_edges()
    for base, members in rows:
        for name, x, fingers, height, role in members:
            for strip in range(fingers + 1):
                center = x + 0.15 + strip * PITCH
                drain = strip % 2 == 1
                if role == "strong":
                    drain = strip == 0
                net = role if drain else "vddpa"
                top_y = REPLICA_WIRE_Y[1] if net in ("cond", "strong") else height
                rect(top, "Metal1", center - M1_STRIP / 2, base, center + M1_STRIP / 2, base + top_y)
                if net in ("cond", "strong"):
                    cut_array(top, "Via1", center - M1_STRIP / 2, base + REPLICA_WIRE_Y[0], center + M1_STRIP / 2,
                              base + REPLICA_WIRE_Y[1], enclosure=(0.045, 0.06))
                    continue
                for index, (bottom, upper) in enumerate(straps):
                    strap_net = "vddpa" if index % 2 == 0 else "vsec"
                    low, high = max(bottom, 0.0), min(upper, height)
                    if strap_net != net or high - low < 0.29:
                        continue
                    cut_array(top, "Via1", center - M1_STRIP / 2, base + low, center + M1_STRIP / 2,
                              base + high, enclosure=(0.045, 0.06))

    # Metal2 straps
    strap_x = []
    for base, members in rows:
        x0 = members[0][1] + 0.15 - M1_STRIP / 2 - 0.1
        name, x, fingers, height, role = members[-1]
        x1 = x + 0.15 + fingers * PITCH + M1_STRIP / 2 + 0.1
        strap_x.append((x0, x1))
        for bottom, upper in straps:
            rect(top, "Metal2", x0, base + bottom, x1, base + upper)

    # replica drain wires to the right edge
    wire_base = rows[REPLICA_ROW][0]
    replica_x = {role: x for name, x, fingers, height, role in rows[REPLICA_ROW][1]}

    # gate: poly bar, a contact on every finger, Metal1 bus, Metal3 trunk
    # The trunk is on Metal3 because the cond wire leaves across it on Metal2.
    trunk = (left - 2.0, left - 1.2)
    for base, members in rows:
        x0 = members[0][1] + 0.34
        name, x, fingers, height, role = members[-1]
        x1 = x + 0.34 + (fingers - 1) * PITCH + LENGTH
        rect(top, "GatPoly", x0, base + BAR_Y[0], x1, base + BAR_Y[1])
        for name, x, fingers, height, role in members:
            for finger in range(fingers):
                center = x + 0.49 + finger * PITCH
                rect(top, "Cont", center - 0.08, base + GATE_CONT_Y[0], center + 0.08, base + GATE_CONT_Y[1])
        rect(top, "Metal1", trunk[0] - 0.1, base + GATE_BUS_Y[0], x1, base + GATE_BUS_Y[1])
        pad = (trunk[0], base + GATE_BUS_Y[0] - 0.2, trunk[1], base + GATE_BUS_Y[1] + 0.2)
        rect(top, "Metal2", *pad)
        cut_array(top, "Via1", trunk[0], base + GATE_BUS_Y[0], trunk[1], base + GATE_BUS_Y[1], enclosure=(0.06, 0.035))
        cut_array(top, "Via2", *pad, enclosure=0.05)
    rect(top, "Metal3", trunk[0], rows[0][0] + GATE_BUS_Y[0] - 0.2, trunk[1], rows[-1][0] + GATE_BUS_Y[1] + 0.2)

    # n-well ties between rows, joined to the ring at both sides
    ntap_x = (left - 3.6, right + 2.5)
    for base, members in rows[:-1]:
        tap_box(top, ntap_x[0] + NTAP_W, base + GAP_TAP_Y[0], ntap_x[1] - NTAP_W, base + GAP_TAP_Y[1], False)

    # n-well and its ring
    ntap_y = (-2.0, rows[-1][0] + FINGER_W + 3.2)
    ring(top, ntap_x[0], ntap_y[0], ntap_x[1], ntap_y[1], NTAP_W, False)
    nwell = (ntap_x[0] - NWELL_OVER, ntap_y[0] - NWELL_OVER, ntap_x[1] + NWELL_OVER, ntap_y[1] + NWELL_OVER)
    rect(top, "NWell", *nwell)

    # substrate ring
    ptap = (nwell[0] - PTAP_SPACE - PTAP_W, nwell[1] - PTAP_SPACE - PTAP_W,
            nwell[2] + PTAP_SPACE + PTAP_W, nwell[3] + PTAP_SPACE + PTAP_W)
    ring(top, *ptap, PTAP_W, True)

    # replica drain wires, out over both rings
    wire_y = (wire_base + REPLICA_WIRE_Y[0], wire_base + REPLICA_WIRE_Y[1])
    cond_x = replica_x["cond"] + 0.15 + PITCH + M1_STRIP / 2 + 0.05
    strong_x = replica_x["strong"] + 0.15 - M1_STRIP / 2 - 0.05
    rect(top, "Metal2", ptap[0], wire_y[0], cond_x, wire_y[1])
    rect(top, "Metal2", strong_x, wire_y[0], ptap[2], wire_y[1])
    label(top, "Metal2", "cond", ptap[0] + 0.3, (wire_y[0] + wire_y[1]) / 2)
    label(top, "Metal2", "strong", ptap[2] - 0.3, (wire_y[0] + wire_y[1]) / 2)

    # gate stub out over both rings
    stub_y = rows[REPLICA_ROW][0] + GATE_BUS_Y[0]
    rect(top, "Metal3", ptap[0], stub_y - 0.4, trunk[1], stub_y + 0.4)
    label(top, "Metal3", "gate", ptap[0] + 0.3, stub_y)

    # supply lines, Metal3 to TopMetal1, alternating vddpa and vsec
    count = int((right - left + LINE_GAP) // (LINE_W + LINE_GAP))
    span = count * LINE_W + (count - 1) * LINE_GAP
    start = left + (right - left - span) / 2
    array_bottom, array_top = rows[0][0], rows[-1][0] + FINGER_W
    low_bar = (array_bottom - 1.7 - BAR_H, array_bottom - 1.7)
    high_bar = (array_top + 1.7, array_top + 1.7 + BAR_H)
    for index in range(count):
        x0 = snap(start + index * (LINE_W + LINE_GAP))
        x1 = x0 + LINE_W
        net = "vddpa" if index % 2 == 0 else "vsec"
        for metal in ("Metal3", "Metal4", "Metal5"):
            rect(top, metal, x0, array_bottom, x1, array_top)
        if net == "vddpa":
            rect(top, "TopMetal1", x0, array_bottom, x1, high_bar[0])
        else:
            rect(top, "TopMetal1", x0, low_bar[1], x1, array_top)
        for (base, members), (strap_left, strap_right) in zip(rows, strap_x):
            low, high = max(x0, strap_left), min(x1, strap_right)
            if high - low < 1.2:
                continue
            for index_strap, (bottom, upper) in enumerate(straps):
                if ("vddpa" if index_strap % 2 == 0 else "vsec") != net:
                    continue
                y0, y1 = base + bottom, base + upper
                for via in ("Via2", "Via3", "Via4"):
                    cut_array(top, via, low, y0, high, y1, enclosure=0.05)
                cut_array(top, "TopVia1", low, y0, high, y1, enclosure=0.42)

    # supply bars, TopMetal1 under TopMetal2
    for bar, net in ((low_bar, "vsec"), (high_bar, "vddpa")):
        rect(top, "TopMetal1", ptap[0], bar[0], ptap[2], bar[1])
        rect(top, "TopMetal2", ptap[0], bar[0], ptap[2], bar[1])
        cut_array(top, "TopVia2", ptap[0], bar[0], ptap[2], bar[1], enclosure=0.5)
        label(top, "TopMetal2", net, (ptap[0] + ptap[2]) / 2, (bar[0] + bar[1]) / 2)

    # n-well ring up to the vddpa bar
    side = (ntap_x[0] + NTAP_W, ntap_y[1] - NTAP_W, ntap_x[1] - NTAP_W, ntap_y[1])
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
        rect(top, metal, *side)
    cut_array(top, "Via1", *side, enclosure=0.05)
    for via in ("Via2", "Via3", "Via4"):
        cut_array(top, via, *side, enclosure=0.05)
    cut_array(top, "TopVia1", *side, enclosure=0.1)

    label(top, "Metal1", "vss", ptap[0] + PTAP_W / 2, (ptap[1] + ptap[3]) / 2)
    return top
