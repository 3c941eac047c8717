# Level shifter layout

from rows import Block, Mos, NWELL, PSD, TRACK_PITCH, TRACK_WIDTH, TRUNK_PITCH, box, draw

THICK_OXIDE = 44
PORTS = "in out outb vdda vddpix vss".split()

# Tap strips span x = -3.4 to 3.4 um and the wells 0.5 um more, so copies side by side abut well to well.
HALF_WIDTH = 3.4
WELL_OVERHANG = 0.5

# Trunks from the left, over the rows
TRUNKS = "vdda vss in inb outb out vddpix".split()

# Kit margins: NW.c and NW.c1 around lv and hv P+ active, TGO.a beside hv active, TGO.c past an hv gate's end cap
LV_WELL = 0.31
HV_WELL = 0.62
OXIDE_SIDE = 0.27
OXIDE_END = 0.52

# Space between the devices of a row
GAP = 0.6


def active_bottom(bottom, columns):
    """The y of a row's active area, as Block.row places it above its column tracks."""
    return bottom + TRACK_WIDTH / 2 + 0.60 + (columns - 1) * TRACK_PITCH


def lvlshift(library):
    block = Block("lvlshift", library)

    # Input inverter PMOS M1 in its own well on vdda
    y = block.tap("ntap1", 0.0, -HALF_WIDTH, HALF_WIDTH, "vdda") + 0.40
    columns = ["inb", "vdda"]
    top = block.row(y, [Mos("pmos", "1u", "0.13u", "in", ["vdda", "inb"])], GAP, ["in"], columns)
    well_top = active_bottom(y, len(columns)) + 1.0 + LV_WELL + 0.2
    box(block.cell, NWELL, -HALF_WIDTH - WELL_OVERHANG, -WELL_OVERHANG, HALF_WIDTH + WELL_OVERHANG, well_top)

    # Input inverter NMOS M2 beside the pull-downs M3 and M4
    y = block.tap("ptap1", top + 0.40, -HALF_WIDTH, HALF_WIDTH, "vss") + 0.75
    devices = [Mos("nmos", "0.5u", "0.13u", "in", ["inb", "vss"]),
               Mos("nmosHV", "4u", "0.45u", "in", ["vss", "outb", "vss"], ng=2),
               Mos("nmosHV", "4u", "0.45u", "inb", ["vss", "out", "vss"], ng=2)]
    columns = ["vss", "inb", "outb", "out"]
    top = block.row(y, devices, GAP, ["in", "inb"], columns)

    # Cover both pull-downs with one oxide region, because the PCells' own regions lie closer than TGO.e
    bottom = active_bottom(y, len(columns))
    right = (sum(device.width for device in devices) + 2 * GAP) / 2
    left = right - devices[1].width - GAP - devices[2].width
    box(block.cell, THICK_OXIDE, left - OXIDE_SIDE, bottom - OXIDE_END, right + OXIDE_SIDE,
        bottom + devices[1].height + OXIDE_END)

    # Cross-coupled loads M5 and M6 in the well on vddpix
    well_bottom = top + 0.40
    y = well_bottom + 0.40
    devices = [Mos("pmosHV", "0.5u", "1u", "out", ["vddpix", "outb"]),
               Mos("pmosHV", "0.5u", "1u", "outb", ["out", "vddpix"])]
    columns = ["outb", "out", "vddpix"]
    top = block.row(y, devices, GAP, ["out", "outb"], columns)

    # Fill the oxide and implant between the loads
    bottom = active_bottom(y, len(columns))
    right = (sum(device.width for device in devices) + GAP) / 2
    height = devices[0].height
    box(block.cell, THICK_OXIDE, -right - HV_WELL, bottom - HV_WELL, right + HV_WELL, bottom + height + HV_WELL)
    box(block.cell, PSD, -right - 0.18, bottom - 0.40, right + 0.18, bottom + height + 0.40)

    # Tie the well on vddpix at the top edge
    y = block.tap("ntap1", top + 0.60, -HALF_WIDTH, HALF_WIDTH, "vddpix")
    box(block.cell, NWELL, -HALF_WIDTH - WELL_OVERHANG, well_bottom, HALF_WIDTH + WELL_OVERHANG, y + WELL_OVERHANG)

    trunks = block.columns(-(len(TRUNKS) + 1) / 2 * TRUNK_PITCH, TRUNKS, 1)
    block.connect({net: [x] for net, x in trunks.items()})
    block.labels(PORTS + ["inb"])
    return block


if __name__ == "__main__":
    draw("Draw the level shifter layout from the kit's PCells.", lvlshift)
