#!/usr/bin/env python3
"""Device widths from gm/ID targets."""
import argparse
import csv
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# Smallest width of any bin of each model in the kit
MIN_WIDTH = {
    "sky130_fd_pr__nfet_01v8": 0.42,
    "sky130_fd_pr__nfet_01v8_lvt": 0.42,
    "sky130_fd_pr__pfet_01v8": 0.42,
    "sky130_fd_pr__pfet_01v8_lvt": 0.42,
}
TARGET_COLUMNS = ["device", "model", "l_um", "target", "value", "id_ua", "w_um", "reason"]


class SizingError(Exception):
    pass


def usable_branch(vgs, gm_id, density):
    """Points of one curve on which gm/ID falls strictly as VGS rises.

    Walk down from the top of the sweep and keep each point whose gm/ID is above all kept
    so far. The pfet_01v8 model has a subthreshold hump in which one gm/ID occurs at two
    current densities; this keeps the one nearer strong inversion.
    """
    order = np.argsort(vgs)[::-1]
    kept = []
    highest = -math.inf
    for index in order:
        if gm_id[index] > highest:
            kept.append(index)
            highest = gm_id[index]
    return gm_id[kept], density[kept]


def load_table(path):
    """Return {length: (gm/ID rising, ID/W in A/um)} for one model's table."""
    columns = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            length = float(row["l_um"])
            columns.setdefault(length, []).append(
                (float(row["vgs"]), float(row["gm_id"]), float(row["id_per_um"])))
    curves = {}
    for length, points in columns.items():
        vgs, gm_id, density = (np.array(values) for values in zip(*points))
        curves[length] = usable_branch(vgs, gm_id, density)
    return curves


def load_tables(folder):
    tables = {}
    for model in MIN_WIDTH:
        path = Path(folder, f"{model}.csv")
        if not path.exists():
            raise SizingError(f"{path} is missing; run python/tables.py")
        tables[model] = load_table(path)
    return tables


def density_on_curve(curve, gm_id, model, length):
    """ID/W at a gm/ID on one table length, interpolating log(ID/W) linearly in gm/ID."""
    gm_ids, densities = curve
    if not gm_ids[0] <= gm_id <= gm_ids[-1]:
        raise SizingError(f"gm/ID {gm_id:g} is outside {gm_ids[0]:.1f} to {gm_ids[-1]:.1f} "
                          f"for {model} at L {length:g}")
    return math.exp(np.interp(gm_id, gm_ids, np.log(densities)))


def current_density(curves, gm_id, length, model=""):
    """ID/W in A/um at a gm/ID and L, with log(ID/W) interpolated linearly in log(L) between table lengths."""
    lengths = sorted(curves)
    if not lengths[0] <= length <= lengths[-1]:
        raise SizingError(f"L {length:g} is outside the table's {lengths[0]:g} to {lengths[-1]:g} for {model}; "
                          "add it to LENGTHS in python/tables.py")
    if length in curves:
        return density_on_curve(curves[length], gm_id, model, length)
    for short, long in zip(lengths, lengths[1:]):
        if short < length < long:
            low = math.log(density_on_curve(curves[short], gm_id, model, short))
            high = math.log(density_on_curve(curves[long], gm_id, model, long))
            fraction = math.log(length / short) / math.log(long / short)
            return math.exp(low + fraction * (high - low))


def width(row, tables):
    """W in um for one target row: ID divided by the table's ID/W, at least the model's minimum."""
    model = row["model"]
    if row["target"] == "fixed":
        return row["w_um"]
    density = current_density(tables[model], row["value"], row["l_um"], model)
    w = row["id_ua"] * 1e-6 / density
    return max(round(w, 2), MIN_WIDTH[model])


def number(text, name, row_name):
    try:
        return float(text)
    except ValueError:
        raise SizingError(f"{row_name}: {name} {text!r} is not a number") from None


def read_targets(path):
    """Rows of one sizing/CELL.csv with numbers converted."""
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != TARGET_COLUMNS:
            raise SizingError(f"{path}: header is {reader.fieldnames}, expected {TARGET_COLUMNS}")
        for raw in reader:
            name = f"{path.stem}.{raw['device']}"
            row = dict(raw, cell=path.stem, device=raw["device"].lower())
            if row["model"] not in MIN_WIDTH:
                raise SizingError(f"{name}: model {row['model']} has no table")
            row["l_um"] = number(raw["l_um"], "l_um", name)
            row["w_um"] = number(raw["w_um"], "w_um", name)
            if row["target"] == "gmid":
                row["value"] = number(raw["value"], "value", name)
                row["id_ua"] = number(raw["id_ua"], "id_ua", name)
            elif row["target"] != "fixed":
                raise SizingError(f"{name}: target {row['target']!r} is neither gmid nor fixed")
            rows.append(row)
    return rows


def size_cell(path, tables):
    """Sized rows of one cell; a row that cannot be sized carries its error instead of a W."""
    results = []
    for row in read_targets(path):
        result = {key: row[key] for key in ("cell", "device", "model", "l_um", "target")}
        result["listed_w_um"] = row["w_um"]
        if row["target"] == "gmid":
            result["gm_id"] = row["value"]
            result["id_ua"] = row["id_ua"]
        try:
            result["w_um"] = width(row, tables)
            result["error"] = None
        except SizingError as error:
            result["w_um"] = None
            result["error"] = str(error)
        results.append(result)
    return results


def describe(result):
    if result["target"] == "fixed":
        return "fixed"
    return f"gm/ID {result['gm_id']:g} at {result['id_ua']:g} uA"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cell names (default: every sizing/*.csv)")
    parser.add_argument("--tables", default=ROOT / "build" / "tables", type=Path)
    parser.add_argument("--sizing", default=ROOT / "sizing", type=Path)
    parser.add_argument("--json", type=Path, help="write the results to this file")
    options = parser.parse_args(argv)

    # Load tables and targets
    try:
        tables = load_tables(options.tables)
        if options.cells:
            paths = [options.sizing / f"{cell}.csv" for cell in options.cells]
        else:
            paths = sorted(options.sizing.glob("*.csv"))
        results = []
        for path in paths:
            results += size_cell(path, tables)
    except (SizingError, OSError) as error:
        print(f"size_devices: {error}", file=sys.stderr)
        return 1

    # Print one line a device
    print(f"{'cell':<12} {'device':<8} {'model':<28} {'L':>5} {'W':>8} {'listed':>7}  target")
    for result in results:
        w = "error" if result["w_um"] is None else f"{result['w_um']:.2f}"
        print(f"{result['cell']:<12} {result['device']:<8} {result['model']:<28} {result['l_um']:>5g} "
              f"{w:>8} {result['listed_w_um']:>7g}  {describe(result)}")
        if result["error"]:
            print(f"{'':<12} {result['error']}")

    if options.json:
        options.json.parent.mkdir(parents=True, exist_ok=True)
        options.json.write_text(json.dumps(results, indent=1) + "\n")
        print(f"size_devices: wrote {options.json}")
    return 1 if any(result["error"] for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
