# Watnel channel layout

import sys
from pathlib import Path

import klayout.db as db

import parts

CELL = "watnel"
PORTS = ["VDD", "VSS", "VIN", "VINT", "RANGE", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "SPIKE"]

# Blocks in rows from the bottom up, left to right within a row, and whether
# each is mirrored about the x axis. The tap is mirrored so that its NMOS row
# and the lines' trunks face the bias block. The shaper is mirrored so that
# ib_tail, VIN and VINT leave its trunks at the side that faces the tap. The
# Schmitt trigger is mirrored so that fire leaves at the side away from its
# sense node, straight into the channel that leads to the one-shot.
BLOCKS = {
    "watnel_bias": (1, False),
    "watnel_tap": (2, True),
    "watnel_shaper": (3, True),
    "watnel_oneshot": (4, False),
    "watnel_membrane": (4, False),
    "watnel_schmitt": (5, True),
}

# analog blocks that get a VSS tap row along every edge where rows meet
TAPPED = ["watnel_bias", "watnel_tap", "watnel_shaper", "watnel_membrane", "watnel_schmitt"]

# Every net of the channel as the block ports that it joins. A port leaves its
# block on met4 from the "up" or "down" end of its met3 trunk and drops to a
# met3 track in the channel above or below the block's row (channel n lies
# above row n). A fourth entry names a farther channel that the drop reaches
# straight through an empty stretch of the rows between.
NETS = {
    # The one-shot's supplies leave from the upper ends of their trunks into
    # channel 4, because its vdd trunk ends below two of its rows and the gap
    # in its bottom row is kept for the ib_oneshot drop.
    "VDD": [("watnel_bias", "vdd", "up"), ("watnel_tap", "vdd", "down"),
            ("watnel_shaper", "vdd", "down"), ("watnel_membrane", "vdd", "down"),
            ("watnel_oneshot", "vdd", "up"), ("watnel_schmitt", "vdd", "down")],
    "VSS": [("watnel_bias", "vss", "up"), ("watnel_tap", "vss", "down"),
            ("watnel_shaper", "vss", "down"), ("watnel_membrane", "vss", "down"),
            ("watnel_oneshot", "vss", "up"), ("watnel_schmitt", "vss", "down")],
    "VIN": [("watnel_shaper", "vin", "down")],
    "VINT": [("watnel_shaper", "vint", "down")],
    "RANGE": [("watnel_tap", "range", "up"), ("watnel_shaper", "range", "down")],
    **{f"TRIM{bit}": [("watnel_bias", f"trim{bit}", "up")] for bit in range(5)},
    "SPIKE": [("watnel_oneshot", "spike", "up")],
    "nbias": [("watnel_bias", "nbias", "up"), ("watnel_tap", "nbias", "down")],
    "ncasc": [("watnel_bias", "ncasc", "up"), ("watnel_tap", "ncasc", "down")],
    "ib_tail": [("watnel_tap", "ib_tail", "up"), ("watnel_shaper", "ib_tail", "down")],
    # the tap's outputs leave it at its right end and rise past the shaper
    "ib_leak": [("watnel_tap", "ib_leak", "up"), ("watnel_membrane", "ib_leak", "down")],
    "ib_oneshot": [("watnel_tap", "ib_oneshot", "up"), ("watnel_oneshot", "ib_oneshot", "down")],
    "ib_schmitt": [("watnel_tap", "ib_schmitt", "up"), ("watnel_schmitt", "ib_schmitt", "down")],
    "imem": [("watnel_shaper", "imem", "up"), ("watnel_membrane", "imem", "down")],
    "vmem": [("watnel_membrane", "vmem", "up"), ("watnel_schmitt", "vmem", "down")],
    "fire": [("watnel_schmitt", "fire", "down"), ("watnel_oneshot", "fire", "up")],
    "reset": [("watnel_oneshot", "reset", "down"), ("watnel_membrane", "reset", "down")],
}

# Nets that run between two channels on met4 beside the blocks of the row
# between them: net, lower channel and the block whose right end they pass.
# Those of channel 3 pass the membrane's right end.
RISERS = [
    ("VDD", 1, "watnel_tap"), ("VSS", 1, "watnel_tap"),
    ("VDD", 2, "watnel_shaper"), ("VSS", 2, "watnel_shaper"), ("ib_leak", 2, "watnel_shaper"),
    ("ib_oneshot", 2, "watnel_shaper"), ("ib_schmitt", 2, "watnel_shaper"),
    ("VDD", 3, "watnel_membrane"), ("VSS", 3, "watnel_membrane"), ("ib_schmitt", 3, "watnel_membrane"),
]

# Bands of tracks laid side by side from the bottom, above the channel's other
# tracks. The first VSS is the channel's own VSS track, and every later one is
# a shield that runs SHIELD_RUN past the band's signal tracks and is tied to
# the first at both ends. nbias and ncasc run between shields from the bias
# block to the tap. imem and reset lie on either side of VSS, with reset
# nearest the membrane, so that no reset drop crosses imem.
BANDS = {
    1: ["VSS", "nbias", "VSS", "ncasc", "VSS"],
    3: ["imem", "VSS", "reset"],
}
SHIELD_RUN = 1.0

# Drops whose straight path would cross devices of their own block. Each
# leaves its trunk's end sideways on met4, by the offset given (um) into a gap
# between groups, or "past" the block's right end, where it takes the first
# lane ahead of the risers. The shaper's imem trunk ends between its pair and
# its bank rows, which run the block's width.
SIDESTEPS = {
    ("watnel_shaper", "vint"): 44.7,        # between the tail source and XMPF
    ("watnel_shaper", "range"): -4.7,       # beside vint
    ("watnel_schmitt", "vmem"): "past",
    ("watnel_shaper", "vin"): -60.8,        # past the left dummy of the tail source
    ("watnel_shaper", "imem"): "past",
    ("watnel_oneshot", "ib_oneshot"): 27.7,  # between the NMOS mirror and XMNC
    ("watnel_oneshot", "reset"): 3.0,       # past XMNO and XCAPS
}

# ports that run along their channel to the cell's left or right edge
EDGES = {"VDD": (1, "left"), "VSS": (1, "left"), "TRIM4": (1, "left"), "TRIM3": (1, "left"),
         "TRIM2": (1, "left"), "TRIM1": (1, "left"), "TRIM0": (1, "left"),
         "VIN": (2, "left"), "VINT": (2, "left"), "RANGE": (2, "left"), "SPIKE": (4, "right")}

WIRE = 0.4
TRACK_PITCH = 0.8
# met3 tracks keep this far from the blocks' outlines
MARGIN = 1.0
# A drop ends a via's half size inside the trunk's end.
VIA_INSET = 0.2
SPACE = 0.3
# room between two blocks of a row, for three risers
BLOCK_GAP = 2 * MARGIN + 2 * TRACK_PITCH + WIRE
# VSS straps from each tap row to its channel's VSS track, at most this far apart
STRAP_PITCH = 40.0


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


def rows_of():
    rows = {}
    for name, (row, _) in BLOCKS.items():
        rows.setdefault(row, []).append(name)
    return [rows[number] for number in sorted(rows)]


class Placement:
    """Where each block and channel lies, and where its trunks land in the channel."""

    def __init__(self, blocks):
        self.blocks = blocks
        self.shift = {}
        self.left = {}
        self.width = 0.0
        for names in rows_of():
            x = 0.0
            for name in names:
                box = blocks[name][1]
                self.left[name] = x
                self.shift[name] = x - box.left
                x += box.width() + BLOCK_GAP
            self.width = max(self.width, x - BLOCK_GAP)

    def right(self, name):
        return self.left[name] + self.blocks[name][1].width()

    def x(self, name, port):
        trunks = self.blocks[name][2]
        if port not in trunks:
            raise SystemExit(f"{CELL}: {name} has no labelled port {port}")
        return parts.snap(trunks[port][0] + self.shift[name])

    def stack(self, heights):
        """Give each row its base and each channel its first track from the channel heights."""
        self.base, self.track0 = {}, {}
        y = 0.0
        for number, names in enumerate(rows_of(), start=1):
            self.base[number] = y
            y += max(self.blocks[name][1].height() for name in names)
            if number in heights:
                self.track0[number] = parts.snap(y + MARGIN + WIRE / 2)
                y += 2 * MARGIN + heights[number]
        self.height = y

    def outline(self, name):
        """The block's box in the top cell's um."""
        row = BLOCKS[name][0]
        box = self.blocks[name][1]
        return db.DBox(self.left[name], self.base[row], self.right(name), self.base[row] + box.height())

    def transform(self, name):
        row, mirrored = BLOCKS[name]
        box = self.blocks[name][1]
        if mirrored:
            return db.DCplxTrans(1, 0, True, self.shift[name], self.base[row] + box.top)
        return db.DCplxTrans(1, 0, False, self.shift[name], self.base[row] - box.bottom)

    def trunk_end(self, name, port, direction):
        """Centre of the via3 on the trunk's end in the top cell's um."""
        x, bottom, top = self.blocks[name][2][port]
        row, mirrored = BLOCKS[name]
        box = self.blocks[name][1]
        if mirrored:
            bottom, top = box.top - top, box.top - bottom
        else:
            bottom, top = bottom - box.bottom, top - box.bottom
        y = top - VIA_INSET if direction == "up" else bottom + VIA_INSET
        return parts.snap(x + self.shift[name]), parts.snap(self.base[row] + y)


def check_clear(placement, net, x, rows):
    """Fail when a wire of net at x would pass over a block in one of rows."""
    for name, (row, _) in BLOCKS.items():
        box = placement.outline(name)
        if row in rows and box.left - SPACE < x + WIRE / 2 and x - WIRE / 2 < box.right + SPACE:
            raise SystemExit(f"{CELL}: {net} at x = {x:.2f} would pass over {name}")


def channel_of(name, direction, target):
    row = BLOCKS[name][0]
    if target is not None:
        return target
    return row if direction == "up" else row - 1


def port_channel(name, port):
    for ports in NETS.values():
        for block, other, direction, *target in ports:
            if (block, other) == (name, port):
                return channel_of(block, direction, target[0] if target else None)
    raise SystemExit(f"{CELL}: {name} {port} joins no net")


def side_lanes(placement):
    """{("riser", index in RISERS) or (block, port): x} for the risers and the
    drops that step past a block's right end. Each takes the first x from
    MARGIN right of its block, a wire's pitch at a time, that keeps a pitch
    from every lane already given in the channels that it reaches. The upper
    rows go first, and a block's drops before the risers that pass it, so no
    drop's step crosses a riser."""
    wanted = [(BLOCKS[name][0], 0, (name, port), name, {port_channel(name, port)})
              for (name, port), step in SIDESTEPS.items() if step == "past"]
    wanted += [(BLOCKS[name][0], 1, ("riser", index), name, {lower, lower + 1})
               for index, (_, lower, name) in enumerate(RISERS)]
    taken = {}
    lanes = {}
    for _, _, key, name, channels in sorted(wanted, key=lambda item: (-item[0], item[1])):
        x = parts.snap(placement.right(name) + MARGIN + WIRE / 2)
        while any(abs(x - other) < TRACK_PITCH - 1e-6 for channel in channels for other in taken.get(channel, [])):
            x = parts.snap(x + TRACK_PITCH)
        for channel in channels:
            taken.setdefault(channel, []).append(x)
        lanes[key] = x
    return lanes


def riser_xs(placement):
    """x of each riser, in order of RISERS."""
    lanes = side_lanes(placement)
    return [lanes["riser", index] for index in range(len(RISERS))]


def drop_x(placement, name, port):
    step = SIDESTEPS.get((name, port), 0.0)
    if step == "past":
        return side_lanes(placement)[name, port]
    return parts.snap(placement.x(name, port) + step)


def contacts(placement):
    """{channel: {net: [x where a drop or riser meets the track]}}, with the
    span ends at the cell's edges."""
    found = {}
    for net, ports in NETS.items():
        for name, port, direction, *target in ports:
            channel = channel_of(name, direction, target[0] if target else None)
            found.setdefault(channel, {}).setdefault(net, []).append(drop_x(placement, name, port))
    for (net, lower, _), x in zip(RISERS, riser_xs(placement)):
        for channel in (lower, lower + 1):
            found.setdefault(channel, {}).setdefault(net, []).append(x)
    for net, (channel, side) in EDGES.items():
        found[channel][net].append(WIRE / 2 if side == "left" else placement.width - WIRE / 2)
    return found


def band_span(band, spans):
    signals = [net for net in band if net != "VSS"]
    return (min(spans[net][0] for net in signals) - SHIELD_RUN,
            max(spans[net][1] for net in signals) + SHIELD_RUN)


def assign_tracks(found):
    """{channel: {track name: (track index, left, right)}} by left-edge
    packing, with the channel's band above the packed tracks. A shield
    track's name is VSS/1, VSS/2 and so on."""
    tracks = {}
    for channel, nets in sorted(found.items()):
        spans = {net: (min(xs) - WIRE / 2, max(xs) + WIRE / 2) for net, xs in nets.items()}
        band = BANDS.get(channel, [])
        missing = set(band) - set(spans)
        if missing:
            raise SystemExit(f"{CELL}: channel {channel} has no {sorted(missing)} for its band")
        names = []
        if band:
            low, high = band_span(band, spans)
            shields = 0
            for net in band:
                if net != "VSS":
                    names.append(net)
                elif "VSS" not in names:
                    spans["VSS"] = (min(spans["VSS"][0], low), max(spans["VSS"][1], high))
                    names.append("VSS")
                else:
                    shields += 1
                    spans[f"VSS/{shields}"] = (low, high)
                    names.append(f"VSS/{shields}")
        packed = parts.pack({net: span for net, span in spans.items() if net not in names})
        first = max(packed.values()) + 1 if packed else 0
        packed.update({net: first + index for index, net in enumerate(names)})
        tracks[channel] = {net: (packed[net], *spans[net]) for net in spans}
        print(f"  channel {channel}: {len(nets)} nets on {max(packed.values()) + 1} tracks")
    return tracks


def net_of(track):
    return track.split("/")[0]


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

    def crossings(self, layout, top):
        """Print the block devices that each net's met4 passes over."""
        count = 0
        for instance in top.each_inst():
            cell = instance.cell
            devices = db.Region()
            for layer in ("diff", "poly"):
                devices += db.Region(cell.begin_shapes_rec(layout.layer(*parts.LAYERS[layer])))
            devices = devices.transformed(instance.cplx_trans).merged()
            for (net, layer), region in sorted(self.shapes.items()):
                if layer == "met4":
                    over = (region & devices).area() / 1e6
                    if over > 0:
                        print(f"  {net} passes over {over:.2f} um2 of devices in {cell.name}")
                        count += 1
        if not count:
            print(f"{CELL}: no met4 passes over a block's devices")


def tap_rows(canvas, placement):
    """A VSS tap row beside each analog block along every edge where rows meet.
    Returns {channel: [(x0, x1, y) of a tap row's metal]}."""
    rows = {}
    last = len(rows_of())
    for name in TAPPED:
        row = BLOCKS[name][0]
        box = placement.outline(name)
        edges = []
        if row < last:
            edges.append((row, box.top + parts.RING_CLEAR + parts.TAP_HEIGHT))
        if row > 1:
            edges.append((row - 1, box.bottom - parts.RING_CLEAR))
        for channel, tap_top in edges:
            middle = parts.tap_strip(canvas, box.left, box.right, tap_top)
            canvas.box("psdm", box.left - 0.125, tap_top - parts.TAP_HEIGHT - 0.125, box.right + 0.125, tap_top + 0.125)
            rows.setdefault(channel, []).append((box.left, box.right, middle))
    return rows


def strap_xs(strips):
    """Places for the straps of one channel's tap rows, given as (x0, x1, y)."""
    x0 = min(strip[0] for strip in strips)
    x1 = max(strip[1] for strip in strips)
    count = max(2, int((x1 - x0) / STRAP_PITCH) + 1)
    step = (x1 - x0 - 4.0) / (count - 1)
    return [parts.snap(x0 + 2.0 + index * step) for index in range(count)]


def main(out_folder):
    canvas = parts.Canvas(CELL)
    layout, top = canvas.layout, canvas.cell
    blocks = read_blocks(layout, out_folder)
    placement = Placement(blocks)

    # give the tap rows' straps their places on each channel's VSS track
    found = contacts(placement)
    placement.stack({channel: 0.0 for channel in found})
    straps = {channel: strap_xs(strips) for channel, strips in tap_rows(parts.Canvas(CELL), placement).items()}
    for channel, xs in straps.items():
        found[channel]["VSS"] += xs

    # pack the channels, then stack rows and channels
    tracks = assign_tracks(found)
    heights = {channel: (max(index for index, *_ in nets.values()) + 1) * TRACK_PITCH - (TRACK_PITCH - WIRE)
               for channel, nets in tracks.items()}
    placement.stack(heights)

    def track_y(channel, track):
        return parts.snap(placement.track0[channel] + tracks[channel][track][0] * TRACK_PITCH)

    # place the blocks
    for name in BLOCKS:
        cell = blocks[name][0]
        top.insert(db.DCellInstArray(cell.cell_index(), placement.transform(name)))

    # draw the tracks
    wires = Wires(canvas)
    for channel, nets in tracks.items():
        for track, (_, left, right) in nets.items():
            y = track_y(channel, track)
            wires.box(net_of(track), "met3", left, y - WIRE / 2, right, y + WIRE / 2)

    # tie each shield track to the band's VSS at both ends
    for channel in BANDS:
        shields = [track for track in tracks[channel] if track.startswith("VSS/")]
        if not shields:
            continue
        low = track_y(channel, "VSS")
        high = max(track_y(channel, track) for track in shields)
        _, left, right = tracks[channel][shields[0]]
        for x in (left + WIRE / 2, right - WIRE / 2):
            for track in ["VSS"] + shields:
                wires.via("VSS", x, track_y(channel, track))
            wires.vertical("VSS", x, low, high)

    # drop each port from its trunk to its track
    for net, ports in NETS.items():
        for name, port, direction, *target in ports:
            x, y = placement.trunk_end(name, port, direction)
            channel = channel_of(name, direction, target[0] if target else None)
            if target:
                row = BLOCKS[name][0]
                check_clear(placement, net, x, range(row + 1, channel + 1) if direction == "up" else range(channel + 1, row))
            end = track_y(channel, net)
            wires.via(net, x, y)

            # step aside along the block's channel, clear of its rows
            side = drop_x(placement, name, port)
            if side != x:
                wires.box(net, "met4", min(x, side) - WIRE / 2, y - WIRE / 2, max(x, side) + WIRE / 2, y + WIRE / 2)
                x = side
            wires.vertical(net, x, y, end)
            wires.via(net, x, end)

    # link the channels
    for (net, lower, _), x in zip(RISERS, riser_xs(placement)):
        check_clear(placement, net, x, [lower + 1])
        low, high = track_y(lower, net), track_y(lower + 1, net)
        wires.via(net, x, low)
        wires.via(net, x, high)
        wires.vertical(net, x, low, high)

    # Strap the tap rows of each channel to one another and to the VSS tracks
    # that they pass, on met2, which nothing else uses at this level.
    for channel, strips in tap_rows(canvas, placement).items():
        family = [track for track in tracks[channel] if net_of(track) == "VSS"]
        for x in straps[channel]:
            ends = [middle for x0, x1, middle in strips if x0 + 0.5 <= x <= x1 - 0.5]
            for middle in ends:
                parts.via1(canvas, x, middle)
            ends.append(track_y(channel, "VSS"))
            low, high = min(ends), max(ends)
            canvas.box("met2", x - 0.15, low - 0.16, x + 0.15, high + 0.16)
            for track in family:
                y = track_y(channel, track)
                _, left, right = tracks[channel][track]
                if low <= y <= high and left + WIRE / 2 <= x <= right - WIRE / 2:
                    parts.via2(canvas, x, y)
    print(f"{CELL}: {sum(len(xs) for xs in straps.values())} straps from the tap rows to VSS")

    # label the ports at the cell's edges
    labelled = set()
    for net, (channel, side) in EDGES.items():
        x = WIRE / 2 if side == "left" else placement.width - WIRE / 2
        canvas.label("met3", x, track_y(channel, net), net)
        labelled.add(net)
    if sorted(labelled) != sorted(PORTS):
        raise SystemExit(f"{CELL}: ports labelled {sorted(labelled)}, not {sorted(PORTS)}")

    wires.check(layout, top)
    wires.crossings(layout, top)
    box = top.dbbox()
    print(f"{CELL}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    canvas.write(out_folder)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
