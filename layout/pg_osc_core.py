# PaceGuard oscillator core layout

import os
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")
GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "EXTBlock": (111, 0), "SalBlock": (28, 0), "MIM": (36, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PIN_LAYERS = {"Metal2": (10, 2), "Metal3": (30, 2)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

SUPPLIES = ["vdd", "vss"]
TRACK_PITCH = 0.65
TRACK_WIDTH = 0.3
STUB_WIDTH = 0.2
CHANNEL_GAP = 1.2
SPINE_PITCH = 0.8
LONG_GATE = 6.0
TAP_REACH = 15.0


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """One leaf cell: PCell placement, rows of devices and their channel wiring."""

    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.pin_index = {key: self.layout.layer(*spec) for key, spec in PIN_LAYERS.items()}
        self.channels = []
        self.local = set()
        self.quiet = set()
        self.shielded = {}
        self.right = 0.0

    def box(self, layer, x0, y0, x1, y1):
        box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(self.index[layer]).insert(box)
        return box

    def pcell(self, kind, params, x, y):
        strings = {key: value for key, value in params.items()}
        cell = self.layout.create_cell(kind, "SG13_dev", strings)
        if cell is None:
            raise RuntimeError(f"SG13_dev has no PCell {kind}")
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))
        return cell

    def shapes_of(self, cell, layer, x, y):
        found = []
        iterator = cell.begin_shapes_rec(self.index[layer])
        while not iterator.at_end():
            shape = iterator.shape()
            if not shape.is_text():
                found.append(shape.dbbox().transformed(iterator.dtrans()).moved(pya.DVector(x, y)))
            iterator.next()
        return found

    # via stack from a terminal's metal to Metal3, with pads that point along the stub
    def stack(self, x, y, level, direction):
        low, high = sorted((level, 3))
        reach = 0.41 if direction < 0 else 0.15
        for metal in range(low + 1, high):
            self.box(METALS[metal - 1], x - 0.13, y - reach, x + 0.13, y + 0.56 - reach)
        for via in range(low, high):
            self.box(VIAS[via - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def label(self, net, layer, x, y):
        self.top.shapes(self.pin_index[layer]).insert(pya.DBox(snap(x - 0.1), snap(y - 0.1), snap(x + 0.1), snap(y + 0.1)))
        self.top.shapes(self.pin_index[layer]).insert(pya.DText(net, pya.DTrans(pya.DVector(snap(x), snap(y)))))


class Row:
    """Devices side by side, terminals wired to a channel below (sources, drains) and above (gates)."""

    def __init__(self, drawing, y, well=None):
        self.drawing = drawing
        self.y = y
        self.x = 0.0
        self.well = well
        self.tap_kind, self.tap_net = ("ntap1", well) if well else ("ptap1", "vss")
        self.last_tap = None
        self.down = []
        self.up = []
        self.top = y
        self.bottom = y
        self.extent = []

    def skip(self, space):
        self.x += space

    def mos(self, kind, w, l, drain, gate, source, gap=1.0):
        drawing = self.drawing
        if "HV" in kind:
            gap = max(gap, 1.6)
        if l < LONG_GATE:
            self.reach(l + 1.0)
        x, y = self.x, self.y
        cell = drawing.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": "1"}, x, y)
        strips = sorted(drawing.shapes_of(cell, "Metal1", x, y), key=lambda b: b.left)
        poly = drawing.shapes_of(cell, "GatPoly", x, y)
        active = drawing.shapes_of(cell, "Activ", x, y)
        gate_box = pya.DBox()
        for part in poly:
            gate_box += part
        active_top = max(part.top for part in active)

        # source and drain pads at the bottom of each strip
        for strip, net in ((strips[0], source), (strips[-1], drain)):
            center = strip.center().x
            top = min(strip.top, strip.bottom + 0.36)
            drawing.box("Metal1", center - 0.13, top - 0.36, center + 0.13, top)
            via_y = top - 0.18
            drawing.stack(center, via_y, 1, -1)
            self.down.append((net, center, via_y))

        # gate contact above the active area
        center = gate_box.center().x
        contact_y = active_top + 0.38
        half = max(0.15, gate_box.width() / 2)
        drawing.box("GatPoly", gate_box.left, gate_box.top - 0.01, gate_box.right, contact_y)
        drawing.box("GatPoly", center - half, active_top + 0.18, center + half, contact_y + 0.15)
        drawing.box("Cont", center - 0.08, contact_y - 0.08, center + 0.08, contact_y + 0.08)
        drawing.box("Metal1", center - 0.16, contact_y - 0.16, center + 0.16, contact_y + 0.16)
        drawing.stack(center, contact_y, 1, 1)
        self.up.append((gate, center, contact_y))

        # body tap under a long gate, for the latch-up distance
        if l >= LONG_GATE:
            tap_y = y - 1.8 - (0.6 if "HV" in kind else 0.0)
            tap = drawing.pcell(self.tap_kind, {"w": f"{snap(l - 0.6)}u", "l": "1u"}, gate_box.left + 0.3, tap_y)
            drawing.stack(center, tap_y + 0.5, 1, -1)
            self.down.append((self.tap_net, center, tap_y + 0.5))
            self.extent.append(tap.dbbox().moved(pya.DVector(gate_box.left + 0.3, tap_y)))
            self.bottom = min(self.bottom, tap_y - 0.6)
            self.last_tap = x + l + 1.0

        bbox = cell.dbbox().moved(pya.DVector(x, y))
        self.extent.append(bbox)
        self.top = max(self.top, contact_y + 0.5)
        self.bottom = min(self.bottom, bbox.bottom, y - 0.6)
        self.x = bbox.right + gap

    def reach(self, width):
        """Place a tap first where the next device would end too far from the last one."""
        if self.last_tap is None or self.x + width - self.last_tap > TAP_REACH:
            self.tap(self.tap_kind, self.tap_net)

    def tap(self, kind, net, gap=1.0):
        drawing = self.drawing
        x, y = self.x, self.y
        cell = drawing.pcell(kind, {"w": "1u", "l": "1u"}, x + 0.3, y)
        drawing.stack(x + 0.8, y + 0.5, 1, -1)
        self.down.append((net, x + 0.8, y + 0.5))
        bbox = cell.dbbox().moved(pya.DVector(x + 0.3, y))
        self.extent.append(bbox)
        self.top = max(self.top, bbox.top)
        self.bottom = min(self.bottom, bbox.bottom)
        self.x = bbox.right + gap
        self.last_tap = x + 1.3

    def resistor(self, w, l, top_net, bottom_net, pitch):
        drawing = self.drawing
        x, y = self.x, self.y
        cell = drawing.pcell("rhigh", {"w": f"{w}u", "l": f"{l}u", "b": "0"}, x, y)
        center = x + w / 2
        drawing.stack(center, y - 0.28, 1, -1)
        self.down.append((bottom_net, center, y - 0.28))
        drawing.stack(center, y + l + 0.28, 1, 1)
        self.up.append((top_net, center, y + l + 0.28))
        bbox = cell.dbbox().moved(pya.DVector(x, y))
        self.extent.append(bbox)
        self.top = max(self.top, bbox.top + 0.5)
        self.bottom = min(self.bottom, bbox.bottom - 0.5)
        self.x = x + pitch

    def mim(self, size, top_net, bottom_net, gap=2.0):
        """A cap_cmim with its bottom plate on Metal5 and its top plate brought to a Metal5 island."""
        # the gap keeps the top-plate strip 2 um from the next unit, beyond TopMetal1's 1.64 um spacing
        drawing = self.drawing
        x, y = self.x, self.y
        cell = drawing.pcell("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)
        drawing.box("Metal5", x - 0.6, y - 1.2, x + size + 0.6, y)
        self.pin(bottom_net, x + size / 2, y - 0.8, 5, -1)
        island = x + size + 1.0
        middle = y + size / 2
        drawing.box("Metal5", island, middle - 0.4, island + 0.8, middle + 0.4)
        drawing.box("TopVia1", island + 0.19, middle - 0.21, island + 0.61, middle + 0.21)
        drawing.box("TopMetal1", x + size - 1.0, middle - 0.82, island + 1.03, middle + 0.82)
        self.pin(top_net, island + 0.4, middle, 5, -1)
        bbox = cell.dbbox().moved(pya.DVector(x, y))
        self.extent.append(bbox)
        self.top = max(self.top, bbox.top + 0.5)
        self.bottom = min(self.bottom, y - 1.7)
        self.x = island + 1.03 + gap

    def pin(self, net, x, y, level, direction):
        """A terminal drawn by the caller on another metal, wired like a device terminal."""
        self.drawing.stack(x, y, level, direction)
        (self.down if direction < 0 else self.up).append((net, x, y))

    def close(self):
        drawing = self.drawing
        if self.well is not None:
            area = pya.DBox()
            for bbox in self.extent:
                area += bbox
            drawing.box("NWell", area.left - 0.4, min(area.bottom, self.y - 0.4) - 0.1, area.right + 0.4, area.top + 0.1)
        right = max([bbox.right for bbox in self.extent] + [self.x])
        drawing.right = max(drawing.right, right)
        drawing.channels.append(Channel(drawing, self.down, self.bottom - CHANNEL_GAP, -1))
        drawing.channels.append(Channel(drawing, self.up, self.top + CHANNEL_GAP, 1))
        return drawing.channels[-1].far


class Channel:
    """Horizontal Metal2 tracks: one a net, except the nets marked local, which share tracks end to end.

    The nets in drawing.quiet take the first tracks, each followed by a supply track or else an empty one. Each net
    in drawing.shielded comes next, between two shield tracks of the supply that it names.
    """

    def __init__(self, drawing, pins, start, direction):
        self.drawing = drawing
        self.pins = pins
        self.start = start
        self.direction = direction
        self.spans = {}
        for net, x, _ in pins:
            low, high = self.spans.get(net, (x, x))
            self.spans[net] = (min(low, x), max(high, x))
        ends = []
        self.index = {}
        order = sorted(self.spans, key=lambda name: (name in drawing.local, self.spans[name][0], name))
        if drawing.quiet:
            # quiet nets first, each with a supply track or an empty one between it and any other net
            quiet = [net for net in order if net in drawing.quiet]
            supplies = [net for net in order if net in SUPPLIES]
            front = []
            for index, net in enumerate(quiet):
                front.append(net)
                front.append(supplies[index] if index < len(supplies) else None)
            front += supplies[len(quiet):]
            order = front + [net for net in order if net not in front]

        # shielded nets after the quiet group, each between two tracks of its own supply
        self.shields = []
        guarded = [net for net in order if net in drawing.shielded]
        if guarded:
            after = max([order.index(net) for net in order if net in drawing.quiet or net in SUPPLIES] + [-1]) + 1
            rest = [net for net in order[after:] if net not in guarded]
            order = [net for net in order[:after] if net not in guarded]
            for net in guarded:
                order += [("shield", net), net, ("shield", net)]
            order += rest

        for net in order:
            if net is None:
                ends.append(float("inf"))
                continue
            if isinstance(net, tuple):
                self.shields.append((len(ends), net[1]))
                ends.append(None)
                continue
            low, high = self.spans[net]
            if net in drawing.local:
                free = [index for index, end in enumerate(ends) if end is not None and low > end + 1.0]
                if free:
                    ends[free[0]] = high
                    self.index[net] = free[0]
                    continue
                ends.append(high)
            else:
                ends.append(None)
            self.index[net] = len(ends) - 1
        self.count = len(ends)
        self.far = start + direction * max(self.count - 1, 0) * TRACK_PITCH

    def track_y(self, net):
        return snap(self.start + self.direction * self.index[net] * TRACK_PITCH)

    def shield_y(self, index):
        return snap(self.start + self.direction * index * TRACK_PITCH)


def wire(drawing, ports):
    """Draw the tracks and stubs, and join each net's channels with a Metal3 spine on the right."""
    seen = {}
    for channel in drawing.channels:
        for net in channel.spans:
            seen[net] = seen.get(net, 0) + 1
    spines = [net for net in sorted(seen) if seen[net] > 1 or net in ports]
    if drawing.quiet:
        # each quiet spine between two supply spines
        quiet = [net for net in spines if net in drawing.quiet]
        spines = [net for net in spines if net not in drawing.quiet and net not in SUPPLIES]
        for supply, net in zip(SUPPLIES * len(quiet), quiet):
            spines += [supply, net]
        spines += [supply for supply in SUPPLIES if supply not in spines]
    if drawing.shielded:
        # each shielded spine between two shield spines of its supply, next to that supply's own spine
        for net, supply in sorted(drawing.shielded.items()):
            if net not in spines:
                continue
            spines.remove(net)
            at = spines.index(supply)
            spines[at:at] = [("shield", net, 0), net, ("shield", net, 1)]
    shared_local = [net for net in spines if net in drawing.local]
    if shared_local:
        raise RuntimeError(f"{drawing.name}: nets marked local reach more than one channel: {shared_local}")
    spine_x = {net: snap(drawing.right + 2.0 + index * SPINE_PITCH) for index, net in enumerate(spines)}

    ends = {}
    shield_tracks = {}
    for channel in drawing.channels:
        # shield tracks along the shielded net's track, run on to their supply's spine
        for index, net in channel.shields:
            supply = drawing.shielded[net]
            track_y = channel.shield_y(index)
            low = channel.spans[net][0] - 1.0
            high = spine_x[supply]
            drawing.box("Via2", high - 0.095, track_y - 0.095, high + 0.095, track_y + 0.095)
            drawing.box("Metal2", low - 0.2, track_y - TRACK_WIDTH / 2, high + 0.2, track_y + TRACK_WIDTH / 2)
            ends.setdefault(supply, []).append(track_y)
            shield_tracks.setdefault(net, []).append(track_y)

        # Metal1 under each vdd-shielded track, tied to its shields, so that the track sees no substrate
        for index, net in channel.shields[::2]:
            if drawing.shielded[net] != "vdd":
                continue
            middle = channel.shield_y(index + 1)
            low = channel.spans[net][0] - 1.2
            high = spine_x[net] - 0.6 if net in spine_x else channel.spans[net][1] + 1.2
            reach = TRACK_PITCH + TRACK_WIDTH / 2
            drawing.box("Metal1", low, middle - reach, high, middle + reach)
            count = max(2, int((high - low) // 10.0) + 1)
            for step in range(count):
                x = snap(low + 0.3 + step * (high - low - 0.6) / (count - 1))
                for track_y in (middle - TRACK_PITCH, middle + TRACK_PITCH):
                    drawing.box("Via1", x - 0.095, track_y - 0.095, x + 0.095, track_y + 0.095)

        for net, (low, high) in channel.spans.items():
            track_y = channel.track_y(net)
            if net in spine_x:
                high = spine_x[net]
                drawing.box("Via2", high - 0.095, track_y - 0.095, high + 0.095, track_y + 0.095)
                ends.setdefault(net, []).append(track_y)
            drawing.box("Metal2", low - 0.2, track_y - TRACK_WIDTH / 2, high + 0.2, track_y + TRACK_WIDTH / 2)

        # stubs from each terminal to its track
        for net, x, y in channel.pins:
            track_y = channel.track_y(net)
            low, high = min(y, track_y) - 0.145, max(y, track_y) + 0.145
            if high - low < 0.75:
                low, high = (high - 0.75, high) if channel.direction < 0 else (low, low + 0.75)
            drawing.box("Metal3", x - STUB_WIDTH / 2, low, x + STUB_WIDTH / 2, high)
            drawing.box("Via2", x - 0.095, track_y - 0.095, x + 0.095, track_y + 0.095)

    for key, x in spine_x.items():
        if isinstance(key, tuple):
            # a shield spine, tied to every shield track of its net on the way
            net = key[1]
            ties = shield_tracks[net]
            low, high = min(ties + ends[net]), max(ties + ends[net])
            drawing.box("Metal3", x - STUB_WIDTH / 2, low - 0.145, x + STUB_WIDTH / 2, high + 0.145)
            for track_y in ties:
                drawing.box("Via2", x - 0.095, track_y - 0.095, x + 0.095, track_y + 0.095)
            continue
        net = key
        low, high = min(ends[net]), max(ends[net])
        drawing.box("Metal3", x - STUB_WIDTH / 2, low - 0.145, x + STUB_WIDTH / 2, max(high + 0.145, low + 0.61))
        if net in ports:
            drawing.label(net, "Metal3", x, low)
    missing = [net for net in ports if net not in spine_x]
    if missing:
        raise RuntimeError(f"{drawing.name}: ports without wiring: {missing}")
    return spine_x


def write(drawing):
    os.makedirs(OUT, exist_ok=True)
    path = os.path.join(OUT, f"{drawing.name}.gds")
    drawing.layout.write(path)
    print(f"wrote {path}")


def build_row(drawing, y, well, items):
    row = Row(drawing, y, well)
    for item in items:
        kind = item[0]
        if kind == "mim":
            row.mim(*item[1:])
        elif kind == "gap":
            row.skip(item[1])
        elif callable(kind):
            kind(row, *item[1:])
        else:
            kind, w, l, drain, gate, source = item[:6]
            row.mos(kind, w, l, drain, gate, source, *item[6:])
    row.close()
    below, above = drawing.channels[-2], drawing.channels[-1]
    return below.far, above.far


def rows(drawing, plan, ports):
    """Stack rows from the bottom; each entry is (well net or None, list of items)."""

    # measure each row and its channels on a scratch layout first
    heights = []
    for well, items in plan:
        scratch = Drawing(drawing.name)
        scratch.local = drawing.local
        scratch.quiet = drawing.quiet
        scratch.shielded = drawing.shielded
        heights.append(build_row(scratch, 0.0, well, items))

    y = 0.0
    for index, (well, items) in enumerate(plan):
        if index:
            y = snap(y + heights[index - 1][1] - heights[index][0] + 2.5)
        build_row(drawing, y, well, items)
    wire(drawing, ports)


def draw_ramp():
    # sizes: kind, w, l (um)
    size = {
        "MR": ("nmosHV", 0.6, 1.0), "MLIM": ("pmos", 1.0, 16.0),
        "MP1": ("pmos", 0.3, 0.13), "MN1": ("nmos", 0.3, 0.13),
        "MP2": ("pmos", 0.15, 4.0), "MN2": ("nmos", 0.15, 4.0),
        "MP3": ("pmos", 0.3, 0.13), "MN3": ("nmos", 0.15, 0.13),
        "MP4": ("pmos", 1.0, 0.13), "MN4": ("nmos", 0.5, 0.13),
        "MP5": ("pmos", 0.3, 0.13), "MN5": ("nmos", 0.15, 0.13),
    }
    timing_cap = 2.5

    def mos(name, drain, gate, source, *extra):
        return size[name] + (drain, gate, source) + extra

    drawing = Drawing("pg_ramp")
    rows(drawing, [
        (None, [mos("MR", "ramp", "reset", "vss", 2.0),
                mos("MN1", "slow", "cmp", "vss"), mos("MN2", "sharp", "slow", "vss"),
                mos("MN3", "clock_b", "sharp", "vss"), mos("MN4", "clk", "clock_b", "vss"),
                mos("MN5", "reset", "clock_b", "vss"), ("mim", timing_cap, "slow", "clock_b")]),
        ("vdd", [mos("MLIM", "limit", "pbias", "vdd"),
                 mos("MP1", "slow", "cmp", "limit"), mos("MP2", "sharp", "slow", "vdd"),
                 mos("MP3", "clock_b", "sharp", "vdd"), mos("MP4", "clk", "clock_b", "vdd"),
                 mos("MP5", "reset", "clock_b", "vdd")]),
    ], ["vdd", "vss", "ramp", "cmp", "pbias", "clk"])
    write(drawing)


def draw_comparator():
    # sizes: kind, w, l (um); the pair and the mirror are split in two halves each
    pair = ("pmos", 0.5, 4.0)
    pair_body = "vdd"
    mirror = ("nmosHV", 1.0, 12.0)
    size = {"MT": ("pmos", 1.0, 10.0), "MF": ("pmos", 1.0, 10.0), "ME": ("nmosHV", 1.0, 2.0)}

    drawing = Drawing("pg_comparator")
    # The inputs on neighbouring tracks coupled 9.8 fF into each other and out coupled 9.9 fF into the tail, so
    # all three take quiet tracks.
    drawing.quiet = {"inn", "inp", "tail"}
    rows(drawing, [
        (None, [mirror + ("vss", "vss", "vss"),
                mirror + ("mirror", "mirror", "vss"), mirror + ("stage1", "mirror", "vss"),
                mirror + ("stage1", "mirror", "vss"), mirror + ("mirror", "mirror", "vss"),
                mirror + ("vss", "vss", "vss"), ("gap", 1.0), size["ME"] + ("out", "stage1", "vss")]),
        (pair_body, [pair + (pair_body,) * 3,
                     pair + ("mirror", "inn", "tail"), pair + ("stage1", "inp", "tail"),
                     pair + ("stage1", "inp", "tail"), pair + ("mirror", "inn", "tail"),
                     pair + (pair_body,) * 3]),
        ("vdd", [size["MT"] + ("tail", "pbias", "vdd"),
                 size["MF"] + ("out", "pbias", "vdd")]),
    ], ["vdd", "vss", "inp", "inn", "out", "pbias"])
    write(drawing)


def interleave(first, second):
    """Order of two unit counts spread evenly over one line, as 0 and 1."""
    order, taken = [], [0, 0]
    for _ in range(first + second):
        pick = 0 if (taken[0] + 0.5) / first <= (taken[1] + 0.5) / second else 1
        order.append(pick)
        taken[pick] += 1
    return order


def resistor_rows(drawing, strings, lines, dummies, w, l, pitch):
    """Interleave series strings of equal rhigh segments over several rows, as serpentines.

    strings: one or two node lists, each from the string's top end to its bottom end.
    Returns one plan entry per row.
    """
    if len(strings) == 1:
        order = [0] * (len(strings[0]) - 1)
    else:
        order = interleave(len(strings[0]) - 1, len(strings[1]) - 1)
    segments, count = [], [0, 0]
    for pick in order:
        index = count[pick]
        nodes = strings[pick]
        upper, lower = (nodes[index], nodes[index + 1]) if index % 2 == 0 else (nodes[index + 1], nodes[index])
        segments.append((upper, lower))
        count[pick] += 1

    per_line = -(-len(segments) // lines)
    chunks = [segments[start:start + per_line] for start in range(0, len(segments), per_line)]
    home = {}
    for number, chunk in enumerate(chunks):
        for upper, lower in chunk:
            for net in (upper, lower):
                home.setdefault(net, set()).add(number)
    ends = {nodes[0] for nodes in strings} | {nodes[-1] for nodes in strings}
    drawing.local |= {net for net, where in home.items() if len(where) == 1 and net not in ends}

    def line(row, chunk):
        start = row.x
        for _ in range(dummies):
            row.resistor(w, l, "vss", "vss", pitch)
        for upper, lower in chunk:
            row.resistor(w, l, upper, lower, pitch)
        for _ in range(dummies):
            row.resistor(w, l, "vss", "vss", pitch)
        # implants and blocks as one strip, so neighbours leave no narrow gaps
        stop = row.x - pitch
        y = row.y
        for layer, grow, low, high in (("pSD", 0.18, -0.61, l + 0.61), ("nSD", 0.18, -0.61, l + 0.61),
                                       ("EXTBlock", 0.2, -0.61, l + 0.61), ("SalBlock", 0.2, 0.0, l)):
            drawing.box(layer, start - grow, y + low, stop + w + grow, y + high)

    return [(None, [(line, chunk)]) for chunk in chunks]


def tap_bar(drawing, x0, y0, x1, y1):
    """A ptap1 filling the box, returning its Metal1."""
    cell = drawing.pcell("ptap1", {"w": f"{snap(x1 - x0):.3f}u", "l": f"{snap(y1 - y0):.3f}u"}, x0, y0)
    metal = pya.DBox()
    for part in drawing.shapes_of(cell, "Metal1", snap(x0), snap(y0)):
        metal += part
    return metal


def tap_ring(drawing, box, splits=(), width=0.6, gap=0.4):
    """A substrate tap ring on the box's outline, with more vertical bars at the x of each split.

    The vertical bars stop short of the horizontal ones, so that no two PCells overlap, and Metal1 joins them.
    Returns the Metal1 of the bottom and top bars.
    """
    bottom = tap_bar(drawing, box.left, box.bottom, box.right, box.bottom + width)
    top = tap_bar(drawing, box.left, box.top - width, box.right, box.top)
    for x in [box.left] + sorted(splits) + [box.right - width]:
        metal = tap_bar(drawing, x, box.bottom + width + gap, x + width, box.top - width - gap)
        drawing.box("Metal1", metal.left, bottom.center().y, metal.right, metal.bottom + 0.3)
        drawing.box("Metal1", metal.left, metal.top - 0.3, metal.right, top.center().y)
    return bottom, top


def resistor_ring(drawing, clearance=0.4):
    """Tap rings around each drawn row of rhigh segments, tied to the vss tracks of the row's own channels.

    The rows are found from the placed rhigh cells, so the rings follow the plan. Each ring sits in the free
    Activ and Metal1 between the segments' implant strip and the first track of the channel beside it.
    """
    rows_found = {}
    for instance in drawing.top.each_inst():
        if instance.cell.basic_name() == "rhigh":
            bbox = instance.dbbox()
            rows_found.setdefault(round(bbox.bottom, 3), pya.DBox())
            rows_found[round(bbox.bottom, 3)] += bbox
    if not rows_found:
        raise RuntimeError(f"{drawing.name}: no rhigh rows to ring")

    width = 0.6
    for area in rows_found.values():
        ring = area.enlarged(clearance + width, clearance + width)
        bars = tap_ring(drawing, ring, width=width)

        # tie each bar twice, between the first two segments and between the last two
        lefts = sorted(instance.dbbox().left for instance in drawing.top.each_inst()
                       if instance.cell.basic_name() == "rhigh" and area.contains(instance.dbbox().center()))
        ties = [snap((lefts[0] + lefts[1]) / 2 + 0.45), snap((lefts[-2] + lefts[-1]) / 2 + 0.45)]
        for metal, direction in zip(bars, (-1, 1)):
            bar_y = metal.center().y
            channels = [channel for channel in drawing.channels
                        if channel.direction == direction and (channel.start - bar_y) * direction > 0
                        and "vss" in channel.spans]
            if not channels:
                raise RuntimeError(f"{drawing.name}: no vss channel beside the ring at y = {bar_y}")
            channel = min(channels, key=lambda channel: abs(channel.start - bar_y))
            low, high = channel.spans["vss"]
            track_y = channel.track_y("vss")
            for x in ties:
                if not low <= x <= high:
                    raise RuntimeError(f"{drawing.name}: ring tie at x = {x} is off the vss track")
                drawing.box("Metal1", x - 0.15, bar_y - 0.2, x + 0.15, bar_y + 0.2)
                drawing.stack(x, bar_y, 1, direction)
                low_y, high_y = sorted((bar_y, track_y))
                drawing.box("Metal3", x - STUB_WIDTH / 2, low_y - 0.145, x + STUB_WIDTH / 2, high_y + 0.145)
                drawing.box("Via2", x - 0.095, track_y - 0.095, x + 0.095, track_y + 0.095)


def draw_bias():
    # sizes: kind, w, l (um); resistor segments and their counts
    unit = ("pmos", 1.0, 10.0)
    size = {
        "MN1": ("nmos", 0.5, 10.0), "MN2": ("nmos", 0.5, 10.0),
        "MP7": ("pmos", 0.15, 10.0), "MP8": ("pmos", 2.4, 15.0), "MP9": ("pmosHV", 0.3, 2.0),
        "MP11": ("pmos", 1.0, 4.0), "MP12": ("pmos", 2.0, 2.0), "MP13": ("pmos", 0.3, 0.13),
        "MP14": ("pmos", 0.15, 2.0),
        "MN3": ("nmosHV", 0.3, 100.0), "MN4": ("nmos", 0.15, 5.0), "MN5": ("nmos", 0.3, 0.13),
        "MN6": ("nmos", 0.15, 15.0), "MN7": ("nmosHV", 0.3, 10.0), "MN8": ("nmos", 0.15, 0.13),
        "MN9": ("nmosHV", 1.0, 1.0), "MN10": ("nmosHV", 0.3, 10.0),
    }
    degeneration, threshold, level_shift = 88, 188, 76
    segment = (0.5, 50.0)
    kick_cap, delay_cap = 11.0, 18.0
    hold_pbias, hold_vth = 51.8, 51.8
    ramp_stack = 5
    beta_units = 8

    drawing = Drawing("pg_bias")
    # the brown-out comparator's nodes carry a few nanoamps: next to the supplies, away from the swinging delay,
    # settled and ready, which on neighbouring tracks coupled 40 to 60 fF into them and lagged the level by 50 mV
    drawing.quiet = {"sense", "ok", "ptat", "vdd_low"}
    # Shield the reference's nets from the supply. pbias sits between vdd shields, so that it moves with a supply
    # step by itself. nbias, degen and vth sit between vss shields, away from kick and delay, which follow the
    # supply and pulled nbias down 36 mV on a 1.32 to 1.08 V step.
    drawing.shielded = {"pbias": "vdd", "nbias": "vss", "degen": "vss", "vth": "vss"}
    r1 = ["degen"] + [f"degen[{index}]" for index in range(degeneration - 1, 0, -1)] + ["vss"]
    r2 = ["vth"] + [f"vth[{index}]" for index in range(threshold - 1, 0, -1)] + ["vss"]
    r3 = ["ptat"] + [f"ptat[{index}]" for index in range(level_shift - 1, 0, -1)] + ["vss"]
    plan = resistor_rows(drawing, [r1, r2], 2, 2, *segment, 0.9)
    plan += resistor_rows(drawing, [r3], 2, 2, *segment, 0.9)

    def mos(name, drain, gate, source):
        return size[name] + (drain, gate, source)

    # pbias units in one interleaved line: name, drain, source
    stacks = {}
    for branch in ("a", "b"):
        nodes = ["vdd"] + [f"ramp_{branch}[{index}]" for index in range(ramp_stack - 2, -1, -1)] + ["iramp"]
        stacks[branch] = [(nodes[index + 1], nodes[index]) for index in range(ramp_stack)]
    mirror = [stacks["a"][0], stacks["b"][0], stacks["a"][1], stacks["b"][1], ("vth", "vdd"), ("kick", "vdd"),
              ("pbias", "vdd"), ("nbias", "vdd"), ("delay", "vdd"), ("vth", "vdd"), stacks["a"][2],
              stacks["b"][2], stacks["a"][3], stacks["b"][3], stacks["a"][4], stacks["b"][4]]
    half = beta_units // 2
    plan += [
        (None, [size["MN1"] + ("vss", "vss", "vss")] +
               [mos("MN1", "pbias", "nbias", "degen")] * half + [mos("MN2", "nbias", "nbias", "vss")] +
               [mos("MN1", "pbias", "nbias", "degen")] * half + [size["MN1"] + ("vss", "vss", "vss")]),
        (None, [mos("MN4", "vdd_low", "nbias", "vss"), mos("MN6", "settled", "nbias", "vss"),
                mos("MN5", "delay", "vdd_low", "vss"), mos("MN8", "ready", "settled", "vss"), ("gap", 1.5),
                mos("MN3", "sense", "vdd", "ptat"), mos("MN7", "settled", "ready", "vss"),
                mos("MN9", "ok", "sense", "vss"), mos("MN10", "sense", "sense", "vss")]),
        ("vdd", [unit + ("vdd", "vdd", "vdd")] + [unit + (drain, "pbias", source) for drain, source in mirror] +
                [mos("MP8", "sense", "pbias", "vdd"), unit + ("vdd", "vdd", "vdd")]),
        ("vdd", [mos("MP7", "nbias", "kick", "vdd"), mos("MP11", "vdd_low", "vdd", "delay"),
                 mos("MP12", "settled", "delay", "vdd"), mos("MP13", "ready", "settled", "vdd"), ("gap", 2.0),
                 mos("MP9", "ok", "sense", "vdd"), mos("MP14", "vdd_low", "ok", "vdd")]),
        (None, [("mim", kick_cap, "kick", "vss"), ("mim", delay_cap, "delay", "vss")]),
        (None, [("mim", hold_pbias, "pbias", "vdd"), ("mim", hold_vth, "vth", "vss")]),
    ]
    rows(drawing, plan, ["vdd", "vss", "iramp", "vth", "pbias", "ready"])
    resistor_ring(drawing)
    write(drawing)


def switch_pair(row, bit, off_length, bars):
    """MON and MOFF of one bit side by side, their plate terminals joined on Metal3 and taken up to Metal5."""
    drawing = row.drawing
    plate = f"plate{bit}"
    row.mos("nmosHV", 0.3, 2.0, plate, f"trim{bit}", "vss")
    row.mos("nmosHV", 0.3, off_length, "ramp", f"trim{bit}_b", plate)
    pins = sorted((x, y) for net, x, y in row.down if net == plate)
    between = [x for net, x, _ in row.down if net != plate and pins[0][0] <= x <= pins[-1][0]]
    if len(pins) != 2 or between:
        raise RuntimeError(f"{drawing.name}: the terminals of {plate} are not neighbours")
    row.down = [pin for pin in row.down if pin[0] != plate]
    (left, y), (right, _) = pins
    middle = snap((left + right) / 2)
    drawing.box("Metal3", left - 0.15, y - 0.15, right + 0.15, y + 0.15)
    drawing.box("Via3", middle - 0.095, y - 0.095, middle + 0.095, y + 0.095)
    drawing.box("Metal4", middle - 0.15, y - 0.25, middle + 0.15, y + 0.25)
    drawing.box("Via4", middle - 0.095, y - 0.095, middle + 0.095, y + 0.095)
    drawing.box("Metal5", middle - 0.15, y - 0.25, middle + 0.15, y + 0.25)
    bars[bit] = (middle, snap(y))


def switch_block(bits, heights, targets, off_length, inverter_row, ports):
    """One side's switches and inverters, each bit's switch row at the height of its plate's first exit.

    targets: the distance of each bit's plate bar from the block's edge next to the array.
    Returns the block drawing, its plate bars and its spine positions.
    """
    inverter = (("pmos", 0.15, 0.13), ("nmos", 0.15, 0.13))

    # measure where the plate bar falls in an empty row
    offsets = {}
    for bit in bits:
        scratch = Drawing("scratch")
        found = {}
        switch_pair(Row(scratch, 0.0), bit, off_length[bit], found)
        offsets[bit] = found[bit][0]

    block = Drawing("pg_trimcap")
    bars = {}
    for bit in bits:
        gap = targets[bit] - offsets[bit]
        if gap < 0:
            raise RuntimeError(f"plate{bit} bar cannot sit {targets[bit]} um from the array")
        build_row(block, heights[bit], None, [("gap", gap), (switch_pair, bit, off_length[bit], bars)])
    start = max(targets.values()) + 8.0
    low, high = inverter_row
    build_row(block, low, None,
              [("gap", start)] + [inverter[1] + (f"trim{bit}_b", f"trim{bit}", "vss") for bit in bits])
    build_row(block, high, "vdd",
              [("gap", start)] + [inverter[0] + (f"trim{bit}_b", f"trim{bit}", "vdd") for bit in bits])
    spines = wire(block, ports)
    return block, bars, spines


def place(drawing, block, mirror, dx):
    """Copy a block into the drawing, shifted by dx and mirrored about x = 0 first if asked."""
    trans = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, pya.DVector(dx, 0))
    block.top.transform(trans)
    drawing.top.copy_tree(block.top)
    return lambda x: dx - x if mirror else dx + x


def draw_trimcap():
    # the base capacitor and each bit are counts of one MIM unit; MOFF length doubles with the bit
    off_length = {0: 2.0, 1: 4.0, 2: 8.0, 3: 16.0, 4: 32.0}
    unit = 6.44

    # Rows sit 8.4 um apart on TopMetal1, beyond the extractor's coupling reach, so that a plate sees the
    # ramp sheet under it rather than the row above. Inner rows from the top: B base, . dummy, a digit the
    # plate of that bit.
    pitch, column_pitch = 14.7, 8.3
    inner = [
        "..BBBB..",
        "BBBB4444",
        "BBBB4444",
        "1.BB3333",
        "0..B2222",
        "1.BB3333",
        "BBBB4444",
        "BBBB4444",
        "..BBBB..",
    ]
    columns, rows_count = len(inner[0]) + 2, len(inner) + 2
    nets = {}
    for number, line in enumerate(reversed(inner), start=1):
        for column, mark in enumerate(line, start=1):
            nets[column, number] = {"B": "vss", ".": None}.get(mark, f"plate{mark}")
    # rows whose facing units all share a net (or face the ring) sit at the close pitch
    close = {0, 2, 7, 9}
    heights = [0.0]
    for number in range(rows_count - 1):
        heights.append(heights[-1] + (column_pitch if number in close else pitch))
    origin = lambda column, number: (column * column_pitch, heights[number])
    centre = lambda column, number: (column * column_pitch + unit / 2, heights[number] + unit / 2)

    drawing = Drawing("pg_trimcap")
    margin = 2.6
    right = (columns - 1) * column_pitch + unit + margin
    top = heights[-1] + unit + margin

    # units, and one ramp sheet on Metal5 under all of them
    for column in range(columns):
        for number in range(rows_count):
            drawing.pcell("cmim", {"w": f"{unit}u", "l": f"{unit}u"}, *origin(column, number))
    drawing.box("Metal5", -margin, -margin, right, top)

    # bridges between units of one net: every short one across a column gap, and a long one across a
    # row gap only where it joins two groups, since each bridge adds plate-to-ramp capacitance
    group = {cell: cell for cell in nets}

    def find(cell):
        while group[cell] != cell:
            cell = group[cell]
        return cell

    candidates = [((column, number), (column + 1, number)) for column, number in nets]
    candidates += [((column, number), (column, number + 1)) for column, number in nets]
    for first, second in candidates:
        net = nets[first]
        if net is None or nets.get(second) != net or find(first) == find(second):
            continue
        group[find(second)] = find(first)
        x, y = origin(*first)
        if second[1] == first[1]:
            drawing.box("TopMetal1", x + unit - 0.2, y + unit / 2 - 1.0, x + column_pitch + 0.2, y + unit / 2 + 1.0)
        else:
            drawing.box("TopMetal1", x + unit / 2 - 1.0, y + unit - 0.2, x + unit / 2 + 1.0, heights[second[1]] + 0.2)

    # dummies: top plate tied to the ramp sheet by a tab that points away from the array
    for column in range(columns):
        for number in range(rows_count):
            if nets.get((column, number)) is not None:
                continue
            x, y = centre(column, number)
            if column in (0, columns - 1):
                step = (-1 if column == 0 else 1, 0)
            elif number in (0, rows_count - 1):
                step = (0, 1 if number else -1)
            else:
                below, above = heights[number] - heights[number - 1], heights[number + 1] - heights[number]
                step = (0, 1 if above > below else -1)
            near, far = unit / 2 - 0.3, unit / 2 + 1.42 + 0.63
            via = unit / 2 + 1.42
            across = 0.85
            if step[0]:
                drawing.box("TopMetal1", x + step[0] * near, y - across, x + step[0] * far, y + across)
            else:
                drawing.box("TopMetal1", x - across, y + step[1] * near, x + across, y + step[1] * far)
            vx, vy = x + step[0] * via, y + step[1] * via
            drawing.box("TopVia1", vx - 0.21, vy - 0.21, vx + 0.21, vy + 0.21)

    def exit_line(column, number, target, horizontal=True):
        """TopMetal2 from a unit over the ring to a landing, then down to a Metal5 pad."""
        x, y = centre(column, number)
        end = (target, y) if horizontal else (x, target)
        for px, py in ((x, y), end):
            drawing.box("TopVia2", px - 0.45, py - 0.45, px + 0.45, py + 0.45)
        if horizontal:
            drawing.box("TopMetal2", min(x, target) - 0.95, y - 1.0, max(x, target) + 0.95, y + 1.0)
        else:
            drawing.box("TopMetal2", x - 1.0, min(y, target) - 0.95, x + 1.0, max(y, target) + 0.95)
        px, py = end
        drawing.box("TopMetal1", px - 0.95, py - 0.95, px + 0.95, py + 0.95)
        drawing.box("TopVia1", px - 0.21, py - 0.21, px + 0.21, py + 0.21)
        drawing.box("Metal5", px - 0.4, py - 0.4, px + 0.4, py + 0.4)
        return end

    # switch blocks beside the array: bits 2 to 4 on the right, 0 and 1 on the left
    row_y = lambda number: centre(1, number)[1] - 1.0
    sides = [
        ([2, 3, 4], {4: 3, 3: 4, 2: 5}, {4: [3, 7], 3: [4, 6], 2: [5]}, False, right + 1.0, columns - 2),
        ([1, 0], {1: 4, 0: 5}, {1: [4, 6], 0: [5]}, True, -margin - 1.0, 1),
    ]
    bus = {"vss": -8.0, "vdd": -10.0, "ramp": -12.0}
    ends = {}
    for bits, first, exits, mirror, edge, column in sides:
        targets = {bit: 6.0 + 9.0 * index for index, bit in enumerate(bits)}
        levels = {bit: row_y(first[bit]) for bit in bits}
        ports = ["ramp", "vdd", "vss"] + [f"trim{bit}" for bit in bits]
        block, bars, spines = switch_block(bits, levels, targets, off_length, (row_y(6), row_y(7)), ports)
        to_array = place(drawing, block, mirror, edge)

        # plate exits and the Metal5 line that joins them to the switch bar
        for bit in bits:
            bar_x, bar_y = to_array(bars[bit][0]), bars[bit][1]
            landings = [exit_line(column, number, bar_x)[1] for number in exits[bit]]
            low, high = min(landings + [bar_y]), max(landings + [bar_y])
            drawing.box("Metal5", bar_x - 0.15, low - 0.25, bar_x + 0.15, high + 0.25)

        # supply and ramp spines down to the buses under the array
        for net, y in bus.items():
            x = to_array(spines[net])
            drawing.box("Metal3", x - STUB_WIDTH / 2, y - 0.2, x + STUB_WIDTH / 2, row_y(7))
            drawing.box("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            ends.setdefault(net, []).append(x)

    for net, y in bus.items():
        low, high = min(ends[net]), max(ends[net])
        drawing.box("Metal4", low - 0.2, y - 0.2, high + 0.2, y + 0.2)

    # Substrate ties under the sheet: a ring in its margin and one bar down the middle column gap. A bar in every
    # gap loaded the ramp with 19 fF rather than 5 fF, for ties that a MIM array does not need.
    width = 0.6
    array = pya.DBox(0.0, 0.0, (columns - 1) * column_pitch + unit, heights[-1] + unit)
    middle = columns // 2 - 1
    split = middle * column_pitch + (unit + column_pitch - width) / 2
    bottom, _ = tap_ring(drawing, array.enlarged(1.6, 1.6), [split], width)

    # tie the ring to the vss bus on two Metal1 straps
    for column in (1, columns - 3):
        x = snap(column * column_pitch + (unit + column_pitch) / 2)
        y = bus["vss"]
        drawing.box("Metal1", x - 0.15, y - 0.25, x + 0.15, bottom.center().y)
        for via, metal in (("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", None)):
            drawing.box(via, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            if metal:
                drawing.box(metal, x - 0.13, y - 0.3, x + 0.13, y + 0.3)

    # base to the vss bus, and the ramp sheet to the ramp bus
    base_x, _ = exit_line(3, 1, -5.0, horizontal=False)
    drawing.box("Metal5", base_x - 0.15, bus["vss"] - 0.25, base_x + 0.15, -5.0)
    drawing.box("Via4", base_x - 0.095, bus["vss"] - 0.095, base_x + 0.095, bus["vss"] + 0.095)
    ramp_x = centre(6, 0)[0]
    drawing.box("Metal5", ramp_x - 0.15, bus["ramp"] - 0.25, ramp_x + 0.15, -margin + 0.1)
    drawing.box("Via4", ramp_x - 0.095, bus["ramp"] - 0.095, ramp_x + 0.095, bus["ramp"] + 0.095)
    write(drawing)


if __name__ == "__main__":
    draw_bias()
    draw_comparator()
    draw_ramp()
    draw_trimcap()
