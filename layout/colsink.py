# Column sink layout

from rows import (Block, METAL, Mos, NWELL, TOPMETAL1, TOPVIA1, TRACK_PITCH, box, devices, draw, label, outline, row,
                  stack, via, width)

THICK_OXIDE = 44
TOPVIA2, TOPMETAL2 = 133, 134
PORTS = "col iref sr amp vdda vss".split()

# Hold capacitor XCH, its MIM square centred on the cell, and the TopVia1 of its top plate's lead at the left
CAP_SIDE = 40.0
CAP_LEFT = -20.0
CAP_BOTTOM = 0.6
LEAD_X = CAP_LEFT - 1.21

# Trunks: vss alone on the left, where hold leaves for the capacitor; the rest on the right, flag and flagb by the latch
LEFT = ["vss"]
RIGHT = "col iref sr amp vdda".split()
LATCH_TRUNKS = {"flagb": 5.8, "flag": 6.4}


def sink(block, bottom):
    """Sink XM2 as two pairs of fingers either side of the reference XM1, all five fingers 16u/4u. Returns the sink's
    top edge."""
    pair = Mos("nmosHV", "32u", "4u", "hold", ["vss", "col", "vss"], ng=2)
    reference = Mos("nmosHV", "16u", "4u", "iref", ["vss", "iref"])
    gap = 0.6
    total = 2 * pair.width + reference.width + 2 * gap
    x = -total / 2
    placed = [(pair, x), (reference, x + pair.width + gap), (pair, x + pair.width + reference.width + 2 * gap)]
    y0 = bottom + 0.15 + 0.60 + TRACK_PITCH
    top = y0 + pair.height
    column_y = {"vss": y0 - 0.60, "col": y0 - 0.60 - TRACK_PITCH}
    gate_y = {"iref": top + 0.90, "hold": top + 0.90 + 2 * TRACK_PITCH}
    devices(block, placed, y0, gate_y, column_y, up={"iref"})

    # Cover the three devices with one thick-oxide region; their own regions lie closer than TGO.e
    box(block.cell, THICK_OXIDE, x - 0.27, y0 - 0.52, -x + 0.27, top + 0.52)
    return top


def hold_channel(block, y, x0, x1, trunk):
    """Run hold's track at y from the capacitor's lead at x0 to x1, with a vss track on each side and a Metal3 strip on
    vss over all three. The shield stops short of the lead's via stack, and its vias keep clear of the vss trunk."""
    block.track("hold", y, x0, x1)
    start = x0 + 0.80
    for side in (-1, 1):
        block.track("vss", y + side * TRACK_PITCH, start, x1)
        for k in range(int(x1 - start) + 1):
            if abs(start + k - trunk) > 0.6:
                via(block.cell, 2, start + k, y + side * TRACK_PITCH)
    box(block.cell, METAL[3], start - 0.15, y - TRACK_PITCH - 0.15, x1 + 0.15, y + TRACK_PITCH + 0.15)


def switch(block, y0, flag_bottom, hold_y, iref_y):
    """Track switch: XMTN, then XMTP in its own well on iref with a tie beside it. Gates reach the latch's flag and
    flagb tracks above, which start at flag_bottom; sources drop to hold's track and drains to iref's below it."""
    nmos = Mos("nmos", "0.3u", "0.13u", "flagb", ["iref", "hold"])
    pmos = Mos("pmos", "0.6u", "0.13u", "flag", ["hold", "iref"])
    nmos_x, pmos_x = -3.2, -1.5
    gate_y = {"flagb": flag_bottom + 0.15, "flag": flag_bottom + 0.15 + TRACK_PITCH}
    column_y = {"hold": hold_y, "iref": iref_y}
    devices(block, [(nmos, nmos_x), (pmos, pmos_x)], y0, gate_y, column_y)

    # Tie the well to the drain beside it, 1 um square (NBL.a)
    tap_x = pmos_x + width(block, pmos) + 0.45
    tap_y = y0 + pmos.height / 2 - 0.5
    block.place(block.library.get("ntap1", w="1.000u", l="1.0u"), tap_x, tap_y)
    drain_x = pmos_x + outline(block.library.get(pmos.kind, w=pmos.w, l=pmos.l, ng="1"))[0][1]
    box(block.cell, METAL[1], drain_x - 0.08, y0 + 0.20, tap_x + 0.5, y0 + 0.40)

    # Draw the iref well, 0.45 um past XMTP and 0.3 um past the tie
    box(block.cell, NWELL, pmos_x - 0.45, tap_y - 0.30, tap_x + 1.30, tap_y + 1.30)


def latch(block, bottom):
    """Hold latch: NMOS row, substrate tie, PMOS row in the vdda well, well tie. Returns the top edge."""
    x_centre = 2.5
    nmos = [Mos("nmos", "0.6u", "0.13u", "sr", ["vss", "flagb"]),
            Mos("nmos", "0.3u", "0.13u", "flag", ["flagb", "vss"]),
            Mos("nmos", "0.15u", "0.5u", "flagb", ["vss", "flag"]),
            Mos("nmos", "0.6u", "0.13u", "amp", ["flag", "vss"])]
    top = row(block, bottom, nmos, 0.5, ["sr", "amp", "flag", "flagb"], ["vss", "flag", "flagb"], x_centre)
    y = block.tap("ptap1", top + 0.40, -6.0, 8.0, "vss") + 0.40
    well_bottom = y + 1.6
    pmos = [Mos("pmos", "0.3u", "0.5u", "flag", ["vdda", "flagb"]),
            Mos("pmos", "0.15u", "1u", "flagb", ["flag", "vdda"])]
    top = row(block, well_bottom + 0.8, pmos, 0.5, ["flag", "flagb"], ["vdda", "flagb", "flag"], x_centre)
    y = block.tap("ntap1", top + 0.60, -6.0, 8.0, "vdda")
    box(block.cell, NWELL, -6.5, well_bottom, 8.5, y + 0.5)
    return y + 0.5


def capacitor(block, hold_y):
    """XCH over the whole cell: bottom plate on vss, top plate led out on TopMetal1 at the left, down to hold."""
    block.place(block.library.get("cmim", w=f"{CAP_SIDE:g}u", l=f"{CAP_SIDE:g}u"), CAP_LEFT, CAP_BOTTOM)

    # Lead the top plate out to a TopVia1 beside the bottom plate, then down to hold's track
    y = hold_y
    box(block.cell, TOPMETAL1, CAP_LEFT - 1.84, y - 0.82, CAP_LEFT + 0.80, y + 0.82)
    box(block.cell, TOPVIA1, LEAD_X - 0.21, y - 0.21, LEAD_X + 0.21, y + 0.21)
    box(block.cell, METAL[5], LEAD_X - 0.31, y - 0.31, LEAD_X + 0.31, y + 0.31)
    stack(block.cell, LEAD_X, y, 2, 5, long=True)

    # Tie the bottom plate to the vss trunk
    x = block.trunks["vss"][0]
    for y in (4.0, 10.0, 16.0, 26.0):
        stack(block.cell, x, y, 3, 5, long=True)

    # Cover the top plate and its lead with a TopMetal2 plane on vss, so that no bus over the cell reaches hold. Slot the
    # plane down the middle, 2 um wide, because TopMetal2 wider than 30 um needs slits (Slt.c); no wire fits in the slot.
    right = CAP_LEFT + CAP_SIDE
    island = right + 2.15
    box(block.cell, METAL[5], right + 0.5, 2.0, island + 0.95, 6.0)
    box(block.cell, TOPVIA1, island - 0.21, 2.79, island + 0.21, 3.21)
    box(block.cell, TOPMETAL1, island - 0.95, 2.0, island + 0.95, 6.0)
    box(block.cell, TOPVIA2, island - 0.45, 4.35, island + 0.45, 5.25)
    bottom, top, slot = CAP_BOTTOM - 0.6, CAP_BOTTOM + CAP_SIDE + 0.6, CAP_LEFT + CAP_SIDE / 2
    box(block.cell, TOPMETAL2, CAP_LEFT - 1.84, bottom, island + 0.95, bottom + 5.0)
    box(block.cell, TOPMETAL2, CAP_LEFT - 1.84, bottom, slot - 1.0, top)
    box(block.cell, TOPMETAL2, slot + 1.0, bottom, island + 0.95, top)


def colsink(library):
    block = Block("colsink", library)

    # Substrate tie and sink
    y = block.tap("ptap1", 0.0, -13.0, 13.0, "vss") + 0.40
    top = sink(block, y)

    # Trunk places
    columns = {net: [x] for net, x in block.columns(-12.8, LEFT, -1).items()}
    columns.update({net: [x] for net, x in block.columns(12.8, RIGHT, 1).items()})
    columns.update({net: [x] for net, x in LATCH_TRUNKS.items()})

    # Hold channel over the sink's gate tracks
    iref_y = top + 0.90
    hold_y = iref_y + 2 * TRACK_PITCH
    hold_channel(block, hold_y, LEAD_X, 10.2, columns["vss"][0])

    # Switch and latch
    y0 = hold_y + TRACK_PITCH + 0.60
    flag_bottom = y0 + 0.60 + 0.75
    switch(block, y0, flag_bottom, hold_y, iref_y)
    latch(block, flag_bottom)

    # Trunks, capacitor and labels
    block.connect(columns)
    capacitor(block, hold_y)
    block.labels(PORTS + ["flag", "flagb"])
    label(block.cell, 2, -7.0, hold_y, "hold")
    return block


if __name__ == "__main__":
    draw("Draw the column sink layout from the kit's PCells.", colsink)
