# Watnel bias block layout

import sys

import parts

CELL = "watnel_bias"
PORTS = ["vdd", "vss", "trim4", "trim3", "trim2", "trim1", "trim0", "nbias", "ncasc"]
PROBED = ["ngate", "pgate"]

# every port leaves at the upper edge, which faces the taps
EXITS = {port: "up" for port in PORTS}

# name, model, W, L, drain, gate, source; the body is vss for nfets and vdd for pfets
DEVICES = """
XMN1    nfet      4    8   ngate       ngate     vss
XMN2A   nfet      4    8   pgate       ngate     rtop
XMN2B   nfet      4    8   pgate       ngate     rtop
XMN2C   nfet      4    8   pgate       ngate     rtop
XMN2D   nfet      4    8   pgate       ngate     rtop
XMP1A   pfet_lvt  2    8   pgate       pgate     vdd
XMP1B   pfet_lvt  2    8   pgate       pgate     vdd
XMP1C   pfet_lvt  2    8   pgate       pgate     vdd
XMP1D   pfet_lvt  2    8   pgate       pgate     vdd
XMP1E   pfet_lvt  2    8   pgate       pgate     vdd
XMP1F   pfet_lvt  2    8   pgate       pgate     vdd
XMP1G   pfet_lvt  2    8   pgate       pgate     vdd
XMP1H   pfet_lvt  2    8   pgate       pgate     vdd
XMP2A   pfet_lvt  2    8   ngate       pgate     vdd
XMP2B   pfet_lvt  2    8   ngate       pgate     vdd
XMP2C   pfet_lvt  2    8   ngate       pgate     vdd
XMP2D   pfet_lvt  2    8   ngate       pgate     vdd
XMP2E   pfet_lvt  2    8   ngate       pgate     vdd
XMP2F   pfet_lvt  2    8   ngate       pgate     vdd
XMP2G   pfet_lvt  2    8   ngate       pgate     vdd
XMP2H   pfet_lvt  2    8   ngate       pgate     vdd
XSPULL  pfet      0.42 1   kick        vdd       vdd
XSSENSE nfet      0.42 8   kick        ngate     vss
XSKICK  nfet      0.5  4   pgate       kick      ngate
XF1     pfet_lvt  2    8   legf        pgate     vdd
XF2     pfet_lvt  2    8   legf        pgate     vdd
XF3     pfet_lvt  2    8   legf        pgate     vdd
XF4     pfet_lvt  2    8   legf        pgate     vdd
XFT1    pfet_lvt  2    8   ft1         pgate     vdd
XFT2    pfet_lvt  2    8   ft2         pgate     ft1
XFT3    pfet_lvt  2    8   legf        pgate     ft2
XFH1    pfet_lvt  2    8   fh1         pgate     vdd
XFH2    pfet_lvt  2    8   legf        pgate     fh1
XFQ1    pfet_lvt  2    8   fq1         pgate     vdd
XFQ2    pfet_lvt  2    8   fq2         pgate     fq1
XFQ3    pfet_lvt  2    8   fq3         pgate     fq2
XFQ4    pfet_lvt  2    8   legf        pgate     fq3
XB4A    pfet_lvt  2    8   leg4        pgate     vdd
XB4B    pfet_lvt  2    8   leg4        pgate     vdd
XB4C    pfet_lvt  2    8   leg4        pgate     vdd
XB4D    pfet_lvt  2    8   leg4        pgate     vdd
XB3A    pfet_lvt  2    8   leg3        pgate     vdd
XB3B    pfet_lvt  2    8   leg3        pgate     vdd
XB2     pfet_lvt  2    8   leg2        pgate     vdd
XB1A    pfet_lvt  2    8   b1mid       pgate     vdd
XB1B    pfet_lvt  2    8   leg1        pgate     b1mid
XB0A    pfet_lvt  2    8   b0mid1      pgate     vdd
XB0B    pfet_lvt  2    8   b0mid2      pgate     b0mid1
XB0C    pfet_lvt  2    8   b0mid3      pgate     b0mid2
XB0D    pfet_lvt  2    8   leg0        pgate     b0mid3
XSWF    nfet_lvt  4    0.5 legf        vdd       ncasc
XSW4    nfet_lvt  4    0.5 leg4        trim4     ncasc
XSW3    nfet_lvt  4    0.5 leg3        trim3     ncasc
XSW2    nfet_lvt  4    0.5 leg2        trim2     ncasc
XSW1    nfet_lvt  4    0.5 leg1        trim1     ncasc
XSW0    nfet_lvt  4    0.5 leg0        trim0     ncasc
"""

# repeated units of the NMOS master: name prefix, count, model, W, L, drain, gate, source
UNITS = [
    ("XM", 10, "nfet", 4, 16, "nbias", "nbias", "vss"),
    ("XMC", 10, "nfet", 2, 4, "ncasc", "ncasc", "nbias"),
]

# The core row mirrors about XB2: the diode and copy units of the PMOS mirror
# in the order A B B A, with the fixed leg's parallel units at both ends.
CORE_PMOS = ["XMP1A", "XMP2A", "XMP2B", "XMP1B", "XMP1C", "XMP2C", "XMP2D", "XMP1D"]
CORE_PMOS_2 = ["XMP1E", "XMP2E", "XMP2F", "XMP1F", "XMP1G", "XMP2G", "XMP2H", "XMP1H"]
CORE_ROW = ["dummy", "XF1", "XF2"] + CORE_PMOS + ["XB2"] + CORE_PMOS_2 + ["XF3", "XF4", "dummy"]

# The trim row mirrors about XFT2: every leg takes pairs of places at equal
# distances from the middle, so each leg's centroid is the row's. A series
# stack runs from the outer unit of a pair inwards and out again.
TRIM_PAIRS = [("XB0A", "XB0D"), ("XFQ1", "XFQ4"), ("XB4A", "XB4D"), ("XFH1", "XFH2"),
              ("XB3A", "XB3B"), ("XB1A", "XB1B"), ("XB4B", "XB4C"), ("XFT1", "XFT3"),
              ("XFQ2", "XFQ3"), ("XB0B", "XB0C")]
TRIM_ROW = (["dummy"] + [left for left, _ in TRIM_PAIRS] + ["XFT2"]
            + [right for _, right in reversed(TRIM_PAIRS)] + ["dummy"])

# The master's diode units sit between dummies, with their cascodes and the
# trim switches beside them.
MASTER = ["dummy"] + [f"XM{number}" for number in range(10)] + ["dummy"]
MASTER_CASCODES = [f"XMC{number}" for number in range(10)]
SWITCHES = ["XSWF", "XSW4", "XSW3", "XSW2", "XSW1", "XSW0"]

# Rows from the bottom up, above the reference resistor, each a list of
# groups placed left to right. A group shares one implant, well, threshold
# layer and tap; "dummy" is a unit of the group's size with every terminal on
# the rail. The PMOS rows run the full width, so the trunks that pass them
# take the side lanes.
ROWS = [
    [["dummy", "XMN2A", "XMN2B", "XMN1", "XMN2C", "XMN2D", "dummy"],
     ["XSSENSE", "XSKICK"],
     ["XSPULL"]],
    [CORE_ROW],
    [TRIM_ROW],
    [MASTER, MASTER_CASCODES, SWITCHES],
]

# The start-up kick capacitor, top plate first, beside the resistor
MIM = {"XCKICK": (10, 10, "kick", "vdd")}

# Reference resistor: four segments of l = 694 in series from rtop to vss.
# Each segment is drawn as four straight legs of 173.5 um joined by metal, so
# sixteen legs make the loop resistance. netgen merges the series legs and
# compares their total length with the schematic's.
SEGMENTS = 4
LEGS_PER_SEGMENT = 4
SEGMENT_LENGTH = 694


def devices():
    table = {}
    for line in DEVICES.strip().splitlines():
        name, model, w, l, drain, gate, source = line.split()
        table[name] = (model, float(w), float(l), drain, gate, source, parts.rail(model))
    for prefix, count, model, w, l, drain, gate, source in UNITS:
        for number in range(count):
            table[f"{prefix}{number}"] = (model, w, l, drain, gate, source, parts.rail(model))
    return table


def draw_resistor(canvas, x, base, row):
    """Serpentine of straight legs with a dummy leg at each side, and the kick
    capacitor to its right; returns the top."""
    legs = SEGMENTS * LEGS_PER_SEGMENT
    length = SEGMENT_LENGTH / LEGS_PER_SEGMENT
    body = x + parts.RES_HEAD + 0.4
    first = base + 1.0
    centres = [first + index * parts.RES_PITCH for index in range(legs + 2)]
    pads = [parts.res_leg(canvas, body, y, length) for y in centres]

    # marker, implant and contact layers over every leg
    poly_left = body - parts.RES_HEAD
    poly_right = body + length + parts.RES_HEAD
    low = centres[0] - parts.RES_WIDTH / 2
    high = centres[-1] + parts.RES_WIDTH / 2
    canvas.box("rpm", poly_left - 0.2, low - 0.46, poly_right + 0.2, high + 0.46)
    canvas.box("npc", poly_left - 0.095, low - 0.095, poly_right + 0.095, high + 0.095)

    # substrate taps below and above, tied to vss at their left ends
    taps = []
    for tap_top in (low - 0.6, high + 0.6 + parts.TAP_HEIGHT):
        middle = parts.tap_strip(canvas, x, poly_right, tap_top)
        taps.append(middle)
        parts.via1(canvas, x + 1.0, middle)
        row.pin("vss", x + 1.0, middle, "side")
    canvas.box("psdm", x - 0.2, taps[0] - 0.4, poly_right + 0.2, taps[1] + 0.4)

    # dummy legs shorted to the taps
    for leg, tap in ((0, taps[0]), (legs + 1, taps[1])):
        for pad in pads[leg]:
            canvas.box("met1", pad[0], min(tap, centres[leg]), pad[1], max(tap, centres[leg]))

    # join neighbouring legs, alternating right and left ends
    for leg in range(1, legs):
        side = 1 if leg % 2 else 0
        pad = pads[leg][side]
        canvas.box("met1", pad[0], centres[leg] - 0.125, pad[1], centres[leg + 1] + 0.125)

    # The first and last active legs end on the left, at rtop and vss. Their
    # trunks run in the lane left of the resistor, so each join ends at its head.
    for leg, net in ((1, "rtop"), (legs, "vss")):
        via_x = pads[leg][0][0] + 0.13
        parts.via1(canvas, via_x, centres[leg])
        row.pin(net, via_x, centres[leg], "side")

    # kick capacitor in the corner that the resistor leaves free
    w, l, top_net, bottom_net = MIM["XCKICK"]
    _, mim_top = parts.draw_mim(canvas, poly_right + parts.GROUP_GAP, base, w, l, top_net, bottom_net, row)
    return max(taps[1] + 0.7, mim_top)


def main(out_folder):
    table = devices()
    parts.check_placed(CELL, ROWS, table, others=MIM)
    floor = parts.LaneFloor(CELL, PORTS, PROBED, EXITS)
    print(f"{CELL}: {len(table)} devices")

    # reference resistor at the bottom, then the rows of devices
    floor.add(lambda canvas, base, row: draw_resistor(canvas, 0.8, base, row))
    parts.add_rows(floor, ROWS, table)
    floor.build().write(out_folder)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
