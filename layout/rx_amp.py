#!/usr/bin/env python3
"""rx_amp layout"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import (Device, Layout, MimCap, Resistor, Strip, fill, quad, rail, ring, snap,  # noqa: E402
                     run)

CELL = "rx_amp"

# Miller capacitor (cap_mim_m3_1) and nulling resistor (res_high_po_0p35), as in circuits/rx_amp.spice
MILLER_W = 13.5
MILLER_L = 13.5
RZ_LENGTH = 8.0

NFET, LVT, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"
DEVICES = {d.name: d for d in [
    Device("xmenn", "enb", "en", "vss", "vss", NFET),
    Device("xmoff", "ib", "enb", "vss", "vss", NFET),
    Device("xm0", "ib", "ib", "vss", "vss", NFET),
    Device("xm5", "tail", "ib", "vss", "vss", NFET),
    Device("xm1", "d1", "inn", "tail", "vss", LVT),
    Device("xm2", "d2", "inp", "tail", "vss", LVT),
    Device("xm7", "out", "ib", "vss", "vss", NFET),
    Device("xmenp", "enb", "en", "vdd", "vdd", PFET),
    Device("xmpu", "d2", "en", "vdd", "vdd", PFET),
    Device("xm3", "d1", "d1", "vdd", "vdd", PFET),
    Device("xm4", "d2", "d1", "vdd", "vdd", PFET),
    Device("xm6", "out", "d2", "vdd", "vdd", PFET),
]}
# Matched pairs written for the LOD bench: side a, side b
PAIRS = {"in": ("xm1", "xm2"), "load": ("xm3", "xm4")}

GROUP_GAP = 1.2       # between the diffusions of neighbouring groups in a row
QUAD_GAP = 0.6        # between the two strips of a quad
RING_MARGIN = 1.0     # from a row's first diffusion to its ring's centre line
ZONE_MARGIN = 0.45    # from the outermost strap to the ring's centre line
BUS_PITCH = 0.6


def build(miller_w=MILLER_W, miller_l=MILLER_L):
    lay = Layout(CELL)
    d = DEVICES

    # NMOS row: every strip's top edge at y_n, straps above; the input quad's second strip below
    n_small = [
        ("xmenn", Strip("n", 1.26, 0.15, ["vss", "enb"], [(d["xmenn"], "en")]), ["vss", "en", "enb"]),
        ("xmoff", Strip("n", 0.42, 0.15, ["vss", "ib"], [(d["xmoff"], "enb")]), ["vss", "enb", "ib"]),
        ("xm0", Strip("n", 2.0, 1.0, ["vss", "ib"], [(d["xm0"], "ib")]), ["vss", "ib"]),
        ("xm5", Strip("n", 2.7, 1.0, ["vss", "tail", "vss"], [(d["xm5"], "ib")] * 2), ["vss", "ib", "tail"]),
    ]
    in_top, in_bottom = quad(d, "n", 3.75, 2.0, "xm1", "xm2", "inn", "inp", "d1", "d2", "tail", "vss", lvt=True)
    in_order = ["vss", "inn", "inp", "tail", "d1", "d2"]
    m7 = Strip("n", 3.6, 1.0, ["vss", "out", "vss"], [(d["xm7"], "ib")] * 2)
    m7_order = ["vss", "ib", "out"]

    # x of each NMOS group
    x = RING_MARGIN
    n_x = {}
    for name, strip, _ in n_small:
        n_x[name] = x
        x += strip.diff_length + GROUP_GAP
    n_x["in"] = x
    x += in_top.diff_length + GROUP_GAP
    n_x["xm7"] = x
    x += m7.diff_length
    n_left, n_right = 0.0, snap(x + RING_MARGIN)
    centre = snap(n_x["in"] + in_top.diff_length / 2)

    # y: the lower strip's straps set the ring's bottom at 0
    in_levels = len(in_order)
    low_edge = snap(ZONE_MARGIN + in_bottom.zone_height(in_levels))
    y_n = snap(low_edge + in_bottom.width + QUAD_GAP + in_top.width)
    n_bottom = 0.0
    n_top = snap(y_n + in_top.zone_height(in_levels) + ZONE_MARGIN)

    straps = {}
    for name, strip, order in n_small:
        straps[name] = strip.draw(lay, n_x[name], y_n, +1, order)
    straps["in_top"] = in_top.draw(lay, n_x["in"], y_n, +1, in_order)
    straps["in_bottom"] = in_bottom.draw(lay, n_x["in"], low_edge, -1, in_order)
    fill(lay, in_top, n_x["in"], low_edge, y_n, "n", True)
    straps["xm7"] = m7.draw(lay, n_x["xm7"], y_n, +1, m7_order)
    ring(lay, n_left, n_bottom, n_right, n_top, "p", "vss")
    # vss rails at the first strap level, joined to the ring at both ends
    for y in (straps["in_top"]["vss"], straps["in_bottom"]["vss"]):
        rail(lay, "vss", y, [n_left, n_right])

    # Channel of buses above the NMOS ring
    buses = ["en", "ib", "tail", "enb", "d2", "out"]
    bus_y = {net: snap(n_top + 0.75 + BUS_PITCH * index) for index, net in enumerate(buses)}

    # PMOS row: the lower strips' bottom edges at y_p, straps below; quads' second strips above
    load_top, load_bottom = quad(d, "p", 6.0, 1.5, "xm3", "xm4", "d1", "d1", "d1", "d2", "vdd", "vdd")
    load_order = ["vdd", "d1", "d2"]
    m6 = [Strip("p", 6.0, 1.5, ["vdd", "out"] * 3 + ["vdd"], [(d["xm6"], "d2")] * 6) for _ in range(2)]
    m6_order = ["vdd", "d2", "out"]
    p_small = [
        ("xmenp", Strip("p", 0.42, 0.15, ["vdd", "enb"], [(d["xmenp"], "en")]), ["vdd", "en", "enb"]),
        ("xmpu", Strip("p", 0.42, 0.15, ["vdd", "d2"], [(d["xmpu"], "en")]), ["vdd", "en", "d2"]),
    ]
    p_x = {"xmenp": n_x["xmenn"], "xmpu": n_x["xm0"]}
    p_x["load"] = snap(centre - load_top.diff_length / 2)
    p_x["xm6"] = snap(p_x["load"] + load_top.diff_length + GROUP_GAP)
    p_left, p_right = 0.0, snap(p_x["xm6"] + m6[0].diff_length + RING_MARGIN)

    p_bottom = snap(bus_y[buses[-1]] + 0.9)
    y_p = snap(p_bottom + ZONE_MARGIN + load_bottom.zone_height(3))
    high_edge = snap(y_p + load_bottom.width + QUAD_GAP + load_top.width)
    p_top = snap(high_edge + load_top.zone_height(3) + ZONE_MARGIN)

    for name, strip, order in p_small:
        straps[name] = strip.draw(lay, p_x[name], y_p, -1, order)
    straps["load_bottom"] = load_bottom.draw(lay, p_x["load"], y_p, -1, load_order)
    straps["load_top"] = load_top.draw(lay, p_x["load"], high_edge, +1, load_order)
    fill(lay, load_top, p_x["load"], y_p, high_edge, "p", False)
    straps["xm6_bottom"] = m6[0].draw(lay, p_x["xm6"], y_p, -1, m6_order)
    straps["xm6_top"] = m6[1].draw(lay, p_x["xm6"], high_edge, +1, m6_order)
    fill(lay, m6[1], p_x["xm6"], y_p, high_edge, "p", False)
    ring(lay, p_left, p_bottom, p_right, p_top, "n", "vdd")
    for y in (straps["load_bottom"]["vdd"], straps["load_top"]["vdd"]):
        rail(lay, "vdd", y, [p_left, p_right])

    # Verticals (met3), each from its straps to its bus
    def v(net, x, *ys):
        lay.vertical(net, snap(x), [snap(y) for y in ys])

    s = straps
    x = n_x["xmenn"]
    v("en", x + 0.1, s["xmenn"]["en"], bus_y["en"], s["xmenp"]["en"])
    v("enb", x + 1.5, s["xmenn"]["enb"], bus_y["enb"], s["xmenp"]["enb"])
    x = n_x["xmoff"]
    v("enb", x + 0.1, s["xmoff"]["enb"], bus_y["enb"])
    v("ib", x + 1.5, s["xmoff"]["ib"], bus_y["ib"])
    v("ib", n_x["xm0"] + 0.8, s["xm0"]["ib"], bus_y["ib"])
    v("en", p_x["xmpu"] + 0.1, bus_y["en"], s["xmpu"]["en"])
    v("d2", p_x["xmpu"] + 1.5, bus_y["d2"], s["xmpu"]["d2"])
    v("ib", n_x["xm5"] + 0.3, s["xm5"]["ib"], bus_y["ib"])
    v("tail", n_x["xm5"] + 2.5, s["xm5"]["tail"], bus_y["tail"])

    # The pair: the inputs symmetric about its centre, down to the cell's lower edge later
    v("d1", centre - 2.4, s["in_bottom"]["d1"], s["in_top"]["d1"], s["load_bottom"]["d1"], s["load_top"]["d1"])
    v("d2", centre + 2.4, s["in_bottom"]["d2"], s["in_top"]["d2"], bus_y["d2"], s["load_bottom"]["d2"],
      s["load_top"]["d2"])
    v("tail", centre, s["in_bottom"]["tail"], s["in_top"]["tail"], bus_y["tail"])

    v("ib", n_x["xm7"] + 0.3, s["xm7"]["ib"], bus_y["ib"])
    v("out", n_x["xm7"] + 2.5, s["xm7"]["out"], bus_y["out"])
    v("d2", p_x["xm6"] + 1.0, bus_y["d2"], s["xm6_bottom"]["d2"], s["xm6_top"]["d2"])
    v("out", p_x["xm6"] + 10.0, bus_y["out"], s["xm6_bottom"]["out"], s["xm6_top"]["out"])

    # Nulling resistor and Miller capacitor right of the NMOS ring. The capacitor's corner is fixed
    # 0.5 um below the resistor's lower head, and the met3 strap from that head meets the plate's
    # left edge there, so it joins the plate at any size; the top plate's met4 tab starts from the
    # plate's top edge, wherever that is.
    resistor = Resistor(RZ_LENGTH)
    x_r = snap(n_right + 1.6)
    y_r = snap(n_bottom + 0.3 + resistor.half_height())
    top_head, bottom_head = resistor.draw(lay, x_r, y_r, "out", "zc")
    cap_x = snap(x_r + 2.0)
    cap_y = snap(bottom_head[1] - 0.5)
    capacitor = MimCap(miller_w, miller_l)
    capacitor.draw(lay, cap_x, cap_y, "d2", "zc")
    lay.via(bottom_head[0], bottom_head[1], "met1", "met3", "zc")
    lay.box("met3", x_r - 0.25, bottom_head[1] - 0.25, cap_x, bottom_head[1] + 0.25, "zc")
    lay.via(top_head[0], top_head[1], "met1", "met2", "out")
    v("out", x_r, top_head[1], bus_y["out"])
    tab_x = snap(cap_x + miller_w / 2)
    tab_low = snap(cap_y + miller_l - 0.6)
    lay.box("met4", tab_x - 0.25, tab_low, tab_x + 0.25, bus_y["d2"] + 0.25, "d2")
    lay.square("via3", tab_x, bus_y["d2"], 0.2)
    lay.box("met3", tab_x - 0.25, bus_y["d2"] - 0.25, tab_x + 0.25, bus_y["d2"] + 0.25, "d2")
    lay.square("via2", tab_x, bus_y["d2"], 0.2)
    cap_right = cap_x + miller_w + 0.2

    # Buses, each from its first to its last vertical; ports at the edges
    (left, bottom), (right, top) = lay.cell.bounding_box()
    left, right = snap(left), snap(max(right, cap_right + 0.5))
    spans = {
        "ib": (left + 0.25, n_x["xm7"] + 0.3),
        "tail": (n_x["xm5"] + 2.5, centre),
        "en": (left + 0.25, p_x["xmpu"] + 0.1),
        "enb": (n_x["xmenn"] + 1.5, n_x["xmoff"] + 0.1),
        "d2": (p_x["xmpu"] + 1.5, tab_x),
        "out": (n_x["xm7"] + 2.5, right - 0.25),
    }
    for net, (x0, x1) in spans.items():
        lay.horizontal(net, bus_y[net], x0 - 0.25, x1 + 0.25)
    for net in ("ib", "en"):
        lay.label(net, "met2", left + 0.1, bus_y[net])
    lay.label("out", "met2", right - 0.1, bus_y["out"])
    for net, x_in in (("inn", centre - 1.2), ("inp", centre + 1.2)):
        v(net, x_in, s["in_bottom"][net], s["in_top"][net])
        lay.box("met3", x_in - 0.2, bottom, x_in + 0.2, s["in_bottom"][net], net)
        lay.label(net, "met3", x_in, bottom + 0.2)
    # Supply tabs from the rings to the lower and upper edges
    lay.box("met1", n_x["xm0"] - 0.3, bottom, n_x["xm0"] + 0.3, n_bottom, "vss")
    lay.label("vss", "met1", n_x["xm0"], bottom + 0.1)
    lay.box("met1", n_x["xm0"] - 0.3, p_top, n_x["xm0"] + 0.3, top, "vdd")
    lay.label("vdd", "met1", n_x["xm0"], top - 0.1)
    lay.check()
    return lay



if __name__ == "__main__":
    sys.exit(run(CELL, build, PAIRS, DEVICES))
