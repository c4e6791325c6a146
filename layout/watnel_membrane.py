# Watnel membrane layout

import sys

import parts

CELL = "watnel_membrane"
PORTS = ["vdd", "vss", "imem", "ib_leak", "reset", "vmem"]

# name, model, W, L, drain, gate, source; the body is vss for nfets and vdd for pfets
DEVICES = """
XMPM1A  pfet   3    13   m1mid    imem     vdd
XMPM1B  pfet   3    13   imem     imem     m1mid
XMPM2A  pfet   3    13   m2mid    imem     vdd
XMPM2B  pfet   3    13   imem     imem     m2mid
XMPCA   pfet   3    13   cmid     imem     vdd
XMPCB   pfet   3    13   vmem     imem     cmid
XMNLK   nfet   1.5  15   vmem     ib_leak  vss
XMNRS   nfet   0.5  20   vmem     reset    vss
"""

# repeated units: name prefix, count, model, W, L, drain, gate, source
UNITS = [
    ("XMNLD", 10, "nfet", 1.5, 15, "ib_leak", "ib_leak", "vss"),
]

# The leak unit sits in the middle of its ten diode units, so that a gradient
# along the row moves the diode and the leak alike.
LEAK_DIODES = [f"XMNLD{number}" for number in range(1, UNITS[0][1] + 1)]
LEAK = ["dummy"] + LEAK_DIODES[:5] + ["XMNLK"] + LEAK_DIODES[5:] + ["dummy"]

# The copy unit sits between the two diode units, so the 2:1 mirror shares one
# centroid.
# Rows from the bottom up, each a list of groups placed left to right
ROWS = [
    [LEAK],
    [["dummy", "XMPM1A", "XMPM1B", "XMPCA", "XMPCB", "XMPM2B", "XMPM2A", "dummy"],
     ["XMNRS"]],
]

# membrane capacitor units, top plate first, in one row above the devices
MIM = {f"XCM{number}": (22.3, 22.3, "vmem", "vss") for number in range(1, 5)}

# The leak row spans the block, so the ports that the channel joins below it
# leave in lanes past the row's right end, with the vss trunk between imem and
# reset. In the channel above the charging mirror, imem takes the top track
# over a vss shield, then vmem and vdd, with reset lowest, so neither imem nor
# vmem runs beside reset (review L5).
EXITS = {net: "down" for net in ["vdd", "vss", "ib_leak", "imem", "reset"]}
LANES = {"right": ["ib_leak", "vdd", "imem", "vss", "reset"]}
SHIELDED = ["imem"]
UNDER_SHIELD = ["vmem", "vdd"]


def devices():
    table = {}
    for line in DEVICES.strip().splitlines():
        name, model, w, l, drain, gate, source = line.split()
        table[name] = (model, float(w), float(l), drain, gate, source, parts.rail(model))
    for prefix, count, model, w, l, drain, gate, source in UNITS:
        for number in range(1, count + 1):
            table[f"{prefix}{number}"] = (model, w, l, drain, gate, source, parts.rail(model))
    return table


def draw_capacitors(canvas, base, row):
    """The capacitor units left to right; returns the top."""
    x = 0.8
    top = base
    for name in sorted(MIM):
        right, edge = parts.draw_mim(canvas, x, base, *MIM[name], row)
        top = max(top, edge)
        x = right + parts.GROUP_GAP
    return top


def main(out_folder):
    table = devices()
    parts.check_placed(CELL, ROWS, table, others=MIM)
    floor = parts.ShieldedLaneFloor(CELL, PORTS, exits=EXITS, lanes=LANES, shielded=SHIELDED,
                                    under=UNDER_SHIELD)
    print(f"{CELL}: {len(table)} devices, {len(MIM)} capacitor units")

    # devices at the bottom, the capacitor array on top
    parts.add_rows(floor, ROWS, table)
    floor.add(draw_capacitors)
    floor.build().write(out_folder)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
