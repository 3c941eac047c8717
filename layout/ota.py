# OTA and CMFB layout

from rows import (Block, CONT, DIFF_STUB, EXTBLOCK, METAL, Mos, NODE_WIDTH, NSD, NWELL, POLY, PSD, SALBLOCK, TOPMETAL1,
                  TOPVIA1, TRACK_PITCH, TRACK_WIDTH, VIA_PAD, box, draw, hwire, stack, via, vwire)

# The mirror nodes run on M3, clear of the M2 tracks, and their trunks are the innermost.
UPPER = {"da", "db"}


# Mirror array: four rows of the 0.4u/0.3u PMOS finger on shared diffusion, two half strips a row, the right half the
# mirror of the left with the sides swapped. Fingers pair up around a shared drain. Each row faces the Metal1 track of
# one mirror node, which rows 1 and 2 (da) and rows 3 and 4 (db) share; the other node, the output drains and the
# sources leave through the far side. A segment gate sits on the side of the node that it follows at code 7.
# Rows: left half from the outer end to the centre, one token a pair; a single finger at the centre; segment bit;
# node faced.
MIRROR_ROWS = [
    ("a3 b5 a23 b3 as a5 b3", None, 2, "da"),
    ("b5 a3 b23 a5 bs b3 a5", None, 1, "da"),
    ("b3 a5 b23 a3 bs b5 a3", None, 2, "db"),
    ("a5 b3 a23 b5 a3 b5", "as", 0, "db"),
]
FINGER = 0.68
STRIP_GAP = 0.28
BAR = (0.10, 0.50)
CONTACT = 0.33
NODE_TRACK = 0.85
CHANNEL = 2 * NODE_TRACK
FAR_TRACKS = {"seg": 1.36, "xp": 1.92, "xn": 2.48}
TAP_OFFSET = 3.04
SPINE_GAP = 0.60
OTA_PORTS = "inp inn outp outn trim0 trim1 trim2 vbn vbnc vbpc vcmfb vdda vss".split()


def swap(net):
    if net[:2] in ("ga", "gb"):
        return ("gb" if net[1] == "a" else "ga") + net[2:]
    return {"da": "db", "db": "da", "xp": "xn", "xn": "xp"}.get(net, net)


def follows(net):
    """The mirror node that a gate net moves with at code 7: a segment gate follows the other side's node."""
    if net in ("da", "db"):
        return net
    if net[:2] in ("ga", "gb"):
        return "db" if net[1] == "a" else "da"
    return None


def finger(token, bit):
    side, role = token[0], token[1:]
    own, other = ("da", "db") if side == "a" else ("db", "da")
    return {"3": (own, own), "5": (own, "xp" if side == "a" else "xn"), "23": (other, own),
            "s": (f"g{side}{bit}", own)}[role]


def half_strip(pairs, single, bit):
    """Gates and columns of a left half from the outer end: a dummy, then pairs of fingers around their drains."""
    gates, columns = ["vdda"], ["vdda", "vdda"]
    for token in pairs.split():
        gate, drain = finger(token, bit)
        gates += [gate, gate]
        columns += [drain, "vdda"]
    if single:
        gate, drain = finger(single, bit)
        gates.append(gate)
        columns.append(drain)
    return gates, columns


def mirror_row(block, edge, direction, node, pairs, single, bit, taps):
    """Draw one row whose active edge toward its node track is at y = edge, the track lying on side direction (+1 up,
    -1 down). Node taps, far-side tracks and source escapes are collected in taps as {(net, y, level): [x, ...]}."""
    far = swap(node)
    gates, columns = half_strip(pairs, single, bit)
    halves = [(gates, columns), ([swap(net) for net in reversed(gates)], [swap(net) for net in reversed(columns)])]
    count = len(gates)
    pcell = block.library.get("pmos", w=f"{count * 0.4:.1f}u", l="0.3u", ng=str(count))
    width = count * FINGER + 0.30
    back = edge - direction * 0.40
    middle = (edge + back) / 2

    def near(d):
        return edge + direction * d

    def away(d):
        return back - direction * d

    def span(cell, layer, x0, x1, y0, y1):
        box(cell, layer, x0, min(y0, y1), x1, max(y0, y1))

    cell = block.cell
    for k, (gates, columns) in enumerate(halves):
        origin = -STRIP_GAP / 2 - width if k == 0 else STRIP_GAP / 2
        block.place(pcell, origin, min(edge, back))
        column_x = [origin + 0.15 + i * FINGER for i in range(len(columns))]
        finger_x = [origin + 0.49 + j * FINGER for j in range(count)]

        # Tie node drains to their tracks in Metal1, and lift sources and output drains to Metal3 escapes
        for x, net in zip(column_x, columns):
            if net in (node, far):
                side, y0 = (near, edge) if net == node else (away, back)
                span(cell, METAL[1], x - 0.08, x + 0.08, y0, side(NODE_TRACK + NODE_WIDTH / 2))
                taps.setdefault((net, side(NODE_TRACK), 1), []).append(x)
                continue
            target = away(TAP_OFFSET) if net == "vdda" else away(FAR_TRACKS[net])
            box(cell, METAL[1], x - 0.105, middle - 0.145, x + 0.105, middle + 0.145)
            stack(cell, x, middle, 1, 3)
            span(cell, METAL[2], x - VIA_PAD / 2, x + VIA_PAD / 2, middle, away(0.155))
            span(cell, METAL[3], x - 0.10, x + 0.10, middle, target)
            via(cell, 2, x, target)
            if net != "vdda":
                taps.setdefault((net, target, 2), []).append(x)

        # Join each pair's gates with a poly bar, contacted beside their drain; a single finger's bar reaches its drain
        contacts = []
        for i, net in enumerate(columns):
            if net == "vdda":
                continue
            pair = [j for j in (i - 1, i) if 0 <= j < count]
            assert len({gates[j] for j in pair}) == 1
            x = column_x[i]
            ends = [x, *(finger_x[j] for j in pair)]
            contacts.append((x, min(ends) - 0.15, max(ends) + 0.15, gates[pair[0]]))

        # Tie each dummy's gate to its outer source
        for j, net in enumerate(gates):
            if net == "vdda":
                outer = column_x[j] if k == 0 else column_x[j + 1]
                contacts.append((outer, min(outer, finger_x[j]) - 0.15, max(outer, finger_x[j]) + 0.15, net))
                span(cell, METAL[1], outer - 0.08, outer + 0.08, back, away(CONTACT + 0.13))

        for x, x0, x1, net in contacts:
            side = near if follows(net) == node else away
            span(cell, POLY, x0, x1, side(BAR[0]), side(BAR[1]))
            span(cell, CONT, x - 0.08, x + 0.08, side(CONTACT - 0.08), side(CONTACT + 0.08))
            if net in (node, far):
                span(cell, METAL[1], x - 0.08, x + 0.08, side(CONTACT - 0.13), side(NODE_TRACK + NODE_WIDTH / 2))
                taps.setdefault((net, side(NODE_TRACK), 1), []).append(x)
            elif net != "vdda":
                y = side(CONTACT)
                box(cell, METAL[1], x - 0.16, y - 0.145, x + 0.16, y + 0.145)
                via(cell, 1, x, y)
                if side is away:
                    span(cell, METAL[2], x - 0.10, x + 0.10, y, away(FAR_TRACKS["seg"]))
                    y = away(FAR_TRACKS["seg"])
                taps.setdefault((net, y, 2), []).append(x)

    # Fill the implant across the centre gap
    box(cell, PSD, -STRIP_GAP / 2 - width - 0.18, min(edge, back) - 0.30, STRIP_GAP / 2 + width + 0.18,
        max(edge, back) + 0.30)
    return width + STRIP_GAP / 2


def mirror_array(block, bottom):
    """Ntap, rows 1 and 2 about their da track, ntap, rows 3 and 4 about their db track, ntap. Returns the top edge
    and the outer x of the strips."""
    taps = {}
    half = 0.0
    y = block.tap("ntap1", bottom, -19.0, 19.0, "vdda") - 0.5
    for first, second in (MIRROR_ROWS[0:2], MIRROR_ROWS[2:4]):
        near_edge = y + TAP_OFFSET + 0.40
        half = max(half, mirror_row(block, near_edge, 1, first[3], first[0], first[1], first[2], taps))
        far_edge = near_edge + CHANNEL
        half = max(half, mirror_row(block, far_edge, -1, second[3], second[0], second[1], second[2], taps))
        y = far_edge + 0.40 + TAP_OFFSET
        y = block.tap("ntap1", y - 0.5, -19.0, 19.0, "vdda") - 0.5
    for (net, track_y, level), xs in taps.items():
        block.track(net, track_y, min(xs), max(xs), level)
    block.spines.update({"da": -half - SPINE_GAP, "db": half + SPINE_GAP})
    return y + 0.5


def ota(library):
    block = Block("ota", library, upper=UPPER)
    nmos_dummy = Mos("nmos", "2u", "1u", "vss", ["vss", "vss"])
    y = 0.0

    # Tail M0 between the fixed sinks M7 and M8
    y = block.tap("ptap1", y, -19.0, 19.0, "vss") + 0.75
    tail_row = [Mos("nmos", "1u", "1u", "vss", ["vss", "vss"]), Mos("nmos", "1u", "1u", "vbn", ["vss", "yp"]),
                Mos("nmos", "16u", "1u", "vbn", ["vss", "tail"] * 8 + ["vss"], ng=16),
                Mos("nmos", "1u", "1u", "vbn", ["yn", "vss"]), Mos("nmos", "1u", "1u", "vss", ["vss", "vss"])]
    top = block.row(y, tail_row, 0.4, ["vbn", "vss"], ["vss", "tail", "yp", "yn"])

    # Input pair, two rows in common centroid: a is M1 (inp, da), b is M2 (inn, db)
    y = block.tap("ptap1", top + 0.40, -19.0, 19.0, "vss") + 0.75
    for pattern, columns in (("abbaabba", ["da", "tail", "vss", "db"]), ("baabbaab", ["db", "tail", "vss", "da"])):
        devices = [nmos_dummy]
        for k, side in enumerate(pattern):
            gate, drain = ("inp", "da") if side == "a" else ("inn", "db")
            devices.append(Mos("nmos", "2u", "1u", gate, ["tail", drain] if k < 4 else [drain, "tail"]))
        devices.append(nmos_dummy)
        top = block.row(y, devices, 0.3, ["inp", "vss", "inn"], columns)
        y = top + 0.26

    # Output cascodes M7C M8C and steered sinks M7S M8S
    y = block.tap("ptap1", y + 0.14, -19.0, 19.0, "vss") + 0.75
    devices = [Mos("nmos", "8u", "2u", "vbnc", ["yp", "outp"] * 2 + ["yp"], ng=4),
               Mos("nmos", "4u", "2u", "vcmfb", ["vss", "yp"] * 2 + ["vss"], ng=4),
               Mos("nmos", "4u", "2u", "vcmfb", ["vss", "yn"] * 2 + ["vss"], ng=4),
               Mos("nmos", "8u", "2u", "vbnc", ["yn", "outn"] * 2 + ["yn"], ng=4)]
    top = block.row(y, devices, 0.6, ["vbnc", "vcmfb"], ["yp", "outp", "vss", "outn", "yn"])

    # Segment gate switches and trim inverters, NMOS half
    devices = []
    for bit in (2, 1, 0):
        devices.append(Mos("nmos", "0.3u", "0.13u", f"trim{bit}", [f"ga{bit}", "db"]))
    for bit in (0, 1, 2):
        devices.append(Mos("nmos", "0.3u", "0.13u", f"trim{bit}", [f"trim{bit}b", "vss"]))
    for bit in (0, 1, 2):
        devices.append(Mos("nmos", "0.3u", "0.13u", f"trim{bit}", ["da", f"gb{bit}"]))
    switch_columns = ["da", "gb2", "gb1", "gb0", "trim0b", "trim1b", "trim2b", "ga0", "ga1", "ga2", "db"]
    y = block.tap("ptap1", top + 0.40, -19.0, 19.0, "vss") + 0.75
    top = block.row(y, devices, 0.5, ["trim0", "trim1", "trim2"], [*switch_columns[:7], "vss", *switch_columns[7:]])
    y = block.tap("ptap1", top + 0.40, -19.0, 19.0, "vss") + 0.40

    # Segment gate switches, pull-ups and trim inverters, PMOS half
    well_bottom = y + 1.6
    y = block.tap("ntap1", well_bottom + 0.8, -19.0, 19.0, "vdda") + 0.75
    devices = []
    for bit in (2, 1, 0):
        devices += [Mos("pmos", "0.3u", "0.13u", f"trim{bit}", [f"ga{bit}", "vdda"]),
                    Mos("pmos", "0.3u", "0.13u", f"trim{bit}b", [f"ga{bit}", "db"])]
    for bit in (0, 1, 2):
        devices.append(Mos("pmos", "0.6u", "0.13u", f"trim{bit}", [f"trim{bit}b", "vdda"]))
    for bit in (0, 1, 2):
        devices += [Mos("pmos", "0.3u", "0.13u", f"trim{bit}b", ["da", f"gb{bit}"]),
                    Mos("pmos", "0.3u", "0.13u", f"trim{bit}", ["vdda", f"gb{bit}"])]
    top = block.row(y, devices, 0.45, ["trim0", "trim1", "trim2", "trim0b", "trim1b", "trim2b"],
                    [*switch_columns[:7], "vdda", *switch_columns[7:]][::-1])

    # Output cascodes M5C M6C
    devices = [Mos("pmos", "8u", "0.5u", "vbpc", ["xp", "outp"] * 2 + ["xp"], ng=4),
               Mos("pmos", "8u", "0.5u", "vbpc", ["xn", "outn"] * 2 + ["xn"], ng=4)]
    top = block.row(top + 1.0, devices, 1.0, ["vbpc"], ["outp", "xp", "xn", "outn"])

    # Mirror, output, boost and segment fingers
    y = mirror_array(block, top + 0.60)
    well_top = y + 0.8

    # Draw one well over every PMOS row
    box(block.cell, NWELL, -20.0, well_bottom, 20.0, well_top)

    # Trunks, a-side nets on the left and b-side nets on the right; a segment gate beside the node it follows
    left = "vss vdda tail xp outp yp inp gb0 gb1 gb2 trim0 trim1 trim2 vbn".split()
    right = "vss vdda tail xn outn yn inn ga0 ga1 ga2 trim0b trim1b trim2b vbnc vbpc vcmfb".split()
    columns = {}
    for net, x in block.columns(-19.4, left, -1).items():
        columns.setdefault(net, []).append(x)
    for net, x in block.columns(19.4, right, 1).items():
        columns.setdefault(net, []).append(x)
    block.connect(columns)
    block.labels(OTA_PORTS + ["da", "db", "tail", "xp", "xn", "yp", "yn"])
    return block


# CMFB resistor stripes, left half from the outer end: a and b are the sense pair (outp, outn), c and d the reference
# pair (vrefp, vrefn); the right half is the mirror with a and b, c and d swapped
STRIPES_LEFT = "abcd" * 9 + "ac"
STRIPE_LENGTH = 39.0
STRIPE_PITCH = 0.68
RESISTORS = {"a": ("outp", "sense"), "b": ("outn", "sense"), "c": ("vrefp", "ref"), "d": ("vrefn", "ref")}
CMFB_PORTS = "outp outn vrefp vrefn vcmfb vbn vdda vss".split()

# CMFB capacitor units from the bottom: the sense pair in the left column and the reference pair in the right one
CAP_WIDTH, CAP_HEIGHT, CAP_PITCH = 11.3, 5.65, 6.7
CAP_COLUMNS = [("sense", ["outp", "outn", "outn", "outp"]), ("ref", ["vrefp", "vrefn", "vrefn", "vrefp"])]


def resistors(block, x0, y0):
    """Series stripes of rhigh, interleaved, each resistor's stripes joined end to end on its own M2 jumper track."""
    swap = {"a": "b", "b": "a", "c": "d", "d": "c"}
    order = STRIPES_LEFT + "".join(swap[name] for name in reversed(STRIPES_LEFT))
    pcell = block.library.get("rhigh", w="0.5u", l=f"{STRIPE_LENGTH:g}u", b="0")
    for k in range(len(order)):
        block.place(pcell, x0 + k * STRIPE_PITCH, y0)
    x1 = x0 + (len(order) - 1) * STRIPE_PITCH

    # Merge the stripes' implant, salicide block and extraction block, whose gaps would be under the minimum space
    for layer in (PSD, NSD, EXTBLOCK):
        box(block.cell, layer, x0 - 0.18, y0 - 0.61, x1 + 0.68, y0 + STRIPE_LENGTH + 0.61)
    box(block.cell, SALBLOCK, x0 - 0.20, y0, x1 + 0.70, y0 + STRIPE_LENGTH)

    bottom = {name: y0 - 1.0 - k * TRACK_PITCH for k, name in enumerate("abcd")}
    top = {name: y0 + STRIPE_LENGTH + 1.0 + k * TRACK_PITCH for k, name in enumerate("abcd")}
    for k, (start, end) in enumerate(RESISTORS.values()):
        bottom[start] = y0 - 1.0 - (4 + k) * TRACK_PITCH
    top["sense"] = y0 + STRIPE_LENGTH + 1.0 + 4 * TRACK_PITCH
    top["ref"] = y0 + STRIPE_LENGTH + 1.0 + 5 * TRACK_PITCH

    def stub(x, upper, y):
        head = y0 + STRIPE_LENGTH + 0.28 if upper else y0 - 0.28
        vwire(block.cell, 1, x, min(head, y) - VIA_PAD / 2 * (not upper), max(head, y) + VIA_PAD / 2 * upper, DIFF_STUB)
        via(block.cell, 1, x, y)

    for name, (start, end) in RESISTORS.items():
        xs = [x0 + 0.25 + k * STRIPE_PITCH for k, each in enumerate(order) if each == name]
        if name in "bd":
            xs.reverse()

        # Feed the first stripe from below and leave the last one at the top
        stub(xs[0], False, bottom[start])
        block.track(start, bottom[start], xs[0], xs[0])
        stub(xs[-1], True, top[end])
        block.track(end, top[end], xs[-1], xs[-1])

        # Join stripes k and k + 1 at the top for even k and at the bottom for odd k
        for k in range(len(xs) - 1):
            upper = k % 2 == 0
            y = top[name] if upper else bottom[name]
            stub(xs[k], upper, y)
            stub(xs[k + 1], upper, y)
            left, right = sorted((xs[k], xs[k + 1]))
            hwire(block.cell, 2, left - VIA_PAD / 2, right + VIA_PAD / 2, y, TRACK_WIDTH)
    return x1 + 0.7, top["ref"] + TRACK_WIDTH / 2


def capacitors(block, x0, y0):
    """cap_cmim units in two columns, top plates led out sideways on TopMetal1, bottom plates tapped below."""
    pcell = block.library.get("cmim", w=f"{CAP_WIDTH}u", l=f"{CAP_HEIGHT}u")
    for column, (bottom_net, top_nets) in enumerate(CAP_COLUMNS):
        x = x0 + column * (CAP_WIDTH + 2.5)
        outward = -1 if column == 0 else 1
        edge = x if column == 0 else x + CAP_WIDTH
        for k, net in enumerate(top_nets):
            y = y0 + k * CAP_PITCH
            block.place(pcell, x, y)

            # Lead the top plate out to a TopVia1 beside the bottom plate, then down to Metal4
            centre = y + CAP_HEIGHT / 2
            island = edge + outward * 1.21
            box(block.cell, TOPMETAL1, edge - outward * 0.2, centre - 0.82, edge + outward * 1.84, centre + 0.82)
            box(block.cell, TOPVIA1, island - 0.21, centre - 0.21, island + 0.21, centre + 0.21)
            box(block.cell, METAL[5], island - 0.31, centre - 0.31, island + 0.31, centre + 0.31)
            via(block.cell, 4, island, centre)
            block.track(net, centre, island, island, level=4)

        # Tap the bottom plate through a Metal5 tab under the column, each column on its own Metal4 line
        tab = x + 0.5 if column == 0 else x + CAP_WIDTH - 2.5
        line = y0 - 1.4 - column * 0.8
        box(block.cell, METAL[5], tab, line - 0.5, tab + 2.0, y0 - 0.5)
        for dx in (0.5, 1.5):
            via(block.cell, 4, tab + dx, line)
        block.track(bottom_net, line, tab + 0.5, tab + 1.5, level=4)
    return x0 + 2 * CAP_WIDTH + 2.5 + 1.84


def cmfb(library):
    block = Block("cmfb", library)
    centre = -16.0
    x0, x1 = centre - 15.5, centre + 15.5

    # Tail XMC0, bleed XMC7 and output diode XMC6
    y = block.tap("ptap1", 0.0, x0, x1, "vss") + 0.75
    devices = [Mos("nmos", "1.8u", "2u", "vcmfb", ["vss", "vcmfb", "vss"], ng=2),
               Mos("nmos", "2u", "1u", "vbn", ["vss", "vcmfb", "vss"], ng=2),
               Mos("nmos", "8u", "1u", "vbn", ["vss", "ct"] * 4 + ["vss"], ng=8)]
    top = block.row(y, devices, 0.6, ["vbn", "vcmfb"], ["vss", "ct", "vcmfb"], centre)

    # Error pair XMC1 XMC2 in common centroid, a finger each, with dummies
    dummy = Mos("nmos", "2u", "2u", "vss", ["vss", "vss"])
    devices = [dummy]
    for k, side in enumerate("abbabaab"):
        gate, drain = ("sense", "d1") if side == "a" else ("ref", "d2")
        devices.append(Mos("nmos", "2u", "2u", gate, ["ct", drain] if k < 4 else [drain, "ct"]))
    devices.append(dummy)
    top = block.row(top + 0.26, devices, 0.3, ["sense", "ref", "vss"], ["ct", "d1", "d2", "vss"], centre)
    y = block.tap("ptap1", top + 0.40, x0, x1, "vss") + 0.40

    # Diode loads XMC3 XMC4 and output mirror XMC5
    well_bottom = y + 1.6
    devices = [Mos("pmos", "2u", "0.5u", "d1", ["vdda", "vcmfb", "vdda"], ng=2),
               Mos("pmos", "2u", "0.5u", "d1", ["vdda", "d1", "vdda"], ng=2),
               Mos("pmos", "2u", "0.5u", "d2", ["vdda", "d2", "vdda"], ng=2)]
    top = block.row(well_bottom + 0.8, devices, 0.6, ["d1", "d2"], ["vdda", "d1", "d2", "vcmfb"], centre)
    y = block.tap("ntap1", top + 0.60, x0, x1, "vdda")
    box(block.cell, NWELL, x0 - 0.5, well_bottom, x1 + 0.5, y + 1.8)

    # Capacitors beside the transistors, resistors above both
    right = capacitors(block, 2.5, 1.5)
    cap_top = 1.5 + 3 * CAP_PITCH + CAP_HEIGHT + 0.6
    resistor_right, _ = resistors(block, x0, max(y + 1.0, cap_top) + 1.0 + 7 * TRACK_PITCH + 0.6)

    left = ["vss", "vdda", "outp", "outn", "sense", "ref", "vcmfb", "vbn", "ct", "d1", "d2"]
    columns = {net: [x] for net, x in block.columns(x0 - 0.4, left, -1).items()}
    for net, x in block.columns(max(right, resistor_right) + 0.4, ["ref", "vrefp", "vrefn"], 1).items():
        columns.setdefault(net, []).append(x)
    block.connect(columns)
    block.labels(CMFB_PORTS + ["sense", "ref"])
    return block


if __name__ == "__main__":
    draw("Draw the OTA and CMFB layouts from the kit's PCells.", ota, cmfb)
