# Bias generator layout

from rows import Block, Mos, NWELL, box, draw, row

PORTS = "ibias vbnc vbpc iref_sink vdda vss".split()
HALF_WIDTH = 13.0

# NMOS units, 1u/1u, from the left: B0 is XMB0 and R1 XMR1, whose fingers share one centroid; B1 (XMB1, 1.1u wide) and
# B2 (XMB2) sit either side of it, and XMRA, whose gate is rx, at the end
UNITS = "B0 R1 B0 B1 B0 B2 B0 R1 B0 RA".split()
UNIT = {"B0": ("1u", "ibias", "ibias"), "R1": ("1u", "ibias", "rx"), "B1": ("1.1u", "ibias", "vbpx"),
        "B2": ("1u", "ibias", "vbpc"), "RA": ("1u", "rx", "rg")}

# PMOS mirror on rp, 1u long, from the left: XMRL, then XMRS between the two fingers of XMRP
MIRROR = "RL RP RS RP".split()
FINGER = {"RP": ("2u", "rpx"), "RS": ("2u", "rsx"), "RL": ("1u", "rlx")}

# Trunks: ibias and the sink reference on the left, away from vdda on the right
LEFT = "vss ibias iref_sink rx vbpx rg vbnc".split()
RIGHT = "vdda vbpc vbp rp rpx rsx rlx".split()


def bias(library):
    block = Block("bias", library)

    # NMOS units
    # Give every unit its own diffusion, source toward the row's centre, and a dummy at each end.
    y = block.tap("ptap1", 0.0, -HALF_WIDTH, HALF_WIDTH, "vss") + 0.75
    dummy = Mos("nmos", "1u", "1u", "vss", ["vss", "vss"])
    devices = [dummy]
    for k, name in enumerate(UNITS):
        w, gate, drain = UNIT[name]
        devices.append(Mos("nmos", w, "1u", gate, [drain, "vss"] if k < len(UNITS) / 2 else ["vss", drain]))
    devices.append(dummy)
    top = row(block, y, devices, 0.3, ["ibias", "rx", "vss"], ["vss", "ibias", "rx", "vbpx", "vbpc", "rg"], 0.0)

    # NMOS cascodes XMB1C and XMR1C, vbnc diode XMBNC
    devices = [Mos("nmos", "1u", "0.5u", "vbpc", ["vbp", "vbpx"]),
               Mos("nmos", "1u", "0.5u", "rg", ["rx", "rp"]),
               Mos("nmos", "0.3u", "4u", "vbnc", ["vbnc", "vss"])]
    top = row(block, top + 0.26, devices, 0.6, ["vbpc", "rg", "vbnc"], ["vbp", "vbpx", "rx", "rp", "vbnc", "vss"],
              0.0)
    y = block.tap("ptap1", top + 0.40, -HALF_WIDTH, HALF_WIDTH, "vss") + 0.40

    # PMOS cascodes on vbpc
    # XMRPC's two fingers about XMRSC, then XMRLC, the start-up trickle XMRU and the diode XMBPC.
    well_bottom = y + 1.6
    devices = [Mos("pmos", "2u", "0.5u", "vbpc", ["rpx", "rp"]),
               Mos("pmos", "4u", "1u", "vbpc", ["rsx", "iref_sink"]),
               Mos("pmos", "2u", "0.5u", "vbpc", ["rp", "rpx"]),
               Mos("pmos", "1u", "0.5u", "vbpc", ["rlx", "rg"]),
               Mos("pmos", "0.15u", "3u", "vbpc", ["rg", "vdda"]),
               Mos("pmos", "0.3u", "0.7u", "vbpc", ["vdda", "vbpc"])]
    top = row(block, well_bottom + 0.8, devices, 0.6, ["vbpc"],
              ["rp", "rpx", "iref_sink", "rsx", "rlx", "rg", "vdda", "vbpc"], 0.0)

    # PMOS mirrors on rp and vbp
    # The rp mirror, then XMBN and the diode XMBP, with a dummy at each end of both groups.
    dummy = Mos("pmos", "2u", "1u", "vdda", ["vdda", "vdda"])
    devices = [dummy]
    for k, name in enumerate(MIRROR):
        w, drain = FINGER[name]
        devices.append(Mos("pmos", w, "1u", "rp", ["vdda", drain] if k % 2 == 0 else [drain, "vdda"]))
    devices += [dummy, Mos("pmos", "2u", "1u", "vbp", ["vdda", "vbnc"]),
                Mos("pmos", "2u", "1u", "vbp", ["vbp", "vdda"]), dummy]
    top = row(block, top + 0.26, devices, 0.3, ["rp", "vbp", "vdda"], ["vdda", "rpx", "rsx", "rlx", "vbnc", "vbp"],
              0.0)
    y = block.tap("ntap1", top + 0.60, -HALF_WIDTH, HALF_WIDTH, "vdda")
    box(block.cell, NWELL, -HALF_WIDTH - 0.5, well_bottom, HALF_WIDTH + 0.5, y + 0.5)

    # Trunks and labels
    columns = {net: [x] for net, x in block.columns(-HALF_WIDTH - 0.4, LEFT, -1).items()}
    columns.update({net: [x] for net, x in block.columns(HALF_WIDTH + 0.4, RIGHT, 1).items()})
    block.connect(columns)
    block.labels(PORTS)
    return block


if __name__ == "__main__":
    draw("Draw the bias generator layout from the kit's PCells.", bias)
