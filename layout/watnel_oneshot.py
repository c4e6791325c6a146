# Watnel one-shot layout

import sys

import parts

CELL = "watnel_oneshot"
PORTS = ["vdd", "vss", "fire", "ib_oneshot", "reset", "spike"]

# latch nodes that the one-shot bench reads
PROBED = ["set", "set_b"]

# name, model, W, L, drain, gate, source, body
DEVICES = """
XMND    nfet      3     12    ib_oneshot  ib_oneshot  vss       vss
XMNM    nfet      3     12    pbias       ib_oneshot  vss       vss
XMPD    pfet_lvt  3     12    pbias       pbias       vdd       vdd
XMPC    pfet_lvt  3     12    charge      pbias       vdd       vdd
XMPW    pfet      0.42  0.5  ramp        set_n       charge    vdd
XMNW    nfet      0.42  1    ramp        clear       vss       vss
XMNC    nfet      0.42  8    compare     ramp        vss       vss
XMPL    pfet_lvt  3     12    compare     pbias       vdd       vdd
XMPS    pfet_lvt  4     2    tsupply     pbias       vdd       vdd
XMPT    pfet      0.42  0.5  timeout     compare     tsupply   vdd
XMNT    nfet      0.42  1    timeout     compare     vss       vss
XMPQ1   pfet      0.42  1    qnode       timeout     vdd       vdd
XMPQ2   pfet      0.42  1    set         set_b       qnode     vdd
XMNQ1   nfet      0.42  0.5  set         timeout     vss       vss
XMNQ2   nfet      0.42  0.5  set         set_b       vss       vss
XMPB1   pfet      0.84  1    bnode       fire        vdd       vdd
XMPB2   pfet      0.84  1    set_b       set         bnode     vdd
XMNB1   nfet      0.42  0.5  set_b       fire        vss       vss
XMNB2   nfet      0.42  0.5  set_b       set         vss       vss
XMPK    pfet      4     0.25 clear_n     set_b       vdd       vdd
XMNK    nfet      0.42  16   clear_n     set_b       vss       vss
XMPJ    pfet      0.42  0.5  clear       clear_n     vdd       vdd
XMNJ    nfet      0.42  0.5  clear       clear_n     vss       vss
XMPN    pfet      4     0.25 set_n       set         vdd       vdd
XMNN    nfet      0.42  16   set_n       set         vss       vss
XMPR    pfet      0.84  0.5  reset       set_n       vdd       vdd
XMNR    nfet      0.84  0.5  reset       set_n       vss       vss
XMPO    pfet      0.84  0.5  spike       set_n       vdd       vdd
XMNO    nfet      0.42  0.5  spike       set_n       vss       vss
XCAPB   pfet      2     2    vdd         set_b       vdd       vdd
XCAPS   nfet      2     2    vss         set         vss       vss
"""

# timing capacitor, top plate first
MIM = {"XCR": (14, 14, "ramp", "vss")}
TIMING = ("mim", *MIM["XCR"])

# met2 pitch of the source and drain joins in the short-gate group
SIDE_PITCH = 0.9

# The diode XMPD sits between the ramp source XMPC and the compare load XMPL,
# and XMND beside its copy XMNM, each row closed by dummies.
MIRROR_NMOS = ["dummy", "XMND", "XMNM", "dummy"]
MIRROR_PMOS = ["dummy", "XMPC", "XMPD", "XMPL", "dummy"]

# The two NOR gates mirror each other about the middle of their groups, so
# set and set_b see the same wiring and diffusion.
LATCH_NMOS = ["XMNQ1", "XMNQ2", "XMNB2", "XMNB1"]
LATCH_PMOS = ["XMPQ1", "XMPQ2", "XMPB2", "XMPB1"]

# Rows from the bottom up, each a list of groups placed left to right
ROWS = [
    [MIRROR_NMOS, ["XMNC"], ["XCAPS"]],
    [["XMNK", "XMNN"], LATCH_NMOS, ["XMNT", "XMNW", "XMNJ", "XMNR", "XMNO"]],
    [MIRROR_PMOS, ["XMPS"], ["XCAPB"]],
    [TIMING, LATCH_PMOS, ["XMPW", "XMPT", "XMPJ", "XMPR", "XMPO"], ("short", ["XMPK", "XMPN"])],
]


def devices():
    table = {}
    for line in DEVICES.strip().splitlines():
        name, model, w, l, drain, gate, source, body = line.split()
        table[name] = (model, float(w), float(l), drain, gate, source, body)
    return table


def draw_short_gates(canvas, units, x, base, row):
    """A group of L = 0.25 units; returns the right edge and the top.

    Source and drain contacts sit too close to the gate contact for met1 stubs
    to pass it, so each joins its trunk on met2 at a height of its own inside
    the diffusion. The gate contact gets a poly head wide enough to enclose
    its licon.
    """
    local = parts.Row()
    right, edge = parts.draw_group(canvas, units, x, base, local)
    heights = iter(base + 0.5 + step * SIDE_PITCH for step in range(2 * len(units)))

    # pins come as source, gate and drain of each unit, then the tap
    for index, unit in enumerate(units):
        w = unit[2]
        source, gate, drain = local.pins[3 * index:3 * index + 3]
        for net, pin_x, start, _ in (source, drain):
            end = 2 * base + w - start
            canvas.box("met1", pin_x - parts.STUB / 2, start, pin_x + parts.STUB / 2, end)
            height = next(heights)
            if not start + 0.16 <= height <= end - 0.16:
                raise SystemExit(f"{CELL}: {unit[0]} is too narrow for its met2 joins")
            parts.via1(canvas, pin_x, height)
            row.pin(net, pin_x, height, "side")
        net, pin_x, start, layer = gate
        canvas.box("poly", pin_x - 0.135, start + 0.01, pin_x + 0.135, base + w + parts.POLY_TOP)
        row.pin(net, pin_x, start, layer)
    for pin in local.pins[3 * len(units):]:
        row.pin(*pin)
    return right, edge


# groups that this block draws itself
DRAWERS = {"short": lambda canvas, group, x, base, row: draw_short_gates(canvas, group[1], x, base, row)}


def add_rows(floor, rows, table):
    """Add each row to the floor, from the bottom up."""
    for groups in rows:
        resolved = []
        for group in groups:
            if group[0] == "mim":
                resolved.append(group)
            elif group[0] == "short":
                resolved.append(("short", parts.resolve(group[1], table)))
            else:
                resolved.append(parts.resolve(group, table))
        floor.add(lambda canvas, base, row, resolved=resolved: parts.draw_row(canvas, resolved, 0.8, base, row, DRAWERS))


def draw_ring(canvas):
    """A vss p+ tap ring around the whole block (review L4): the one-shot is the
    only rail-to-rail block beside the analog ones. The ring's lower side is
    joined on met1 to the tap strip of each group in the bottom row, which are
    on vss; every port still leaves on its met3 trunk, over the ring."""
    box = canvas.cell.dbbox()
    width = parts.PTAP_WIDTH
    outer = parts.RING_CLEAR + width
    low = parts.tap_ring(canvas, box.left - outer, box.bottom - outer,
                         box.right + outer, box.top + outer)

    # the bottom row's tap strips have their top edge at -TAP_GAP
    strip_top = -parts.TAP_GAP
    middle = strip_top - parts.TAP_HEIGHT / 2
    taps = canvas.cell.shapes(canvas.index["tap"])
    strips = [shape.dbox for shape in taps.each()
              if abs(shape.dbox.top - strip_top) < 1e-6 and abs(shape.dbox.height() - parts.TAP_HEIGHT) < 1e-6]
    if not strips:
        raise SystemExit(f"{CELL}: no tap strip in the bottom row to tie the ring to")
    for strip in strips:
        x = strip.left + 0.3
        canvas.box("met1", x - 0.145, low, x + 0.145, middle)
    print(f"{CELL}: vss tap ring tied at {len(strips)} strips")


def main(out_folder):
    table = devices()
    devices_only = [[group[1] if group[0] == "short" else group for group in groups if group[0] != "mim"]
                    for groups in ROWS]
    parts.check_placed(CELL, devices_only, table, others=MIM)
    floor = parts.Floor(CELL, PORTS, PROBED)
    print(f"{CELL}: {len(table)} devices and {len(MIM)} capacitor")

    add_rows(floor, ROWS, table)
    canvas = floor.build()
    draw_ring(canvas)
    canvas.write(out_folder)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
