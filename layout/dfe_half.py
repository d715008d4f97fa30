#!/usr/bin/env python3
# dfe_half layout on IHP SG13G2, drawn by explicit coordinates (run with $PYTHON_EXE)
import os
import sys
from collections import defaultdict

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT_TECH, "python"))
sys.path.append(os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))
os.environ.setdefault("KLAYOUT_PATH", KLAYOUT_TECH)

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCell library

KIT_GDS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
}
TEXT = {"M3": (30, 25), "M4": (50, 25), "M5": (67, 25)}
PIN = {"M3": (30, 2), "M4": (50, 2), "M5": (67, 2)}
SPACE = {"M1": 0.18, "M2": 0.21, "M3": 0.21, "M4": 0.21, "M5": 0.21}

WIRE = 0.3          # M2 risers, M3 tracks, M4 links
PITCH = 0.7         # track pitch in a channel
VIA = 0.19
VIA_ROWS = {1: (0.0,), 2: (-0.205, 0.205)}

# Tracks that carry a tail or a latch's whole current are drawn wider than the 0.3 um signal tracks.
TRACK_WIDTH = {"vcc": 1.0, "gnd": 1.0, "slave_tail": 0.6, "master_tail": 0.6, "main_tail": 0.6, "main_drain": 0.6,
               "slave_top": 0.6, "slave_track": 0.6, "slave_hold": 0.6, "master_track": 0.6, "master_hold": 0.6}


def snap(value):
    return round(value * 200) / 200


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("dfe_half")
        self.owned = defaultdict(list)
        kit = pya.Layout()
        kit.read(KIT_GDS)
        self.npn_cell = self.layout.create_cell("npn13G2")
        self.npn_cell.copy_tree(kit.cell("npn13G2"))
        self.npn_x = []

    def index(self, layer):
        number, datatype = LAYERS[layer] if isinstance(layer, str) else layer
        return self.layout.layer(number, datatype)

    def box(self, layer, x1, y1, x2, y2, net=None):
        shape = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.index(layer)).insert(shape)
        if net is not None:
            self.owned[layer].append((net, shape))
        return shape

    def square(self, layer, x, y, size, net=None):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def label(self, layer, x, y, net):
        self.top.shapes(self.index(TEXT[layer])).insert(pya.DText(net, pya.DTrans(snap(x), snap(y))))
        self.square(PIN[layer], x, y, 0.3)

    def pcell(self, name, params, x, y, mirror=False, angle=0.0):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {name} {params} failed")
        # mirrored cells are flipped left to right about their origin
        trans = pya.DCplxTrans(1.0, 180.0 if mirror else angle, mirror, pya.DVector(x, y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell

    def npn(self, x, y):
        # neighbours at a 7 um pitch leave 0.3 um between their pSD rings, so the gap is filled
        for other_x, other_y in self.npn_x:
            if other_y == y and abs(abs(other_x - x) - 7.0) < 1e-6:
                middle = (x + other_x) / 2
                self.box("pSD", middle - 0.3, y - 3.33, middle + 0.3, y + 3.78)
        self.npn_x.append((x, y))
        self.top.insert(pya.DCellInstArray(self.npn_cell.cell_index(), pya.DTrans(pya.DVector(x, y))))

    def check(self):
        # Shapes of different nets closer than the layer's spacing are shorts or rule errors.
        problems = []
        for layer, shapes in self.owned.items():
            space = int(round(SPACE.get(layer, 0.21) * 1000))
            by_net = defaultdict(pya.Region)
            for net, shape in shapes:
                by_net[net].insert(shape.to_itype(self.layout.dbu))
            nets = sorted(by_net)
            for position, net in enumerate(nets):
                grown = by_net[net].merged().sized(space - 1)
                for other in nets[position + 1:]:
                    touch = grown & by_net[other]
                    if not touch.is_empty():
                        where = touch.bbox().to_dtype(self.layout.dbu)
                        problems.append(f"{layer}: {net} against {other} at {where}")
        return problems


class Channel:
    """Horizontal M3 tracks between two rows; each entry holds nets that share one y."""

    def __init__(self, name, tracks, pitch=PITCH):
        self.name = name
        self.pitch = pitch
        self.tracks = [entry if isinstance(entry, (list, tuple)) else [entry] for entry in tracks]
        self.widths = [max(TRACK_WIDTH.get(net, WIRE) for net in entry) for entry in self.tracks]
        self.height = sum(width + pitch - WIRE for width in self.widths) + 0.6
        self.spans = defaultdict(list)

    def place(self, top):
        self.top = top
        self.bottom = top - self.height
        self.y = {}
        y = top - 0.3
        for entry, width in zip(self.tracks, self.widths):
            y -= width / 2
            for net in entry:
                self.y[net] = snap(y)
            y -= width / 2 + self.pitch - WIRE

    def track_y(self, net):
        if net not in self.y:
            raise KeyError(f"net {net} has no track in channel {self.name}")
        return self.y[net]


class Block:
    def __init__(self, stack):
        self.drawing = Drawing()
        self.channels = {}
        self.rows = {}
        y = 0.0
        for kind, name, value in stack:
            if kind == "channel":
                tracks, pitch = value if isinstance(value, tuple) else (value, PITCH)
                channel = Channel(name, tracks, pitch)
                channel.place(y)
                self.channels[name] = channel
                y = channel.bottom
            else:
                self.rows[name] = (y, y - value)
                y -= value
        self.bottom = y

    def row_center(self, name):
        top, bottom = self.rows[name]
        return (top + bottom) / 2

    def connect(self, pin, net, channel, vias=1):
        """Riser on M2 from a pin (x, y, "v1" on M1 or "m2") to the net's track; vias=2 for current paths."""
        x, y, kind = pin
        channel = self.channels[channel]
        track = channel.track_y(net)
        draw = self.drawing
        offsets = VIA_ROWS[vias]
        width = WIRE + offsets[-1] - offsets[0]
        for offset in offsets:
            if kind == "v1":
                draw.square("V1", x + offset, y, VIA)
            draw.square("V2", x + offset, track, VIA)
            channel.spans[net].append(x + offset)
        if track > y:
            draw.box("M2", x - width / 2, y - 0.1, x + width / 2, track + 0.15, net)
        else:
            draw.box("M2", x - width / 2, track - 0.15, x + width / 2, y + 0.1, net)

    def land(self, x, net, channel, vias=1):
        """A via stack that arrives on M4 at the track (caps, links)."""
        channel = self.channels[channel]
        track = channel.track_y(net)
        offsets = VIA_ROWS[vias]
        for offset in offsets:
            self.drawing.square("V3", x + offset, track, VIA)
            channel.spans[net].append(x + offset)
        self.drawing.box("M4", x + offsets[0] - 0.195, track - 0.195, x + offsets[-1] + 0.195, track + 0.195, net)
        return track

    def link(self, net, x, channels, top=None, vias=1):
        """Vertical M4 between the tracks of one net in several channels."""
        ys = [self.land(x, net, name, vias) for name in channels]
        high = max(ys) if top is None else top
        half = (WIRE + VIA_ROWS[vias][-1] - VIA_ROWS[vias][0]) / 2
        self.drawing.box("M4", x - half, min(ys) - 0.15, x + half, high + 0.15, net)

    def extend(self, net, channel, x):
        self.channels[channel].spans[net].append(x)

    def draw_tracks(self):
        for channel in self.channels.values():
            for entry, width in zip(channel.tracks, channel.widths):
                for net in entry:
                    xs = channel.spans.get(net)
                    if not xs:
                        raise ValueError(f"track {net} in {channel.name} has nothing on it")
                    y = channel.y[net]
                    low, high = min(xs) - 0.15, max(xs) + 0.15
                    if high - low < 0.6:
                        low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
                    self.drawing.box("M3", low, y - width / 2, high, y + width / 2, net)


# device drawing

def npn(block, x, y, collector, base, emitter, collector_to, base_to, emitter_to):
    """npn13G2 cell: collector strip above, base strip below, emitter on M2 in the middle."""
    block.drawing.npn(x, y)
    block.drawing.owned["M2"].append((emitter, pya.DBox(x - 0.925, y - 0.785, x + 0.925, y + 0.77)))
    block.connect((x - 0.55, y + 1.145, "v1"), collector, collector_to, vias=2)
    block.connect((x - 0.5, y - 1.155, "v1"), base, base_to)
    channel = block.channels[emitter_to]
    if channel.track_y(emitter) > y:
        block.connect((x + 0.5, y + 0.6, "m2"), emitter, emitter_to, vias=2)
    else:
        block.connect((x + 0.5, y - 0.6, "m2"), emitter, emitter_to, vias=2)


def ring_tie(block, xs, y, edge, tie_x, to):
    """Contacts and an M1 strip on one edge of the npn13G2 cells' substrate rings, tied to gnd.

    The kit's cell leaves its ring uncontacted. edge is "bottom" or "top"; the strip reaches
    tie_x, where one riser takes it to the gnd track of channel to.
    """
    draw = block.drawing
    middle = y - 2.88 if edge == "bottom" else y + 3.33
    draw.box("M1", min(xs[0] - 3.05, tie_x - 0.3), middle - 0.13, xs[-1] + 3.05, middle + 0.13, "gnd")
    for x in xs:
        position = x - 2.95
        while position + 0.16 <= x + 2.95 + 1e-9:
            draw.box("Cont", position, middle - 0.08, position + 0.16, middle + 0.08)
            position += 0.5
    block.connect((tie_x, middle, "v1"), "gnd", to)


def nmos(block, x, y, w, l, ng, drain, gate, source, up, down, mirror=False, tie=False, vias=1):
    """sg13_lv_nmos PCell with a gate strap on top, drains on an M2 bus and sources on an M1 bus below.

    (x, y) is the lower left corner of the active area (lower right when mirrored).
    """
    draw = block.drawing
    draw.pcell("nmos", {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y, mirror)
    sign = -1 if mirror else 1

    def at(local):
        return snap(x + sign * local)

    height = w / ng
    pitch = l + 0.38
    strips = [0.15 + index * pitch for index in range(ng + 1)]
    drains = strips[1::2]
    sources = strips[0::2]

    # gate strap
    left = 0.34 - 0.6
    right = 0.34 + (ng - 1) * pitch + l + 0.1
    xs = sorted((at(left), at(right)))
    draw.box("GatPoly", xs[0], y + height + 0.18, xs[1], y + height + 0.58)
    draw.box("M1", xs[0], y + height + 0.22, xs[1], y + height + 0.54, gate)
    position = left + 0.1
    while position + 0.16 <= right - 0.1 + 1e-9:
        draw.box("Cont", at(position), y + height + 0.30, at(position + 0.16), y + height + 0.46)
        position += 0.5

    # drain bus, kept 1 um under the gate strap on tall fingers to cut its coupling into ib
    bus = y + height - (1.0 if height >= 3 else 0.2)
    for strip in drains:
        draw.square("V1", at(strip), bus, VIA)
        draw.square("M1", at(strip), bus, 0.31, drain)
    xs = sorted((at(drains[0] - 0.15), at(drains[-1] + 0.15)))
    draw.box("M2", xs[0], bus - 0.15, xs[1], bus + 0.15, drain)

    # source bus
    for strip in sources:
        draw.box("M1", at(strip - 0.08), y - 0.75, at(strip + 0.08), y + 0.1, source)
    xs = sorted((at(sources[0] - 0.3), at(max(sources[-1] + 0.08, sources[0] + 0.4))))
    draw.box("M1", xs[0], y - 1.0, xs[1], y - 0.7, source)

    # substrate tie under grounded sources, on the source bus (latch-up spacing)
    if tie:
        width = snap(xs[1] - xs[0])
        draw.pcell("ptap1", {"w": f"{width}u", "l": "0.78u"}, xs[0], y - 2.0)
        draw.box("M1", xs[0], y - 1.95, xs[1], y - 0.7, source)

    block.connect((at(left + 0.2), y + height + 0.38, "v1"), gate, up)
    block.connect((at(drains[-1]), bus, "m2"), drain, up, vias)
    block.connect((at(sources[0] + 0.1), y - 0.85, "v1"), source, down, vias)


def resistor(block, kind, x, y, w, l, top, bottom, top_to, bottom_to, top_x=None, bottom_x=None, vias=1):
    """rppd or rhigh PCell standing upright, body from (x, y) to (x + w, y + l).

    Each contact strip is reached from its own channel; top_to and bottom_to name it.
    Both strips may go up when their vias sit apart (top_x, bottom_x as offsets).
    """
    block.drawing.pcell(kind, {"w": f"{w}u", "l": f"{l}u"}, x, y)
    top_x = w / 2 if top_x is None else top_x
    bottom_x = w / 2 if bottom_x is None else bottom_x
    block.connect((x + top_x, y + l + 0.28, "v1"), top, top_to, vias)
    block.connect((x + bottom_x, y - 0.28, "v1"), bottom, bottom_to, vias)


def lying_resistor(block, kind, x, y, w, l, left, right, to):
    """rppd or rhigh PCell turned on its side, body from (x, y) to (x + l, y + w); both heads drop to channel to."""
    block.drawing.pcell(kind, {"w": f"{w}u", "l": f"{l}u"}, x + l, y, angle=90.0)
    block.connect((x - 0.28, y + w / 2, "v1"), left, to)
    block.connect((x + l + 0.28, y + w / 2, "v1"), right, to)


def mim(block, x, w, top, bottom, top_x, top_to, bottom_side, bottom_x, bottom_to, y=None):
    """cap_cmim PCell with its MIM from (x, y) to (x + w, y + w).

    The top plate leaves upward on TopMetal1 at top_x, to a TopVia1 and a Metal5 island on the
    track of top_to; by default the plate sits just under that island. The bottom plate reaches
    the track of bottom_to through a Metal5 tab at bottom_x, off its upper or lower edge.
    """
    draw = block.drawing
    track = block.channels[top_to].track_y(top)
    if y is None:
        y = snap(track - 0.31 - 0.6 - 0.6 - w - 0.05)
    if track - 0.31 < y + w + 0.6 + 0.6:
        raise ValueError(f"cap at {x},{y}: its top track is too close to the plate")
    draw.pcell("cmim", {"w": f"{w}u", "l": f"{w}u"}, x, y)
    draw.owned["M5"].append((bottom, pya.DBox(x - 0.6, y - 0.6, x + w + 0.6, y + w + 0.6)))

    # top plate
    draw.box("TM1", x + top_x - 0.82, y + w - 1.5, x + top_x + 0.82, track + 0.63)
    draw.square("TV1", x + top_x, track, 0.42)
    draw.square("M5", x + top_x, track, 0.62, top)
    draw.square("V4", x + top_x, track, VIA)
    block.land(x + top_x, top, top_to)

    # bottom plate
    track = block.channels[bottom_to].track_y(bottom)
    edge = y + w + 0.6 if bottom_side == "up" else y - 0.6
    end = track + 0.3 if bottom_side == "up" else track - 0.3
    draw.box("M5", x + bottom_x - 0.3, edge, x + bottom_x + 0.3, end, bottom)
    draw.square("V4", x + bottom_x, track, VIA)
    block.land(x + bottom_x, bottom, bottom_to)


def ptap(block, x, y, to):
    block.drawing.pcell("ptap1", {"w": "1u", "l": "1u"}, x, y)
    block.connect((x + 0.5, y + 0.5, "v1"), "gnd", to)


def mirror_x(x):
    return snap(AXIS * 2 - x)


AXIS = 101.5         # clock feed: ckp side to the left, ckn side to the right
H1_X = 3.5           # HBT pitch 7 um; the second row sits half a pitch over
H2_X = 49.0

STACK = [
    ("channel", "C0", [["vcc"], ["slave_top", "vbias"]]),
    ("row", "D", 8.0),
    ("row", "R1", 3.6),
    # The divider taps come down from row D into short stubs over the outputs, past the loads. The
    # vcc track, only a stub at the feed, leaves a gap between the two sides, so only nets of one
    # phase lie side by side.
    ("channel", "C1", ([
        ["gnd"],
        ["q_shift_p", "master_low_p", "master_shift_p"],
        ["q_shift_n", "master_low_n", "master_shift_n"],
        ["qp", "sump"],
        ["master_p"],
        ["vcc"],
        ["master_n"],
        ["qn", "sumn"],
    ], 1.2)),
    ("row", "H1", 8.4),
    ("channel", "C2", ([
        ["master_low_p", "master_hold", "master_track", "tap2_tail"],
        ["q_shift_p", "main_emitter_p"],
        ["master_shift_p", "sump", "t1p", "inp", "t2p"],
        ["vcc", "tap1_tail"],
        ["master_shift_n", "sumn", "t1n", "inn", "t2n"],
        ["q_shift_n", "main_emitter_n"],
        ["master_low_n"],
        ["slave_track"],
        ["slave_hold"],
        ["gnd"],
    ], 1.0)),
    ("row", "H2", 8.4),
    ("channel", "C3", [
        ["clock_low_p", "clock_low_n"],
        ["clock_master_p", "clock_master_n", "tap1_dac"],
        ["clock_slave_p", "clock_slave_n", "main_emitter_p", "tap2_dac"],
        ["ckp", "ckn", "main_emitter_n"],
        ["master_tail", "main_tail"],
        ["vbias"],
        ["slave_tail"],
    ]),
    ("row", "R2", 12.6),
    ("channel", "C4", [
        ["clock_drain_p", "clock_drain_n", "main_drain"],
        ["ib"],
        ["master_tail"],
        ["gnd"],
    ]),
    ("row", "M1a", 7.9),
    ("channel", "C4b", [["gnd"], ["ib"], ["slave_tail", "main_drain"], ["vbias"]]),
    ("row", "M1b", 7.9),
    ("channel", "C5", [["gnd"], ["ib"], ["tap1_dac"], ["tap2_dac"]]),
    ("row", "M2", 3.4),
    ("channel", "C6", [
        ["tap1_bit5", "tap1_bit4", "tap1_bit3", "tap1_bit2", "tap1_bit1", "tap1_bit0",
         "tap2_bit4", "tap2_bit3", "tap2_bit2", "tap2_bit1", "tap2_bit0"],
        ["tap1_5", "tap1_4", "tap1_3", "tap1_2", "tap1_1", "tap1_0",
         "tap2_4", "tap2_3", "tap2_2", "tap2_1", "tap2_0"],
    ]),
    ("row", "M3", 5.9),
    ("channel", "C7", [["gnd"]]),
]

# npn13G2 rows: (name, collector, base, emitter); every instance is its own device
H1 = [
    ("slave_track_p", "qn", "master_low_p", "slave_track"),
    ("slave_track_n", "qp", "master_low_n", "slave_track"),
    ("slave_track_p2", "qn", "master_low_p", "slave_track"),
    ("slave_track_n2", "qp", "master_low_n", "slave_track"),
    ("slave_hold_p", "qn", "q_shift_p", "slave_hold"),
    ("slave_hold_n", "qp", "q_shift_n", "slave_hold"),
    ("slave_hold_p2", "qn", "q_shift_p", "slave_hold"),
    ("slave_hold_n2", "qp", "q_shift_n", "slave_hold"),
    ("master_hold_p", "master_n", "master_shift_p", "master_hold"),
    ("master_hold_n", "master_p", "master_shift_n", "master_hold"),
    ("master_hold_p2", "master_n", "master_shift_p", "master_hold"),
    ("master_hold_n2", "master_p", "master_shift_n", "master_hold"),
    ("master_hold_p3", "master_n", "master_shift_p", "master_hold"),
    ("master_hold_n3", "master_p", "master_shift_n", "master_hold"),
    ("master_hold_p4", "master_n", "master_shift_p", "master_hold"),
    ("master_hold_n4", "master_p", "master_shift_n", "master_hold"),
    ("master_track_p", "master_n", "sump", "master_track"),
    ("master_track_n", "master_p", "sumn", "master_track"),
    ("master_track_p2", "master_n", "sump", "master_track"),
    ("master_track_n2", "master_p", "sumn", "master_track"),
    ("tap1_p", "sump", "t1p", "tap1_tail"),
    ("tap1_n", "sumn", "t1n", "tap1_tail"),
    ("main_p", "sumn", "inp", "main_emitter_p"),
    ("main_n", "sump", "inn", "main_emitter_n"),
    ("tap2_p", "sump", "t2p", "tap2_tail"),
    ("tap2_n", "sumn", "t2n", "tap2_tail"),
]

# second row, mirrored about the clock feed: ckp-side pairs to the left, ckn-side to the right
H2 = [
    ("slave_clock_track1", "slave_track", "clock_slave_p", "slave_tail"),
    ("slave_clock_track2", "slave_track", "clock_slave_p", "slave_tail"),
    ("master_clock_hold1", "master_hold", "clock_master_p", "master_tail"),
    ("master_clock_hold2", "master_hold", "clock_master_p", "master_tail"),
    ("master_clock_hold3", "master_hold", "clock_master_p", "master_tail"),
    ("master_clock_hold4", "master_hold", "clock_master_p", "master_tail"),
    ("clock_follower_p", "vcc", "ckp", "clock_low_p"),
    ("clock_follower_p2", "vcc", "ckp", "clock_low_p"),
    ("clock_follower_n", "vcc", "ckn", "clock_low_n"),
    ("clock_follower_n2", "vcc", "ckn", "clock_low_n"),
    ("master_clock_track1", "master_track", "clock_master_n", "master_tail"),
    ("master_clock_track2", "master_track", "clock_master_n", "master_tail"),
    ("master_clock_track3", "master_track", "clock_master_n", "master_tail"),
    ("master_clock_track4", "master_track", "clock_master_n", "master_tail"),
    ("slave_clock_hold1", "slave_hold", "clock_slave_n", "slave_tail"),
    ("slave_clock_hold2", "slave_hold", "clock_slave_n", "slave_tail"),
    ("tap1_cascode", "tap1_tail", "vbias", "tap1_dac"),
    ("tap2_cascode", "tap2_tail", "vbias", "tap2_dac"),
]

DAC_ORDER = [("tap1", bit, 2 ** bit) for bit in range(5, -1, -1)] + [("tap2", bit, 2 ** bit) for bit in range(4, -1, -1)]

TOP_EDGE = 3.0
GND_STRAP = -14.0


def build():
    block = Block(STACK)
    draw = block.drawing

    # resistors under vcc
    y = block.rows["R1"][1] + 0.6
    resistor(block, "rppd", 11.0, y, 4, 0.97, "vcc", "slave_top", "C0", "C0", top_x=0.7, bottom_x=3.3, vias=2)
    resistor(block, "rppd", 26.0, y, 2, 0.97, "slave_top", "qp", "C0", "C1", vias=2)
    resistor(block, "rppd", 40.0, y, 2, 0.97, "slave_top", "qn", "C0", "C1", vias=2)
    resistor(block, "rppd", 82.0, y, 2, 0.97, "vcc", "master_p", "C0", "C1", vias=2)
    resistor(block, "rppd", 110.0, y, 2, 0.97, "vcc", "master_n", "C0", "C1", vias=2)
    resistor(block, "rppd", 152.0, y, 2, 2.06, "vcc", "sump", "C0", "C1", vias=2)
    resistor(block, "rppd", 166.0, y, 2, 2.06, "vcc", "sumn", "C0", "C1", vias=2)

    # latch, summer and tap pairs
    y = block.row_center("H1") - 0.225
    for index, (name, collector, base, emitter) in enumerate(H1):
        npn(block, H1_X + 7 * index, y, collector, base, emitter, "C1", "C2", "C2")
    ring_tie(block, [H1_X + 7 * index for index in range(len(H1))], y, "bottom", H1_X + 1.7, "C2")

    # clock pairs, followers and tap cascodes
    y = block.row_center("H2") - 0.225
    for index, (name, collector, base, emitter) in enumerate(H2):
        npn(block, H2_X + 7 * index, y, collector, base, emitter, "C2", "C3", "C3")
    ring_tie(block, [H2_X + 7 * index for index in range(len(H2))], y, "top", 6.5, "C2")

    # clock taps, mirrored about the feed
    y = block.rows["R2"][1] + 4.4
    for side, mirror in (("p", False), ("n", True)):
        def x(position, width):
            return mirror_x(position + width) if mirror else position

        def offset(position, width):
            return width - position if mirror else position

        resistor(block, "rppd", x(92.5, 2), y, 2, 0.8, f"clock_low_{side}", f"clock_master_{side}", "C3", "C3",
                 top_x=offset(0.35, 2), bottom_x=offset(1.65, 2))
        resistor(block, "rppd", x(71.5, 2), y, 2, 1, f"clock_master_{side}", f"clock_slave_{side}", "C3", "C3",
                 top_x=offset(0.35, 2), bottom_x=offset(1.65, 2))
        resistor(block, "rppd", x(57.5, 1), y, 1, 2.4, f"clock_slave_{side}", f"clock_drain_{side}", "C3", "C4")
        mim(block, x(78.5, 8), 8, f"clock_low_{side}", f"clock_master_{side}", offset(2.0, 8), "C3",
            "up", offset(7.5, 8), "C3", y=y - 2.0)
        mim(block, x(60.0, 8), 8, f"clock_low_{side}", f"clock_slave_{side}", offset(1.5, 8), "C3",
            "up", offset(6.5, 8), "C3", y=y - 2.0)

    # emitter degeneration of the main pair
    resistor(block, "rppd", 155.5, y, 2, 1.83, "main_emitter_p", "main_tail", "C3", "C3", top_x=0.35, bottom_x=1.65)
    resistor(block, "rppd", 162.5, y, 2, 1.83, "main_emitter_n", "main_tail", "C3", "C3", top_x=0.35, bottom_x=1.65)
    resistor(block, "rppd", 169.5, y, 4, 3.6, "main_tail", "main_drain", "C3", "C4", top_x=0.7, bottom_x=2.5, vias=2)
    mim(block, 176.0, 10, "vbias", "gnd", 1.5, "C3", "down", 8.0, "C4", y=y - 3.0)

    # tail current sources
    y = block.rows["M1a"][1] + 2.6
    nmos(block, 37.1, y, 96, 1, 24, "clock_drain_p", "ib", "gnd", "C4", "C4b", tie=True, vias=2)
    nmos(block, 73.7, y, 160, 1, 40, "master_tail", "ib", "gnd", "C4", "C4b", tie=True, vias=2)
    nmos(block, mirror_x(37.1), y, 96, 1, 24, "clock_drain_n", "ib", "gnd", "C4", "C4b", mirror=True, tie=True, vias=2)

    y = block.rows["M1b"][1] + 2.6
    nmos(block, 5.0, y, 256, 1, 64, "slave_tail", "ib", "gnd", "C4b", "C5", tie=True, vias=2)
    nmos(block, 97.0, y, 192, 1, 48, "main_drain", "ib", "gnd", "C4b", "C5", tie=True, vias=2)
    nmos(block, 167.0, y, 16, 1, 4, "ib", "ib", "gnd", "C4b", "C5", tie=True)

    # tap DACs: unit sources over their switches
    source_y = block.rows["M2"][1] + 1.3
    switch_y = block.rows["M3"][1] + 2.6
    x = 8.0
    for tap, bit, fingers in DAC_ORDER:
        nmos(block, x, source_y, 0.75 * fingers, 1, fingers, f"{tap}_dac", "ib", f"{tap}_bit{bit}", "C5", "C6")
        nmos(block, x + 1.0, switch_y, 2 * fingers, 0.13, fingers, f"{tap}_bit{bit}", f"{tap}_{bit}", "gnd", "C6", "C7", tie=True)
        block.drawing.label("M3", x + 0.94, block.channels["C6"].track_y(f"{tap}_{bit}"), f"{tap}_{bit}")
        x += fingers * 1.38 + 0.44 + 1.6
    ptap(block, 3.0, source_y, "C5")

    # level-shift dividers lying in row D, each beside the bases it drives
    # Each line is a top resistor and its resistor to ground end to end, with the tap between them.
    lines = [block.rows["D"][1] + 0.8 + 2.0 * index for index in range(4)]
    for line, x, top, tap in ((0, 2.0, "qp", "q_shift_p"), (1, 7.0, "qn", "q_shift_n")):
        lying_resistor(block, "rhigh", x, lines[line], 0.5, 28, "gnd", tap, "C1")
        lying_resistor(block, "rppd", x + 30.0, lines[line], 0.5, 16, tap, top, "C1")
    for line, x, top, tap in ((2, -10.0, "master_p", "master_low_p"), (3, -6.0, "master_n", "master_low_n")):
        lying_resistor(block, "rhigh", x, lines[line], 0.5, 28, "gnd", tap, "C1")
        lying_resistor(block, "rppd", x + 30.0, lines[line], 0.5, 30, tap, top, "C1")
    for line, x, top, tap in ((0, 56.0, "master_p", "master_shift_p"), (1, 74.0, "master_n", "master_shift_n")):
        lying_resistor(block, "rppd", x, lines[line], 0.5, 9.5, top, tap, "C1")
        lying_resistor(block, "rhigh", x + 11.5, lines[line], 0.5, 28, tap, "gnd", "C1")
    # Each link drops beside the capacitors of the other phase, never under their bottom plates.
    for net, x in (("q_shift_p", 31.0), ("q_shift_n", 41.0), ("master_low_p", 9.0), ("master_low_n", 23.0),
                   ("master_shift_p", 66.5), ("master_shift_n", 88.0)):
        block.link(net, x, ["C1", "C2"])

    # divider capacitors over the latch row, bottom plates up to the tap stubs
    # Neighbouring top plates of opposite phase are kept 4 um apart, as TopMetal1's thick sides couple.
    mim(block, -3.0, 10, "master_p", "master_low_p", 3.0, "C1", "up", 9.0, "C1")
    mim(block, 11.0, 10, "master_n", "master_low_n", 3.0, "C1", "up", 9.0, "C1")
    mim(block, 25.0, 14, "qp", "q_shift_p", 3.0, "C1", "up", 6.0, "C1")
    mim(block, 43.0, 14, "qn", "q_shift_n", 7.0, "C1", "up", 2.0, "C1")
    # The master hold caps turn over, bottom plates on master_p/n and below their tracks, to keep the
    # bottom plate's substrate capacitance off the high-impedance shifted bases.
    for x, side, top_x, bottom_x in ((62.0, "p", 4.5, 10.0), (90.0, "n", 2.0, 6.0)):
        bottom_track = block.channels["C1"].track_y(f"master_{side}")
        mim(block, x, 24, f"master_shift_{side}", f"master_{side}", top_x, "C1", "up", bottom_x, "C1",
            y=snap(bottom_track - 1.56 - 24))

    # cascode bias divider, right of the rows
    top_pin = block.channels["C0"].track_y("vcc") - 0.9
    resistor(block, "rppd", 189.0, top_pin - 0.28 - 52.3, 0.5, 52.3, "vcc", "vbias", "C0", "C4b")
    top_pin = block.channels["C0"].track_y("vbias") - 0.7
    resistor(block, "rppd", 191.0, top_pin - 0.28 - 68.8, 0.5, 68.8, "vbias", "gnd", "C0", "C7")

    # links between channels
    block.link("sump", 138.5, ["C1", "C2"])
    block.link("sumn", 145.0, ["C1", "C2"])
    block.link("vcc", AXIS, ["C0", "C1", "C2"], vias=2)
    block.link("main_emitter_p", 158.5, ["C2", "C3"])
    block.link("main_emitter_n", 165.5, ["C2", "C3"])
    block.link("tap1_dac", 162.0, ["C3", "C5"])
    block.link("tap2_dac", 169.0, ["C3", "C5"])
    block.link("master_tail", 128.2, ["C3", "C4"], vias=2)
    block.link("slave_tail", 92.6, ["C3", "C4b"], vias=2)
    block.link("main_drain", 172.5, ["C4", "C4b"], vias=2)
    block.link("ib", 36.0, ["C4", "C4b", "C5"])
    block.link("vbias", 193.0, ["C0", "C3", "C4b"])

    # ports on the top edge, where the other half's outputs and inputs meet
    for net, x, channel in (("qp", 40.0, "C1"), ("qn", 50.0, "C1"), ("t1p", 146.0, "C2"), ("t1n", 152.0, "C2")):
        track = block.land(x, net, channel)
        draw.box("M4", x - WIRE / 2, track - 0.15, x + WIRE / 2, TOP_EDGE, net)
        draw.label("M4", x, TOP_EDGE - 0.3, net)

    # ground strap and rails
    gnd_tracks = [("C1", "gnd"), ("C2", "gnd"), ("C4", "gnd"), ("C4b", "gnd"), ("C5", "gnd"), ("C7", "gnd")]
    ys = []
    for channel, net in gnd_tracks:
        track = block.channels[channel].track_y(net)
        ys.append(track)
        for offset in (-0.3, 0.3):
            draw.square("V3", GND_STRAP + offset, track, VIA)
        block.extend(net, channel, GND_STRAP - 0.5)
        block.extend(net, channel, GND_STRAP + 0.5)
    draw.box("M4", GND_STRAP - 1.0, min(ys) - 0.5, GND_STRAP + 1.0, max(ys) + 0.5, "gnd")

    right = 195.0
    vcc_y = block.channels["C0"].track_y("vcc")
    block.extend("vcc", "C0", GND_STRAP)
    block.extend("vcc", "C0", right)
    draw.box("M5", GND_STRAP - 1.0, vcc_y - 0.5, right + 0.5, TOP_EDGE - 0.8, "vcc")
    gnd_y = block.channels["C7"].track_y("gnd")
    block.extend("gnd", "C7", right)
    bottom = block.bottom - 3.0
    draw.box("M5", GND_STRAP - 1.0, bottom, right + 0.5, gnd_y + 0.5, "gnd")
    busy = [40.0, 50.0, 146.0, 152.0, AXIS, 193.0]
    x = GND_STRAP + 2.5
    while x < right:
        if all(abs(x - other) > 1.2 for other in busy):
            for track in (vcc_y, gnd_y):
                draw.square("V3", x, track, VIA)
                draw.square("M4", x, track, 0.6)
                draw.square("V4", x, track, VIA)
        x += 5.0
    for offset in (-0.5, 0.0, 0.5):
        draw.square("V4", GND_STRAP + offset, gnd_y, VIA)
    draw.label("M5", GND_STRAP, TOP_EDGE - 1.5, "vcc")
    draw.label("M5", GND_STRAP, bottom + 1.0, "gnd")

    # port labels on their tracks
    for net, channel in (("inp", "C2"), ("inn", "C2"), ("t2p", "C2"), ("t2n", "C2"), ("ckp", "C3"), ("ckn", "C3"),
                         ("sump", "C1"), ("sumn", "C1"), ("ib", "C5")):
        draw.label("M3", min(block.channels[channel].spans[net]), block.channels[channel].track_y(net), net)

    # vdd has no device in this block; a labelled stub keeps the port
    draw.box("M3", GND_STRAP - 3.0, -5.15, GND_STRAP - 1.5, -4.85, "vdd")
    draw.label("M3", GND_STRAP - 2.25, -5.0, "vdd")

    block.draw_tracks()
    return block


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/dfe_half.gds"
    block = build()
    problems = block.drawing.check()
    for problem in problems:
        print(problem, file=sys.stderr)
    if problems:
        sys.exit(f"{len(problems)} spacing problems in the drawn wiring")
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    block.drawing.layout.write(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
