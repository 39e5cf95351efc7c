"""Device primitives of the drawn cells"""
# Every wire carries its net, so that check() finds two nets on one layer closer than the kit
# allows before DRC or LVS does. The cell scripts place the devices and draw their own wires.
import argparse
import json
import math
from pathlib import Path

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "rpm": (86, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44),
}
LABEL_LAYERS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Spacing between two nets on one layer, for check()
SPACING = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}

METALS = ["li", "met1", "met2", "met3", "met4"]
# Cut below each metal, its size, and the pad that encloses it on both metals
CUTS = {"met1": ("mcon", 0.17), "met2": ("via1", 0.15), "met3": ("via2", 0.20), "met4": ("via3", 0.20)}
PAD = 0.5

# MOS strip geometry, in the strip's own frame: u along the strip, v away from the diffusion edge
# that faces the strip's straps (v = 0 at that edge, the diffusion at -W <= v <= 0)
POLY_END = 0.13          # poly past diffusion (poly.8)
GATE_LICON = 0.335       # centre of the gate contact: its licon 0.25 clear of the diffusion (licon.14)
HEAD_TOP = 0.5           # top of the poly head over the gate contact
STRAP_FIRST = 0.85       # centre of the first strap
STRAP_PITCH = 0.5
STRAP_HALF = 0.16        # met2 straps 0.32 wide
COLUMN_HALF = 0.16       # met1 over a source or drain, 0.32 wide
GATE_HALF = 0.13         # met1 over a gate contact, 0.26 wide
VERTICAL_HALF = 0.2      # met3 verticals, 0.4 wide
BUS_HALF = 0.16          # met2 buses, 0.32 wide


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Layout:
    """One cell and the nets of its wires."""

    def __init__(self, name):
        self.name = name
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)
        self.wires = []          # (layer, net, x0, y0, x1, y1) of every tagged metal shape
        self.fingers = {}        # device -> list of finger records (for the LOD bench)

    # Shapes
    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
            raise ValueError(f"{self.name}: empty {layer} box at ({x0}, {y0})")
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        if net is not None and layer in SPACING:
            self.wires.append((layer, net, x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def square(self, layer, x, y, size, net=None):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def label(self, text, layer, x, y):
        number, texttype = LABEL_LAYERS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))

    def via(self, x, y, bottom, top, net, pad=PAD):
        """A stack of one cut a level from bottom to top metal, with a pad on each metal between."""
        first, last = METALS.index(bottom), METALS.index(top)
        for index in range(first + 1, last + 1):
            cut, size = CUTS[METALS[index]]
            self.square(cut, x, y, size)
            for metal in (METALS[index - 1], METALS[index]):
                if metal != "li":
                    self.square(metal, x, y, pad, net)

    # Wires
    def vertical(self, net, x, ys, layer="met3", half=VERTICAL_HALF, cut=True):
        """A vertical wire through the points ys; a via down to met2 at each (straps and buses)."""
        low, high = min(ys), max(ys)
        self.box(layer, x - half, low - 0.2, x + half, high + 0.2, net)
        if cut and layer == "met3":
            for y in ys:
                self.square("via2", x, y, 0.2)

    def horizontal(self, net, y, x0, x1, layer="met2", half=BUS_HALF):
        self.box(layer, x0, y - half, x1, y + half, net)

    # Checks
    def check(self):
        """Two nets on one metal closer than its spacing: a short or a DRC error before the tools run."""
        problems = []
        for layer, space in SPACING.items():
            shapes = [wire for wire in self.wires if wire[0] == layer]
            buckets = {}
            size = 5.0
            for index, (_, net, x0, y0, x1, y1) in enumerate(shapes):
                for bx in range(int(math.floor((x0 - space) / size)), int(math.floor((x1 + space) / size)) + 1):
                    for by in range(int(math.floor((y0 - space) / size)), int(math.floor((y1 + space) / size)) + 1):
                        buckets.setdefault((bx, by), []).append(index)
            seen = set()
            for members in buckets.values():
                for a in range(len(members)):
                    for b in range(a + 1, len(members)):
                        i, j = members[a], members[b]
                        if (i, j) in seen:
                            continue
                        seen.add((i, j))
                        _, net_a, ax0, ay0, ax1, ay1 = shapes[i]
                        _, net_b, bx0, by0, bx1, by1 = shapes[j]
                        if net_a == net_b:
                            continue
                        dx = max(bx0 - ax1, ax0 - bx1, 0.0)
                        dy = max(by0 - ay1, ay0 - by1, 0.0)
                        if dx < 1e-9 and dy < 1e-9 or (dx < space - 1e-9 and dy < space - 1e-9
                                                        and math.hypot(dx, dy) < space - 1e-9):
                            problems.append(f"{layer}: {net_a} at ({ax0}, {ay0}, {ax1}, {ay1}) and "
                                            f"{net_b} at ({bx0}, {by0}, {bx1}, {by1})")
        if problems:
            raise ValueError(f"{self.name}: nets too close:\n  " + "\n  ".join(problems[:20]))

    def write(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{self.name}.gds"
        self.library.write_gds(path)
        return path

    def size(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x1 - x0, y1 - y0

    def plot(self, path):
        """A small PNG of the drawn layers."""
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        from matplotlib.collections import PolyCollection

        colours = {"nwell": "#d8d8a0", "diff": "#3a9a3a", "tap": "#2a6a2a", "poly": "#c03030",
                   "li": "#8060c0", "met1": "#3060d0", "met2": "#c060c0", "met3": "#40a0a0",
                   "met4": "#d09020", "capm": "#a06030", "rpm": "#e0b0b0"}
        names = {value: key for key, value in LAYERS.items()}
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        scale = 5.0 / max(x1 - x0, y1 - y0)
        figure, axes = plt.subplots(figsize=((x1 - x0) * scale + 0.4, (y1 - y0) * scale + 0.5))
        for layer, colour in colours.items():
            shapes = [polygon.points for polygon in self.cell.polygons
                      if names.get((polygon.layer, polygon.datatype)) == layer]
            if shapes:
                axes.add_collection(PolyCollection(shapes, facecolor=colour, alpha=0.4, edgecolor="none"))
        for label in self.cell.labels:
            axes.annotate(label.text, label.origin, fontsize=5)
        axes.set_xlim(x0, x1)
        axes.set_ylim(y0, y1)
        axes.set_aspect("equal")
        axes.set_title(f"{self.name} ({x1 - x0:.1f} x {y1 - y0:.1f} um)", fontsize=7)
        axes.tick_params(labelsize=5)
        figure.tight_layout()
        figure.savefig(path, dpi=90)
        plt.close(figure)


def cut_positions(low, high, size, pitch):
    """Centres of a row of cuts that fits between low and high."""
    count = int(math.floor((high - low - size) / pitch + 1e-9)) + 1
    if count < 1:
        raise ValueError(f"no room for a cut between {low} and {high}")
    span = (count - 1) * pitch
    start = snap((low + high) / 2 - span / 2)
    if start - size / 2 < low - 1e-9:
        start = snap(start + GRID)
    return [snap(start + index * pitch) for index in range(count)]


class Device:
    """A schematic device: its terminals and model, for LVS and the LOD bench."""

    def __init__(self, name, d, g, s, b, model):
        self.name, self.d, self.g, self.s, self.b, self.model = name, d, g, s, b, model


class Strip:
    """One diffusion strip: n gates of one length and width with n + 1 contacted regions.

    gates: (device, net) for each gate, left to right; a device of None is a dummy.
    regions: the net of each region, left to right.
    Each region gets a met1 column and each gate a contact and a met1 stripe, all running from the
    diffusion to a stack of met2 straps, one a net, in the order given to draw().
    """

    def __init__(self, kind, width, length, regions, gates, lvt=False, sd=None):
        if len(regions) != len(gates) + 1:
            raise ValueError(f"{len(gates)} gates need {len(gates) + 1} regions")
        self.kind = kind
        self.width = width
        self.length = length
        self.regions = regions
        self.gates = gates
        self.lvt = lvt
        # A gate contact over the gate needs 0.43 um from each column's centre
        self.sd = sd or (0.29 if length >= 0.57 else 0.72)
        self.pitch = self.sd + length
        self.diff_length = len(gates) * self.pitch + self.sd
        self.nets = []
        for net in regions + [net for _, net in gates]:
            if net not in self.nets:
                self.nets.append(net)

    def region_u(self, index):
        return index * self.pitch + self.sd / 2

    def gate_u(self, index):
        return index * self.pitch + self.sd + self.length / 2

    def strap_v(self, level):
        return STRAP_FIRST + STRAP_PITCH * level

    def zone_height(self, levels):
        return self.strap_v(levels - 1) + STRAP_HALF

    def draw(self, lay, x0, edge, face, order, strap_span=None):
        """Draw with the diffusion's left end at x0 and its strap-side edge at y = edge; face +1
        puts the straps above, -1 below. order lists the nets of the straps from the diffusion out.
        Returns {net: strap centre y}."""
        missing = [net for net in self.nets if net not in order]
        if missing:
            raise ValueError(f"no strap for {missing}")
        w, length = self.width, self.length

        def y(v):
            return edge + face * v

        def rect(layer, u0, v0, u1, v1, net=None):
            return lay.box(layer, x0 + u0, y(v0), x0 + u1, y(v1), net)

        rect("diff", 0, -w, self.diff_length, 0)
        implant = "nsdm" if self.kind == "n" else "psdm"
        rect(implant, -0.125, -w - 0.125, self.diff_length + 0.125, 0.125)
        if self.lvt:
            rect("lvtn", -0.18, -w - 0.18, self.diff_length + 0.18, 0.18)
        level = {net: order.index(net) for net in self.nets}
        straps = {net: y(self.strap_v(level[net])) for net in self.nets}
        span = strap_span or (-0.3, self.diff_length + 0.3)
        for net in self.nets:
            v = self.strap_v(level[net])
            rect("met2", span[0], v - STRAP_HALF, span[1], v + STRAP_HALF, net)

        # Gates, their contacts and stripes
        head_half = max(length / 2, 0.165)
        rect("npc", -0.1, GATE_LICON - 0.185, self.diff_length + 0.1, GATE_LICON + 0.185)
        for index, (device, net) in enumerate(self.gates):
            u = self.gate_u(index)
            rect("poly", u - length / 2, -w - POLY_END, u + length / 2, 0.17)
            rect("poly", u - head_half, 0.17, u + head_half, HEAD_TOP)
            rect("licon", u - 0.085, GATE_LICON - 0.085, u + 0.085, GATE_LICON + 0.085)
            rect("li", u - 0.175, GATE_LICON - 0.085, u + 0.175, GATE_LICON + 0.085, net)
            rect("mcon", u - 0.085, GATE_LICON - 0.085, u + 0.085, GATE_LICON + 0.085)
            top = self.strap_v(level[net]) + STRAP_HALF
            rect("met1", u - GATE_HALF, GATE_LICON - 0.145, u + GATE_HALF, top, net)
            v = self.strap_v(level[net])
            rect("via1", u - 0.075, v - 0.075, u + 0.075, v + 0.075)

        # Source and drain columns
        licons = cut_positions(-w + 0.06, -0.06, 0.17, 0.34)
        li_low, li_high = licons[0] - 0.165, licons[-1] + 0.165
        mcons = cut_positions(li_low, li_high, 0.17, 0.36)
        for index, net in enumerate(self.regions):
            u = self.region_u(index)
            for v in licons:
                rect("licon", u - 0.085, v - 0.085, u + 0.085, v + 0.085)
            rect("li", u - 0.085, li_low, u + 0.085, li_high, net)
            for v in mcons:
                rect("mcon", u - 0.085, v - 0.085, u + 0.085, v + 0.085)
            v = self.strap_v(level[net])
            rect("met1", u - COLUMN_HALF, mcons[0] - 0.145, u + COLUMN_HALF, v + STRAP_HALF, net)
            rect("via1", u - 0.075, v - 0.075, u + 0.075, v + 0.075)

        # Each finger's distances to the diffusion's ends and its share of the regions
        for index, (device, net) in enumerate(self.gates):
            if device is None:
                continue
            left_edge = index * self.pitch + self.sd
            right_edge = left_edge + length
            shares = []
            for region in (index, index + 1):
                neighbours = 2 if 0 < region < len(self.gates) else 1
                area = self.sd * w / neighbours
                perimeter = (2 * self.sd + 2 * w) / neighbours
                shares.append((self.regions[region], area, perimeter))
            lay.fingers.setdefault(device.name, []).append({
                "x": round(x0 + self.gate_u(index), 3), "y": round(y(-w / 2), 3),
                "w": w, "l": length, "sa": round(left_edge, 4),
                "sb": round(self.diff_length - right_edge, 4), "regions": shares,
                "model": device.model, "d": device.d, "s": device.s})
        return straps

    def extent(self, x0, edge, face, levels):
        """(x0, y0, x1, y1) of the strip with its zone of the given number of straps."""
        low = edge - face * (self.width + POLY_END)
        high = edge + face * self.zone_height(levels)
        return (x0 - 0.3, min(low, high), x0 + self.diff_length + 0.3, max(low, high))


def quad(devices, kind, width, length, a, b, a_net, b_net, a_drain, b_drain, source, dummy, lvt=False):
    """A matched pair as two mirrored strips, [dummy A A B B dummy] over [dummy B B A A dummy].

    Each side's fingers then have the same set of distances to their diffusion's ends, the same
    drain area (one shared drain a strip) and the same centroid. Returns (upper, lower) strips."""
    d = devices
    upper = Strip(kind, width, length, [source, source, a_drain, source, b_drain, source, source],
                  [(None, dummy), (d[a], a_net), (d[a], a_net), (d[b], b_net), (d[b], b_net), (None, dummy)],
                  lvt=lvt)
    lower = Strip(kind, width, length, [source, source, b_drain, source, a_drain, source, source],
                  [(None, dummy), (d[b], b_net), (d[b], b_net), (d[a], a_net), (d[a], a_net), (None, dummy)],
                  lvt=lvt)
    return upper, lower


def fill(lay, strip, x0, y_low, y_high, kind, lvt):
    """Implant (and lvtn) over both strips of a quad and the gap between them."""
    implant = "nsdm" if kind == "n" else "psdm"
    lay.box(implant, x0 - 0.125, y_low - 0.125, x0 + strip.diff_length + 0.125, y_high + 0.125)
    if lvt:
        lay.box("lvtn", x0 - 0.18, y_low - 0.18, x0 + strip.diff_length + 0.18, y_high + 0.18)


def rail(lay, net, y, ring_xs):
    """A met2 supply rail at y across the rings whose sides stand at ring_xs, cut down to each."""
    lay.horizontal(net, y, min(ring_xs) - 0.16, max(ring_xs) + 0.16)
    for x in ring_xs:
        lay.square("via1", x, y, 0.15)


def ring(lay, left, bottom, right, top, kind, net):
    """A tap ring on the centre lines given, with li and met1 over it. Returns its met1 boxes."""
    half = 0.205
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [(left, bottom, right, bottom), (left, top, right, top),
             (left, bottom, left, top), (right, bottom, right, top)]
    for x0, y0, x1, y1 in sides:
        lay.box("tap", x0 - half, y0 - half, x1 + half, y1 + half)
        lay.box("li", x0 - 0.145, y0 - 0.145, x1 + 0.145, y1 + 0.145, net)
        lay.box("met1", x0 - 0.145, y0 - 0.145, x1 + 0.145, y1 + 0.145, net)
        margin = half + 0.125
        lay.box(implant, x0 - margin, y0 - margin, x1 + margin, y1 + margin)
    # Keep the corners free of contacts (licon.2 at the corners)
    for x in cut_positions(left + 0.5, right - 0.5, 0.17, 0.34):
        lay.square("licon", x, bottom, 0.17)
        lay.square("licon", x, top, 0.17)
    for yy in cut_positions(bottom + 0.5, top - 0.5, 0.17, 0.34):
        lay.square("licon", left, yy, 0.17)
        lay.square("licon", right, yy, 0.17)
    for x in cut_positions(left + 0.5, right - 0.5, 0.17, 0.72):
        lay.square("mcon", x, bottom, 0.17)
        lay.square("mcon", x, top, 0.17)
    for yy in cut_positions(bottom + 0.5, top - 0.5, 0.17, 0.72):
        lay.square("mcon", left, yy, 0.17)
        lay.square("mcon", right, yy, 0.17)
    if kind == "n":
        lay.box("nwell", left - 0.44, bottom - 0.44, right + 0.44, top + 0.44)


class Resistor:
    """res_high_po_0p35 unit, vertical, its body centred on (x, y)."""

    HEAD = 2.08

    def __init__(self, length):
        self.length = length

    def half_height(self):
        return self.length / 2 + self.HEAD + 0.2

    def draw(self, lay, x, y, top_net, bottom_net):
        half = self.length / 2
        head = self.HEAD
        lay.box("poly", x - 0.175, y - half - head, x + 0.175, y + half + head)
        lay.box("polyres", x - 0.175, y - half, x + 0.175, y + half)
        lay.box("rpm", x - 0.635, y - half - head - 0.2, x + 0.635, y + half + head + 0.2)
        lay.box("psdm", x - 0.285, y - half - head - 0.11, x + 0.285, y + half + head + 0.11)
        lay.box("npc", x - 0.27, y - half - head - 0.095, x + 0.27, y + half + head + 0.095)
        heads = {}
        for sign, net in ((1, top_net), (-1, bottom_net)):
            near, far = y + sign * half, y + sign * (half + 2.0)
            low, high = min(near, far), max(near, far)
            lay.box("licon", x - 0.095, low, x + 0.095, high)
            lay.box("li", x - 0.175, low - 0.08, x + 0.175, high + 0.08, net)
            for cy in cut_positions(low - 0.08, high + 0.08, 0.17, 0.36):
                lay.square("mcon", x, cy, 0.17)
            lay.box("met1", x - 0.125, low - 0.055, x + 0.125, high + 0.05, net)
            heads[sign] = (x, snap((low + high) / 2))
        return heads[1], heads[-1]


class MimCap:
    """cap_mim_m3_1 of width w and length l, its capm's lower left corner at (x, y).

    The bottom plate (met3) is 0.2 um larger than capm on every side; the top plate is met4 over a
    via3 array. Everything that connects to it is placed from its corner and its size."""

    def __init__(self, width, length):
        self.width = width
        self.length = length

    def draw(self, lay, x, y, top_net, bottom_net):
        w, l = self.width, self.length
        lay.box("capm", x, y, x + w, y + l)
        lay.box("met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2, bottom_net)
        lay.box("met4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195, top_net)
        for cx in cut_positions(x + 0.45, x + w - 0.45, 0.2, 0.4):
            for cy in cut_positions(y + 0.45, y + l - 0.45, 0.2, 0.4):
                lay.square("via3", cx, cy, 0.2)
        return (x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)


def write_lod(folder, cell, pairs, fingers, devices):
    """Write each matched pair's fingers, with their drawn sa, sb and junctions, as a SPICE
    subcircuit a side (build/layout/CELL_lod.spice) and as JSON (CELL_lod.json)."""
    folder = Path(folder)
    lines = [f"* {cell}: every finger of each matched pair as drawn, written by layout/{cell}.py",
             "* sa, sb: the gate's distances to the ends of its diffusion; ad, as, pd, ps: its shares",
             "* of the regions it touches. One subcircuit a side, ports d g s b."]
    record = {}
    for pair, (a, b) in pairs.items():
        record[pair] = {}
        for side, name in (("a", a), ("b", b)):
            device = devices[name]
            found = fingers[name]
            lines.append(f".subckt {cell}_{pair}_{side} d g s b")
            for index, finger in enumerate(found):
                (net0, area0, per0), (net1, area1, per1) = finger["regions"]
                if net0 == device.d and net1 != device.d:
                    ad, pd, as_, ps = area0, per0, area1, per1
                elif net1 == device.d and net0 != device.d:
                    ad, pd, as_, ps = area1, per1, area0, per0
                else:
                    raise ValueError(f"{name}: finger {index} has no single drain")
                finger.update({"ad": round(ad, 4), "as": round(as_, 4),
                               "pd": round(pd, 4), "ps": round(ps, 4)})
                lines.append(f"xf{index} d g s b {device.model} w={finger['w']} l={finger['l']} "
                             f"sa={finger['sa']} sb={finger['sb']} ad={ad:.4f} as={as_:.4f} "
                             f"pd={pd:.4f} ps={ps:.4f} nf=1")
            lines.append(".ends")
            drains = sum(f["ad"] for f in found)
            record[pair][side] = {"device": name, "model": device.model, "fingers": found,
                                  "drain_area_um2": round(drains, 4),
                                  "centroid": [round(sum(f["x"] for f in found) / len(found), 4),
                                               round(sum(f["y"] for f in found) / len(found), 4)]}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}_lod.spice").write_text("\n".join(lines) + "\n")
    (folder / f"{cell}_lod.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def run(cell, build, pairs, devices):
    """Command line of a cell script: draw the cell, write its GDS, LOD files and PNG."""
    parser = argparse.ArgumentParser(description=f"{cell} layout")
    parser.add_argument("--out", default="build/layout", help="folder for the GDS and the LOD files")
    parser.add_argument("--png", help="folder for the PNG")
    args = parser.parse_args()
    lay = build()
    path = lay.write(args.out)
    width, height = lay.size()
    print(f"{cell}: wrote {path}, {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
    record = write_lod(args.out, cell, pairs, lay.fingers, devices)
    for pair, sides in record.items():
        print(f"{cell}: {pair}: " + "; ".join(
            f"{side['device']} sa+sb {sorted((f['sa'], f['sb']) for f in side['fingers'])}, "
            f"drain {side['drain_area_um2']} um2, centroid {side['centroid']}" for side in sides.values()))
    if args.png:
        image = Path(args.png) / f"{cell}.png"
        lay.plot(image)
        print(f"{cell}: wrote {image}")
    return 0
