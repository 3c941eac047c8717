# CDS network layout

import re

from rows import (Block, METAL, Mos, NWELL, PSD, ROOT, TOPMETAL1, TOPVIA1, TRACK_PITCH, TRACK_WIDTH, TRUNK_PITCH,
                  TRUNK_WIDTH, VIA, VIA_PAD, box, draw, hwire, stack, via, vwire)

TOPVIA2, TOPMETAL2, THICK_OXIDE = 133, 134, 44

# Capacitor array: MIM to MIM in a column and between columns, Metal5 around a MIM, dummy strip width, storage pair
# gap. The wider column gap holds a vss shield between the plates.
GAP = 1.8
COLUMN_GAP = 2.6
MARGIN = 0.6
SHIELD = 0.2
DUMMY = 2.5
STORAGE_GAP = 3.0

# Bottom-plate taps beside the short switch. Tapped there, the bottomr and bottoms tracks stop short of every other
# stub, and the held reset sample no longer follows the column or the other plate.
BOTTOM_TAP = 1.3

# Overlap of each neutralizing wire pair. Set it so that the drawn transfer meets the schematic's: each um moves the
# gain by 0.15 %.
NEUTRAL = 19.8

# Trunks from the outer edge inward, one pitch apart, None keeping a place free. rightp and rightn rise 4.2 um out
# from the storage caps' plates, and the OTA input and summing node sit over their storage cap, innermost, with vicm
# between them and the output side's trunks.
EDGE_TRUNK = 33.9
LEFT = ["vss", "vdda", "vrefn", "rightp", "orst", "orstb", "orst1", "darkb", "dark", None, "outp", "loadp", "vicm",
        "inn", "sumn"]
RIGHT = ["vss", "vdda", "vrefp", "rightn", "orst5", "orst6", "join", "joinb", None, None, "outn", "loadn", "vicm",
         "inp", "sump"]
SWITCH_LEFT = ["vss", "col", "sr", "srb", "sa", "sab"]
SWITCH_RIGHT = ["vss", "vddpix", "ss", "ssb"]
PORTS = "col sr srb ss ssb sa sab orst inp inn outp outn vicm vrefp vrefn vdda vddpix vss".split()
PROBED = "sump sumn bottomr bottoms orst1 rightp rightn".split()


def topvia2(cell, x, y):
    box(cell, TOPVIA2, x - 0.45, y - 0.45, x + 0.45, y + 0.45)


def strip(cell, x, y0, y1):
    box(cell, TOPMETAL2, x - 1.0, y0 - 1.0, x + 1.0, y1 + 1.0)


def strap(cell, x0, x1, y):
    box(cell, TOPMETAL2, x0 - 1.0, y - 1.0, x1 + 1.0, y + 1.0)


def capacitors():
    """Width and length in um of each cap_cmim in spice/cds.sp, so that the drawing follows the schematic."""
    text = (ROOT / "spice/cds.sp").read_text()
    params = dict(re.findall(r"(\w+)=([\d.]+)u", " ".join(re.findall(r"^\.param (.*)$", text, re.M))))

    def value(token):
        return float(params[token[1:-1]] if token.startswith("{") else token.rstrip("u"))

    return {name: (value(w), value(l)) for name, w, l in
            re.findall(r"^(X\w+) \w+ \w+ cap_cmim w=(\S+) l=(\S+)", text, re.M)}


def trunks(nets, side):
    return {net: side * (EDGE_TRUNK - k * TRUNK_PITCH) for k, net in enumerate(nets) if net}


def origin(bottom, column_nets):
    """The active bottom edge of a Block.row whose lowest track edge is at bottom."""
    return bottom + TRACK_WIDTH / 2 + 0.60 + (len(column_nets) - 1) * TRACK_PITCH


def cmim(block, x, y, w, l):
    block.place(block.library.get("cmim", w=f"{w:g}u", l=f"{l:g}u"), x, y)


def tracks_of(block, net):
    return [y for name, y, *_ in block.tracks if name == net]


def switches(block):
    """hv reset, short and signal switches side by side, NMOS over the substrate and PMOS in the vddpix well."""
    half = 12.0
    columns = ["bottomr", "bottoms", "vss", "col"]

    def devices(kind, length, gates):
        reset, short, signal = gates
        return [Mos(kind, "1u", length, reset, ["col", "bottomr"]),
                Mos(kind, "1u", length, short, ["bottomr", "bottoms"]),
                Mos(kind, "1u", length, signal, ["bottoms", "col"])]

    # NMOS row between substrate ties
    y = block.tap("ptap1", 0.0, -half, half, "vss") + 0.75
    top = block.row(y, devices("nmosHV", "0.45u", ["sr", "sa", "ss"]), 1.5, ["sr", "sa", "ss"], columns)
    y = block.tap("ptap1", top + 0.40, -half, half, "vss")

    # PMOS row in the vddpix well
    well_bottom = y + 1.2
    bottom = well_bottom + 1.0
    row = devices("pmosHV", "0.4u", ["srb", "sab", "ssb"])
    top = block.row(bottom, row, 1.5, ["srb", "sab", "ssb"], columns)

    # Fill the implant between the hv PMOS, whose own pSD leaves gaps under the minimum space
    total = sum(device.width for device in row) + 1.5 * (len(row) - 1)
    y0 = origin(bottom, columns)
    box(block.cell, PSD, -total / 2 - 0.18, y0 - 0.40, total / 2 + 0.18, y0 + 1.40)

    # Well tie, well and thick oxide
    y = block.tap("ntap1", top + 0.60, -half, half, "vddpix")
    box(block.cell, NWELL, -half - 0.8, well_bottom, half + 0.8, y + 0.8)
    box(block.cell, THICK_OXIDE, -half - 1.5, -0.6, half + 1.5, y + 1.6)
    return y + 1.6


def sample_array(block, y0, sizes):
    """CR and CS units in rows of A B B A with CR outside, the Cf row A B B A above them with Cf+ outside, and a
    frame of vss dummies below and beside. Top plates join on TopMetal2, bottom plates on Metal4. Returns the column
    centres, the x of each column's bottom-plate join and the y of the unit rows and of the Cf row."""
    cell = block.cell
    unit = sizes["XCR1"][0]
    units = [name for name in sizes if re.fullmatch(r"XC[RS]\d+", name)]
    assert all(sizes[name] == (unit, unit) for name in units)
    cf_w, cf_l = sizes["XCFP1"]
    assert all(sizes[name] == (cf_w, cf_l) for name in ("XCFP2", "XCFN1", "XCFN2"))
    left = [-2 * unit - 1.5 * COLUMN_GAP + k * (unit + COLUMN_GAP) for k in range(4)]
    centre = [x + unit / 2 for x in left]
    rows = [y0 + DUMMY + GAP + k * (unit + GAP) for k in range(len(units) // 4)]
    cf_y = rows[-1] + unit + GAP
    cf_top = cf_y + cf_l
    outer = left[3] + unit + COLUMN_GAP + DUMMY

    # Place the units and the dummy frame
    for y in rows:
        for x in left:
            cmim(block, x, y, unit, unit)
    for x in centre:
        cmim(block, x - cf_w / 2, cf_y, cf_w, cf_l)
    cmim(block, -outer, y0, 2 * outer, DUMMY)
    for x in (-outer, outer - DUMMY):
        cmim(block, x, rows[0], DUMMY, cf_top - rows[0])

    # Shield the columns' bottom plates from each other
    # Facing plates coupled bottomr to bottoms by 7 fF, which pulls the held reset sample while ss tracks the column.
    for x in left[1:]:
        x -= COLUMN_GAP / 2
        box(cell, METAL[5], x - SHIELD / 2, y0 + DUMMY, x + SHIELD / 2, cf_top + MARGIN)

    # Join bottom plates on Metal4
    # Leave each unit's Metal5 as the kit draws it: merged plates gave the merged units more fringe to the top plate
    # than the others. Run the joins 2 um off the column centres, clear of the TopMetal2 strips above, CR's on the
    # outer side and CS's on the inner one.
    inner = [centre[0] - 2.0, centre[1] + 2.0, centre[2] - 2.0, centre[3] + 2.0]
    for x in inner:
        for y in rows:
            via(cell, 4, x, y - 0.3)
        vwire(cell, 4, x, rows[0] - 0.3, rows[-1] - 0.3, 0.30)
    for x in inner[1:3]:
        via(cell, 4, x, cf_top + 0.3)
    hwire(cell, 4, inner[1], inner[2], rows[-1] - 0.3, 0.30)

    # Join top plates on TopMetal2
    # Keep TopMetal1 inside each MIM, because over the Metal5 margins it coupled the summing nodes to the bottom
    # plates. Run a strip down each column, strap sump's two columns across CS and bridge sumn's two below them.
    middle = [y + unit / 2 for y in rows] + [cf_y + cf_l / 2]
    for x in centre:
        for y in middle:
            topvia2(cell, x, y)
    bridge = y0 + DUMMY / 2
    for k, x in enumerate(centre):
        strip(cell, x, bridge if k in (0, 3) else middle[0], middle[-1])
    strap(cell, centre[1], centre[2], middle[0])
    strap(cell, centre[0], centre[3], bridge)

    # Tie the dummy frame to vss
    for side in (-1, 1):
        x0, x1 = sorted((side * (EDGE_TRUNK + 0.15), side * (outer - DUMMY - MARGIN)))
        box(cell, METAL[5], x0, y0 - MARGIN, x1, cf_top + MARGIN)
        x0, x1 = sorted((side * (outer + 1.6), side * (outer - DUMMY + 0.1)))
        box(cell, TOPMETAL1, x0, y0, x1, cf_top - 0.2)
        y = y0 + DUMMY / 2
        while y < cf_top - 1.0:
            x = side * (outer + 0.95)
            box(cell, TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            stack(cell, side * EDGE_TRUNK, y, 3, 5, long=True)
            y += 6.0
    return centre, inner, rows, cf_y, cf_top


def storage(block, y0, sizes):
    """The two storage caps side by side about the axis, inn's on the left. Returns their top edge."""
    w, l = sizes["XCOSN"]
    assert sizes["XCOSP"] == (w, l)
    cmim(block, -STORAGE_GAP / 2 - w, y0, w, l)
    cmim(block, STORAGE_GAP / 2, y0, w, l)
    return y0 + l


def lead(cell, x, y, outward):
    """Lead a top plate out of its MIM edge at y on TopMetal1 to a TopVia1 island, and down to Metal4. Returns the
    island's y."""
    island = y + outward * 1.21
    box(cell, TOPMETAL1, x - 0.82, y - outward * 0.6, x + 0.82, y + outward * 1.84)
    box(cell, TOPVIA1, x - 0.21, island - 0.21, x + 0.21, island + 0.21)
    box(cell, METAL[5], x - 0.31, island - 0.31, x + 0.31, island + 0.31)
    via(cell, 4, x, island)
    return island


def side_gates(kind, nets):
    """One side's gates from the outer end: summing-node reset, input pull (NMOS), feedback, dark-level, series, load
    and park. The reset gate sits outermost, next to its trunk, so that no other stub crosses its summing-node track."""
    out, load, right, ref, inner, total = nets
    if kind == "nmos":
        pull = Mos("nmos", "0.15u", "2u", "orst", ["vicm", inner])

        # Match the kit's narrow finger, whose contacts sit wider and whose active widens to them
        pull.pitch, pull.width, pull.height = 2.44, 2.74, 0.30
        return [Mos("nmos", "2u", "0.13u", "orst", [total, "vicm"]),
                pull,
                Mos("nmos", "6u", "0.13u", "orst1", [inner, out] * 2, ng=3),
                Mos("nmos", "1u", "0.13u", "dark", [ref, right]),
                Mos("nmos", "4u", "0.13u", "join", [out, right, out], ng=2),
                Mos("nmos", "4u", "0.13u", "dark", [out, load, out], ng=2),
                Mos("nmos", "0.5u", "0.13u", "join", [load, "vicm"])]
    return [Mos("pmos", "6u", "0.13u", "orstb", [total, "vicm"] * 2, ng=3),
            Mos("pmos", "12u", "0.13u", "darkb", [out, inner] * 3 + [out], ng=6),
            Mos("pmos", "1u", "0.13u", "orst5", [ref, right]),
            Mos("pmos", "8u", "0.13u", "joinb", [out, right] * 2 + [out], ng=4),
            Mos("pmos", "8u", "0.13u", "orst5", [out, load] * 2 + [out], ng=4),
            Mos("pmos", "0.5u", "0.13u", "joinb", [load, "vicm"])]


def split(block, shared, left, right):
    """Split a track that one row drew for a net of each side into the left and the right net at the row's middle,
    so that the two sides' nets share a track depth."""
    k = next(k for k, track in enumerate(block.tracks) if track[0] == shared)
    _, y, x0, x1, level = block.tracks.pop(k)
    landings = [(polygon.bounding_box()[0][0] + polygon.bounding_box()[1][0]) / 2 for polygon in block.cell.polygons
                if polygon.layer == VIA[1] and abs(sum(polygon.bounding_box()[i][1] for i in (0, 1)) / 2 - y) < 1e-3]
    block.track(left, y, x0, max(x for x in landings if x < 0))
    block.track(right, y, min(x for x in landings if x > 0), x1)


def mirrored(devices):
    for device in reversed(devices):
        device.columns = device.columns[::-1]
        device.gates = device.gates[::-1]
    return devices[::-1]


def gates(block, bottom):
    """The lv gates, one side the mirror of the other with the phase logic between them: NMOS row, then PMOS row in
    its vdda well. Returns the top of the well."""
    half = 24.0
    side = ["out", "load", "right", "ref", "in", "sum"]
    nets = {"in": ("inn", "inp"), "sum": ("sumn", "sump"), "out": ("outp", "outn"), "right": ("rightp", "rightn"),
            "ref": ("vrefn", "vrefp"), "load": ("loadp", "loadn")}

    # Give the OTA inputs the nearest track, because the feedback gates' input and output stubs alternate and add Cf
    # through the storage caps for as long as they run side by side. The summing nodes come next, clear of those
    # stubs since their gates sit outermost, and vicm shields them from the outputs.
    side_nets = ["in", "sum", "vicm", "out", "right", "ref", "load"]

    # NMOS: inverter chain orst to orst6, then the NOR and its inverter between the sides
    logic = [Mos("nmos", "0.5u", "0.13u", "orst", ["vss", "orstb"]),
             Mos("nmos", "0.5u", "0.13u", "orstb", ["vss", "orst1"]),
             Mos("nmos", "1u", "0.13u", "orst1", ["vss", "darkb"]),
             Mos("nmos", "0.5u", "0.13u", "darkb", ["vss", "dark"]),
             Mos("nmos", "1u", "0.13u", "dark", ["vss", "orst5"]),
             Mos("nmos", "0.3u", "0.13u", "orst5", ["vss", "orst6"]),
             Mos("nmos", "0.5u", "0.13u", "orst", ["join", "vss"]),
             Mos("nmos", "0.5u", "0.13u", "orst6", ["vss", "join"]),
             Mos("nmos", "0.5u", "0.13u", "join", ["vss", "joinb"])]
    row = side_gates("nmos", side) + logic + mirrored(side_gates("nmos", side))
    y = block.tap("ptap1", bottom, -half, half, "vss") + 0.75
    top = block.row(y, row, 0.5, ["orst", "orst1", "dark", "join", "orstb", "darkb", "orst5", "orst6"],
                    side_nets + ["vss", "orstb", "orst1", "darkb", "dark", "orst5", "orst6", "join", "joinb"])
    for shared, (left, right) in nets.items():
        split(block, shared, left, right)
    y = block.tap("ptap1", top + 0.40, -half, half, "vss") + 0.40

    # PMOS in the vdda well
    logic = [Mos("pmos", "1u", "0.13u", "orst", ["vdda", "orstb"]),
             Mos("pmos", "1u", "0.13u", "orstb", ["vdda", "orst1"]),
             Mos("pmos", "2u", "0.13u", "orst1", ["vdda", "darkb"]),
             Mos("pmos", "1u", "0.13u", "darkb", ["vdda", "dark"]),
             Mos("pmos", "2u", "0.13u", "dark", ["vdda", "orst5"]),
             Mos("pmos", "0.6u", "0.13u", "orst5", ["vdda", "orst6"]),
             Mos("pmos", "2u", "0.13u", "orst", ["vdda", "joinx"]),
             Mos("pmos", "2u", "0.13u", "orst6", ["joinx", "join"]),
             Mos("pmos", "1u", "0.13u", "join", ["vdda", "joinb"])]
    row = side_gates("pmos", side) + logic + mirrored(side_gates("pmos", side))
    well_bottom = y + 1.6
    top = block.row(well_bottom + 0.8, row, 0.5, ["orstb", "darkb", "orst5", "joinb", "orst", "orst1", "dark", "orst6",
                                                  "join"],
                    side_nets + ["vdda", "orstb", "orst1", "darkb", "dark", "orst5", "orst6", "joinx", "join", "joinb"])
    for shared, (left, right) in nets.items():
        split(block, shared, left, right)
    y = block.tap("ntap1", top + 0.60, -half, half, "vdda")
    box(block.cell, NWELL, -half - 0.8, well_bottom, half + 0.8, y + 0.8)
    return y + 0.8


def cds(library):
    block = Block("cds", library)
    cell = block.cell
    sizes = capacitors()

    # Place the hv switches at the bottom edge, where the column line arrives
    y = switches(block)

    # Place the sample and feedback array, and the storage pair above it
    centre, inner, rows, cf_y, cf_top = sample_array(block, y + 2.0, sizes)
    storage_top = storage(block, cf_top + GAP, sizes)

    # Place the lv gates above the storage pair and the neutralizing wires, and the load cap on top
    join_y = storage_top + 2.4
    band = join_y + 0.6
    well_top = gates(block, band + 4 * TRACK_PITCH + 0.6)
    load_w, load_l = sizes["XCRL"]
    load_y = well_top + 2.0
    cmim(block, -load_w / 2, load_y, load_w, load_l)

    # Run the trunks at the sides
    side_of = {}
    for nets, side in ((LEFT, -1), (RIGHT, 1), (SWITCH_LEFT, -1), (SWITCH_RIGHT, 1)):
        for net, x in trunks(nets, side).items():
            side_of.setdefault(net, [])
            if x not in side_of[net]:
                side_of[net].append(x)
    side_of["bottomr"] = [-BOTTOM_TAP]
    side_of["bottoms"] = [BOTTOM_TAP]
    block.connect(side_of)

    # Rise from the switches to the bottom-plate joins
    # Take bottoms over to its CS column's join and up, and bottomr out to the CR columns on Metal3 under the dummy
    # strip, so that the two plates' leads stay apart: 0.5 fF between them moved the first line after power-up, whose
    # bottoms falls from about 2.5 V, by 2 mV at the output.
    y = max(tracks_of(block, "bottoms"))
    stack(cell, BOTTOM_TAP, y, 3, 4)
    hwire(cell, 4, BOTTOM_TAP, inner[2], y, 0.30)
    vwire(cell, 4, inner[2], y, rows[0] - 0.3, 0.30)
    under = rows[0] - GAP - DUMMY + 0.3
    vwire(cell, 3, -BOTTOM_TAP, max(tracks_of(block, "bottomr")), under, TRUNK_WIDTH)
    hwire(cell, 3, inner[0], inner[3], under, 0.30)
    for x in (inner[0], inner[3]):
        stack(cell, x, under, 3, 4)
        vwire(cell, 4, x, under, rows[0] - 0.3, 0.30)

    # Shield the two taps from each other
    ys = [y for y in tracks_of(block, "vss") if y < rows[0]]
    vwire(cell, 3, 0.0, min(ys), under - 0.6, TRUNK_WIDTH)
    for y in ys:
        via(cell, 2, 0.0, y)

    # Join the Cf+ plates on Metal3
    # Run the join under the Cf row's bottom margins and the shields, clear of the TopMetal2 strips and of rightn.
    for x in (centre[0] - 2.0, centre[3] + 2.0):
        stack(cell, x, cf_y - 0.3, 3, 5, long=True)
    hwire(cell, 3, centre[0] - 2.0, centre[3] + 2.0, cf_y - 0.3, 0.30)

    # Lead the Cf plates out to the sides along the Cf row's top margins
    # The storage caps' plates are the OTA inputs: a Cf plate that rose between them added to Cf through them.
    left, right = side_of["rightp"][0], side_of["rightn"][0]
    via(cell, 4, centre[0] - 2.0, cf_top + 0.3)
    hwire(cell, 4, centre[0] - 2.0, left, cf_top + 0.3, 0.30)
    hwire(cell, 4, inner[1], right, cf_top + 0.3, 0.30)

    # Lead the Cf plates, the storage plates and the summing nodes up to their trunks
    risers = [("rightp", left, cf_top + 0.3), ("rightn", right, cf_top + 0.3)]
    for plate, total in (("inn", "sumn"), ("inp", "sump")):
        x = side_of[plate][0]
        via(cell, 4, x, storage_top + 0.3)
        risers.append((plate, x, storage_top + 0.3))
        x = side_of[total][0]
        risers.append((total, x, lead(cell, x, storage_top, 1)))
    for net, x, y in risers:
        vwire(cell, 4, x, y, join_y, 0.30)
        stack(cell, x, join_y, 3, 4)
        vwire(cell, 3, x, join_y, min(tracks_of(block, net)), 0.30)

    # Neutralize the feedback gates' input-to-output coupling
    # Their alternating sources and drains couple each OTA input to its own side's output by about 3 fF, which adds to
    # Cf through the storage cap and moves the dark level. Run a wire of the other output beside each input's wire
    # to take the same charge back, with vss between the two pairs.
    wires = [("inn", side_of["inn"][0], NEUTRAL / 2), ("outn", -NEUTRAL / 2, side_of["outn"][0]),
             ("vss", -EDGE_TRUNK, EDGE_TRUNK), ("outp", side_of["outp"][0], NEUTRAL / 2),
             ("inp", -NEUTRAL / 2, side_of["inp"][0])]
    for k, (net, x0, x1) in enumerate(wires):
        y = band + k * TRACK_PITCH
        hwire(cell, 2, x0 - VIA_PAD / 2, x1 + VIA_PAD / 2, y, TRACK_WIDTH)
        for x in side_of[net]:
            via(cell, 2, x, y)
            if net in ("outp", "outn"):
                vwire(cell, 3, x, y - VIA_PAD / 2, min(tracks_of(block, net)), TRUNK_WIDTH)

    # Land the sumn and sump strips on the storage caps
    landing = cf_top + GAP + 1.5
    for x in (centre[0], centre[2]):
        topvia2(cell, x, landing)
        strip(cell, x, cf_y, landing)

    # Lead the load cap's plates down to their trunks
    top_plate = lead(cell, -load_w / 4, load_y, -1)
    via(cell, 4, load_w / 4, load_y - 0.3)
    for net, x0, y in (("loadp", -load_w / 4, top_plate), ("loadn", load_w / 4, load_y - 0.3)):
        x = side_of[net][0]
        hwire(cell, 4, x0, x, y, 0.30)
        stack(cell, x, y, 3, 4)
        vwire(cell, 3, x, max(tracks_of(block, net)), y, 0.30)

    block.labels(PORTS + PROBED)
    return block


if __name__ == "__main__":
    draw("Draw the CDS network layout from the kit's PCells.", cds)
