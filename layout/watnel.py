# Watnel channel layout

import sys
from pathlib import Path

import klayout.db as db

import parts

CELL = "watnel"
PORTS = ["VDD", "VSS", "VIN", "VINT", "RANGE", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "SPIKE"]

# Blocks in rows from the bottom up: row, left edge and whether the block is
# mirrored about the x axis. The shaper is mirrored so that ib_tail, VIN and
# VINT leave its trunks at the side that faces the bias block. The Schmitt
# trigger is mirrored so that fire leaves at the side away from its sense node,
# straight into the channel that leads to the one-shot.
BLOCKS = {
    "watnel_bias": (1, 0.0, False),
    "watnel_shaper": (2, 0.0, True),
    "watnel_membrane": (3, 0.0, False),
    "watnel_oneshot": (3, 148.0, False),
    "watnel_schmitt": (4, 0.0, True),
}

# Every net of the channel as the block ports that it joins. A port leaves its
# block on met4 from the "up" or "down" end of its met3 trunk and drops to a
# met3 track in the channel above or below the block's row (channel n lies
# above row n). A fourth entry names a farther channel that the drop reaches
# straight through an empty stretch of the row above.
NETS = {
    "VDD": [("watnel_bias", "vdd", "up"), ("watnel_shaper", "vdd", "down"),
            ("watnel_membrane", "vdd", "down"), ("watnel_oneshot", "vdd", "down"),
            ("watnel_schmitt", "vdd", "down")],
    # The bias block's vss trunk ends near its lower edge, so its drop crosses
    # the block on met4, which only the start-up capacitor uses there.
    "VSS": [("watnel_bias", "vss", "up"), ("watnel_shaper", "vss", "down"),
            ("watnel_membrane", "vss", "down"), ("watnel_oneshot", "vss", "down"),
            ("watnel_schmitt", "vss", "down")],
    "VIN": [("watnel_shaper", "vin", "down")],
    "VINT": [("watnel_shaper", "vint", "down")],
    "RANGE": [("watnel_bias", "range", "up"), ("watnel_bias", "range", "down", 0),
              ("watnel_shaper", "range", "down")],
    **{f"TRIM{bit}": [("watnel_bias", f"trim{bit}", "down", 0)] for bit in range(5)},
    "SPIKE": [("watnel_oneshot", "spike", "up")],
    "ib_tail": [("watnel_bias", "ib_tail", "up"), ("watnel_shaper", "ib_tail", "down")],
    # ib_leak and ib_oneshot rise straight past the shaper's right end
    "ib_leak": [("watnel_bias", "ib_leak", "up", 2), ("watnel_membrane", "ib_leak", "down")],
    "ib_oneshot": [("watnel_bias", "ib_oneshot", "up", 2), ("watnel_oneshot", "ib_oneshot", "down")],
    "ib_schmitt": [("watnel_bias", "ib_schmitt", "up"), ("watnel_schmitt", "ib_schmitt", "down")],
    # the shaper's imem trunk sits mid-height, so its drop crosses half the shaper
    "imem": [("watnel_shaper", "imem", "up"), ("watnel_membrane", "imem", "down")],
    # vmem crosses the mirrored Schmitt trigger on met4 to reach its input trunk
    "vmem": [("watnel_membrane", "vmem", "up"), ("watnel_schmitt", "vmem", "down")],
    "fire": [("watnel_schmitt", "fire", "down"), ("watnel_oneshot", "fire", "up")],
    "reset": [("watnel_oneshot", "reset", "down"), ("watnel_membrane", "reset", "down")],
}

# Vertical met4 links between the tracks of two channels: net, lower channel,
# x. Those from channel 1 pass right of the shaper, and those from channel 2
# pass in the gap between the membrane and the one-shot.
RISERS = [
    ("VDD", 1, 151.0), ("VSS", 1, 151.8), ("ib_schmitt", 1, 152.6),
    ("VDD", 2, 144.2), ("VSS", 2, 145.0), ("ib_schmitt", 2, 145.8),
]

# ports that run along their channel to the cell's left or right edge
EDGES = {"VDD": (1, "left"), "VSS": (1, "left"), "VIN": (1, "left"), "VINT": (1, "left"),
         "SPIKE": (3, "right")}

WIRE = 0.4
TRACK_PITCH = 0.8
# met3 tracks keep this far from the blocks' outlines
MARGIN = 1.0
# A drop ends a via's half size inside the trunk's end.
VIA_INSET = 0.2
SPACE = 0.3


def read_blocks(layout, folder):
    """Read each block's GDS into layout and return {block: (cell, box, {port: trunk})}.

    A trunk is (x, bottom, top) of the met3 shape under the port's label, in
    the block's own um.
    """
    blocks = {}
    for name in BLOCKS:
        path = Path(folder) / f"{name}.gds"
        if not path.exists():
            raise SystemExit(f"{CELL}: {path} is missing, draw the blocks first")
        layout.read(str(path))
        cell = layout.cell(name)
        if cell is None:
            raise SystemExit(f"{CELL}: {path} holds no cell {name}")
        metal = db.Region(cell.begin_shapes_rec(layout.layer(*parts.LAYERS["met3"]))).merged()
        trunks = {}
        for shape in cell.shapes(layout.layer(*parts.LABELS["met3"])).each():
            text = shape.text
            column = db.Box(text.x - 200, -10**7, text.x + 200, 10**7)
            under = metal.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)))
            extent = (under & db.Region(column)).bbox()
            if under.is_empty() or extent.width() < 400:
                raise SystemExit(f"{CELL}: label {text.string} of {name} is not on a met3 trunk")
            trunks[text.string] = (text.x / 1000, extent.bottom / 1000, extent.top / 1000)
        blocks[name] = (cell, cell.dbbox(), trunks)
        print(f"{CELL}: read {name}, {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um, "
              f"{len(trunks)} labelled trunks")
    return blocks


def rows_of(blocks):
    rows = {}
    for name, (row, *_) in BLOCKS.items():
        rows.setdefault(row, []).append(name)
    return [rows[number] for number in sorted(rows)]


class Placement:
    """Where each block and channel lies, and where its trunks land in the channel."""

    def __init__(self, blocks):
        self.blocks = blocks
        self.shift = {}
        for name, (_, left, _) in BLOCKS.items():
            self.shift[name] = left - blocks[name][1].left
        self.width = max(left + blocks[name][1].width() for name, (_, left, _) in BLOCKS.items())

    def x(self, name, port):
        trunks = self.blocks[name][2]
        if port not in trunks:
            raise SystemExit(f"{CELL}: {name} has no labelled port {port}")
        return parts.snap(trunks[port][0] + self.shift[name])

    def stack(self, heights):
        """Give each row its base and each channel its first track from the channel heights."""
        self.base, self.track0 = {}, {}
        y = 0.0
        for number, names in enumerate(rows_of(self.blocks), start=1):
            self.base[number] = y
            y += max(self.blocks[name][1].height() for name in names)
            if number in heights:
                self.track0[number] = parts.snap(y + MARGIN + WIRE / 2)
                y += 2 * MARGIN + heights[number]
        self.height = y

    def transform(self, name):
        row, _, mirrored = BLOCKS[name]
        box = self.blocks[name][1]
        if mirrored:
            return db.DCplxTrans(1, 0, True, self.shift[name], self.base[row] + box.top)
        return db.DCplxTrans(1, 0, False, self.shift[name], self.base[row] - box.bottom)

    def trunk_end(self, name, port, direction):
        """Centre of the via3 on the trunk's end in the top cell's um."""
        x, bottom, top = self.blocks[name][2][port]
        row, _, mirrored = BLOCKS[name]
        box = self.blocks[name][1]
        if mirrored:
            bottom, top = box.top - top, box.top - bottom
        else:
            bottom, top = bottom - box.bottom, top - box.bottom
        y = top - VIA_INSET if direction == "up" else bottom + VIA_INSET
        return parts.snap(x + self.shift[name]), parts.snap(self.base[row] + y)


def channel_of(name, direction, target):
    row = BLOCKS[name][0]
    if target is not None:
        return target
    return row if direction == "up" else row - 1


def contacts(placement):
    """{channel: {net: [x where a drop or riser meets the track]}} and the span ends at the cell's edges."""
    found = {}
    for net, ports in NETS.items():
        for name, port, direction, *target in ports:
            channel = channel_of(name, direction, target[0] if target else None)
            if channel == 0:
                continue
            found.setdefault(channel, {}).setdefault(net, []).append(placement.x(name, port))
    for net, lower, x in RISERS:
        for channel in (lower, lower + 1):
            found.setdefault(channel, {}).setdefault(net, []).append(x)
    for net, (channel, side) in EDGES.items():
        found[channel][net].append(WIRE / 2 if side == "left" else placement.width - WIRE / 2)
    return found


def assign_tracks(found):
    """{channel: {net: (track index, left, right)}} by left-edge packing."""
    tracks = {}
    for channel, nets in found.items():
        spans = {net: (min(xs) - WIRE / 2, max(xs) + WIRE / 2) for net, xs in nets.items()}
        packed = parts.pack(spans)
        tracks[channel] = {net: (packed[net], *spans[net]) for net in spans}
        print(f"  channel {channel}: {len(spans)} nets on {max(packed.values()) + 1} tracks")
    return tracks


class Wires:
    """Top-level met3 and met4 shapes, kept by net for the spacing check."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.shapes = {}

    def box(self, net, layer, x0, y0, x1, y1):
        self.canvas.box(layer, x0, y0, x1, y1)
        box = db.DBox(parts.snap(min(x0, x1)), parts.snap(min(y0, y1)), parts.snap(max(x0, x1)), parts.snap(max(y0, y1)))
        self.shapes.setdefault((net, layer), db.Region()).insert(box.to_itype(0.001))

    def via(self, net, x, y):
        parts.via3(self.canvas, x, y)
        for layer in ("met3", "met4"):
            self.shapes.setdefault((net, layer), db.Region()).insert(
                db.DBox(x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2).to_itype(0.001))

    def vertical(self, net, x, y0, y1):
        """A met4 wire between two via3 centres, or from one to a cell edge."""
        self.box(net, "met4", x - WIRE / 2, min(y0, y1) - WIRE / 2, x + WIRE / 2, max(y0, y1) + WIRE / 2)

    def check(self, layout, top):
        """Fail on top-level wires of two nets, or a wire and another net's block metal, closer than SPACE."""
        gap = int(round(SPACE * 1000)) - 1
        keys = sorted(self.shapes)
        for index, (net, layer) in enumerate(keys):
            grown = self.shapes[net, layer].sized(gap)
            for other, other_layer in keys[index + 1:]:
                if other_layer == layer and other != net and not (grown & self.shapes[other, layer]).is_empty():
                    raise SystemExit(f"{CELL}: {net} and {other} come closer than {SPACE} um on {layer}")

        # block met4 is only capacitor plates, which no wire may pass near
        blocks = db.Region()
        for instance in top.each_inst():
            cell = instance.cell
            plates = db.Region(cell.begin_shapes_rec(layout.layer(*parts.LAYERS["met4"])))
            blocks += plates.transformed(instance.cplx_trans)
        for (net, layer), region in self.shapes.items():
            if layer == "met4" and not (region.sized(gap) & blocks).is_empty():
                raise SystemExit(f"{CELL}: {net} passes within {SPACE} um of a block's met4")


def main(out_folder):
    canvas = parts.Canvas(CELL)
    layout, top = canvas.layout, canvas.cell
    blocks = read_blocks(layout, out_folder)
    placement = Placement(blocks)

    # pack the channels, then stack rows and channels
    tracks = assign_tracks(contacts(placement))
    heights = {channel: (max(index for index, *_ in nets.values()) + 1) * TRACK_PITCH - (TRACK_PITCH - WIRE)
               for channel, nets in tracks.items()}
    placement.stack(heights)

    def track_y(channel, net):
        return parts.snap(placement.track0[channel] + tracks[channel][net][0] * TRACK_PITCH)

    # place the blocks
    for name in BLOCKS:
        cell = blocks[name][0]
        top.insert(db.DCellInstArray(cell.cell_index(), placement.transform(name)))

    # draw the tracks
    wires = Wires(canvas)
    for channel, nets in tracks.items():
        for net, (_, left, right) in nets.items():
            y = track_y(channel, net)
            wires.box(net, "met3", left, y - WIRE / 2, right, y + WIRE / 2)

    # drop each port from its trunk to its track, or to the lower edge
    labelled = set()
    for net, ports in NETS.items():
        for name, port, direction, *target in ports:
            x, y = placement.trunk_end(name, port, direction)
            channel = channel_of(name, direction, target[0] if target else None)
            wires.via(net, x, y)
            if channel == 0:
                wires.vertical(net, x, y, WIRE / 2)
                canvas.label("met4", x, WIRE / 2, net)
                labelled.add(net)
                continue
            end = track_y(channel, net)
            wires.vertical(net, x, y, end)
            wires.via(net, x, end)

    # link the channels
    for net, lower, x in RISERS:
        low, high = track_y(lower, net), track_y(lower + 1, net)
        wires.via(net, x, low)
        wires.via(net, x, high)
        wires.vertical(net, x, low, high)

    # label the ports at the cell's edges
    for net, (channel, side) in EDGES.items():
        x = WIRE / 2 if side == "left" else placement.width - WIRE / 2
        canvas.label("met3", x, track_y(channel, net), net)
        labelled.add(net)
    if sorted(labelled) != sorted(PORTS):
        raise SystemExit(f"{CELL}: ports labelled {sorted(labelled)}, not {sorted(PORTS)}")

    wires.check(layout, top)
    box = top.dbbox()
    print(f"{CELL}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    canvas.write(out_folder)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
