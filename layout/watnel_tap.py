# Watnel bias tap layout

import sys

import parts

CELL = "watnel_tap"
PORTS = ["vdd", "vss", "range", "nbias", "ncasc", "ib_tail", "ib_leak", "ib_schmitt", "ib_oneshot"]

# The lines from the reference and the supplies leave at the upper edge, beside
# the NMOS row, and the outputs and range at the lower edge. The channel
# mirrors the tap, so that its upper edge faces the bias block.
EXITS = {"nbias": "up", "ncasc": "up", "vdd": "up", "vss": "up", "range": "down",
         "ib_tail": "down", "ib_leak": "down", "ib_schmitt": "down", "ib_oneshot": "down"}

# name, model, W, L, drain, gate, source; the body is vss for nfets and vdd for pfets
DEVICES = """
XCC     nfet      2    4   pcascode    ncasc     turnmid
XC0     nfet      4    16  turnmid     nbias     vss
XLC0    pfet_lvt  2    4   ib_leak     pcascode  leakmid
XL0     pfet_lvt  1    20  leakmid     pmirror   vdd
XLSW    nfet      1    8   leakhigh    range     ib_leak
"""

# repeated units: name prefix, numbers, model, W, L, drain, gate, source
UNITS = [
    ("XT", range(5), "nfet", 4, 16, "tailmid", "nbias", "vss"),
    ("XTC", range(5), "nfet", 2, 4, "ib_tail", "ncasc", "tailmid"),
    ("XD", range(10), "pfet_lvt", 1, 20, "pmirror", "pmirror", "vdd"),
    ("XDC", range(10), "pfet_lvt", 2, 4, "pcascode", "pcascode", "pmirror"),
    ("XL", range(1, 10), "pfet_lvt", 1, 20, "leaknine", "pmirror", "vdd"),
    ("XLC", range(1, 10), "pfet_lvt", 2, 4, "leakhigh", "pcascode", "leaknine"),
    ("XS", range(10), "pfet_lvt", 1, 20, "schmittmid", "pmirror", "vdd"),
    ("XSC", range(10), "pfet_lvt", 2, 4, "ib_schmitt", "pcascode", "schmittmid"),
    ("XO", range(5), "pfet_lvt", 1, 20, "oneshotmid", "pmirror", "vdd"),
    ("XOC", range(5), "pfet_lvt", 2, 4, "ib_oneshot", "pcascode", "oneshotmid"),
]


def pmos_rows():
    """The diode and output units as one array of five rows, each mirrored
    about its one-shot unit. The diode, leak and Schmitt units trade places
    from row to row, so each sits at the outer, middle and inner places alike
    and every output's centroid is the diode's. The fixed leak unit XL0 takes
    the inner place of the middle row, nearest the array's centre."""
    orders = [("XD", "XL", "XS"), ("XL", "XS", "XD"), ("XS", "XD", "XL"),
              ("XD", "XL", "XS"), ("XL", "XS", "XD")]
    numbers = {"XD": iter(range(10)), "XL": iter([1, 2, 3, 4, 0, 5, 6, 7, 8, 9]), "XS": iter(range(10))}
    rows = []
    for index, order in enumerate(orders):
        left = [f"{prefix}{next(numbers[prefix])}" for prefix in order]
        right = [f"{prefix}{next(numbers[prefix])}" for prefix in reversed(order)]
        rows.append([["dummy"] + left + [f"XO{index}"] + right + ["dummy"]])
    return rows


# Cascodes of the PMOS outputs, each output's beside the others of its net,
# with the diode's in the middle
PMOS_CASCODES = (["dummy"] + [f"XLC{number}" for number in range(1, 10)] + ["XLC0"]
                 + [f"XSC{number}" for number in range(5)] + [f"XDC{number}" for number in range(10)]
                 + [f"XSC{number}" for number in range(5, 10)] + [f"XOC{number}" for number in range(5)]
                 + ["dummy"])

# The turn unit XC0 among the tail units, and their cascodes beside them in
# the same order
TAIL = ["dummy", "XT0", "XT1", "XC0", "XT2", "XT3", "XT4", "dummy"]
TAIL_CASCODES = ["XTC0", "XTC1", "XCC", "XTC2", "XTC3", "XTC4"]

# Rows from the bottom up, each a list of groups placed left to right. The
# PMOS rows run the full width, so the trunks that pass them take the side
# lanes.
ROWS = pmos_rows() + [
    [PMOS_CASCODES],
    [TAIL, TAIL_CASCODES, ["XLSW"]],
]


def devices():
    table = {}
    for line in DEVICES.strip().splitlines():
        name, model, w, l, drain, gate, source = line.split()
        table[name] = (model, float(w), float(l), drain, gate, source, parts.rail(model))
    for prefix, numbers, model, w, l, drain, gate, source in UNITS:
        for number in numbers:
            table[f"{prefix}{number}"] = (model, w, l, drain, gate, source, parts.rail(model))
    return table


def main(out_folder):
    table = devices()
    parts.check_placed(CELL, ROWS, table)
    floor = parts.LaneFloor(CELL, PORTS, exits=EXITS)
    print(f"{CELL}: {len(table)} devices")

    parts.add_rows(floor, ROWS, table)
    floor.build().write(out_folder)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
