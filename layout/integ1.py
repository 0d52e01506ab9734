# First integrator layout

import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")
GRID = 0.005

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0), "nwell": (31, 0),
}
CUTS = {"m1": ("via1", "m2"), "m2": ("via2", "m3"), "m3": ("via3", "m4"), "m4": ("via4", "m5")}

# wire widths and pitches
WIRE = 0.29
PAD = 0.4
TRACK_PITCH = 0.6
TRUNK_PITCH = 1.2
GAP = 1.0
# DAC1 tile, a whole number of trunk slots
UNIT_PITCH = 21.6
# DAC1 links and heads, wide enough that a track's neighbours add little
LINK_PITCH = 1.2


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name, offsets=None, pairs=()):
        self.name = name
        self.offsets = offsets or {}
        self.axes = {}
        self.partner = {first: second for first, second in pairs} | {second: first for first, second in pairs}
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.metal = {key: [] for key in ("m1", "m2", "m3", "m4", "m5")}
        self.channels = []
        self.lanes = {}
        self.matched = []
        self.hints = {}

    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.shapes(self.index[layer]).insert(pya.DBox(x0, y0, x1, y1))
        if net is not None and layer in self.metal:
            self.metal[layer].append((x0, y0, x1, y1, net))

    def rect(self, layer, x, y, width, height, net=None):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2, net)

    def place(self, device, params, x, y, mirror=False):
        cell = self.layout.create_cell(device, "SG13_dev", params)
        if cell is None:
            sys.exit(f"no PCell {device}")
        trans = pya.DTrans(2, True, snap(x), snap(y)) if mirror else pya.DTrans(snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def via(self, lower, x, y, net, lower_pad=(WIRE, WIRE), upper_pad=(WIRE, WIRE)):
        cut, upper = CUTS[lower]
        self.rect(lower, x, y, *lower_pad, net)
        self.rect(cut, x, y, 0.19, 0.19)
        self.rect(upper, x, y, *upper_pad, net)

    def label(self, x, y, net):
        """A port on Metal4: pin shape and text (50/2) and a plain text (50/25)."""
        pin, text = self.layout.layer(50, 2), self.layout.layer(50, 25)
        self.top.shapes(pin).insert(pya.DBox(snap(x - WIRE / 2), snap(y - WIRE / 2), snap(x + WIRE / 2), snap(y + WIRE / 2)))
        for index in (pin, text):
            self.top.shapes(index).insert(pya.DText(net, snap(x), snap(y)))

    def check(self):
        # Stop on two nets closer than the metal spacing, so the drawing never leaves with a short.
        problems = []
        for layer, boxes in self.metal.items():
            space = 0.18 if layer == "m1" else 0.21
            boxes = sorted(boxes)
            for i, first in enumerate(boxes):
                for second in boxes[i + 1:]:
                    if second[0] >= first[2] + space:
                        break
                    if first[4] == second[4]:
                        continue
                    if second[1] < first[3] + space and first[1] < second[3] + space:
                        problems.append(f"{layer} {first[4]} at {first[:4]} meets {second[4]} at {second[:4]}")
        if problems:
            sys.exit(f"{self.name}: {len(problems)} spacing faults\n" + "\n".join(problems[:30]))

    def write(self):
        os.makedirs(OUT, exist_ok=True)
        path = os.path.join(OUT, f"{self.name}.gds")
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"wrote {path}, {box.width():.1f} um x {box.height():.1f} um")


class Channel:
    """Horizontal Metal4 tracks, one for each net, reached from the devices by Metal3 straps.

    Nets that the drawing puts in one lane share a track, so each DAC1 unit's own nets sit at the
    same heights in every unit. A shield net takes a track below, between and above all the others.
    """

    def __init__(self, drawing, order=(), shield=None, shared=False, pitch=TRACK_PITCH):
        self.drawing = drawing
        self.shared = shared
        self.pitch = pitch
        self.straps = []
        self.tracks = {}
        self.order = order
        self.shield = shield
        self.shields = []
        self.raised = set()
        drawing.channels.append(self)

    def connect(self, net, x, y, raised=False):
        self.straps.append((net, snap(x), snap(y)))
        if raised:
            self.raised.add((snap(x), snap(y)))

    def lanes(self):
        # mirrored nets on neighbouring tracks, so both sides' straps are about as long
        nets = [net for net, _, _ in self.straps]
        for net in self.order:
            if net in nets:
                self.tracks.setdefault(net, None)
        for net in nets:
            self.tracks.setdefault(net, None)
            partner = self.drawing.partner.get(net)
            if partner in nets:
                self.tracks.setdefault(partner, None)
        keys = []
        for net in self.tracks:
            key = self.lane(net)
            if key not in keys and net != self.shield:
                keys.append(key)
        return keys

    def lane(self, net):
        return self.drawing.lanes.get(net, net) if self.shared else net

    def height(self):
        count = len(self.lanes())
        return self.pitch * (2 * count + 2 if self.shield else count + 1)

    def build(self, y):
        keys = self.lanes()
        step = 2 if self.shield else 1
        for net in self.tracks:
            if net != self.shield:
                self.tracks[net] = snap(y + self.pitch * (step * keys.index(self.lane(net)) + step))
        if self.shield:
            self.shields = [snap(y + self.pitch * (2 * index + 1)) for index in range(len(keys) + 1)]
            self.tracks[self.shield] = self.shields[0]
        for net, x, start in self.straps:
            track = self.tracks[net]
            reach = self.shields if net == self.shield else [track]
            if (x, start) not in self.raised:
                self.drawing.via("m2", x, start, net)
            self.drawing.box("m3", x - WIRE / 2, min(start, *reach) - WIRE / 2, x + WIRE / 2, max(start, *reach) + WIRE / 2, net)
            for level in reach:
                self.drawing.via("m3", x, level, net)
        return y + self.height()

    def span(self, net):
        return [x for other, x, _ in self.straps if other == net]


def finish(drawing, ports):
    """Draw the tracks, join a net's tracks in different channels by one Metal5 trunk, and label the ports."""
    nets = {}
    for channel in drawing.channels:
        for net in channel.tracks:
            nets.setdefault(net, []).append(channel)

    # trunk slots mirrored about the drawing's axis, mirrored nets first
    axis = max(drawing.axes.values())
    left = min(x for channel in drawing.channels for _, x, _ in channel.straps)
    count = int((axis - left) / TRUNK_PITCH) + 1
    slots = [snap(axis + TRUNK_PITCH * (k + 0.5)) for k in range(-count, 3 * count)]
    taken, trunks = [], {}

    def reach(net):
        ys = [channel.tracks[net] for channel in nets[net]]
        return min(ys) - TRUNK_PITCH, max(ys) + TRUNK_PITCH

    def free(slot, *owners):
        # a slot is taken only over the height of the trunks already in it
        for owner in owners:
            low, high = reach(owner)
            if any(slot == other and low < top and bottom < high for other, bottom, top in taken):
                return False
        return True

    def centre(net):
        # a DAC1 unit's nets keep their trunks inside the unit's own tile
        places = [channel for channel in nets[net] if channel.shared] if net in drawing.lanes else nets[net]
        xs = [x for channel in places for x in channel.span(net)]
        return sum(xs) / len(xs)

    # mirrored nets first, then the DAC1 units' own nets unit by unit, so that every unit gets the same slots
    order = sorted((net for net in nets if len(nets[net]) > 1),
                   key=lambda net: (net not in drawing.partner, net not in drawing.lanes))
    for net in order:
        if net in trunks:
            continue
        partner = drawing.partner.get(net)
        target = drawing.hints.get(net, None)
        target = centre(net) if target is None else target
        if partner in nets and len(nets[partner]) > 1:
            choices = [slot for slot in slots if snap(2 * axis - slot) != slot
                       and free(slot, net, partner) and free(snap(2 * axis - slot), net, partner)]
            trunks[net] = min(choices, key=lambda slot: abs(slot - target))
            trunks[partner] = snap(2 * axis - trunks[net])
            taken.append((trunks[partner], *reach(partner)))
        else:
            trunks[net] = min((slot for slot in slots if free(slot, net)), key=lambda slot: abs(slot - target))
        taken.append((trunks[net], *reach(net)))

    # tracks, a matched group's all as long as the group's longest, the shields over the whole channel
    for channel in drawing.channels:
        spans = {}
        for net in channel.tracks:
            xs = channel.span(net) + ([trunks[net]] if net in trunks else [])
            spans[net] = (min(xs), max(max(xs), min(xs) + 0.6))
        for group in [] if channel.shared else drawing.matched:
            present = [net for net in group if net in spans]
            if present:
                common = (min(spans[net][0] for net in present), max(spans[net][1] for net in present))
                spans.update({net: common for net in present})
        if channel.shield:
            spans[channel.shield] = (min(low for low, _ in spans.values()), max(high for _, high in spans.values()))
        for net, y in channel.tracks.items():
            low, high = spans[net]
            drawing.box("m4", low - WIRE / 2, y - WIRE / 2, high + WIRE / 2, y + WIRE / 2, net)
            if net in trunks:
                drawing.via("m4", trunks[net], y, net)
        for y in channel.shields[1:]:
            low, high = spans[channel.shield]
            drawing.box("m4", low - WIRE / 2, y - WIRE / 2, high + WIRE / 2, y + WIRE / 2, channel.shield)
    for net, x in trunks.items():
        ys = [channel.tracks[net] for channel in nets[net]]
        drawing.box("m5", x - WIRE / 2, min(ys) - WIRE / 2, x + WIRE / 2, max(ys) + WIRE / 2, net)
    for net in ports:
        if net not in nets:
            sys.exit(f"{drawing.name}: port {net} is not drawn")
        channel = nets[net][0]
        drawing.label(channel.span(net)[0], channel.tracks[net], net)
    drawing.check()
    drawing.write()


class Row:
    """Devices placed left to right on one baseline, their terminals strapped up into one channel."""

    def __init__(self, drawing, name, x, y, shared=False):
        self.drawing = drawing
        self.name = name
        self.x = x + drawing.offsets.get(name, 0.0)
        self.y = y
        self.top = y
        self.channel = Channel(drawing, shared=shared)
        self.wells = []

    def mos(self, kind, w, l, ng, drain, gate, source, mirror=False):
        pitch = l + 0.38
        finger = w / ng
        params = {"w": f"{w}u", "l": f"{l}u", "ng": ng}
        if mirror:
            right = self.x + ng * pitch + 0.3
            self.drawing.place(kind, params, right, self.y, mirror=True)
            stripes = [snap(right - 0.15 - pitch * k) for k in range(ng + 1)]
            self.x = right + 0.8 + GAP
        else:
            x = self.x + 0.8
            self.drawing.place(kind, params, x, self.y)
            stripes = [snap(x + 0.15 + pitch * k) for k in range(ng + 1)]
            self.x = stripes[-1] + 0.15 + GAP
        top = self.y + finger
        side = 1 if mirror else -1

        # gate fingers joined above the channel, contact beside the first stripe
        gate_x = stripes[0] + 0.6 * side
        self.drawing.box("poly", gate_x + 0.2 * side, top + 0.18, stripes[-1] - 0.19 * side, top + 0.54)
        self.drawing.rect("cont", gate_x, top + 0.36, 0.16, 0.16)
        self.drawing.via("m1", gate_x, top + 0.36, gate, (PAD, PAD), (PAD, PAD))
        self.channel.connect(gate, gate_x, top + 0.36)

        # source on the even stripes, drain on the odd ones
        if ng == 1:
            for stripe, net in zip(stripes, (source, drain)):
                self.drawing.via("m1", stripe, self.y + finger / 2, net, (WIRE, 0.5), (WIRE, 0.5))
                self.channel.connect(net, stripe, self.y + finger / 2)
        else:
            for parity, net, level in ((0, source, 0.25), (1, drain, 0.75)):
                height = snap(self.y + finger * level)
                picked = stripes[parity::2]
                for stripe in picked:
                    self.drawing.via("m1", stripe, height, net)
                tall = WIRE if len(picked) > 1 else 0.5
                self.drawing.box("m2", min(picked) - WIRE / 2, height - tall / 2, max(picked) + WIRE / 2, height + tall / 2, net)
                self.channel.connect(net, picked[0], height)
        self.top = max(self.top, top + 0.8)

    def axis(self, tap=False):
        """Mark the row's axis of symmetry: the middle of the next tap, or the gap just left."""
        self.drawing.axes[self.name] = self.x + 0.8 if tap else self.x - GAP / 2

    def tap(self, kind, net):
        x = self.x + 0.3
        self.drawing.place(kind, {"w": "1u", "l": "1u"}, x, self.y)
        self.drawing.via("m1", x + 0.5, self.y + 0.5, net, (PAD, PAD), (PAD, PAD))
        self.channel.connect(net, x + 0.5, self.y + 0.5)
        self.x = x + 1.0 + GAP

    def skip(self, space):
        self.x += space

    def goto(self, x):
        if x < self.x:
            sys.exit(f"{self.name}: no room to start at {x:.2f}, the row has reached {self.x:.2f}")
        self.x = x

    def well(self, start):
        """An NWell from x start to here, over the row's PMOS devices and their tap."""
        self.wells.append((start, self.x))

    def close(self):
        for start, end in self.wells:
            self.drawing.box("nwell", start - 0.4, self.y - 0.7, end - GAP + 0.4, self.top + 0.2)
        return self.channel.build(self.top + 0.4)


def resistor(drawing, kind, x, y, w, l):
    """A straight kit resistor; returns the centres of its bottom and top heads."""
    drawing.place(kind, {"w": f"{w}u", "l": f"{l}u", "b": 0}, x, y)
    return (snap(x + w / 2), snap(y - 0.28)), (snap(x + w / 2), snap(y + l + 0.28))


def head(drawing, channel, point, net, offset=0.0):
    """Bring a resistor head up to Metal2, optionally beside the head on a Metal1 tab."""
    x, y = point
    if offset:
        drawing.box("m1", x, y - 0.15, x + offset, y + 0.15, net)
    drawing.via("m1", x + offset, y, net, (PAD, PAD), (PAD, PAD))
    channel.connect(net, x + offset, y)


def link(drawing, first, second):
    """Join two resistor heads at the same height on Metal1."""
    drawing.box("m1", first[0], first[1] - 0.15, second[0], second[1] + 0.15)


def capacitor(drawing, channel, x, y, side, top_net, bottom_net, shift=0.0, mirror=False):
    """A MIM unit with both plates brought out below it: bottom on Metal5, top through TopMetal1."""
    drawing.place("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)
    pin = snap(y - 2.6)
    shift = min(shift, snap((side - 3.5) / 2))
    bottom_x = snap(x + side - 0.8 - shift if mirror else x + 0.8 + shift)
    top_x = snap(x + 1.6 + shift if mirror else x + side - 1.6 - shift)

    # bottom plate tab
    drawing.box("m5", bottom_x - 0.3, y - 0.6, bottom_x + 0.3, pin - 0.3, bottom_net)
    drawing.via("m4", bottom_x, pin, bottom_net, (PAD, PAD), (WIRE, WIRE))
    drawing.via("m3", bottom_x, pin, bottom_net, (WIRE, WIRE), (PAD, PAD))
    channel.connect(bottom_net, bottom_x, pin, raised=True)

    # top plate tab through TopVia1
    drawing.box("tm1", top_x - 0.84, y + 1.0, top_x + 0.84, pin - 0.84)
    drawing.rect("topvia1", top_x, pin, 0.42, 0.42)
    drawing.rect("m5", top_x, pin, 0.62, 0.62, top_net)
    drawing.via("m4", top_x, pin, top_net, (PAD, PAD), (WIRE, WIRE))
    drawing.via("m3", top_x, pin, top_net, (WIRE, WIRE), (PAD, PAD))
    channel.connect(top_net, top_x, pin, raised=True)


def cap_rows(drawing, name, x, y, rows, slot, order):
    """Rows of MIM units, each centred in a square slot, with their pins in one channel below."""
    x += drawing.offsets.get(name, 0.0)
    columns = max(len(row) for row in rows)
    drawing.axes[name] = x + (columns * slot + (columns - 1) * 2.5) / 2
    channel = Channel(drawing, order)
    nets = {net for row in rows for unit in row if unit for net in unit[1:]}
    base = snap(y + TRACK_PITCH * (len(nets) + 1) + 3.4)
    for level, row in enumerate(rows):
        bottom = base + (slot + 6.0) * level
        for column, unit in enumerate(row):
            if unit:
                side, top_net, bottom_net = unit
                offset = snap((slot - side) / 2)
                capacitor(drawing, channel, x + (slot + 2.5) * column + offset, bottom + offset,
                          side, top_net, bottom_net, shift=2.0 * level, mirror=2 * column > columns - 1)
    channel.build(y)
    return base + (slot + 6.0) * len(rows)


def amp1(offsets=None):
    drawing = Drawing("amp1", offsets, [("o1n", "o1p"), ("outp", "outn"), ("inp", "inn"), ("sinkfp", "sinkfn"),
                                        ("zp", "zn"), ("senp", "senn")])

    # output sinks and their footers either side of the tail, each device's n-side twin mirrored
    row = Row(drawing, "sinks", 0, 0)
    row.tap("ptap1", "vss")
    row.mos("nmos", 120, 0.13, 12, "sinkfp", "en", "vss")
    row.mos("nmos", 120, 1, 12, "outp", "vbn", "sinkfp")
    row.tap("ptap1", "vss")
    row.mos("nmos", 60, 1, 6, "tail", "vbn", "tailf")
    row.mos("nmos", 60, 0.13, 6, "tailf", "en", "vss")
    row.axis()
    row.mos("nmos", 60, 0.13, 6, "tailf", "en", "vss", mirror=True)
    row.mos("nmos", 60, 1, 6, "tail", "vbn", "tailf", mirror=True)
    row.tap("ptap1", "vss")
    row.mos("nmos", 120, 1, 12, "outn", "vbn", "sinkfn", mirror=True)
    row.mos("nmos", 120, 0.13, 12, "sinkfn", "en", "vss", mirror=True)
    row.tap("ptap1", "vss")
    y = row.close() + 1.0

    # common-mode pair, input pair A B B A between dummies, then start-up and clamp
    row = Row(drawing, "pair", 0, y)
    row.tap("ptap1", "vss")
    row.mos("nmos", 40, 0.13, 4, "ctailf", "en", "vss")
    row.mos("nmos", 40, 1, 4, "ctail", "vbn", "ctailf")
    row.mos("nmos", 16, 0.3, 4, "cmg", "cms", "ctail")
    row.mos("nmos", 16, 0.3, 4, "cmd", "vcm", "ctail", mirror=True)
    row.tap("ptap1", "vss")
    row.mos("nmos", 6, 0.5, 1, "vss", "vss", "vss")
    row.mos("nmos", 24, 0.5, 4, "o1n", "inp", "tail")
    row.mos("nmos", 24, 0.5, 4, "o1p", "inn", "tail")
    row.axis()
    row.mos("nmos", 24, 0.5, 4, "o1p", "inn", "tail", mirror=True)
    row.mos("nmos", 24, 0.5, 4, "o1n", "inp", "tail", mirror=True)
    row.mos("nmos", 6, 0.5, 1, "vss", "vss", "vss", mirror=True)
    row.tap("ptap1", "vss")
    row.mos("nmos", 1, 1, 1, "pdn", "vbn", "vss")
    row.mos("nmos", 0.5, 0.13, 1, "run", "pdn", "vss")
    row.mos("nmos", 1, 0.5, 1, "low", "cms", "lowf")
    row.mos("nmos", 1, 0.13, 1, "lowf", "en", "vss")
    row.mos("nmos", 1, 0.13, 1, "o1n", "low", "kick")
    row.mos("nmos", 1, 0.13, 1, "o1p", "low", "kick")
    row.mos("nmos", 2, 0.13, 1, "kick", "run", "vss")
    row.tap("ptap1", "vss")
    y = row.close() + 1.5

    # first-stage loads, cross-coupled pair, output devices and the mirror diodes
    row = Row(drawing, "loads", 0, y)
    start = row.x
    row.tap("ntap1", "vdda")
    row.mos("pmos", 24, 0.13, 4, "o1n", "cmg", "vdda")
    row.mos("pmos", 2.1, 0.2, 1, "o1n", "o1p", "vdda")
    row.mos("pmos", 64, 0.2, 8, "outp", "o1n", "vdda")
    row.mos("pmos", 8, 0.13, 2, "cmg", "cmg", "vdda")
    row.axis(tap=True)
    row.tap("ntap1", "vdda")
    row.mos("pmos", 8, 0.13, 2, "cmd", "cmd", "vdda", mirror=True)
    row.mos("pmos", 64, 0.2, 8, "outn", "o1p", "vdda", mirror=True)
    row.mos("pmos", 2.1, 0.2, 1, "o1p", "o1n", "vdda", mirror=True)
    row.mos("pmos", 24, 0.13, 4, "o1p", "cmg", "vdda", mirror=True)
    row.tap("ntap1", "vdda")
    row.mos("pmos", 0.3, 20, 1, "pdn", "vss", "vdda")
    row.mos("pmos", 1, 0.13, 1, "run", "pdn", "vdda")
    row.mos("pmos", 2, 0.13, 1, "o1n", "run", "vdda")
    row.mos("pmos", 2, 0.13, 1, "o1p", "run", "vdda")
    row.mos("pmos", 0.22, 5, 1, "low", "cms", "vdda")
    row.tap("ntap1", "vdda")
    row.well(start)
    y = row.close() + 1.0

    # nulling and common-mode sense resistors, mirrored
    channel = Channel(drawing)
    axis = 12.0 + drawing.offsets.get("resistors", 0.0)
    drawing.axes["resistors"] = axis
    for kind, w, l, first, second, place in (("rhigh", 1, 29, "senp", "cms", -9), ("rppd", 2, 3.1, "zp", "outp", -3),
                                             ("rppd", 2, 3.1, "zn", "outn", 3), ("rhigh", 1, 29, "senn", "cms", 9)):
        bottom, top = resistor(drawing, kind, axis + place - w / 2, y + 1.0, w, l)
        outward = 1 if place > 0 else -1
        head(drawing, channel, bottom, first, offset=outward * (w / 2 + 0.9))
        head(drawing, channel, top, second)
    y = channel.build(y + 31.0)

    # Miller and common-mode feed-forward capacitors
    # tracks stacked as mirror images about the channel's middle
    cap_rows(drawing, "caps", 2.0, y, [[(6, "senp", "cms"), (14, "o1n", "zp"), (14, "o1p", "zn"), (6, "senn", "cms")]], 14,
             ["o1n", "zp", "senp", "cms", "senn", "zn", "o1p"])

    if offsets is None:
        return drawing.axes
    finish(drawing, ["inp", "inn", "outp", "outn", "senp", "senn", "vcm", "vbn", "en", "vdda", "vss"])


def dac_array(drawing, x, y):
    """Seven DAC1 units of two five-segment resistors each, interleaved segment by segment, between dummies.

    The odd segments run in the reverse order, which brings the strings' centroids within 2.6 columns of each other.
    """
    pitch, length = 1.85, 54.22
    strings = [(unit, side) for unit in range(7) for side in range(2)]
    columns = [None] * 2 + [(unit, side, segment) for segment in range(5)
                            for unit, side in (strings if segment % 2 == 0 else strings[::-1])] + [None] * 2
    x += drawing.offsets.get("dac", 0.0)
    drawing.axes["dac"] = x + pitch * (len(columns) - 1) / 2 + 0.5
    drives = [f"{'ab'[side]}{unit}" for unit, side in strings]
    drawing.matched.append(drives)
    lower = Channel(drawing, drives, shield="vss", pitch=LINK_PITCH)
    highest = 2 * len(strings)
    links = highest * LINK_PITCH
    base = snap(y + LINK_PITCH * (highest + 2) + 1.6 + links)
    upper = Channel(drawing)
    heads = {}
    spots = {}
    for index, column in enumerate(columns):
        bottom, top = resistor(drawing, "rppd", x + pitch * index, base, 1, length)
        spots[index] = (bottom, top)
        if column is None:
            head(drawing, lower, bottom, "vss")
            head(drawing, upper, top, "vss")
            continue
        unit, side, segment = column
        heads[column] = (bottom, top)
        if segment == 0:
            head(drawing, lower, bottom, f"{'ab'[side]}{unit}")
        if segment == 4:
            head(drawing, upper, top, ("gp", "gn")[side])

    # Segment links on Metal2: the even segments' tops and the odd segments' bottoms. Every link of one
    # group of segments spans the whole group on its own track, with a VSS shield on either side, and every
    # Metal1 stub runs across all the tracks, so each link node sees the same wiring whatever its string.
    # Without the shields a link between two links that swing the other way carries more charge than one
    # beside a fixed track, which made the units at the stack's ends 100 ps early.
    def level(segment, track):
        if segment % 2 == 0:
            return snap(base + length + 0.28 + 0.8 + LINK_PITCH * track)
        return snap(base - 0.28 - 0.8 - LINK_PITCH * track)

    def stub(point, segment, net, tracks):
        drawing.box("m1", point[0] - 0.15, point[1], point[0] + 0.15, level(segment, highest), net)
        for track in tracks:
            drawing.via("m1", point[0], level(segment, track), net)

    for segment in range(4):
        first = 2 + 14 * segment
        last = first + 27
        dummy = 1 if segment < 2 else len(columns) - 2
        point = spots[dummy][1 if segment % 2 == 0 else 0]
        stub(point, segment, "vss", range(0, highest + 1, 2))
        for track in range(0, highest + 1, 2):
            ends = sorted((spots[first][0][0] - pitch / 2, spots[last][0][0] + pitch / 2, point[0]))
            drawing.box("m2", ends[0] - WIRE / 2, level(segment, track) - WIRE / 2, ends[-1] + WIRE / 2,
                        level(segment, track) + WIRE / 2, "vss")

        # VSS between the stubs too, because the strings at the ends of a group have a stub of their own
        # string beside them, where every other stub has one that swings the other way
        for column in range(first - 1, last + 1):
            middle = (spots[column][0][0] + spots[column + 1][0][0]) / 2
            drawing.box("m1", middle - 0.15, level(segment, 0), middle + 0.15, level(segment, highest), "vss")
            for track in range(0, highest + 1, 2):
                drawing.via("m1", middle, level(segment, track), "vss")
        for unit, side in strings:
            net = f"link{unit}{side}{segment}"
            track = 2 * (2 * unit + side) + 1
            now, after = heads[unit, side, segment], heads[unit, side, segment + 1]
            end = 1 if segment % 2 == 0 else 0
            for point in (now[end], after[end]):
                stub(point, segment, net, (track,))
            height = level(segment, track)
            drawing.box("m2", spots[first][0][0] - WIRE / 2, height - WIRE / 2, spots[last][0][0] + WIRE / 2,
                        height + WIRE / 2, net)
    lower.build(y)
    return upper.build(snap(base + length + 0.28 + 0.8 + links + 1.6))


def input_resistors(drawing, x, y):
    """Rres in five rhigh folds and Rin in two rppd folds on each side, the n side mirrored."""
    lower = Channel(drawing)
    base = snap(y + TRACK_PITCH * 6 + 1.5)
    upper = Channel(drawing)
    rres, rin = (0.5, 17.04, 1.5), (2, 38.55, 3.0)
    x += drawing.offsets.get("resistors", 0.0)
    centre = x + 5 * rres[2] + 2 * rin[2] + 1.0
    drawing.axes["resistors"] = centre

    def fold(kind, size, count, start, sign, ends, top_end):
        w, l, pitch = size
        points = []
        for index in range(count):
            left = start + sign * pitch * index - (w if sign < 0 else 0)
            points.append(resistor(drawing, kind, left, base, w, l))
        for index in range(count - 1):
            level = 1 if index % 2 == 0 else 0
            link(drawing, points[index][level], points[index + 1][level])
        head(drawing, lower, points[0][0], ends[0])
        head(drawing, upper if top_end else lower, points[-1][1 if top_end else 0], ends[1])

    fold("rhigh", rres, 5, x, 1, ("x2p", "gn"), True)
    fold("rppd", rin, 2, x + 5 * rres[2] + 0.5, 1, ("inp", "gp"), False)
    fold("rppd", rin, 2, 2 * centre - x - 5 * rres[2] - 0.5, -1, ("inn", "gn"), False)
    fold("rhigh", rres, 5, 2 * centre - x, -1, ("x2n", "gp"), True)
    lower.build(y)
    return upper.build(snap(base + rin[1] + 1.2))


def integ1(offsets=None):
    drawing = Drawing("integ1", offsets, [("gp", "gn"), ("outn", "outp"), ("t0p", "t0n"), ("t1p", "t1n"),
                                          ("t2p", "t2n"), ("inp", "inn"), ("x2p", "x2n")])

    # DAC1 units as seven equal tiles, each unit's own nets in lanes shared by every unit
    for unit in range(7):
        for role in ("d", "dn", "ga", "gb", "a", "b", "an", "ap", "bn", "bp"):
            drawing.lanes[f"{role}{unit}"] = role

    # unit input inverters and gate buffers on VDDD, and the enable inverter
    row = Row(drawing, "inverters", 0, 0, shared=True)
    start = row.x
    for unit in range(7):
        row.goto(start + UNIT_PITCH * unit)
        row.tap("ntap1", "vddd")
        row.mos("pmos", 2, 0.13, 1, f"dn{unit}", f"d{unit}", "vddd")
        row.mos("pmos", 2, 0.13, 1, f"ga{unit}", f"dn{unit}", "vddd")
        row.mos("pmos", 2, 0.13, 1, f"gb{unit}", "vss", f"dn{unit}")
    row.goto(start + UNIT_PITCH * 7)
    row.tap("ntap1", "vddd")
    row.mos("pmos", 1, 0.13, 1, "enb", "en", "vddd")

    # The shared nets rise past the last unit, so that no trunk crosses one unit's tile alone.
    drawing.hints.update({net: row.x + 2.0 for net in ("vddd", "vss", "en", "enb")})
    row.well(start)
    y = row.close() + 1.5

    # their NMOS, and the drivers' NMOS on VREFN
    row = Row(drawing, "drivers", 0, y, shared=True)
    for unit in range(7):
        row.goto(start + UNIT_PITCH * unit)
        row.tap("ptap1", "vss")
        row.mos("nmos", 1, 0.13, 1, f"dn{unit}", f"d{unit}", "vss")
        row.mos("nmos", 1, 0.13, 1, f"ga{unit}", f"dn{unit}", "vss")
        row.mos("nmos", 1, 0.13, 1, f"gb{unit}", "vddd", f"dn{unit}")
        row.mos("nmos", 2, 0.13, 1, f"a{unit}", f"ga{unit}", f"an{unit}")
        row.mos("nmos", 2, 0.13, 1, f"an{unit}", "en", "vrefn")
        row.mos("nmos", 2, 0.13, 1, f"bn{unit}", "en", "vrefn")
        row.mos("nmos", 2, 0.13, 1, f"b{unit}", f"gb{unit}", f"bn{unit}")
    row.goto(start + UNIT_PITCH * 7)
    row.tap("ptap1", "vss")
    row.mos("nmos", 0.5, 0.13, 1, "enb", "en", "vss")
    row.tap("ptap1", "vss")
    y = row.close() + 1.5

    # drivers' PMOS on VREFP
    row = Row(drawing, "references", 0, y, shared=True)
    for unit in range(7):
        row.goto(start + UNIT_PITCH * unit)
        row.tap("ntap1", "vrefp")
        row.mos("pmos", 4, 0.13, 1, f"ap{unit}", "enb", "vrefp")
        row.mos("pmos", 4, 0.13, 1, f"a{unit}", f"ga{unit}", f"ap{unit}")
        row.mos("pmos", 4, 0.13, 1, f"b{unit}", f"gb{unit}", f"bp{unit}")
        row.mos("pmos", 4, 0.13, 1, f"bp{unit}", "enb", "vrefp")
    row.tap("ntap1", "vrefp")
    row.well(start)
    y = row.close() + 1.5

    y = dac_array(drawing, 2.0, y) + 1.0
    y = input_resistors(drawing, 20.0, y) + 1.0

    # trim and reset switches next to the capacitor array, mirrored
    row = Row(drawing, "switches", 30.0, y)
    row.tap("ptap1", "vss")
    for code, width in ((2, 5), (1, 2.5), (0, 1.25)):
        row.mos("nmos", width, 0.13, 1, "gp", f"trim{code}", f"t{code}p")
    row.mos("nmos", 2, 0.13, 1, "gp", "rst", "outn")
    row.axis(tap=True)
    row.tap("ptap1", "vss")
    row.mos("nmos", 2, 0.13, 1, "gn", "rst", "outp", mirror=True)
    for code, width in ((0, 1.25), (1, 2.5), (2, 5)):
        row.mos("nmos", width, 0.13, 1, "gn", f"trim{code}", f"t{code}n", mirror=True)
    row.tap("ptap1", "vss")
    row.mos("nmos", 0.5, 0.13, 1, "rstb", "rst", "vss")
    row.tap("ptap1", "vss")
    y = row.close() + 1.5

    # reset PMOS on VDDA and the reset inverter on VDDD
    row = Row(drawing, "resets", 40.0, y)
    start = row.x
    row.tap("ntap1", "vdda")
    row.mos("pmos", 4, 0.13, 1, "gp", "rstb", "outn")
    row.axis()
    row.mos("pmos", 4, 0.13, 1, "gn", "rstb", "outp", mirror=True)
    row.tap("ntap1", "vdda")
    row.well(start)
    row.skip(3.0)
    start = row.x
    row.tap("ntap1", "vddd")
    row.mos("pmos", 1, 0.13, 1, "rstb", "rst", "vddd")
    row.tap("ntap1", "vddd")
    row.well(start)
    y = row.close() + 1.0

    # C1 halves and trim units, each pair point-symmetric about the array centre
    unit = {name: 14.96 for name in ("fp", "fn")} | {"0": 6.49, "1": 9.21, "2": 13.04}
    top = [(unit["2"], "t2p", "outn"), (unit["1"], "t1n", "outp"), (unit["0"], "t0p", "outn"),
           (unit["fp"], "gp", "outn"), (unit["fn"], "gn", "outp")]
    bottom = [(unit["fn"], "gn", "outp"), (unit["fp"], "gp", "outn"), (unit["0"], "t0n", "outp"),
              (unit["1"], "t1p", "outn"), (unit["2"], "t2n", "outp")]
    cap_rows(drawing, "caps", 20.0, y, [bottom, top], 14.96,
             ["outn", "t0p", "t1p", "t2p", "gp", "gn", "t2n", "t1n", "t0n", "outp"])

    if offsets is None:
        return drawing.axes
    finish(drawing, ["inp", "inn", "gp", "gn", "outp", "outn", "x2p", "x2n"] + [f"d{unit}" for unit in range(7)]
           + ["rst", "en", "trim0", "trim1", "trim2", "vrefp", "vrefn", "vdda", "vddd", "vss"])


def centred(floorplan):
    """Place the rows once to find their axes, then again with the axes lined up."""
    axes = floorplan()
    target = max(axes.values())
    floorplan({name: snap(target - axis) for name, axis in axes.items()})


# KLayout ends a script that calls sys.exit quietly and with status 0, so leave by os._exit.
try:
    centred(amp1)
    centred(integ1)
except SystemExit as stop:
    print(stop, file=sys.stderr)
    os._exit(1)
