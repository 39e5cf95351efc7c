#!/usr/bin/env python3
"""Core layout: rx_amp and rx_slicer."""
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "polyres": (66, 13),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "rpm": (86, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
}
PORT_LABEL = (70, 5)

METALS = ["met1", "met2", "met3", "met4"]
CUTS = {"met1": ("via1", 0.15), "met2": ("via2", 0.20), "met3": ("via3", 0.20)}

PAD = 0.5
RISER = 0.3
RISER_PITCH = 0.8
TRACK = 0.5
TRACK_PITCH = 0.8
DEVICE_GAP = 0.6
LEVEL_PITCH = 0.6
BAR = 0.33
BAR_PITCH = 0.54
BAR_START = 0.2
GATE_EXTENSION = 1.2


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    """Rectangles into one cell, through a shift and an optional flip in y."""

    def __init__(self, cell, dx=0.0, dy=0.0, flip=False):
        self.cell = cell
        self.dx = dx
        self.dy = dy
        self.flip = flip

    def point(self, x, y):
        return (x + self.dx, (-y if self.flip else y) + self.dy)

    def box(self, layer, x0, y0, x1, y1):
        (ax, ay), (bx, by) = self.point(x0, y0), self.point(x1, y1)
        low = (snap(min(ax, bx)), snap(min(ay, by)))
        high = (snap(max(ax, bx)), snap(max(ay, by)))
        if high[0] - low[0] < GRID / 2 or high[1] - low[1] < GRID / 2:
            raise ValueError(f"empty {layer} box at {low}")
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle(low, high, layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, bottom, top):
        """Pads and one cut on every metal from bottom to top."""
        first, last = METALS.index(bottom), METALS.index(top)
        for index in range(first, last + 1):
            self.square(METALS[index], x, y, PAD)
            if index < last:
                cut, size = CUTS[METALS[index]]
                self.square(cut, x, y, size)


def cut_positions(low, high, size, pitch):
    """Centres of a row of cuts that fits between low and high."""
    count = int(math.floor((high - low - size) / pitch + 1e-9)) + 1
    if count < 1:
        raise ValueError(f"no room for a cut between {low} and {high}")
    span = (count - 1) * pitch
    start = snap((low + high) / 2 - span / 2)
    if start < low - 1e-9:
        start = snap(start + GRID)
    return [snap(start + index * pitch) for index in range(count)]


@dataclass
class Riser:
    net: str
    x: float
    y: float
    layer: str


class Mos:
    """Finger transistor, drawn with the channel side up in its own frame."""

    def __init__(self, name, kind, length, width, regions, gates, lvt=False, sd=None):
        self.name = name
        self.kind = kind
        self.length = length
        self.width = width
        self.regions = regions
        self.gates = gates
        self.lvt = lvt
        self.sd = sd or (0.29 if length >= 0.5 else 0.7)
        self.risers = []
        if len(regions) != len(gates) + 1:
            raise ValueError(f"{name}: {len(gates)} gates need {len(gates) + 1} regions")
        if abs(snap(width) - width) > 1e-9:
            raise ValueError(f"{name}: finger width {width} is off the grid")
        self.plan()

    def region_x(self, index):
        return index * (self.sd + self.length)

    def column_x(self, index):
        return snap(self.region_x(index) + self.sd / 2)

    def gate_x(self, index):
        return self.region_x(index) + self.sd, self.region_x(index) + self.sd + self.length

    @property
    def diff_width(self):
        return self.region_x(len(self.gates)) + self.sd

    def plan(self):
        columns = {}
        for index, net in enumerate(self.regions):
            columns.setdefault(net, []).append(index)

        # Stack the straps with the widest span lowest
        single = [net for net, found in columns.items() if len(found) == 1]
        strapped = sorted((net for net, found in columns.items() if len(found) > 1),
                          key=lambda net: (columns[net][-1] - columns[net][0], net))
        self.level = {net: 0 for net in single}
        for offset, net in enumerate(strapped):
            self.level[net] = offset + (1 if single else 0)
        self.columns = columns

        # Pick a riser column that no higher strap crosses
        self.riser_column = {}
        for net, found in columns.items():
            higher = [columns[other] for other in strapped if self.level[other] < self.level[net]]
            free = [index for index in found
                    if not any(span[0] <= index <= span[-1] for span in higher)]
            if not free:
                raise ValueError(f"{self.name}: no free riser column for {net}")
            taken = [self.column_x(self.riser_column[other]) for other in self.riser_column]
            free.sort(key=lambda index: -min([abs(self.column_x(index) - x) for x in taken] + [99]))
            self.riser_column[net] = free[0]
        risers = [self.column_x(index) for index in self.riser_column.values()]
        for a in range(len(risers)):
            for b in range(a + 1, len(risers)):
                if abs(risers[a] - risers[b]) < RISER_PITCH - 1e-9:
                    raise ValueError(f"{self.name}: source and drain risers too close")

        # Bars for the gate nets, the shortest span nearest the diffusion
        fingers = {}
        for index, net in enumerate(self.gates):
            fingers.setdefault(net, []).append(index)
        order = sorted(fingers, key=lambda net: (fingers[net][-1] - fingers[net][0], net))
        self.bar_level = {net: level for level, net in enumerate(order)}
        for net in order:
            span = range(fingers[net][0], fingers[net][-1] + 1)
            for index in span:
                if self.bar_level[self.gates[index]] > self.bar_level[net]:
                    raise ValueError(f"{self.name}: bar of {net} blocks finger {index}")
        self.fingers = fingers

        # Place each gate contact clear of the columns and the other risers
        self.contact_x = {}
        column_xs = [self.column_x(index) for index in range(len(self.regions))]
        for net in order:
            first, last = fingers[net][0], fingers[net][-1]
            inner = any(self.bar_level[other] > self.bar_level[net] for other in fingers)
            if inner:
                low = self.gate_x(first)[0] + 0.165
                high = self.gate_x(last)[1] - 0.165
            else:
                low = -GATE_EXTENSION
                high = self.diff_width + GATE_EXTENSION
            centre = (self.gate_x(first)[0] + self.gate_x(last)[1]) / 2
            candidates = sorted((snap(low + step * GRID) for step in
                                 range(int(round((high - low) / GRID)) + 1)),
                                key=lambda x: (abs(x - centre), x))
            chosen = None
            for x in candidates:
                if all(abs(x - other) >= 0.55 for other in column_xs) and \
                        all(abs(x - other) >= RISER_PITCH for other in risers):
                    chosen = x
                    break
            if chosen is None:
                raise ValueError(f"{self.name}: no place for the {net} gate contact")
            self.contact_x[net] = chosen
            risers.append(chosen)

        self.levels = 1 + max(self.level.values())
        self.bars = len(order)
        self.top = self.width + BAR_START + BAR_PITCH * (self.bars - 1) + BAR + 0.45
        low_pad = self.level_y(self.levels - 1) - PAD / 2
        self.bottom = min(low_pad, -0.13)
        xs = [0.0, self.diff_width] + [x - PAD / 2 for x in self.contact_x.values()] + \
             [x + PAD / 2 for x in self.contact_x.values()]
        self.left = min(xs + [column_xs[0] - PAD / 2])
        self.right = max(xs + [column_xs[-1] + PAD / 2])

    def level_y(self, level):
        return self.width - 0.19 - LEVEL_PITCH * level

    def bar_y(self, level):
        low = self.width + BAR_START + BAR_PITCH * level
        return low, low + BAR

    def draw(self, canvas, riser_top):
        """Draw in the canvas frame; risers run up to riser_top."""
        w = self.width
        canvas.box("diff", 0, 0, self.diff_width, w)

        # Gates and their bars
        for index, net in enumerate(self.gates):
            x0, x1 = self.gate_x(index)
            canvas.box("poly", x0, -0.13, x1, self.bar_y(self.bar_level[net])[1])
        for net, level in self.bar_level.items():
            first, last = self.fingers[net][0], self.fingers[net][-1]
            x = self.contact_x[net]
            low, high = self.bar_y(level)
            left = min(self.gate_x(first)[0], x - 0.165)
            right = max(self.gate_x(last)[1], x + 0.165)
            canvas.box("poly", left, low, right, high)
            y = (low + high) / 2
            canvas.square("licon", x, y, 0.17)
            canvas.square("npc", x, y, 0.37)
            canvas.box("li", x - 0.175, y - 0.085, x + 0.175, y + 0.085)
            canvas.square("mcon", x, y, 0.17)
            self.riser(canvas, net, x, y, riser_top)

        # Source and drain columns
        licons = cut_positions(0.06, w - 0.06, 0.17, 0.34)
        li_low, li_high = licons[0] - 0.085 - 0.08, licons[-1] + 0.085 + 0.08
        mcons = cut_positions(li_low, min(li_high, w), 0.17, 0.36)
        for index, net in enumerate(self.regions):
            x = self.column_x(index)
            for y in licons:
                canvas.square("licon", x, y, 0.17)
            canvas.box("li", x - 0.085, li_low, x + 0.085, li_high)
            for y in mcons:
                canvas.square("mcon", x, y, 0.17)
            level_y = self.level_y(self.level[net])
            top = max(mcons[-1] + 0.145, w + 0.06)
            bottom = min(mcons[0] - 0.145, level_y - 0.165)
            canvas.box("met1", x - 0.16, bottom, x + 0.16, top)
            if index == self.riser_column[net]:
                self.riser(canvas, net, x, level_y, riser_top)
            else:
                canvas.square("via1", x, level_y, 0.15)

        # Straps joining the columns of one net
        for net, found in self.columns.items():
            if len(found) > 1:
                y = self.level_y(self.level[net])
                canvas.box("met2", self.column_x(found[0]) - 0.165, y - 0.165,
                           self.column_x(found[-1]) + 0.165, y + 0.165)

    def riser(self, canvas, net, x, y, riser_top):
        layer = "met4" if canvas.flip else "met2"
        canvas.stack(x, y, "met1", layer)
        canvas.box(layer, x - RISER / 2, y, x + RISER / 2, riser_top)
        self.risers.append(Riser(net, *canvas.point(x, riser_top), layer))


def mos(name, kind, d, g, s, w, l, fingers=1, lvt=False):
    """A plain device split into equal fingers that share sources."""
    regions = [s if index % 2 == 0 else d for index in range(fingers + 1)]
    return Mos(name, kind, l, round(w / fingers, 6), regions, [g] * fingers, lvt)


def pair(name, da, ga, db, gb, tail, w, l):
    """ABBA pair, two fingers a side around a shared tail."""
    # Widen the diffusion between gates until both gate contacts find room
    for sd in (0.29, 0.4, 0.5, 0.6, 0.7):
        try:
            return Mos(name, "n", l, round(w / 2, 6), [da, tail, db, tail, da], [ga, gb, gb, ga],
                       lvt=True, sd=sd)
        except ValueError:
            continue
    raise ValueError(f"{name}: no diffusion width fits the gate contacts")


class Resistor:
    """res_high_po_0p35, vertical, the upper head first."""

    def __init__(self, top, bottom, length):
        self.top_net = top
        self.bottom_net = bottom
        self.length = length

    def draw(self, canvas, x, y):
        half = self.length / 2
        head = 2.08
        canvas.box("poly", x - 0.175, y - half - head, x + 0.175, y + half + head)
        canvas.box("polyres", x - 0.175, y - half, x + 0.175, y + half)
        canvas.box("rpm", x - 0.635, y - half - head - 0.2, x + 0.635, y + half + head + 0.2)
        canvas.box("psdm", x - 0.285, y - half - head - 0.11, x + 0.285, y + half + head + 0.11)
        canvas.box("npc", x - 0.27, y - half - head - 0.095, x + 0.27, y + half + head + 0.095)
        heads = {}
        for sign in (1, -1):
            near, far = y + sign * half, y + sign * (half + 2.0)
            low, high = min(near, far), max(near, far)
            canvas.box("licon", x - 0.095, low, x + 0.095, high)
            canvas.box("li", x - 0.175, low - 0.08, x + 0.175, high + 0.08)
            for cy in cut_positions(low - 0.08, high + 0.08, 0.17, 0.36):
                canvas.square("mcon", x, cy, 0.17)
            canvas.box("met1", x - 0.125, low - 0.055, x + 0.125, high + 0.05)
            heads[sign] = (x, (low + high) / 2)
        return heads[1], heads[-1]


class MimCap:
    """cap_mim_m3_1, met4 over capm on a met3 plate."""

    def __init__(self, top, bottom, width, length):
        self.top_net = top
        self.bottom_net = bottom
        self.width = width
        self.length = length

    def draw(self, canvas, x, y):
        w, l = self.width, self.length
        canvas.box("capm", x, y, x + w, y + l)
        canvas.box("met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
        canvas.box("met4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
        for cx in cut_positions(x + 0.45, x + w - 0.45, 0.2, 0.4):
            for cy in cut_positions(y + 0.45, y + l - 0.45, 0.2, 0.4):
                canvas.square("via3", cx, cy, 0.2)


class Row:
    """Devices side by side, inside one guard ring, risers toward the channel."""

    def __init__(self, kind, devices):
        for device in devices:
            if device.kind != kind:
                raise ValueError(f"{device.name} does not belong in the {kind} row")
        self.kind = kind
        self.devices = devices
        x = 0.0
        self.offsets = []
        for device in devices:
            self.offsets.append(x - device.left)
            x += device.right - device.left + DEVICE_GAP
        self.top = max(device.top for device in devices)
        self.bottom = min(device.bottom for device in devices)

    def draw(self, cell, x0, base, flip):
        """base is the y of every diffusion edge away from the channel."""
        risers = []
        for device, offset in zip(self.devices, self.offsets):
            device.risers = []
            canvas = Canvas(cell, x0 + offset, base, flip)
            device.draw(canvas, self.top + 1.6)
            risers.extend(device.risers)

        # Implants over the whole row, threshold implant over the pair
        row = Canvas(cell, x0, base, flip)
        first = self.offsets[0] + self.devices[0].left
        diffs = [(offset, offset + device.diff_width, device.width)
                 for device, offset in zip(self.devices, self.offsets)]
        implant = "nsdm" if self.kind == "n" else "psdm"
        row.box(implant, min(d[0] for d in diffs) - 0.125, -0.125,
                max(d[1] for d in diffs) + 0.125, max(d[2] for d in diffs) + 0.125)
        lvt = [d for device, d in zip(self.devices, diffs) if device.lvt]
        if lvt:
            row.box("lvtn", min(d[0] for d in lvt) - 0.18, -0.18,
                    max(d[1] for d in lvt) + 0.18, max(d[2] for d in lvt) + 0.18)

        # Guard ring, its tie on the channel side
        left = first - 1.0
        right = self.offsets[-1] + self.devices[-1].right + 1.0
        bottom = self.bottom - 1.0
        top = self.top + 0.6
        tie = ring(row, left, bottom, right, top, "p" if self.kind == "n" else "n")
        layer = "met4" if flip else "met2"
        row.stack(tie[0], tie[1], "met1", layer)
        row.box(layer, tie[0] - RISER / 2, tie[1], tie[0] + RISER / 2, self.top + 1.6)
        supply = "vss" if self.kind == "n" else "vdd"
        risers.append(Riser(supply, *row.point(tie[0], self.top + 1.6), layer))
        self.outline = (left - 0.45, bottom - 0.45, right + 0.45, top + 0.45)
        if self.kind == "p":
            row.box("nwell", left - 0.44, bottom - 0.44, right + 0.44, top + 0.44)
        return risers


def ring(canvas, left, bottom, right, top, kind):
    """Tap ring strapped on li1 and met1, centred on the given rectangle; returns its tie point."""
    half = 0.205
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [(left, bottom, right, bottom), (left, top, right, top),
             (left, bottom, left, top), (right, bottom, right, top)]
    for x0, y0, x1, y1 in sides:
        canvas.box("tap", x0 - half, y0 - half, x1 + half, y1 + half)
        canvas.box("li", x0 - 0.145, y0 - 0.145, x1 + 0.145, y1 + 0.145)
        canvas.box("met1", x0 - 0.145, y0 - 0.145, x1 + 0.145, y1 + 0.145)
        margin = half + 0.125
        canvas.box(implant, x0 - margin, y0 - margin, x1 + margin, y1 + margin)

    # Keep the corners free of contacts
    for x in cut_positions(left + 0.5, right - 0.5, 0.17, 0.34):
        canvas.square("licon", x, bottom, 0.17)
        canvas.square("licon", x, top, 0.17)
    for y in cut_positions(bottom + 0.5, top - 0.5, 0.17, 0.34):
        canvas.square("licon", left, y, 0.17)
        canvas.square("licon", right, y, 0.17)
    for x in cut_positions(left + 0.5, right - 0.5, 0.17, 0.72):
        canvas.square("mcon", x, bottom, 0.17)
        canvas.square("mcon", x, top, 0.17)
    for y in cut_positions(bottom + 0.5, top - 0.5, 0.17, 0.72):
        canvas.square("mcon", left, y, 0.17)
        canvas.square("mcon", right, y, 0.17)
    canvas.square("mcon", left, top, 0.17)
    return left, top


def route(cell, risers, channel_low, order):
    """One met3 track a net; risers from below on met2, from above on met4."""
    tracks = {}
    for index, net in enumerate(order):
        tracks[net] = snap(channel_low + TRACK_PITCH / 2 + TRACK_PITCH * index)
    canvas = Canvas(cell)
    for net in order:
        xs = [riser.x for riser in risers if riser.net == net]
        if not xs:
            raise ValueError(f"net {net} has no riser")
        y = tracks[net]
        canvas.box("met3", min(xs) - PAD / 2, y - TRACK / 2, max(xs) + PAD / 2, y + TRACK / 2)

    # Refuse two risers on one layer that would touch
    spans = [(riser, *sorted((riser.y, tracks[riser.net]))) for riser in risers]
    for index, (a, a_low, a_high) in enumerate(spans):
        for b, b_low, b_high in spans[index + 1:]:
            if a.layer == b.layer and abs(a.x - b.x) < RISER_PITCH - 1e-9 and \
                    a_low < b_high + PAD and b_low < a_high + PAD:
                raise ValueError(f"risers of {a.net} and {b.net} on {a.layer} meet at x {a.x}")

    for riser, low, high in spans:
        y = tracks[riser.net]
        canvas.box(riser.layer, riser.x - RISER / 2, low, riser.x + RISER / 2, high)
        if riser.layer == "met2":
            canvas.stack(riser.x, y, "met2", "met3")
        else:
            canvas.stack(riser.x, y, "met3", "met4")
    return tracks


class CoreCell:
    def __init__(self, name, nmos, pmos, ports, order, extras=None):
        self.name = name
        self.nmos = Row("n", nmos)
        self.pmos = Row("p", pmos)
        self.ports = ports
        self.order = order
        self.extras = extras

    def build(self, library):
        cell = library.new_cell(self.name)
        print(f"draw_core: {self.name}: {len(self.nmos.devices)} nmos and "
              f"{len(self.pmos.devices)} pmos blocks")

        # NMOS row at the bottom, its channel side up
        risers = self.nmos.draw(cell, 0.0, 0.0, flip=False)
        channel_low = self.nmos.outline[3] + 0.6
        channel_high = channel_low + TRACK_PITCH * len(self.order)

        # PMOS row above the channel, flipped so its gates face down
        base = snap(channel_high + 0.6 + self.pmos.top + 0.6 + 0.45)
        risers += self.pmos.draw(cell, 0.0, base, flip=True)

        if self.extras:
            risers += self.extras(cell, self, channel_low)
        tracks = route(cell, risers, channel_low, self.order)

        # Port labels on the tracks
        for port in self.ports:
            xs = [riser.x for riser in risers if riser.net == port]
            cell.add(gdstk.Label(port, (snap(min(xs)), tracks[port]), layer=PORT_LABEL[0],
                                 texttype=PORT_LABEL[1]))
        return cell


def amp_extras(cell, core, channel_low):
    """Nulling resistor and Miller capacitor right of the NMOS row."""
    canvas = Canvas(cell)
    outline = core.nmos.outline
    resistor = Resistor("out", "zc", 8.0)
    capacitor = MimCap("d2", "zc", 13.5, 13.5)
    x = snap(outline[2] + 2.0)
    y = snap(channel_low - 1.0 - resistor.length / 2 - 2.28)
    if resistor.bottom_net != capacitor.bottom_net:
        raise ValueError("the nulling resistor must meet the capacitor's bottom plate")
    top_head, bottom_head = resistor.draw(canvas, x, y)
    risers = []

    # Upper head up to its track
    canvas.stack(top_head[0], top_head[1], "met1", "met2")
    canvas.box("met2", x - RISER / 2, top_head[1], x + RISER / 2, channel_low)
    risers.append(Riser(resistor.top_net, x, channel_low, "met2"))

    # Lower head to the capacitor plate on met3
    cap_x = snap(x + 3.0)
    cap_top = snap(channel_low - 2.0)
    cap_y = snap(cap_top - capacitor.length)
    capacitor.draw(canvas, cap_x, cap_y)
    canvas.stack(bottom_head[0], bottom_head[1], "met1", "met3")
    canvas.box("met3", x - 0.25, bottom_head[1] - 0.25, cap_x, bottom_head[1] + 0.25)

    # Top plate up to its track on met4
    riser_x = snap(cap_x + capacitor.width / 2)
    canvas.box("met4", riser_x - RISER / 2, cap_top - 0.5, riser_x + RISER / 2, channel_low)
    risers.append(Riser(capacitor.top_net, riser_x, channel_low, "met4"))
    return risers


def rx_amp():
    nmos = [
        mos("xmenn", "n", "enb", "en", "vss", 1.26, 0.15),
        mos("xmoff", "n", "ib", "enb", "vss", 0.42, 0.15),
        mos("xm0", "n", "ib", "ib", "vss", 2.0, 1.0),
        mos("xm5", "n", "tail", "ib", "vss", 5.4, 1.0, fingers=2),
        mos("dummy_left", "n", "vss", "vss", "vss", 7.5, 2.0, lvt=True),
        pair("xm1_xm2", "d1", "inn", "d2", "inp", "tail", 15.0, 2.0),
        mos("dummy_right", "n", "vss", "vss", "vss", 7.5, 2.0, lvt=True),
        mos("xm7", "n", "out", "ib", "vss", 7.2, 1.0, fingers=2),
    ]
    pmos = [
        mos("xmenp", "p", "enb", "en", "vdd", 0.42, 0.15),
        mos("xmpu", "p", "d2", "en", "vdd", 0.42, 0.15),
        mos("xm3", "p", "d1", "d1", "vdd", 24.0, 1.5, fingers=4),
        mos("xm4", "p", "d2", "d1", "vdd", 24.0, 1.5, fingers=4),
        mos("xm6", "p", "out", "d2", "vdd", 72.0, 1.5, fingers=12),
    ]
    # Keep en and enb at opposite ends of the channel, so that their risers do not run side by side
    order = ["vss", "enb", "ib", "tail", "inn", "inp", "d1", "d2", "out", "en", "vdd"]
    ports = ["vdd", "vss", "en", "inp", "inn", "out", "ib"]
    return CoreCell("rx_amp", nmos, pmos, ports, order, amp_extras)


def rx_slicer():
    nmos = [
        mos("xmenn", "n", "enb", "en", "vss", 1.26, 0.15),
        mos("xmoff", "n", "ib", "enb", "vss", 0.42, 0.15),
        mos("xm0", "n", "ib", "ib", "vss", 2.0, 1.0),
        mos("xm5", "n", "tail", "ib", "vss", 4.0, 1.0, fingers=2),
        mos("dummy_left", "n", "vss", "vss", "vss", 5.0, 1.0, lvt=True),
        pair("xm1_xm2", "da", "inp", "db", "inn", "tail", 10.0, 1.0),
        mos("dummy_right", "n", "vss", "vss", "vss", 5.0, 1.0, lvt=True),
        mos("xm10", "n", "dc", "dc", "vss", 2.0, 1.0),
        mos("xm11", "n", "dout", "dc", "vss", 2.0, 1.0),
        mos("xminvn", "n", "out", "dout", "vss", 1.0, 0.15),
    ]
    pmos = [
        mos("xmenp", "p", "enb", "en", "vdd", 0.42, 0.15),
        mos("xmpu", "p", "dout", "en", "vdd", 0.42, 0.15),
        mos("xm3", "p", "da", "da", "vdd", 12.0, 1.0, fingers=2),
        mos("xm4", "p", "db", "db", "vdd", 12.0, 1.0, fingers=2),
        mos("xm6", "p", "da", "db", "vdd", 12.36, 1.0, fingers=2),
        mos("xm7", "p", "db", "da", "vdd", 12.36, 1.0, fingers=2),
        mos("xm8", "p", "dc", "da", "vdd", 6.0, 1.0),
        mos("xm9", "p", "dout", "db", "vdd", 6.0, 1.0),
        mos("xminvp", "p", "out", "dout", "vdd", 2.0, 0.15),
    ]
    # Keep en and enb at opposite ends of the channel, so that their risers do not run side by side
    order = ["vss", "enb", "ib", "tail", "inp", "inn", "da", "db", "dc", "dout", "out", "en", "vdd"]
    ports = ["vdd", "vss", "en", "inp", "inn", "out", "ib"]
    return CoreCell("rx_slicer", nmos, pmos, ports, order)


COLOURS = {
    "nwell": "#d8d8a0", "diff": "#3a9a3a", "tap": "#2a6a2a", "poly": "#c03030",
    "li": "#8060c0", "met1": "#3060d0", "met2": "#c060c0", "met3": "#40a0a0",
    "met4": "#d09020", "capm": "#a06030", "rpm": "#e0b0b0",
}


def plot(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    names = {value: key for key, value in LAYERS.items()}
    (x0, y0), (x1, y1) = cell.bounding_box()
    scale = 6.0 / max(x1 - x0, y1 - y0)
    figure, axes = plt.subplots(figsize=((x1 - x0) * scale + 0.4, (y1 - y0) * scale + 0.6))
    for layer in COLOURS:
        shapes = [polygon.points for polygon in cell.polygons
                  if names.get((polygon.layer, polygon.datatype)) == layer]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolor=COLOURS[layer], alpha=0.45,
                                               edgecolor="none"))
    for label in cell.labels:
        axes.annotate(label.text, label.origin, fontsize=6)
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_title(f"{cell.name} ({x1 - x0:.1f} x {y1 - y0:.1f} um)", fontsize=8)
    axes.tick_params(labelsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout", help="folder for CELL.gds")
    parser.add_argument("--png", help="folder for CELL.png")
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for core in (rx_amp(), rx_slicer()):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = core.build(library)
        path = out / f"{core.name}.gds"
        library.write_gds(path)
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"draw_core: wrote {path}, {x1 - x0:.2f} x {y1 - y0:.2f} um")
        if args.png:
            image = Path(args.png) / f"{core.name}.png"
            plot(cell, image)
            print(f"draw_core: wrote {image}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
