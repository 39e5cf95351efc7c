#!/usr/bin/env python3
"""rx_slicer layout"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import Device, Layout, Strip, fill, quad, rail, ring, run, snap  # noqa: E402

CELL = "rx_slicer"

NFET, LVT, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"
DEVICES = {d.name: d for d in [
    Device("xmenn", "enb", "en", "vss", "vss", NFET),
    Device("xmoff", "ib", "enb", "vss", "vss", NFET),
    Device("xm0", "ib", "ib", "vss", "vss", NFET),
    Device("xm5", "tail", "ib", "vss", "vss", NFET),
    Device("xm1", "da", "inp", "tail", "vss", LVT),
    Device("xm2", "db", "inn", "tail", "vss", LVT),
    Device("xm10", "dc", "dc", "vss", "vss", NFET),
    Device("xm11", "dout", "dc", "vss", "vss", NFET),
    Device("xminvn", "out", "dout", "vss", "vss", NFET),
    Device("xmenp", "enb", "en", "vdd", "vdd", PFET),
    Device("xmpu", "dout", "en", "vdd", "vdd", PFET),
    Device("xm3", "da", "da", "vdd", "vdd", PFET),
    Device("xm4", "db", "db", "vdd", "vdd", PFET),
    Device("xm6", "da", "db", "vdd", "vdd", PFET),
    Device("xm7", "db", "da", "vdd", "vdd", PFET),
    Device("xm8", "dc", "da", "vdd", "vdd", PFET),
    Device("xm9", "dout", "db", "vdd", "vdd", PFET),
    Device("xminvp", "out", "dout", "vdd", "vdd", PFET),
]}
# Matched pairs written for the LOD bench: side a, side b
PAIRS = {"in": ("xm1", "xm2"), "load": ("xm3", "xm4"), "cross": ("xm6", "xm7"),
         "gain": ("xm8", "xm9"), "mirror": ("xm10", "xm11")}

GROUP_GAP = 1.2       # between the diffusions of neighbouring groups in a row
QUAD_GAP = 0.6        # between the two strips of a quad
RING_MARGIN = 1.0     # from a row's first diffusion to its ring's centre line
ZONE_MARGIN = 0.45    # from the outermost strap to the ring's centre line
INVERTER_GAP = 1.5    # between the NMOS ring and the inverter's NMOS ring
WELL_GAP = 2.0        # between the inverter's tap ring and its n-well's ring
BUS_PITCH = 0.6


def build():
    lay = Layout(CELL)
    d = DEVICES

    # NMOS row: every strip's top edge at y_n, straps above; the quads' second strips below
    n_small = [
        ("xmenn", Strip("n", 2.52, 0.15, ["vss", "enb"], [(d["xmenn"], "en")]), ["vss", "en", "enb"]),
        ("xmoff", Strip("n", 0.42, 0.15, ["vss", "ib"], [(d["xmoff"], "enb")]), ["vss", "enb", "ib"]),
        ("xm0", Strip("n", 2.0, 1.0, ["vss", "ib"], [(d["xm0"], "ib")]), ["vss", "ib"]),
        ("xm5", Strip("n", 2.0, 1.0, ["vss", "tail", "vss"], [(d["xm5"], "ib")] * 2), ["vss", "ib", "tail"]),
    ]
    in_top, in_bottom = quad(d, "n", 2.5, 1.0, "xm1", "xm2", "inp", "inn", "da", "db", "tail", "vss", lvt=True)
    in_order = ["vss", "inp", "inn", "tail", "da", "db"]
    mir_top, mir_bottom = quad(d, "n", 0.5, 1.0, "xm10", "xm11", "dc", "dc", "dc", "dout", "vss", "vss")
    mir_order = ["vss", "dc", "dout"]

    x = RING_MARGIN
    n_x = {}
    for name, strip, _ in n_small:
        n_x[name] = x
        x += strip.diff_length + GROUP_GAP
    n_x["in"] = x
    centre = snap(x + in_top.diff_length / 2)
    x += in_top.diff_length + GROUP_GAP
    n_x["mirror"] = x
    x += mir_top.diff_length
    n_left, n_right = 0.0, snap(x + RING_MARGIN)

    low_edge = snap(ZONE_MARGIN + in_bottom.zone_height(len(in_order)))
    y_n = snap(low_edge + in_bottom.width + QUAD_GAP + in_top.width)
    n_bottom = 0.0
    n_top = snap(y_n + in_top.zone_height(len(in_order)) + ZONE_MARGIN)
    mir_edge = snap(y_n - mir_top.width - QUAD_GAP - mir_bottom.width)

    straps = {}
    for name, strip, order in n_small:
        straps[name] = strip.draw(lay, n_x[name], y_n, +1, order)
    straps["in_top"] = in_top.draw(lay, n_x["in"], y_n, +1, in_order)
    straps["in_bottom"] = in_bottom.draw(lay, n_x["in"], low_edge, -1, in_order)
    fill(lay, in_top, n_x["in"], low_edge, y_n, "n", True)
    straps["mir_top"] = mir_top.draw(lay, n_x["mirror"], y_n, +1, mir_order)
    straps["mir_bottom"] = mir_bottom.draw(lay, n_x["mirror"], mir_edge, -1, mir_order)
    fill(lay, mir_top, n_x["mirror"], mir_edge, y_n, "n", False)
    ring(lay, n_left, n_bottom, n_right, n_top, "p", "vss")

    # Channel
    buses = ["en", "ib", "tail", "enb", "da", "db", "dout", "out"]
    bus_y = {net: snap(n_top + 0.75 + BUS_PITCH * index) for index, net in enumerate(buses)}

    # PMOS row: the lower strips' bottom edges at y_p, straps below; the quads' second strips above
    load_top, load_bottom = quad(d, "p", 3.0, 1.0, "xm3", "xm4", "da", "db", "da", "db", "vdd", "vdd")
    gain_top, gain_bottom = quad(d, "p", 1.5, 1.0, "xm8", "xm9", "da", "db", "dc", "dout", "vdd", "vdd")
    cross_top, cross_bottom = quad(d, "p", 3.09, 1.0, "xm6", "xm7", "db", "da", "da", "db", "vdd", "vdd")
    load_order = ["vdd", "da", "db"]
    gain_order = ["vdd", "da", "db", "dc", "dout"]
    p_small = [
        ("xmenp", Strip("p", 0.42, 0.15, ["vdd", "enb"], [(d["xmenp"], "en")]), ["vdd", "en", "enb"]),
        ("xmpu", Strip("p", 0.42, 0.15, ["vdd", "dout"], [(d["xmpu"], "en")]), ["vdd", "en", "dout"]),
    ]
    p_x = {"xmenp": n_x["xmenn"], "xmpu": n_x["xm0"], "load": n_x["in"], "gain": n_x["mirror"]}
    p_x["cross"] = snap(p_x["gain"] + gain_top.diff_length + GROUP_GAP)
    p_left, p_right = 0.0, snap(p_x["cross"] + cross_top.diff_length + RING_MARGIN)

    p_bottom = snap(bus_y[buses[-1]] + 0.9)
    y_p = snap(p_bottom + ZONE_MARGIN + gain_bottom.zone_height(len(gain_order)))
    quads = [("load", load_top, load_bottom, load_order), ("gain", gain_top, gain_bottom, gain_order),
             ("cross", cross_top, cross_bottom, load_order)]
    high = snap(y_p + max(top.width + QUAD_GAP + bottom.width for _, top, bottom, _ in quads))
    p_top = snap(high + gain_top.zone_height(len(gain_order)) + ZONE_MARGIN)

    for name, strip, order in p_small:
        straps[name] = strip.draw(lay, p_x[name], y_p, -1, order)
    for name, top, bottom, order in quads:
        # The lower strips' edges on the row's line, the upper ones' on one line, so that the
        # straps of each side line up
        edge = high
        straps[name + "_bottom"] = bottom.draw(lay, p_x[name], y_p, -1, order)
        straps[name + "_top"] = top.draw(lay, p_x[name], edge, +1, order)
        fill(lay, top, p_x[name], y_p, edge, "p", False)
    ring(lay, p_left, p_bottom, p_right, p_top, "n", "vdd")

    # Output inverter right of the NMOS ring, under the PMOS row's end: its NMOS in a tap ring of
    # its own, its PMOS in an n-well and ring of their own, both with their straps up
    invn = Strip("n", 1.0, 0.15, ["vss", "out"], [(d["xminvn"], "dout")])
    invp = Strip("p", 2.0, 0.15, ["vdd", "out"], [(d["xminvp"], "dout")])
    inv_bottom = snap(y_n - invp.width - 1.2)
    invn_left = snap(n_right + INVERTER_GAP)
    invn_x = snap(invn_left + RING_MARGIN)
    invn_right = snap(invn_x + invn.diff_length + RING_MARGIN)
    invp_left = snap(invn_right + WELL_GAP)
    invp_x = snap(invp_left + RING_MARGIN)
    invp_right = snap(invp_x + invp.diff_length + RING_MARGIN)
    straps["invn"] = invn.draw(lay, invn_x, y_n, +1, ["vss", "dout", "out"])
    straps["invp"] = invp.draw(lay, invp_x, y_n, +1, ["vdd", "dout", "out"])
    ring(lay, invn_left, inv_bottom, invn_right, n_top, "p", "vss")
    ring(lay, invp_left, inv_bottom, invp_right, n_top, "n", "vdd")

    # Supply rails at the first strap level of each zone, cut down to the rings they cross
    s = straps
    rail(lay, "vss", s["in_top"]["vss"], [n_left, n_right, invn_left, invn_right])
    rail(lay, "vss", s["in_bottom"]["vss"], [n_left, n_right])
    lay.horizontal("vss", s["mir_bottom"]["vss"], n_x["mirror"], n_right + 0.16)
    lay.square("via1", n_right, s["mir_bottom"]["vss"], 0.15)
    rail(lay, "vdd", s["load_bottom"]["vdd"], [p_left, p_right])
    rail(lay, "vdd", s["load_top"]["vdd"], [p_left, p_right])
    rail(lay, "vdd", s["invp"]["vdd"], [invp_left, invp_right])

    def v(net, x, *ys):
        lay.vertical(net, snap(x), [snap(y) for y in ys])

    x = n_x["xmenn"]
    v("en", x + 0.1, s["xmenn"]["en"], bus_y["en"], s["xmenp"]["en"])
    v("enb", x + 1.5, s["xmenn"]["enb"], bus_y["enb"], s["xmenp"]["enb"])
    x = n_x["xmoff"]
    v("enb", x + 0.1, s["xmoff"]["enb"], bus_y["enb"])
    v("ib", x + 1.5, s["xmoff"]["ib"], bus_y["ib"])
    v("ib", n_x["xm0"] + 0.8, s["xm0"]["ib"], bus_y["ib"])
    v("en", p_x["xmpu"] + 0.1, bus_y["en"], s["xmpu"]["en"])
    v("dout", p_x["xmpu"] + 1.5, bus_y["dout"], s["xmpu"]["dout"])
    v("ib", n_x["xm5"] + 0.3, s["xm5"]["ib"], bus_y["ib"])
    v("tail", n_x["xm5"] + 2.3, s["xm5"]["tail"], bus_y["tail"])

    # Input pair and the diode loads above it, on one centre line
    v("da", centre - 2.4, s["in_bottom"]["da"], s["in_top"]["da"], bus_y["da"], s["load_bottom"]["da"],
      s["load_top"]["da"])
    v("db", centre + 2.4, s["in_bottom"]["db"], s["in_top"]["db"], bus_y["db"], s["load_bottom"]["db"],
      s["load_top"]["db"])
    v("tail", centre, s["in_bottom"]["tail"], s["in_top"]["tail"], bus_y["tail"])

    # Gain stage over its mirror, on one centre line
    gain_centre = snap(p_x["gain"] + gain_top.diff_length / 2)
    v("da", gain_centre - 2.4, bus_y["da"], s["gain_bottom"]["da"], s["gain_top"]["da"])
    v("dc", gain_centre - 0.8, s["mir_bottom"]["dc"], s["mir_top"]["dc"], s["gain_bottom"]["dc"],
      s["gain_top"]["dc"])
    v("dout", gain_centre + 0.8, s["mir_bottom"]["dout"], s["mir_top"]["dout"], bus_y["dout"],
      s["gain_bottom"]["dout"], s["gain_top"]["dout"])
    v("db", gain_centre + 2.4, bus_y["db"], s["gain_bottom"]["db"], s["gain_top"]["db"])

    cross_centre = snap(p_x["cross"] + cross_top.diff_length / 2)
    v("da", cross_centre - 2.4, bus_y["da"], s["cross_bottom"]["da"], s["cross_top"]["da"])
    v("db", cross_centre + 2.4, bus_y["db"], s["cross_bottom"]["db"], s["cross_top"]["db"])

    v("dout", invn_x + 0.1, s["invn"]["dout"], bus_y["dout"])
    v("out", invn_x + 1.5, s["invn"]["out"], bus_y["out"])
    v("dout", invp_x + 0.1, s["invp"]["dout"], bus_y["dout"])
    v("vdd", invp_x + 0.8, s["invp"]["vdd"], s["cross_bottom"]["vdd"])
    v("out", invp_x + 1.5, s["invp"]["out"], bus_y["out"])

    # Buses and ports
    (left, bottom), (right, top) = lay.cell.bounding_box()
    left, right = snap(left), snap(right)
    spans = {
        "ib": (left + 0.25, n_x["xm5"] + 0.3),
        "tail": (n_x["xm5"] + 2.3, centre),
        "en": (left + 0.25, p_x["xmpu"] + 0.1),
        "enb": (n_x["xmenn"] + 1.5, n_x["xmoff"] + 0.1),
        "da": (centre - 2.4, cross_centre - 2.4),
        "db": (centre + 2.4, cross_centre + 2.4),
        "dout": (p_x["xmpu"] + 1.5, invp_x + 0.1),
        "out": (invn_x + 1.5, right - 0.25),
    }
    for net, (x0, x1) in spans.items():
        lay.horizontal(net, bus_y[net], x0 - 0.25, x1 + 0.25)
    for net in ("ib", "en"):
        lay.label(net, "met2", left + 0.1, bus_y[net])
    lay.label("out", "met2", right - 0.1, bus_y["out"])
    for net, x_in in (("inp", centre - 1.2), ("inn", centre + 1.2)):
        v(net, x_in, s["in_bottom"][net], s["in_top"][net])
        lay.box("met3", x_in - 0.2, bottom, x_in + 0.2, s["in_bottom"][net], net)
        lay.label(net, "met3", x_in, bottom + 0.2)
    lay.box("met1", n_x["xm0"] - 0.3, bottom, n_x["xm0"] + 0.3, n_bottom, "vss")
    lay.label("vss", "met1", n_x["xm0"], bottom + 0.1)
    lay.box("met1", n_x["xm0"] - 0.3, p_top, n_x["xm0"] + 0.3, top, "vdd")
    lay.label("vdd", "met1", n_x["xm0"], top - 0.1)
    lay.check()
    return lay



if __name__ == "__main__":
    sys.exit(run(CELL, build, PAIRS, DEVICES))
