"""The core's layout scripts: matching of every pair, ports at the edges, the Miller strap at any size."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import devices  # noqa: E402
import rx_amp  # noqa: E402
import rx_slicer  # noqa: E402

CELLS = {"rx_amp": rx_amp, "rx_slicer": rx_slicer}


@pytest.fixture(scope="module", params=sorted(CELLS))
def drawn(request, tmp_path_factory):
    module = CELLS[request.param]
    lay = module.build()
    folder = tmp_path_factory.mktemp(request.param)
    record = devices.write_lod(folder, module.CELL, module.PAIRS, lay.fingers, module.DEVICES)
    return module, lay, record, folder


def stress(finger):
    """The LOD terms depend on sa and sb only through 1/(sa + l/2) + 1/(sb + l/2)."""
    return 1 / (finger["sa"] + finger["l"] / 2) + 1 / (finger["sb"] + finger["l"] / 2)


def test_pairs_see_the_same_diffusion_edges(drawn):
    _, _, record, _ = drawn
    for pair, sides in record.items():
        a, b = sides["a"]["fingers"], sides["b"]["fingers"]
        assert len(a) == len(b) >= 2, pair
        assert sorted(stress(f) for f in a) == pytest.approx(sorted(stress(f) for f in b)), pair
        assert sorted((f["sa"], f["sb"]) for f in a) == sorted((f["sa"], f["sb"]) for f in b), pair
        assert {(f["w"], f["l"]) for f in a} == {(f["w"], f["l"]) for f in b}, pair


def test_pairs_have_equal_drains_and_centroids(drawn):
    _, _, record, _ = drawn
    for pair, sides in record.items():
        assert sides["a"]["drain_area_um2"] == pytest.approx(sides["b"]["drain_area_um2"]), pair
        assert sides["a"]["centroid"] == pytest.approx(sides["b"]["centroid"], abs=1e-3), pair
        for side in sides.values():
            drains = {f["ad"] for f in side["fingers"]}
            assert len(drains) == 1, f"{pair}: fingers with different drain areas {drains}"


def test_pair_widths_add_up_to_the_schematic(drawn):
    module, _, record, _ = drawn
    schematic = (ROOT / "circuits" / f"{module.CELL}.spice").read_text().splitlines()
    widths = {}
    for line in schematic:
        words = line.split()
        if words and words[0].lower().startswith("x") and any(w.startswith("w=") for w in words):
            widths[words[0]] = float(next(w for w in words if w.startswith("w="))[2:])
    for pair, sides in record.items():
        for side in sides.values():
            total = sum(f["w"] for f in side["fingers"])
            assert total == pytest.approx(widths[side["device"]]), (pair, side["device"])


def test_lod_netlist_has_a_subcircuit_a_side(drawn):
    module, _, record, folder = drawn
    text = (folder / f"{module.CELL}_lod.spice").read_text()
    for pair in record:
        for side in ("a", "b"):
            assert f".subckt {module.CELL}_{pair}_{side} d g s b" in text
    assert " sa=" in text and " sb=" in text and " ad=" in text


def test_ports_are_labelled_at_the_edges(drawn):
    module, lay, _, _ = drawn
    (left, bottom), (right, top) = lay.cell.bounding_box()
    labels = {label.text: label.origin for label in lay.cell.labels}
    assert set(labels) == {"vdd", "vss", "en", "inp", "inn", "out", "ib"}
    for name, (x, y) in labels.items():
        distance = min(x - left, right - x, y - bottom, top - y)
        assert distance <= 0.25, f"{name} is {distance:.2f} um inside the edge"


def test_inputs_symmetric_about_the_pair(drawn):
    _, lay, record, _ = drawn
    labels = {label.text: label.origin for label in lay.cell.labels}
    centre = record["in"]["a"]["centroid"][0]
    assert labels["inp"][1] == pytest.approx(labels["inn"][1])
    assert (labels["inp"][0] + labels["inn"][0]) / 2 == pytest.approx(centre, abs=1e-3)


def boxes(cell, layer):
    number, datatype = devices.LAYERS[layer]
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == (number, datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


@pytest.mark.parametrize("length", [2.0, 4.0, 6.75, 10.0, 13.5])
def test_miller_strap_meets_the_plate_at_any_size(length):
    lay = rx_amp.build(miller_l=length)
    capm = boxes(lay.cell, "capm")
    assert len(capm) == 1
    x0, y0, x1, y1 = capm[0]
    assert y1 - y0 == pytest.approx(length)
    # The zc strap and the plate are one met3 shape: some met3 box ends on the plate's left edge
    strap = [b for b in boxes(lay.cell, "met3") if abs(b[2] - x0) < 1e-6 and y0 - 0.2 <= b[1] and b[3] <= y1 + 0.2]
    assert strap, "the resistor's strap misses the plate"
    # The top plate's met4 tab starts inside the plate
    tabs = [b for b in boxes(lay.cell, "met4") if b[1] < y1 and b[3] > y1 + 1]
    assert tabs and all(y0 < tab[1] < y1 for tab in tabs)


def test_slicer_output_stage_in_its_own_rings():
    lay = rx_slicer.build()
    wells = boxes(lay.cell, "nwell")

    def well_of(finger):
        found = [w for w in wells if w[0] < finger["x"] < w[2] and w[1] < finger["y"] < w[3]]
        assert len(found) == 1
        return found[0]

    inverter = well_of(lay.fingers["xminvp"][0])
    others = [f for name, found in lay.fingers.items() if name != "xminvp" for f in found]
    assert not [f for f in others if inverter[0] < f["x"] < inverter[2] and inverter[1] < f["y"] < inverter[3]]
    core = well_of(lay.fingers["xm3"][0])
    assert core != inverter
    gap = max(inverter[0] - core[2], core[0] - inverter[2], inverter[1] - core[3], core[1] - inverter[3])
    assert gap >= 1.27, "n-well spacing"
    # A tap ring's side stands between the inverter's NMOS and every other NMOS finger
    taps = boxes(lay.cell, "tap")
    finger = lay.fingers["xminvn"][0]
    nmos = [f for name, found in lay.fingers.items() if name not in ("xminvn", "xminvp")
            and rx_slicer.DEVICES[name].model != rx_slicer.PFET for f in found]
    right_most = max(f["x"] for f in nmos)
    between = [t for t in taps if right_most < t[0] and t[2] < finger["x"] and t[1] < finger["y"] < t[3]]
    assert len(between) >= 2, "no tap ring of its own around the inverter's NMOS"
