"""Layout of gleq_core: the kit's PCells give the devices, and the rest is drawn here with gdstk (units um)."""

import argparse
import math
import os
import sys
from pathlib import Path

import gdstk

KLAYOUT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [str(KLAYOUT_TECH / "python"), str(KLAYOUT_TECH / "python/pycell4klayout-api/source/python")]

import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
PIN, LABEL = 2, 25

GRID = 0.005
WIRE = 0.3  # signal wires on metal 2 to 4
PITCH = 0.6  # tracks and columns
PAD = 0.29  # metal around a 0.19 via
LONE_PAD = 0.39  # a pad that is not part of a wire: 0.144 um2 at least
RING = 0.42  # guard-ring diffusion and metal
CLEAR = 0.6  # devices to their guard ring


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    """The top cell, with the net of every wire kept for the short check."""

    def __init__(self, name):
        self.library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell(name)
        self.wires = {}  # layer: [(net, box)]
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        if net is not None:
            self.wires.setdefault(layer, []).append((net, (x0, y0, x1, y1)))

    def square(self, layer, x, y, size, net=None):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def via(self, level, x, y, net, pad=PAD):
        """A 0.19 via from metal level to level + 1, with its landing pads."""
        self.square(VIA[level], x, y, 0.19)
        self.square(METAL[level], x, y, pad, net)
        self.square(METAL[level + 1], x, y, pad, net)

    def stack(self, x, y, low, high, net):
        """Vias from metal low to high; the pads between them are large enough to stand alone."""
        for level in range(low, high):
            self.via(level, x, y, net, LONE_PAD)

    def label(self, level, x, y, text):
        layer = METAL[level][0]
        self.box((layer, PIN), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=LABEL))

    def pcell(self, name, **params):
        """One of the kit's PCells as a cell of this library (texts dropped)."""
        key = (name, *sorted(params.items()))
        if key not in self.pcells:
            layout = kdb.Layout()
            layout.dbu = 0.001
            made = layout.create_cell(name, "SG13_dev", params)
            cell = self.library.new_cell(f"{name}_{len(self.pcells)}")
            for index in layout.layer_indexes():
                info = layout.get_info(index)
                shapes = made.begin_shapes_rec(index)
                while not shapes.at_end():
                    shape = shapes.shape()
                    if shape.is_box() or shape.is_polygon() or shape.is_path():
                        polygon = shape.polygon.transformed(shapes.trans())
                        points = [(point.x / 1000, point.y / 1000) for point in polygon.each_point_hull()]
                        cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
                    shapes.next()
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y, rotation=0):
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation))

    def shorts(self):
        """Wires of different nets that touch or lie closer than the layer's spacing (0.18 or 0.21)."""
        found = []
        for layer, wires in self.wires.items():
            regions = {}
            for net, (x0, y0, x1, y1) in wires:
                regions.setdefault(net, kdb.Region()).insert(kdb.Box(*(round(v * 1000) for v in (x0, y0, x1, y1))))
            nets = sorted(regions)
            grown = {net: regions[net].merged().sized(90 if layer == METAL[1] else 105) for net in nets}
            for i, one in enumerate(nets):
                for other in nets[i + 1:]:
                    touch = grown[one] & grown[other]
                    if not touch.is_empty():
                        box = touch.bbox()
                        found.append(f"{layer}: {one} and {other} near ({box.center().x / 1000}, {box.center().y / 1000})")
        return found


class Mos:
    """A single- or multi-finger sg13_hv MOS PCell; strips and gates in its own coordinates (activ at the origin)."""

    def __init__(self, drawing, kind, w, l, ng=1, nets=None, gate=None, dummy=False):
        self.drawing, self.kind, self.l = drawing, kind, l
        self.wf = snap(w / ng)
        self.cell = drawing.pcell("nmosHV" if kind == "n" else "pmosHV", w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        activ = [p.bounding_box() for p in self.cell.polygons if (p.layer, p.datatype) == ACTIV]
        self.width = max(box[1][0] for box in activ)
        self.strips = sorted(snap((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2)
                             for p in self.cell.polygons if (p.layer, p.datatype) == METAL[1])
        self.gates = sorted((p.bounding_box()[0][0], p.bounding_box()[1][0])
                            for p in self.cell.polygons if (p.layer, p.datatype) == GATPOLY)
        self.nets, self.gate, self.dummy = nets, gate, dummy
        self.x = self.y = 0.0

    def place(self, x, y):
        self.x, self.y = snap(x), snap(y)
        self.drawing.place(self.cell, self.x, self.y)

    def edge(self, side):
        return self.y + (self.wf if side > 0 else 0.0)

    def gate_contacts(self, side, net):
        """Poly bar, contacts and metal-1 bar beyond the activ on side (+1 top, -1 bottom); returns the bar's y."""
        d, edge = self.drawing, self.edge(side)
        first, last = self.x + self.gates[0][0], self.x + self.gates[-1][1]
        d.box(GATPOLY, first, edge + side * 0.18, last, edge + side * 0.51)
        centres = [self.x + (g0 + g1) / 2 for g0, g1 in self.gates]
        for centre in centres:
            d.square(CONT, centre, edge + side * 0.36, 0.16)
        d.box(METAL[1], centres[0] - 0.16, edge + side * 0.215, centres[-1] + 0.16, edge + side * 0.505, net)
        return edge + side * 0.36

    def gate_terminal(self, side):
        """(x, y) of the gate's via, on the finger nearest the middle."""
        y = self.gate_contacts(side, self.gate)
        g0, g1 = self.gates[len(self.gates) // 2]
        return snap(self.x + (g0 + g1) / 2), snap(y)

    def tie(self, side, net):
        """A dummy: gate and both ends joined in metal 1 beyond the activ on side."""
        y = self.gate_contacts(side, net)
        edge = self.edge(side)
        left, right = self.x + self.strips[0], self.x + self.strips[-1]
        self.drawing.box(METAL[1], left - 0.08, y - 0.145, right + 0.08, y + 0.145, net)
        for strip in (left, right):
            self.drawing.box(METAL[1], strip - 0.08, edge, strip + 0.08, y, net)

    def strip_terminal(self, index, side):
        """(x, y) of a via on strip index, at its end on side."""
        x = self.x + self.strips[index]
        edge = self.edge(side)
        # 0.09 um2 of metal 1 even on a 0.3 um finger
        self.drawing.box(METAL[1], x - PAD / 2, edge - side * PAD, x + PAD / 2, edge + side * 0.03, self.nets[index])
        return snap(x), snap(edge - side * 0.145)


def ring(d, x0, y0, x1, y1, net, kind):
    """Guard ring of width RING whose inner edge is the box given; ptap (kind 'p') or ntap ('n')."""
    X0, Y0, X1, Y1 = x0 - RING, y0 - RING, x1 + RING, y1 + RING
    sides = [(X0, Y0, X1, y0), (X0, y1, X1, Y1), (X0, y0, x0, y1), (x1, y0, X1, y1)]
    for box in sides:
        d.box(ACTIV, *box)
        d.box(METAL[1], *box, net=net)
    if kind == "p":
        d.box(PSD, X0 - 0.1, Y0 - 0.1, X1 + 0.1, y0 + 0.1)
        d.box(PSD, X0 - 0.1, y1 - 0.1, X1 + 0.1, Y1 + 0.1)
        d.box(PSD, X0 - 0.1, y0, x0 + 0.1, y1)
        d.box(PSD, x1 - 0.1, y0, X1 + 0.1, y1)
    middle = RING / 2
    for y in (Y0 + middle, Y1 - middle):
        count = int((X1 - X0 - 0.4) / 0.5)
        start = (X0 + X1) / 2 - (count - 1) * 0.25
        for i in range(count):
            d.square(CONT, start + i * 0.5, y, 0.16)
    for x in (X0 + middle, X1 - middle):
        count = int((y1 - y0 - 0.5) / 0.5)
        start = (y0 + y1) / 2 - (count - 1) * 0.25
        for i in range(count):
            d.square(CONT, x, start + i * 0.5, 0.16)
    return X0, Y0, X1, Y1


class Routing:
    """Channels of metal-3 tracks reached by metal-2 stubs from one side; metal-4 columns join a net's tracks."""

    def __init__(self, d):
        self.d = d
        self.channels = []
        self.columns = []  # (x, y0, y1, net)

    def channel(self, nets):
        channel = {"nets": sorted(set(nets)), "stubs": [], "extend": {}, "y": 0.0}
        self.channels.append(channel)
        return channel

    @staticmethod
    def height(channel):
        return PITCH * len(channel["nets"])

    @staticmethod
    def track(channel, net):
        return snap(channel["y"] + PITCH / 2 + PITCH * channel["nets"].index(net))

    def stub(self, channel, net, x, y):
        channel["stubs"].append((net, x, y))

    def column(self, net, x, y0, y1):
        """Reserve a metal-4 column, moving right by the pitch until it is clear."""
        y0, y1 = sorted((y0, y1))
        while any(abs(x - cx) < PITCH - 1e-6 and y0 < cy1 + 0.5 and cy0 < y1 + 0.5 for cx, cy0, cy1, _ in self.columns):
            x = snap(x + PITCH)
        self.columns.append((x, y0, y1, net))
        self.d.box(METAL[4], x - WIRE / 2, y0 - PAD / 2, x + WIRE / 2, y1 + PAD / 2, net)
        return x

    def fixed(self, net, x, y0, y1):
        y0, y1 = sorted((y0, y1))
        for cx, cy0, cy1, other in self.columns:
            if other != net and abs(x - cx) < PITCH - 1e-6 and y0 < cy1 + 0.5 and cy0 < y1 + 0.5:
                raise ValueError(f"metal-4 column of {net} at {x} meets that of {other} at {cx}")
        self.columns.append((x, y0, y1, net))
        self.d.box(METAL[4], x - WIRE / 2, y0 - PAD / 2, x + WIRE / 2, y1 + PAD / 2, net)

    def pad(self, net, x, y):
        self.columns.append((x, y, y, net))

    def tracks_of(self, net):
        return [(channel, self.track(channel, net)) for channel in self.channels if net in channel["nets"]]

    def external(self, net, x, y, level):
        """A point on metal level joined by a fixed metal-4 column to the nearest track of net."""
        channel, track = min(self.tracks_of(net), key=lambda found: abs(found[1] - y))
        self.d.stack(x, y, level, 4, net)
        self.fixed(net, x, y, track)
        self.d.via(3, x, track, net)
        channel["extend"].setdefault(net, []).append(x)

    def join(self):
        """Columns for nets with tracks in several channels, then the tracks and stubs themselves."""
        nets = sorted({net for channel in self.channels for net in channel["nets"]})
        for net in nets:
            found = self.tracks_of(net)
            if len(found) < 2:
                continue
            xs = sorted(x for channel, _ in found for stub_net, x, _ in channel["stubs"] if stub_net == net)
            x = self.column(net, xs[0], min(t for _, t in found), max(t for _, t in found))
            for channel, track in found:
                self.d.via(3, x, track, net)
                channel["extend"].setdefault(net, []).append(x)
        for channel in self.channels:
            for net in channel["nets"]:
                track = self.track(channel, net)
                xs = [x for stub_net, x, _ in channel["stubs"] if stub_net == net] + channel["extend"].get(net, [])
                if not xs:
                    raise ValueError(f"track of {net} reaches nothing")
                # a track with one stub is still 0.144 um2
                x0, x1 = min(xs) - PAD / 2 - 0.05, max(xs) + PAD / 2 + 0.05
                x1 = max(x1, x0 + 0.6)
                self.d.box(METAL[3], x0, track - WIRE / 2, x1, track + WIRE / 2, net)
            for net, x, y in channel["stubs"]:
                track = self.track(channel, net)
                self.d.via(1, x, y, net)
                self.d.box(METAL[2], x - WIRE / 2, y - PAD / 2, x + WIRE / 2, track + PAD / 2, net)
                self.d.via(2, x, track, net)


def along(y0, y1, pitch=0.41, margin=0.25):
    """Centres of vias in a column from y0 to y1, margin clear of each end."""
    count = int((y1 - y0 - 2 * margin) / pitch) + 1
    start = (y0 + y1) / 2 - (count - 1) * pitch / 2
    return [snap(start + i * pitch) for i in range(count)]


def output_array(d, kind, w_finger, l, fingers, sense_fingers, y0, pitch_gap):
    """Dummy, half the fingers, the sense device, the other half, dummy, centred on x = 0; returns the devices."""
    dummies = [Mos(d, kind, w_finger, l, 1, dummy=True) for _ in range(2)]
    halves = [Mos(d, kind, w_finger * fingers // 2, l, fingers // 2) for _ in range(2)]
    sense = Mos(d, kind, w_finger * sense_fingers, l, sense_fingers)
    order = [dummies[0], halves[0], sense, halves[1], dummies[1]]
    total = sum(m.width for m in order) + pitch_gap * (len(order) - 1)
    x = -total / 2
    for mos in order:
        mos.place(x, y0)
        x += mos.width + pitch_gap
    return order


def draw(path):
    d = Drawing("gleq_core")
    route = Routing(d)
    tgo = []

    # output stage: MN at the bottom, MP above, OUT between them
    bus = 3.0
    vsso_y0 = 0.0
    mn_ring_y0 = vsso_y0 + bus + 0.6
    mn_y = mn_ring_y0 + RING + CLEAR + 0.51
    mn_gap = 1.08  # keeps the strip pitch at 1.38 across the array
    mn = output_array(d, "n", 20, 1, 20, 1, mn_y, mn_gap)
    mn_top = mn_y + 20
    mn_ring = (mn[0].x - 1.2, mn_y - 0.51 - CLEAR, mn[-1].x + mn[-1].width + CLEAR, mn_top + 0.51 + CLEAR)
    out_y0 = mn_ring[3] + RING + 0.6
    mp_ring_y0 = out_y0 + bus + 0.6
    mp_y = mp_ring_y0 + RING + CLEAR + 0.51
    mp_gap = 0.48  # keeps the strip pitch at 0.78 across the array
    mp = output_array(d, "p", 30, 0.4, 20, 1, mp_y, mp_gap)
    mp_top = mp_y + 30
    mp_ring = (mp[0].x - 1.2, mp_y - 0.51 - CLEAR, mp[-1].x + mp[-1].width + CLEAR, mp_top + 0.51 + CLEAR)
    vddo_y0 = mp_ring[3] + RING + 0.6

    def array_wiring(devices, source, gate, sense, ring_box, ring_net, gate_side, source_span, drain_span):
        """Straps on every strip, gate bar and its exit to the left, dummies tied on the far side."""
        half_a, sense_mos, half_b = devices[1], devices[2], devices[3]
        bar_y = None
        for mos in (half_a, sense_mos, half_b):
            bar_y = mos.gate_contacts(gate_side, gate)
        exit_x = devices[0].x - 0.6
        last = half_b.x + (half_b.gates[-1][0] + half_b.gates[-1][1]) / 2 + 0.16
        d.box(METAL[1], exit_x - 0.16, bar_y - 0.145, last, bar_y + 0.145, gate)
        d.via(1, exit_x, bar_y, gate)
        pin_x = ring_box[0] - RING - 1.5
        d.box(METAL[2], pin_x, bar_y - WIRE / 2, exit_x, bar_y + WIRE / 2, gate)
        d.label(2, pin_x + 0.2, bar_y, gate)
        for dummy in (devices[0], devices[4]):
            dummy.tie(-gate_side, source)
        strips = []
        for mos in devices:
            for index, x in enumerate(mos.strips):
                if mos is sense_mos:
                    net = sense if index == (0 if mos.kind == "n" else 1) else source
                elif mos.dummy or index % 2 == 0:
                    net = source
                else:
                    net = "out"
                strips.append((mos, mos.x + x, net))
        ring_mid = {+1: ring_box[3] + RING / 2, -1: ring_box[1] - RING / 2}
        for mos, x, net in strips:
            y0, y1 = mos.y, mos.y + mos.wf
            d.box(METAL[1], x - 0.13, y0, x + 0.13, y1, net)
            for y in along(y0, y1):
                d.square(VIA[1], x, y, 0.19)
            if net == sense:
                d.box(METAL[2], x - WIRE / 2, y0, x + WIRE / 2, y1, net)
                continue
            bus_y0, bus_y1 = source_span if net == source else drain_span
            bus_side = +1 if bus_y0 > y0 else -1
            far = bus_y1 if bus_side > 0 else bus_y0
            d.box(METAL[2], x - WIRE / 2, y1 if bus_side < 0 else y0, x + WIRE / 2, far, net)
            for y in along(bus_y0, bus_y1):
                d.square(VIA[2], x, y, 0.19)
            if net == source and ring_net == source:
                d.via(1, x, ring_mid[bus_side], net)
        return sense_mos

    # MN: drains up to OUT, sources down to VSSO, gate bar on top; MP the other way round
    # each array's drains meet OUT in their own half of it, so that the two sets of straps never touch
    out_middle = out_y0 + bus / 2
    mns = array_wiring(mn, "vsso", "gn", "sn", mn_ring, "vss", +1, (vsso_y0, vsso_y0 + bus), (out_y0, out_middle - 0.15))
    ring(d, *mn_ring, "vss", "p")
    mps = array_wiring(mp, "vddo", "gp", "sp", mp_ring, "vddo", -1, (vddo_y0, vddo_y0 + bus), (out_middle + 0.15, out_y0 + bus))
    d.box(PSD, mp[0].x - 0.18, mp_y - 0.4, mp[-1].x + mp[-1].width + 0.18, mp_top + 0.4)
    mp_outer = ring(d, *mp_ring, "vddo", "n")
    d.box(NWELL, mp_outer[0] - 0.62, mp_outer[1] - 0.62, mp_outer[2] + 0.62, mp_outer[3] + 0.62)

    left = min(mn_ring[0], mp_ring[0]) - RING
    right = max(mn_ring[2], mp_ring[2]) + RING
    for name, y0 in (("vsso", vsso_y0), ("out", out_y0), ("vddo", vddo_y0)):
        d.box(METAL[3], left, y0, right, y0 + bus, name)
        d.label(3, left + 0.5, y0 + bus / 2, name)
    tgo.append((left - 0.5, vsso_y0 + bus, right + 0.5, vddo_y0))

    # sense drains and the substrate ring leave on metal 4
    sp_x, sp_y = mps.x + mps.strips[1], mps.y + mps.wf - 0.5
    sn_x, sn_y = mns.x + mns.strips[0], mns.y + mns.wf - 0.5
    vss_ring = (mn_ring[0] - RING / 2, (mn_ring[1] + mn_ring[3]) / 2)

    # comparators, each a row of nmos and a row of pmos between four channels
    p_nmos = [("xpmr", 11.85, 4, "vss", "nb", "px"), ("xpmbn", 2.4, 4, "vss", "nb", "pvcas"),
              ("xpma", 0.3, 1, "vss", "px", "py"), ("xpmfn", 0.5, 0.5, "sp", "py", "vdd"),
              ("xpi2n", 0.3, 1.5, "vss", "py", "pz"), ("xpi4n", 0.5, 0.45, "vss", "pz", "pz2"),
              ("xpi3n", 1, 0.45, "vss", "pz2", "cmpp")]
    p_pmos = [("dummy", 1.1, 0.5, "vdd", "vdd", "vdd"),
              ("xpmc", 1.1, 0.5, "sp", "pvcas", "px"), ("xpmc", 1.1, 0.5, "sp", "pvcas", "px"),
              ("xpmbd", 1.1, 0.5, "vag", "pvcas", "pvcas"),
              ("xpmc", 1.1, 0.5, "sp", "pvcas", "px"), ("xpmc", 1.1, 0.5, "sp", "pvcas", "px"),
              ("xpmc", 1.1, 0.5, "sp", "pvcas", "px"), ("dummy", 1.1, 0.5, "vdd", "vdd", "vdd"),
              ("xpml", 8, 2, "vdd", "pb", "py"), ("xpmfp", 10, 0.4, "sp", "py", "vss"),
              ("xpi2p", 0.6, 1.5, "vdd", "py", "pz"), ("xpi4p", 1.25, 0.4, "vdd", "pz", "pz2")]
    p_vddd = [("xpi3p", 2.5, 0.4, "vddd", "pz2", "cmpp")]
    p_passives = {"hold": ("pvcas", 10), "zero": ("pyz", 11), "resistor": ("py", "pyz")}
    n_nmos = [("dummy", 1.2, 0.5, "vss", "vss", "vss"),
              ("xnmc", 1.2, 0.5, "sn", "nvcas", "nx"), ("xnmc", 1.2, 0.5, "sn", "nvcas", "nx"),
              ("xnmbd", 1.2, 0.5, "vag", "nvcas", "nvcas"),
              ("xnmc", 1.2, 0.5, "sn", "nvcas", "nx"), ("xnmc", 1.2, 0.5, "sn", "nvcas", "nx"),
              ("xnmc", 1.2, 0.5, "sn", "nvcas", "nx"), ("dummy", 1.2, 0.5, "vss", "vss", "vss"),
              ("xnml", 4.8, 4, "vss", "nb", "ny"), ("xnmfn", 2, 0.5, "sn", "ny", "vdd"),
              ("xni2n", 0.3, 2.5, "vss", "ny", "nz"),
              ("xni3n", 1, 0.45, "vss", "nz", "cmpn")]
    n_pmos = [("xnmr", 20.25, 2, "vdd", "pb", "nx"), ("xnmbp", 4, 2, "vdd", "pb", "nvcas"),
              ("xnma", 1, 1, "vdd", "nx", "ny"), ("xnmfp", 6, 0.4, "sn", "ny", "vss"),
              ("xni2p", 0.6, 1.5, "vdd", "ny", "nz")]
    n_vddd = [("xni3p", 2.5, 0.4, "vddd", "nz", "cmpn")]
    n_passives = {"hold": ("nvcas", 10), "zero": ("nyz", 10), "resistor": ("ny", "nyz")}

    x_start = left + 1.5
    gap = 0.6
    pair_gap = {0.5: 0.58}  # uniform strip pitch through a cascode and its replica

    def comparator(y_base, nmos_list, pmos_list, vddd_list, passives):
        """Rows, channels and passives of one comparator from y_base up; returns the y above them."""
        def build(kind, specs):
            devices = []
            for name, w, l, source, gate, drain in specs:
                mos = Mos(d, kind, w, l, 1, [source, drain], gate, dummy=name == "dummy")
                mos.name = name
                devices.append(mos)
            return devices

        nmos, pmos, vddd_mos = build("n", nmos_list), build("p", pmos_list), build("p", vddd_list)
        gate_nets = lambda devices: [m.gate for m in devices if not m.dummy]
        sd_nets = lambda devices: [net for m in devices for net in (m.nets if not m.dummy else m.nets[:1])]
        bottom = route.channel(gate_nets(nmos))
        n_sd = route.channel(sd_nets(nmos) + ["vss"])
        p_sd = route.channel(sd_nets(pmos) + sd_nets(vddd_mos) + ["vdd", "vddd"])
        top = route.channel(gate_nets(pmos) + gate_nets(vddd_mos))

        def row(devices, x):
            for i, mos in enumerate(devices):
                mos.rx = x
                following = devices[i + 1] if i + 1 < len(devices) else None
                matched = following is not None and mos.l == following.l and mos.wf == following.wf and \
                    (mos.dummy or mos.name in ("xpmc", "xpmbd", "xnmc", "xnmbd")) and \
                    (following.dummy or following.name in ("xpmc", "xpmbd", "xnmc", "xnmbd"))
                x += mos.width + (pair_gap.get(mos.l, gap) if matched else gap)
            return x

        n_end = row(nmos, x_start)
        p_end = row(pmos, x_start)
        vddd_x = p_end - gap + CLEAR + RING + 0.62 + 1.8 + 0.62 + RING + CLEAR
        row(vddd_mos, vddd_x)

        # vertical plan
        bottom["y"] = y_base
        n_ring_y0 = y_base + route.height(bottom) + 0.3 + RING
        n_y = n_ring_y0 + CLEAR + 0.51
        n_height = max(m.wf for m in nmos)
        n_ring = (x_start - CLEAR, n_ring_y0, n_end - gap + CLEAR, n_y + n_height + CLEAR)
        n_sd["y"] = n_ring[3] + RING + 0.3
        p_sd["y"] = n_sd["y"] + route.height(n_sd)
        p_height = max(m.wf for m in pmos + vddd_mos)
        p_ring_y0 = p_sd["y"] + route.height(p_sd) + 0.3 + 0.62 + RING
        p_top = p_ring_y0 + CLEAR + p_height
        p_ring = (x_start - CLEAR, p_ring_y0, p_end - gap + CLEAR, p_top + 0.51 + CLEAR)
        v_ring = (vddd_x - CLEAR, p_ring_y0, vddd_x + vddd_mos[0].width + CLEAR, p_top + 0.51 + CLEAR)
        top["y"] = p_ring[3] + RING + 0.62 + 0.3

        for mos in nmos:
            mos.place(mos.rx, n_y)
        for mos in pmos + vddd_mos:
            mos.place(mos.rx, p_top - mos.wf)
        # one implant over each pmos row, so that no gap or notch is left between devices
        for devices in (pmos, vddd_mos):
            d.box(PSD, devices[0].x - 0.18, p_top - p_height - 0.4, devices[-1].x + devices[-1].width + 0.18, p_top + 0.4)

        for mos in nmos:
            if mos.dummy:
                mos.tie(-1, mos.nets[0])
            else:
                route.stub(bottom, mos.gate, *mos.gate_terminal(-1))
            for index, net in enumerate(mos.nets[:1] if mos.dummy else mos.nets):
                route.stub(n_sd, net, *mos.strip_terminal(index, +1))
        for mos in pmos + vddd_mos:
            if mos.dummy:
                mos.tie(+1, mos.nets[0])
            else:
                route.stub(top, mos.gate, *mos.gate_terminal(+1))
            for index, net in enumerate(mos.nets[:1] if mos.dummy else mos.nets):
                route.stub(p_sd, net, *mos.strip_terminal(index, -1))

        outer = ring(d, *n_ring, "vss", "p")
        route.stub(n_sd, "vss", outer[0] + RING / 2, outer[3] - RING / 2)
        for box, net in ((p_ring, "vdd"), (v_ring, "vddd")):
            outer = ring(d, *box, net, "n")
            d.box(NWELL, outer[0] - 0.62, outer[1] - 0.62, outer[2] + 0.62, outer[3] + 0.62)
            route.stub(p_sd, net, outer[0] + RING / 2, outer[1] + RING / 2)
        block_top = top["y"] + route.height(top)
        tgo.append((left - 0.5, y_base, max(n_ring[2], p_ring[2], v_ring[2]) + RING + 0.5, block_top))

        # passives above the block: the resistor, then the capacitors above it
        y = block_top + 1.5
        resistor = d.pcell("rppd", w="0.5u", l="36u", b="0")
        (bx0, by0), (bx1, by1) = resistor.bounding_box()
        # turned by 90 degrees, (x, y) goes to (ox - y, oy + x)
        ox, oy = snap(x_start + by1), snap(y - bx0)
        d.place(resistor, ox, oy, rotation=math.pi / 2)
        ends = sorted({(snap(ox - (p.bounding_box()[0][1] + p.bounding_box()[1][1]) / 2),
                        snap(oy + (p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2))
                       for p in resistor.polygons if (p.layer, p.datatype) == METAL[1]})
        resistor_far, resistor_near = passives["resistor"]
        route.external(resistor_far, ends[0][0], ends[0][1], 1)
        zero_end = ends[-1]
        d.stack(zero_end[0], zero_end[1], 1, 3, resistor_near)

        cap_y = y + 1.2 + 0.6 + 2.7 + 0.6
        cap_x = x_start + 3.0
        for key in ("hold", "zero"):
            net, size = passives[key]
            cap = d.pcell("cmim", w=f"{size}u", l=f"{size}u")
            d.place(cap, cap_x, cap_y)
            d.box(METAL[5], cap_x - 1.8, cap_y - 0.6, cap_x - 0.6, cap_y + size + 0.6)
            d.via(4, cap_x - 1.2, cap_y + size / 2, "vss")
            route.pad("vss", cap_x - 1.2, cap_y + size / 2)
            route.external("vss", cap_x - 1.2, cap_y + size / 2, 4)
            (tx0, ty0), (tx1, _) = next(p.bounding_box() for p in cap.polygons if (p.layer, p.datatype) == TOPMETAL1)
            d.box(TOPMETAL1, cap_x + tx0, cap_y - 2.7, cap_x + tx1, cap_y + ty0 + 0.5)
            d.box(METAL[5], cap_x + size / 2 - 1.2, cap_y - 2.5, cap_x + size / 2 + 1.2, cap_y - 1.5)
            d.square(TOPVIA1, cap_x + size / 2 - 0.6, cap_y - 2.0, 0.42)
            terminal = (cap_x + size / 2 + 0.6, cap_y - 2.0)
            d.via(4, *terminal, net, LONE_PAD)
            route.pad(net, *terminal)
            if key == "hold":
                route.external(net, *terminal, 4)
            else:
                d.via(3, *terminal, net, LONE_PAD)
                x0, x1 = sorted((terminal[0], zero_end[0]))
                d.box(METAL[3], terminal[0] - WIRE / 2, zero_end[1], terminal[0] + WIRE / 2, terminal[1], net)
                d.box(METAL[3], x0 - WIRE / 2, zero_end[1] - WIRE / 2, x1 + WIRE / 2, zero_end[1] + WIRE / 2, net)
            cap_x += size + 4.0
        return cap_y + max(passives["hold"][1], passives["zero"][1]) + 1.6

    p_top = comparator(vddo_y0 + bus + 1.0, p_nmos, p_pmos, p_vddd, p_passives)
    comparator(p_top + 1.0, n_nmos, n_pmos, n_vddd, n_passives)

    route.external("sp", sp_x, sp_y, 2)
    route.external("sn", sn_x, sn_y, 2)
    route.external("vss", *vss_ring, 1)
    route.join()

    for x0, y0, x1, y1 in tgo:
        d.box(TGO, x0, y0, x1, y1)

    labelled = set()
    for channel in route.channels:
        for net in channel["nets"]:
            if net in {"vag", "nb", "pb", "cmpp", "cmpn", "vdd", "vddd", "vss"} and net not in labelled:
                xs = [x for stub_net, x, _ in channel["stubs"] if stub_net == net] + channel["extend"].get(net, [])
                d.label(3, min(xs), route.track(channel, net), net)
                labelled.add(net)

    problems = d.shorts()
    if problems:
        raise SystemExit("wires too close:\n" + "\n".join(problems))
    path.parent.mkdir(parents=True, exist_ok=True)
    d.library.write_gds(str(path))


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=Path("build/gds/gleq_core.gds"))
    draw(parser.parse_args().out)
