# Drawing helpers for sky130 blocks

from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "rpm": (86, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "capm": (89, 44),
    "met4": (71, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005

# MOS unit: source and drain reach 0.29 past the gate, as in the schematic's ad and pd
SD = 0.29
POLY_END = 0.13
# poly contacts keep 0.235 from p-diffusion, so nfets use the same spacing
GATE_CONTACT = 0.235
POLY_TOP = 0.485

# tap strip below a device group
TAP_GAP = 0.40
TAP_HEIGHT = 0.33
IMPLANT_SPLIT = 0.20

# placement
UNIT_GAP = 0.34
WELL_GAP = 2.5
GROUP_GAP = 3.0
ROW_GAP = 1.2
TALL = 10

# routing
STUB = 0.23
TRACK = 0.32
TRACK_PITCH = 0.50
TRACK_SPACE = 0.30
TRUNK = 0.40
TRUNK_PITCH = 0.80

# met3 kept clear of a MIM's bottom plate (capm.2b, capm.11)
MIM_CLEAR = 1.4
MIM_CUT_INSET = 0.3

# precision poly resistor, 0.35 um wide
RES_WIDTH = 0.35
RES_PITCH = 0.83
RES_HEAD = 2.08


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.label_index = {key: self.layout.layer(*pair) for key, pair in LABELS.items()}

    def box(self, layer, x0, y0, x1, y1):
        left, right = sorted((snap(x0), snap(x1)))
        bottom, top = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.label_index[layer]).insert(db.DText(text, snap(x), snap(y)))

    def write(self, folder):
        """Write the cell as folder/NAME.gds and report its size."""
        name = self.cell.name
        path = Path(folder) / f"{name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        box = self.cell.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um written to {path}")


def spread(start, stop, size, pitch):
    """Centres of as many cuts of size at pitch as fit in [start, stop], centred."""
    count = max(1, int((stop - start - size) / pitch + 1e-9) + 1)
    middle = (start + stop) / 2
    first = middle - (count - 1) * pitch / 2
    return [snap(first + index * pitch) for index in range(count)]


def contact_column(canvas, x, y0, y1):
    """Diffusion contacts centred on x between y0 and y1; returns the bottom of met1."""
    licons = spread(y0 + 0.06, y1 - 0.06, 0.17, 0.34)
    for y in licons:
        canvas.square("licon", x, y, 0.17)

    # keep the li strip above its minimum area on narrow devices
    bottom = min(licons[0] - 0.165, (y0 + y1) / 2 - 0.18)
    top = max(licons[-1] + 0.165, (y0 + y1) / 2 + 0.18)
    canvas.box("li", x - 0.085, bottom, x + 0.085, top)
    mcons = spread(bottom, top, 0.17, 0.36)
    for y in mcons:
        canvas.square("mcon", x, y, 0.17)
    return mcons[0] - 0.145


def mos(canvas, x, y, w, l):
    """One MOS unit with its diffusion's lower left corner at (x, y).

    Returns the terminals as {name: (x, y where met1 starts)}; met1 runs up
    from there, STUB wide, and the caller extends it.
    """
    length = 2 * SD + l
    canvas.box("diff", x, y, x + length, y + w)
    gate = x + SD + l / 2
    canvas.box("poly", x + SD, y - POLY_END, x + SD + l, y + w + POLY_TOP)

    # gate contact above the diffusion
    contact = y + w + GATE_CONTACT + 0.085
    canvas.square("licon", gate, contact, 0.17)
    canvas.square("mcon", gate, contact, 0.17)
    canvas.box("li", gate - 0.085, contact - 0.165, gate + 0.085, contact + 0.175)
    canvas.box("npc", gate - 0.185, contact - 0.185, gate + 0.185, contact + 0.185)

    source = x + 0.145
    drain = x + length - 0.145
    return {
        "s": (source, contact_column(canvas, source, y, y + w)),
        "g": (gate, contact - 0.145),
        "d": (drain, contact_column(canvas, drain, y, y + w)),
    }


def tap_strip(canvas, x0, x1, y_top, metal=True):
    """Tap diffusion from x0 to x1 whose top edge is y_top; returns its centre line.

    Without metal the strip stops at li, for the caller to join at one point.
    """
    middle = y_top - TAP_HEIGHT / 2
    canvas.box("tap", x0, y_top - TAP_HEIGHT, x1, y_top)
    for x in spread(x0 + 0.12, x1 - 0.12, 0.17, 0.34):
        canvas.square("licon", x, middle, 0.17)
    canvas.box("li", x0, y_top - TAP_HEIGHT, x1, y_top)
    if not metal:
        return middle
    mcons = spread(x0 + 0.06, x1 - 0.06, 0.17, 0.36)
    for x in mcons:
        canvas.square("mcon", x, middle, 0.17)
    canvas.box("met1", mcons[0] - 0.145, middle - 0.145, mcons[-1] + 0.145, middle + 0.145)
    return middle


def via1(canvas, x, y):
    canvas.square("via1", x, y, 0.15)
    canvas.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    canvas.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(canvas, x, y):
    canvas.square("via2", x, y, 0.20)
    canvas.box("met2", x - 0.185, y - 0.16, x + 0.185, y + 0.16)
    canvas.box("met3", x - 0.20, y - 0.20, x + 0.20, y + 0.20)


def via3(canvas, x, y):
    canvas.square("via3", x, y, 0.20)
    canvas.box("met3", x - 0.20, y - 0.20, x + 0.20, y + 0.20)
    canvas.box("met4", x - 0.20, y - 0.20, x + 0.20, y + 0.20)


def res_leg(canvas, x, y, length):
    """Horizontal res_high_po_0p35 leg whose body starts at x, centred on y.

    Returns the met1 end pads as ((x0, x1), (x0, x1)), left end first.
    """
    end = x + length
    canvas.box("poly", x - RES_HEAD, y - RES_WIDTH / 2, end + RES_HEAD, y + RES_WIDTH / 2)
    canvas.box("polyres", x, y - RES_WIDTH / 2, end, y + RES_WIDTH / 2)
    pads = []
    for outer, inner in ((x - 2.0, x), (end, end + 2.0)):
        canvas.box("licon", outer, y - 0.095, inner, y + 0.095)
        head = (outer - 0.08, inner) if outer < x else (outer, inner + 0.08)
        canvas.box("li", head[0], y - RES_WIDTH / 2, head[1], y + RES_WIDTH / 2)
        mcons = spread(outer, inner, 0.17, 0.36)
        for cut in mcons:
            canvas.square("mcon", cut, y, 0.17)
        pad = (mcons[0] - 0.145, mcons[-1] + 0.145)
        canvas.box("met1", pad[0], y - 0.125, pad[1], y + 0.125)
        pads.append(pad)
    return tuple(pads)


def mim(canvas, x, y, w, l):
    """cap_mim_m3_1 with its capm's lower left corner at (x, y); met3 below, met4 on top."""
    canvas.box("capm", x, y, x + w, y + l)
    canvas.box("met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)

    # Keep the cuts 0.3 um inside capm. With 0.2, the rounding of the cut array put the
    # outer cuts of 18 and 23 um plates under met4's 0.065 um enclosure.
    for cut_x in spread(x + MIM_CUT_INSET, x + w - MIM_CUT_INSET, 0.2, 0.4):
        for cut_y in spread(y + MIM_CUT_INSET, y + l - MIM_CUT_INSET, 0.2, 0.4):
            canvas.square("via3", cut_x, cut_y, 0.2)
    canvas.box("met4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)


def is_nmos(model):
    return model.startswith("nfet")


def rail(model):
    return "vss" if is_nmos(model) else "vdd"


class Row:
    """Pins of one row and the spans that trunks must keep clear of, filled in
    while the row is drawn."""

    def __init__(self):
        self.pins = []
        self.keepouts = []

    def pin(self, net, x, y, layer="met1"):
        """A pin rises from (x, y) to the row's channel on layer (met1, met3 or
        met4); a "side" pin is joined on met2 at height y straight to its trunk."""
        self.pins.append((net, snap(x), y, layer))

    def keepout(self, x0, x1):
        self.keepouts.append((x0, x1))


def draw_group(canvas, units, x, base, row):
    """One group of MOS units (name, model, W, L, drain, gate, source, body)
    placed left to right from x, sharing one implant, threshold layer, tap
    strip and, for pfets, one n-well on the common body. Returns the right
    edge and the top of the group."""
    model = units[0][1]
    nmos = is_nmos(model)
    body = units[0][7]
    if any(unit[7] != body for unit in units):
        raise ValueError(f"group {units[0][0]} has more than one body net")
    left = x
    top = base
    gates = []
    for name, _, w, l, drain, gate, source, _ in units:
        pins = mos(canvas, x, base, w, l)
        for key, net in (("s", source), ("g", gate), ("d", drain)):
            row.pin(net, *pins[key])
        gates.append((x + SD, x + SD + l))
        top = max(top, base + w)
        x += 2 * SD + l + UNIT_GAP
    right = x - UNIT_GAP

    # tap strip under the group, reached by a stub left of the first unit
    tap_left = left - 0.8
    tap_top = base - TAP_GAP
    middle = tap_strip(canvas, tap_left, right, tap_top)
    row.pin(body, left - 0.5, middle - 0.145)

    # implants, well and threshold adjust
    split = base - IMPLANT_SPLIT
    tap_bottom = tap_top - TAP_HEIGHT
    device_implant, tap_implant = ("nsdm", "psdm") if nmos else ("psdm", "nsdm")
    canvas.box(device_implant, left - 0.2, split, right + 0.2, top + 0.2)
    canvas.box(tap_implant, tap_left - 0.2, tap_bottom - 0.2, right + 0.2, split)
    well_top = top + 0.2

    # Tap tall groups above the gates as well, because every diffusion must lie
    # within 15 um of a tap. This strip is joined on li to the tap stub.
    edge = top + POLY_TOP + 0.02
    if top - base > TALL:
        upper = edge + 0.3 + TAP_HEIGHT
        middle = tap_strip(canvas, tap_left, right, upper, metal=False)
        canvas.square("mcon", left - 0.5, middle, 0.17)
        canvas.box(tap_implant, tap_left - 0.2, top + 0.2, right + 0.2, upper + 0.2)
        well_top = upper + 0.2
        edge = upper + 0.2
    if not nmos:
        canvas.box("nwell", tap_left - 0.2, tap_bottom - 0.2, right + 0.2, well_top)
    if model.endswith("lvt"):
        canvas.box("lvtn", gates[0][0] - 0.18, base - 0.18, gates[-1][1] + 0.18, top + 0.18)
    return right, edge


def draw_apart(canvas, units, x, base, row):
    """Units each in a well and tap of their own, far enough apart for wells
    at different potentials. Returns the right edge and the top."""
    top = base
    for unit in units:
        right, edge = draw_group(canvas, [unit], x, base, row)
        top = max(top, edge)
        x = right + WELL_GAP
    return x - WELL_GAP, top


def draw_mim(canvas, x, base, w, l, top_net, bottom_net, row):
    """cap_mim_m3_1 from x; returns its right edge and top."""
    left = x + 0.2
    mim(canvas, left, base, w, l)

    # bottom plate rises on met3, top plate on met4, far enough apart for the plate spacing
    row.pin(bottom_net, left + 0.6, base + l, "met3")
    row.pin(top_net, left + w - 0.6, base + l - 0.4, "met4")
    row.keepout(x - MIM_CLEAR, left + w + 0.2 + MIM_CLEAR)
    return left + w + 0.2, base + l + 0.2 + MIM_CLEAR


def draw_stub(canvas, x, start, layer, track):
    if layer == "met1":
        canvas.box("met1", x - STUB / 2, start, x + STUB / 2, track + 0.16)
        via1(canvas, x, track)
    elif layer == "met3":
        canvas.box("met3", x - 0.2, start, x + 0.2, track + 0.2)
        via2(canvas, x, track)
    else:
        canvas.box("met4", x - 0.2, start, x + 0.2, track + 0.3)
        via3(canvas, x, track)
        canvas.box("met3", x - 0.3, track - 0.3, x + 0.3, track + 0.3)
        via2(canvas, x, track)


def pack(intervals):
    """Left-edge channel assignment: {net: (left, right)} to {net: track index}."""
    ends = []
    tracks = {}
    for net, (left, right) in sorted(intervals.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if end + TRACK_SPACE <= left:
                ends[index] = right
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(right)
    return tracks


def trunk_slots(left, right, keepouts):
    """Trunk slots at TRUNK_PITCH across left to right, and those of them clear
    of every keepout."""
    slots = [snap(left + 0.5 + index * TRUNK_PITCH)
             for index in range(int((right - left - 1.0) / TRUNK_PITCH) + 1)]
    free = [x for x in slots
            if not any(low - TRUNK / 2 <= x <= high + TRUNK / 2 for low, high in keepouts)]
    return slots, free


class Floor:
    """Rows stacked bottom up, each with a channel of met2 tracks above it.

    Nets that leave a row (ports, probed nets and nets of several rows) run on
    vertical met3 trunks, each placed near the middle of its pins and labelled
    there when it is a port or probed net. Rows are callables draw(canvas,
    base, row) that draw from base upwards, fill row and return their top.
    """

    def __init__(self, name, ports, probed=()):
        self.name = name
        self.ports = list(ports)
        self.probed = list(probed)
        self.rows = []

    def add(self, draw):
        self.rows.append(draw)

    def trunks(self):
        """Place the trunks from a trial drawing of every row."""
        trial = Canvas(self.name)
        pins_by_row = []
        keepouts = []
        for draw in self.rows:
            row = Row()
            draw(trial, 0.0, row)
            pins_by_row.append(row.pins)
            keepouts += row.keepouts

        names, xs_of = self.trunk_nets(pins_by_row)

        # give each net the free slot nearest its median pin, busiest nets first
        box = trial.cell.dbbox()
        _, free = trunk_slots(box.left, box.right, keepouts)
        place = {}
        for net in names:
            xs = sorted(xs_of[net])
            want = xs[len(xs) // 2]
            best = min(free, key=lambda x: (abs(x - want), x))
            free.remove(best)
            place[net] = best
        return place

    def trunk_nets(self, pins_by_row):
        """The nets that need a trunk (ports, probed nets and nets of several
        rows, a side pin counting as a row of its own), busiest first, and the
        x of every pin of each net."""
        rows_of, xs_of = {}, {}
        for number, pins in enumerate(pins_by_row):
            for net, x, _, layer in pins:
                rows_of.setdefault(net, set()).add(number)
                xs_of.setdefault(net, []).append(x)
                if layer == "side":
                    rows_of[net].add(-1)
        names = [net for net in xs_of
                 if net in self.ports + self.probed or len(rows_of[net]) > 1]
        missing = set(self.ports + self.probed) - set(names)
        if missing:
            raise SystemExit(f"{self.name}: {sorted(missing)} reach no row")
        return sorted(names, key=lambda net: (-len(xs_of[net]), net)), xs_of

    def assign_tracks(self, spans):
        """{net: track index} for one channel's {net: (left, right)}, by
        left-edge packing. A subclass may widen spans in place."""
        return pack(spans)

    def build(self):
        place = self.trunks()
        canvas = Canvas(self.name)
        reach = {net: [] for net in place}
        base = 0.0
        print(f"{self.name}: {len(self.rows)} rows, {len(place)} trunks")
        for number, draw in enumerate(self.rows):
            row = Row()
            top = draw(canvas, base, row)

            # join side pins to their trunks on met2
            for net, x, y, layer in row.pins:
                if layer == "side":
                    trunk = place[net]
                    canvas.box("met2", min(x, trunk) - 0.185, y - 0.16, max(x, trunk) + 0.185, y + 0.16)
                    via2(canvas, trunk, y)
                    reach[net].append(y)
            pins = [pin for pin in row.pins if pin[3] != "side"]
            if not pins:
                base = top + ROW_GAP
                continue

            # pack one span of track for each net, from the left
            spans = {}
            for net, x, _, layer in pins:
                half = 0.13 if layer == "met1" else 0.3
                low, high = spans.get(net, (x - half, x + half))
                spans[net] = (min(low, x - half), max(high, x + half))
            for net in spans:
                if net in place:
                    low, high = spans[net]
                    spans[net] = (min(low, place[net] - 0.185), max(high, place[net] + 0.185))
            tracks = self.assign_tracks(spans)
            channel = top + 0.5
            track_at = {net: channel + 0.16 + index * TRACK_PITCH for net, index in tracks.items()}
            for net, x, start, layer in pins:
                draw_stub(canvas, x, start, layer, track_at[net])
            for net, (low, high) in spans.items():
                y = track_at[net]
                canvas.box("met2", low, y - TRACK / 2, high, y + TRACK / 2)
                if net in place:
                    via2(canvas, place[net], y)
                    reach[net].append(y)
            count = max(tracks.values()) + 1
            print(f"  row {number + 1}: {len(pins)} pins, {len(spans)} nets on {count} tracks")
            base = channel + count * TRACK_PITCH + ROW_GAP

        # draw the trunks on met3 and label the ports and probed nets on them
        for net, x in place.items():
            low, high = min(reach[net]) - 0.2, max(reach[net]) + 0.2
            high = max(high, low + 2.0)
            canvas.box("met3", x - TRUNK / 2, low, x + TRUNK / 2, high)
            if net in self.ports + self.probed:
                canvas.label("met3", x, (low + high) / 2, net)
        return canvas


def draw_row(canvas, groups, x, base, row, drawers=None):
    """Groups left to right from x: lists of units, ("apart", units) for
    units in wells of their own, ("mim", w, l, top_net, bottom_net), or a
    group whose first item names one of the block's own drawers, each called
    as drawer(canvas, group, x, base, row) and returning (right, top)."""
    drawers = drawers or {}
    top = base
    for group in groups:
        if isinstance(group[0], str) and group[0] in drawers:
            right, edge = drawers[group[0]](canvas, group, x, base, row)
        elif group[0] == "mim":
            right, edge = draw_mim(canvas, x, base, *group[1:], row)
        elif group[0] == "apart":
            right, edge = draw_apart(canvas, group[1], x, base, row)
        else:
            right, edge = draw_group(canvas, group, x, base, row)
        top = max(top, edge)
        x = right + GROUP_GAP
    return top


def unit(name, table, fingers):
    """One drawn unit; a finger NAME/k takes its share of the device's width."""
    device = name.split("/")[0]
    model, w, l, *nets = table[device]
    if "/" in name:
        w = w / fingers[device]
    return (name, model, w, l, *nets)


def group_names(group):
    return group[1] if group[0] == "apart" else group


def resolve(group, table, fingers=None):
    """The group's units as (name, model, W, L, drain, gate, source, body), a
    dummy sized as the group's first device and tied to its rail."""
    fingers = fingers or {}
    names = group_names(group)
    model, w, l = unit(next(name for name in names if name != "dummy"), table, fingers)[1:4]
    dummy_rail = rail(model)
    units = [(name, model, w, l, dummy_rail, dummy_rail, dummy_rail, dummy_rail) if name == "dummy"
             else unit(name, table, fingers) for name in names]
    return ("apart", units) if group[0] == "apart" else units


def check_placed(cell, rows, table, fingers=None, others=()):
    """Every device is drawn once, a fingered one as all of its fingers; others
    are devices drawn outside the rows."""
    fingers = fingers or {}
    drawn = [name for groups in rows for group in groups for name in group_names(group) if name != "dummy"]
    drawn += list(others)
    expected = [f"{name}/{number}" for name in table if name in fingers for number in range(1, fingers[name] + 1)]
    expected += [name for name in table if name not in fingers] + list(others)
    if sorted(drawn) != sorted(expected):
        missing = sorted(set(expected) - set(drawn))
        extra = sorted(set(drawn) - set(expected)) + sorted({name for name in drawn if drawn.count(name) > 1})
        raise SystemExit(f"{cell}: not drawn {missing}, unknown or repeated {extra}")


def add_rows(floor, rows, table, fingers=None):
    """Add each row of device groups to the floor, from the bottom up."""
    for groups in rows:
        resolved = [resolve(group, table, fingers) for group in groups]
        floor.add(lambda canvas, base, row, resolved=resolved: draw_row(canvas, resolved, 0.8, base, row))


# Guard taps and rings (review of the first drawing, L1 and L4). These only add
# to what the functions above draw.

# p+ substrate tap strip or ring: a 0.17 um licon with 0.12 um of tap on each side
PTAP_WIDTH = 0.41
# from a block's outline (its implants, wells and metal) to its tap ring, so that
# the ring's psdm keeps psdm.1's 0.38 um from the block's own
RING_CLEAR = 0.55


def spread_even(start, stop, size, pitch):
    """As spread, but the first centre is snapped and the others follow at
    pitch, so that rounding never brings two cuts closer than pitch."""
    centres = spread(start, stop, size, pitch)
    return [snap(centres[0] + index * pitch) for index in range(len(centres))]


def ptap_column(canvas, x, y0, y1):
    """Vertical p+ substrate tap centred on x from y0 to y1, with its implant,
    li, mcon and a met1 column; returns the met1 column's bottom and top."""
    half = PTAP_WIDTH / 2
    canvas.box("tap", x - half, y0, x + half, y1)
    canvas.box("psdm", x - half - 0.125, y0 - 0.125, x + half + 0.125, y1 + 0.125)
    for y in spread_even(y0 + 0.12, y1 - 0.12, 0.17, 0.34):
        canvas.square("licon", x, y, 0.17)
    canvas.box("li", x - half, y0, x + half, y1)
    mcons = spread_even(y0 + 0.06, y1 - 0.06, 0.17, 0.36)
    for y in mcons:
        canvas.square("mcon", x, y, 0.17)
    canvas.box("met1", x - 0.145, mcons[0] - 0.145, x + 0.145, mcons[-1] + 0.145)
    return mcons[0] - 0.145, mcons[-1] + 0.145


def draw_apart_tapped(canvas, units, x, base, row, gap=3.0, tie="vss", margin=0.2):
    """Units each in a well and tap of their own, as draw_apart draws them, but
    gap um apart (well edge to well edge) with a p+ tap column on tie centred in
    each gap, which rises on met1 to the row's channel. Each well, and margin
    um beside it, is kept clear of trunks, so that the trunks that pass the row
    run through the gaps and every unit lies under its own stubs alone.
    Returns the right edge and the top."""
    top = base
    wells = []
    for unit in units:
        right, edge = draw_group(canvas, [unit], x, base, row)
        # the well's edges as draw_group draws them
        wells.append((x - 0.8 - 0.2, right + 0.2))
        top = max(top, edge)
        x = right + 0.2 + gap + 1.0
    bottom = base - TAP_GAP - TAP_HEIGHT
    height = max(unit[2] for unit in units)
    for (_, left_edge), (right_edge, _) in zip(wells, wells[1:]):
        middle = snap((left_edge + right_edge) / 2)
        _, metal_top = ptap_column(canvas, middle, bottom, base + height)
        row.pin(tie, middle, metal_top - 0.3)
    for low, high in wells:
        row.keepout(low - margin, high + margin)
    return wells[-1][1] - 0.2, top


def tap_ring(canvas, left, bottom, right, top, width=PTAP_WIDTH):
    """A closed p+ substrate tap ring whose outer edges are the box given, with
    its implant, li and met1 all round; returns the centre line of its lower
    side."""
    sides = [(left, bottom, right, bottom + width), (left, top - width, right, top),
             (left, bottom, left + width, top), (right - width, bottom, right, top)]
    for x0, y0, x1, y1 in sides:
        canvas.box("tap", x0, y0, x1, y1)
        canvas.box("li", x0, y0, x1, y1)
        canvas.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

    # cuts along the lower and upper sides end to end, and along the left and
    # right sides between them
    low, high = bottom + width / 2, top - width / 2
    west, east = left + width / 2, right - width / 2
    for y in (low, high):
        for x in spread_even(left + 0.12, right - 0.12, 0.17, 0.34):
            canvas.square("licon", x, y, 0.17)
        for x in spread_even(west - 0.085, east + 0.085, 0.17, 0.36):
            canvas.square("mcon", x, y, 0.17)
        canvas.box("met1", west - 0.145, y - 0.145, east + 0.145, y + 0.145)
    for x in (west, east):
        for y in spread_even(bottom + width + 0.1, top - width - 0.1, 0.17, 0.34):
            canvas.square("licon", x, y, 0.17)
        for y in spread_even(low + 0.4, high - 0.4, 0.17, 0.36):
            canvas.square("mcon", x, y, 0.17)
        canvas.box("met1", x - 0.145, low - 0.145, x + 0.145, high + 0.145)
    return low


def shield_tracks(name, spans, shielded, shield, margin, under=()):
    """Tracks of one channel with its shielded net on the top track and the
    shield net right under it, widened to run margin um past both of its
    ends. The nets of under that the channel holds take the tracks under the
    shield, in the order listed, and every other net is packed below them."""
    victims = [net for net in shielded if net in spans]
    if not victims:
        return pack(spans)
    if len(victims) > 1 or shield not in spans:
        raise SystemExit(f"{name}: a channel holds {victims} to shield and "
                         f"{'a' if shield in spans else 'no'} {shield} track")
    victim = victims[0]
    stack = [net for net in under if net in spans]
    rest = {net: span for net, span in spans.items() if net not in [victim, shield] + stack}
    tracks = pack(rest) if rest else {}
    top = max(tracks.values()) + 1 if tracks else 0
    for net in reversed(stack):
        tracks[net] = top
        top += 1
    low, high = spans[victim]
    spans[shield] = (min(spans[shield][0], low - margin), max(spans[shield][1], high + margin))
    tracks[shield] = top
    tracks[victim] = top + 1
    return tracks


class ShieldedFloor(Floor):
    """A Floor that shields some nets in every channel they enter (review L5):
    each such net takes the channel's top track, and the shield net (which
    must have pins in that channel) takes the track right under it, widened
    to run margin um past both of its ends. Above the top track lies only the
    row gap. Every other net is packed below as Floor packs it."""

    def __init__(self, name, ports, probed=(), shielded=(), shield="vss", margin=0.5):
        super().__init__(name, ports, probed)
        self.shielded = list(shielded)
        self.shield = shield
        self.margin = margin

    def assign_tracks(self, spans):
        return shield_tracks(self.name, spans, self.shielded, self.shield, self.margin)


# Trunks clear of every device (review of the first drawing, L3)

# least room between a trunk and a device that it passes
TRUNK_CLEAR = 0.1


def device_spans(canvas):
    """The x spans of the diffusion, poly and capacitor plates drawn on canvas."""
    spans = []
    for layer in ("diff", "poly", "capm"):
        region = db.Region(canvas.cell.shapes(canvas.index[layer])).merged()
        for polygon in region.each():
            box = polygon.bbox()
            spans.append((box.left * canvas.layout.dbu, box.right * canvas.layout.dbu))
    return spans


class LaneFloor(Floor):
    """A Floor whose trunks cross no device. Each trunk takes the slot nearest
    its median pin among those clear of every diffusion, gate, resistor and
    capacitor in the rows that it passes, which lies in a gap between groups
    or in a lane that widens the cell at its left or right side. A port named
    in exits runs on to the cell's upper ("up") or lower ("down") edge, so the
    level above can join it there without crossing the block's rows. Nets
    listed in lanes ({"left" or "right": [net, ...]}) take that side's lanes
    in the order listed, from the rows outward, before any other net is
    placed."""

    def __init__(self, name, ports, probed=(), exits=None, lanes=None):
        super().__init__(name, ports, probed)
        self.exits = dict(exits or {})
        unknown = set(self.exits) - set(self.ports)
        if unknown:
            raise SystemExit(f"{name}: exits for {sorted(unknown)}, which are no ports")
        self.lanes = {side: list(nets) for side, nets in (lanes or {}).items()}
        if set(self.lanes) - {"left", "right"}:
            raise SystemExit(f"{name}: lanes on {sorted(self.lanes)}, not left or right")

    def trunks(self):
        """Place the trunks from a trial drawing of each row on its own."""
        pins_by_row, devices_by_row, keepouts = [], [], []
        left = right = None
        for draw in self.rows:
            trial = Canvas(self.name)
            row = Row()
            draw(trial, 0.0, row)
            pins_by_row.append(row.pins)
            devices_by_row.append(device_spans(trial))
            keepouts += row.keepouts
            box = trial.cell.dbbox()
            left = box.left if left is None else min(left, box.left)
            right = box.right if right is None else max(right, box.right)

        names, xs_of = self.trunk_nets(pins_by_row)

        # row n's devices lie at level 2n and its channel at level 2n + 1
        levels = {}
        for number, pins in enumerate(pins_by_row):
            for net, _, _, layer in pins:
                levels.setdefault(net, set()).add(2 * number + (0 if layer == "side" else 1))

        def crossed(net):
            low, high = min(levels[net]), max(levels[net])
            # a trunk in one channel alone is drawn at least 2 um long, into the row above
            if high - low < 2:
                high += 1
            edge = self.exits.get(net)
            if edge == "up":
                high = 2 * len(self.rows)
            elif edge == "down":
                low = 0
            return [number for number in range(len(self.rows)) if low <= 2 * number <= high]

        def clear(x, spans):
            room = TRUNK / 2 + TRUNK_CLEAR
            return not any(low - room < x < high + room for low, high in spans)

        # slots across the rows, clear of the capacitors' keepouts, and lanes beyond
        slots, free = trunk_slots(left, right, keepouts)
        lanes = {"left": snap(slots[0] - TRUNK_PITCH), "right": snap(slots[-1] + TRUNK_PITCH)}

        # give the nets with a side their lanes, then the busiest nets their slots
        place = {}
        for side, nets in self.lanes.items():
            step = -TRUNK_PITCH if side == "left" else TRUNK_PITCH
            for net in nets:
                if net not in names:
                    raise SystemExit(f"{self.name}: {net} has a lane but no trunk")
                place[net] = lanes[side]
                lanes[side] = snap(lanes[side] + step)
        for net in names:
            if net in place:
                continue
            xs = sorted(xs_of[net])
            want = xs[len(xs) // 2]
            passed = [span for number in crossed(net) for span in devices_by_row[number]]
            options = [x for x in free if clear(x, passed)] + list(lanes.values())
            best = min(options, key=lambda x: (abs(x - want), x))
            if best == lanes["left"]:
                lanes["left"] = snap(best - TRUNK_PITCH)
            elif best == lanes["right"]:
                lanes["right"] = snap(best + TRUNK_PITCH)
            else:
                free.remove(best)
            place[net] = best
        used = sum(1 for x in place.values() if x < slots[0] or x > slots[-1])
        print(f"{self.name}: {used} of {len(place)} trunks in the side lanes")
        return place

    def build(self):
        canvas = super().build()

        # run the exits on to the cell's edge
        box = canvas.cell.dbbox()
        for shape in canvas.cell.shapes(canvas.label_index["met3"]).each():
            text = shape.dtext
            edge = self.exits.get(text.string)
            if edge == "up":
                canvas.box("met3", text.x - TRUNK / 2, text.y, text.x + TRUNK / 2, box.top)
            elif edge == "down":
                canvas.box("met3", text.x - TRUNK / 2, box.bottom, text.x + TRUNK / 2, text.y)
        return canvas


class ShieldedLaneFloor(LaneFloor):
    """A LaneFloor whose channels shield nets as a ShieldedFloor's do (review
    L5). The nets listed in under take the tracks right under the shield
    track, in the order listed, so that the net beside the shield's far side
    is chosen too; every other net is packed below them."""

    def __init__(self, name, ports, probed=(), exits=None, lanes=None, shielded=(), shield="vss",
                 margin=0.5, under=()):
        super().__init__(name, ports, probed, exits, lanes)
        self.shielded = list(shielded)
        self.shield = shield
        self.margin = margin
        self.under = list(under)

    def assign_tracks(self, spans):
        return shield_tracks(self.name, spans, self.shielded, self.shield, self.margin, self.under)
