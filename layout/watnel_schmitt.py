# Watnel Schmitt trigger layout

import sys

import parts

CELL = "watnel_schmitt"
PORTS = ["vdd", "vss", "vmem", "ib_schmitt", "fire"]

# name, model, W, L, drain, gate, source; the body is vss for nfets and vdd for pfets
DEVICES = """
XMN0    nfet      2     4    ib_schmitt  ib_schmitt  vss
XMN1    nfet      2     16   pbias       ib_schmitt  vss
XMP0    pfet_lvt  2     16   pbias       pbias       vdd
XMI1    nfet_lvt  0.42  20   sense       vmem        input
XMI2    nfet_lvt  0.42  20   input       vmem        shift
XMD1    nfet_lvt  0.42  20   shift       shift       diode
XMD2    nfet_lvt  0.42  20   diode       shift       vss
XMPL    pfet_lvt  8     16   sense       pbias       vdd
XMH     nfet      0.5   2    sense       ib_schmitt  hyst
XMS     nfet      0.42  0.5  hyst        gain        vss
XMGS    pfet_lvt  8     4    gsupply     pbias       vdd
XMG     pfet      0.42  0.5  gain        sense       gsupply
XMGN    nfet      2     4    gain        ib_schmitt  vss
XMA2    pfet      0.42  0.5  firebar     gain        vdd
XMA3    nfet      0.42  0.5  firebar     gain        inv1n
XMA4    nfet      8     4    inv1n       ib_schmitt  vss
XMB1    pfet_lvt  10    4    inv2p       pbias       vdd
XMB2    pfet      0.42  0.5  fire        firebar     inv2p
XMB3    nfet      0.42  0.5  fire        firebar     vss
"""

# Wide starving sources are drawn as fingers of the W = 2, L = 4 unit, which
# LVS merges back into the schematic's device.
FINGERS = {"XMA4": 4, "XMGS": 4, "XMB1": 5}

# The input and diode stacks set the threshold, so their halves are
# interleaved A B B A around one centroid, between two dummies.
THRESHOLD = ["dummy", "XMI1", "XMD1", "XMD2", "XMI2", "dummy"]

# ib_schmitt mirror: the reference between the gain sink and the pbias leg
NMIRROR = ["dummy", "XMGN", "XMN0", "XMN1", "dummy"]

# pbias mirror: the diode beside the comparator load, between the starving fingers
PMIRROR = ["dummy", "XMGS/1", "XMGS/2", "XMPL", "XMP0", "XMGS/3", "XMGS/4", "dummy"]

# gain, which swings rail to rail, and sense never run side by side (review
# L5). In the middle row every gain pin lies left of every sense pin: the gain
# sink XMGN, the hysteresis switch XMS, then XMG, whose drain (gain) is drawn
# on its left and joined on met2 at the height of its diffusion straight to
# the gain trunk, so that only its gate stub (sense) rises to the channel, and
# then the hysteresis source XMH and the load XMPL on sense, so the two nets'
# spans in the channel above that row do not overlap. In every channel that
# it enters, sense takes the top track over a vss shield track that runs its
# whole length, so that no other channel track runs beside it either.
GAIN_STAGE = ("gain", ["XMG"])

# Rows from the bottom up, each a list of groups placed left to right. The
# inverters take the top row of their own, because fire, firebar and their
# starved supplies kick sense through any wire that runs beside it, and on
# the way down that kick makes fire chatter.
ROWS = [
    [THRESHOLD],
    [NMIRROR, ["XMS"], GAIN_STAGE, ["XMH"], PMIRROR],
    [[f"XMA4/{number}" for number in range(1, 5)],
     ["XMA3", "XMB3"],
     ["XMA2", "XMB2"],
     [f"XMB1/{number}" for number in range(1, 6)]],
]


# start-up capacitors on gain and sense, top plate first, each at its x in
# its own row: gain's at the left end and sense's near sense's devices, far
# from it
MIM = {"XCG": (4, 4, "gain", "vss"), "XCS": (4, 4, "sense", "vdd")}
MIM_X = {"XCG": 0.8, "XCS": 60.0}


def draw_capacitor(canvas, base, row):
    """The start-up capacitors in their own row; returns the top."""
    top = base
    for name, x in MIM_X.items():
        top = max(top, parts.draw_mim(canvas, x, base, *MIM[name], row)[1])
    return top


def devices():
    table = {}
    for line in DEVICES.strip().splitlines():
        name, model, w, l, drain, gate, source = line.split()
        table[name] = (model, float(w), float(l), drain, gate, source, parts.rail(model))
    return table


# The gate stub of XMG steps left over its drain this far above the drain's
# met1, and rises there, away from the source's stub.
GATE_STEP_CLEAR = 1.0


def draw_gain_stage(canvas, units, x, base, row):
    """XMG with its drain on gain as the left column and its source on
    gsupply as the right one (source and drain are alike to LVS). The drain
    does not rise: it joins the gain trunk on met2 at the middle of the
    diffusion, below the gate contact, so only the gate's stub (sense) and the
    source's rise to the channel. The gate's stub steps left, over the drain
    and GATE_STEP_CLEAR above its met1, and rises clear of the source's stub.
    Returns the right edge and the top."""
    name, model, w, l, drain, gate, source, body = units[0]
    local = parts.Row()
    right, edge = parts.draw_group(canvas, [(name, model, w, l, source, gate, drain, body)], x, base, local)
    (left_net, left_x, start, _), (gate_net, gate_x, gate_start, _), source_pin, *taps = local.pins
    height = base + w / 2
    canvas.box("met1", left_x - parts.STUB / 2, start, left_x + parts.STUB / 2, height + 0.16)
    parts.via1(canvas, left_x, height)
    row.pin(left_net, left_x, height, "side")

    # the body's stub rises at x - 0.5, and met1 keeps 0.14 from it, via1 pads
    # (0.26 wide) included
    step_x = x - 0.5 + 0.13 + 0.14 + 0.13
    step_y = height + 0.16 + GATE_STEP_CLEAR + parts.STUB / 2
    canvas.box("met1", gate_x - parts.STUB / 2, gate_start, gate_x + parts.STUB / 2, step_y + parts.STUB / 2)
    canvas.box("met1", step_x - parts.STUB / 2, step_y - parts.STUB / 2, gate_x + parts.STUB / 2, step_y + parts.STUB / 2)
    row.pin(gate_net, step_x, step_y - parts.STUB / 2)
    for pin in [source_pin, *taps]:
        row.pin(*pin)
    return right, edge


# groups that this block draws itself
DRAWERS = {"gain": lambda canvas, group, x, base, row: draw_gain_stage(canvas, group[1], x, base, row)}


def add_rows(floor, table):
    """Add each row to the floor, from the bottom up."""
    for groups in ROWS:
        resolved = [("gain", parts.resolve(group[1], table, FINGERS)) if group[0] == "gain"
                    else parts.resolve(group, table, FINGERS) for group in groups]
        floor.add(lambda canvas, base, row, resolved=resolved: parts.draw_row(canvas, resolved, 0.8, base, row, DRAWERS))


def main(out_folder):
    table = devices()
    placed = [[group[1] if group[0] == "gain" else group for group in groups] for groups in ROWS]
    parts.check_placed(CELL, placed, table, FINGERS, others=MIM)
    floor = parts.ShieldedFloor(CELL, PORTS, shielded=["sense"])
    print(f"{CELL}: {len(table)} devices")

    add_rows(floor, table)
    floor.add(draw_capacitor)
    floor.build().write(out_folder)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
