# Watnel shaper layout

import sys

import parts

CELL = "watnel_shaper"
PORTS = ["vdd", "vss", "vin", "vint", "ib_tail", "range", "imem"]

# nets that the headroom bench reads inside the block
PROBED = ["tail", "din", "dref"]

# name, model, W, L, drain, gate, source, body
DEVICES = """
XMPDA   pfet_lvt  10    20   dmid       ib_tail    vdd    vdd
XMPDB   pfet_lvt  10    20   ib_tail    ib_tail    dmid   vdd
XMPTA   pfet_lvt  10    20   tmid       ib_tail    vdd    vdd
XMPTB   pfet_lvt  10    20   tail       ib_tail    tmid   vdd
XMPF    pfet_lvt  1     20   fdiode     ib_tail    vdd    vdd
XMFD    nfet      4     8    fdiode     fdiode     vss    vss
XMFS    nfet      1     20   vgate      fdiode     vss    vss
XMF     nfet_lvt  40    0.5  vdd        vint       vgate  vss
XMPI1   pfet_lvt  8     16   din        vgate      tail   vin
XMPR1   pfet_lvt  8     16   dref       vgate      tail   vint
XMPR2   pfet_lvt  8     16   dref       vgate      tail   vint
XMPI2   pfet_lvt  8     16   din        vgate      tail   vin
XMNI    nfet_lvt  20    8    din        din        vss    vss
XMNC    nfet_lvt  20    8    dref       din        vss    vss
XMPK    pfet_lvt  1     20   cbias      ib_tail    vdd    vdd
XMKA    nfet      5     10   cbias      cbias      cmid   vss
XMKB    nfet      5     10   cmid       cmid       vss    vss
XMCH    nfet      4     8    imem       gate_high  outh   vss
XMNL    nfet      5     10   outl       dref       vss    vss
XMCL    nfet      0.42  8    imem       gate_low   outl   vss
XMRP    pfet      0.42  0.5  range_n    range      vdd    vdd
XMRN    nfet      0.42  0.5  range_n    range      vss    vss
XMHP    pfet_lvt  0.42  1    gate_high  range_n    cbias  vdd
XMHN    nfet      0.42  1    gate_high  range_n    vss    vss
XMLP    pfet_lvt  0.42  1    gate_low   range      cbias  vdd
XMLN    nfet      0.42  1    gate_low   range      vss    vss
"""

# repeated units: name prefix, count, model, W, L, drain, gate, source
UNITS = [
    ("XMNX", 20, "nfet", 5, 10, "dref", "dref", "vss"),
    ("XMNH", 10, "nfet", 5, 10, "outh", "dref", "vss"),
]

# Wide devices are drawn as parallel fingers of equal width, which LVS merges
# back into the schematic's device.
FINGERS = {"XMF": 8, "XMNI": 4, "XMNC": 4}


def bank_row(bank, outputs, extra):
    """Bank units with the output units spread evenly among them, the extra
    units in the middle and dummies at the ends."""
    total = len(bank) + len(outputs)
    slots = {round((index + 0.5) * total / len(outputs) - 0.5) for index in range(len(outputs))}
    bank, outputs = iter(bank), iter(outputs)
    units = [next(outputs) if slot in slots else next(bank) for slot in range(total)]
    middle = len(units) // 2
    return ["dummy"] + units[:middle] + extra + units[middle:] + ["dummy"]


def bank_rows():
    """The bank, the output units and the cascode-bias diodes as one array of
    identical units in two rows."""
    bank = [f"XMNX{number}" for number in range(1, UNITS[0][1] + 1)]
    outputs = [f"XMNH{number}" for number in range(1, UNITS[1][1] + 1)]
    half_bank, half_outputs = len(bank) // 2, len(outputs) // 2
    return (bank_row(bank[:half_bank], outputs[:half_outputs], ["XMNL", "XMKB"]),
            bank_row(bank[half_bank:], outputs[half_outputs:], ["XMKA"]))


BANK_LOW, BANK_HIGH = bank_rows()

# The pair's halves sit in wells of their own, on vin for XMPI1 and XMPI2 and
# on vint for XMPR1 and XMPR2, in the order A B B A. Each end dummy has its
# well, gate, source and drain on vdd, so it is off and loads neither input.
PAIR = ["dummy", "XMPI1", "XMPR1", "XMPR2", "XMPI2", "dummy"]

# The pair's wells stand PAIR_GAP apart with a vss p+ tap column in each gap,
# and no trunk crosses a well: the trunks that pass the pair's row run through
# the gaps, so each half lies under its own stubs alone (review L1).
#
# With a gap of 3.02 um the wells repeat every 20.8 um, 26 trunk slots (0.8 um),
# and starting the row at PAIR_X leaves three free slots in every gap.
PAIR_GAP = 3.02
PAIR_X = 1.22

# Rectifying load fingers in the order A B B A A B B A, so the diode and its
# copy share one centroid.
LOAD = ["dummy", "XMNI/1", "XMNC/1", "XMNC/2", "XMNI/2",
        "XMNI/3", "XMNC/3", "XMNC/4", "XMNI/4", "dummy"]

# Rows from the bottom up, each a list of groups placed left to right
ROWS = [
    [BANK_LOW],
    [BANK_HIGH],
    [LOAD,
     [f"XMF/{number}" for number in range(1, FINGERS["XMF"] + 1)],
     ["XMCH", "XMCL", "XMRN", "XMHN", "XMLN"],
     ["XMRP"],
     ["XMHP", "XMLP"]],
    [("apart", PAIR)],
    [["dummy", "XMPDA", "XMPTA", "XMPTB", "XMPDB", "dummy"],
     ["XMPF", "XMPK"],
     ["XMFD", "XMFS"]],
]


def devices():
    table = {}
    for line in DEVICES.strip().splitlines():
        name, model, w, l, drain, gate, source, body = line.split()
        table[name] = (model, float(w), float(l), drain, gate, source, body)
    for prefix, count, model, w, l, drain, gate, source in UNITS:
        for number in range(1, count + 1):
            table[f"{prefix}{number}"] = (model, w, l, drain, gate, source, parts.rail(model))
    return table


def add_rows(floor, table):
    """Add each row to the floor, from the bottom up, the pair's row with its
    tapped gaps and the others as parts.add_rows draws them."""
    for groups in ROWS:
        if groups == [("apart", PAIR)]:
            units = parts.resolve(groups[0], table, FINGERS)[1]
            floor.add(lambda canvas, base, row, units=units:
                      parts.draw_apart_tapped(canvas, units, PAIR_X, base, row, PAIR_GAP)[1])
        else:
            parts.add_rows(floor, [groups], table, FINGERS)


def main(out_folder):
    table = devices()
    parts.check_placed(CELL, ROWS, table, FINGERS)
    floor = parts.Floor(CELL, PORTS, PROBED)
    print(f"{CELL}: {len(table)} devices")

    add_rows(floor, table)
    floor.build().write(out_folder)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
