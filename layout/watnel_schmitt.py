# Watnel Schmitt trigger layout

import sys

import parts

CELL = "watnel_schmitt"
PORTS = ["vdd", "vss", "vmem", "ib_schmitt", "fire"]

# name, model, W, L, drain, gate, source; the body is vss for nfets and vdd for pfets
DEVICES = """
XMN0    nfet      2     4    ib_schmitt  ib_schmitt  vss
XMN1    nfet      0.5   4    pbias       ib_schmitt  vss
XMP0    pfet_lvt  0.5   4    pbias       pbias       vdd
XMI1    nfet_lvt  0.42  20   sense       vmem        input
XMI2    nfet_lvt  0.42  20   input       vmem        shift
XMD1    nfet_lvt  0.42  20   shift       shift       diode
XMD2    nfet_lvt  0.42  20   diode       shift       vss
XMPL    pfet_lvt  2     4    sense       pbias       vdd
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

# Rows from the bottom up, each a list of groups placed left to right. The
# inverters take the top row of their own, because fire, firebar and their
# starved supplies kick sense through any wire that runs beside it, and on
# the way down that kick makes fire chatter.
ROWS = [
    [THRESHOLD],
    [NMIRROR, ["XMH", "XMS"], ["XMG"], PMIRROR],
    [[f"XMA4/{number}" for number in range(1, 5)],
     ["XMA3", "XMB3"],
     ["XMA2", "XMB2"],
     [f"XMB1/{number}" for number in range(1, 6)]],
]


# start-up capacitor on gain, top plate first
MIM = {"XCG": (4, 4, "gain", "vss")}


def draw_capacitor(canvas, base, row):
    """The start-up capacitor at the left end of its own row; returns the top."""
    _, top = parts.draw_mim(canvas, 0.8, base, *MIM["XCG"], row)
    return top


def devices():
    table = {}
    for line in DEVICES.strip().splitlines():
        name, model, w, l, drain, gate, source = line.split()
        table[name] = (model, float(w), float(l), drain, gate, source, parts.rail(model))
    return table


def main(out_folder):
    table = devices()
    parts.check_placed(CELL, ROWS, table, FINGERS, others=MIM)
    floor = parts.Floor(CELL, PORTS)
    print(f"{CELL}: {len(table)} devices")

    parts.add_rows(floor, ROWS, table, FINGERS)
    floor.add(draw_capacitor)
    floor.build().write(out_folder)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
