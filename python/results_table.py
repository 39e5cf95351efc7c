#!/usr/bin/env python3
"""Results table for the README from the spec folder of a sign-off run."""
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "ss_n40C_1v62", "ff_125C_1v98"]
NETLISTS = {"layout": "extracted", "schematic": "schematic", "configured": "RTL in Icarus"}

# Command benches whose figures come from something other than a netlist of the analog cells
BENCH_NETLISTS = {
    "model_delay": "model against transistors, core extracted, the rest schematic",
    "model_ber": "model",
    "logic": "model with the RTL, and the synthesised netlist, in Icarus",
    "flow": "routed layout of the stock flow",
}


def rows_of(config):
    """The [[spec]] rows of a configuration and of the files it includes, in file order."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    rows = []
    if "include" in data:
        rows += rows_of(data["include"])
    return rows + data.get("spec", [])


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    unit = f" {row['unit']}" if "unit" in row else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    return f"at least {low:g}{unit}" if low is not None else f"at most {high:g}{unit}"


def place(where):
    """Corner and group of a where field: 'ss_n40C_1v62 temp=125 order=2', 'tt temp=-40 sample 3' or
    'tt temp=125, sigma/mean of 30 samples'. The group is (temperature label or None, statistic or None)."""
    corner = where.split()[0].rstrip(",")
    if corner not in CORNERS:
        raise ValueError(f"unknown corner in '{where}'")
    temp = re.search(r"temp=(-?[0-9.]+)", where)
    label = f"{float(temp.group(1)):g} °C" if temp else None
    if "3sigma" in where:
        kind = "3 sigma"
    elif "sigma/mean" in where:
        kind = "sigma/mean"
    elif re.search(r"\bsample [0-9]+", where):
        kind = "samples"
    else:
        kind = None
    return corner, (label, kind)


def span(values):
    low, high = min(values), max(values)
    text = f"{low:.4g}" if abs(high - low) < 1e-9 else f"{low:.4g} to {high:.4g}"
    return text


def read_values(path):
    figures = defaultdict(lambda: defaultdict(list))
    netlists = defaultdict(set)
    samples = defaultdict(set)
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner, group = place(record["where"])
            figures[record["row"]][(corner, group)].append(float(record["value"]))
            netlists[record["row"]].add(NETLISTS.get(record["netlist"], record["netlist"]))
            if group[1] == "samples":
                samples[(record["row"], corner, group)].add(record["where"])
    if not figures:
        raise ValueError(f"{path}: no figures")
    for (row, corner, group), names in samples.items():
        figures[row][("sample count", corner, group)] = len(names)
    return figures, netlists


def core_extracted(spec_folder, bench):
    """Whether the run folders of a bench simulated rx_amp and rx_slicer from their extraction."""
    texts = [deck.read_text() for deck in Path(spec_folder, bench).glob("*/cells.spice")]
    texts = [text for text in texts if ".subckt rx_" in text]
    if not texts:
        return None
    with_core = [text for text in texts if ".subckt rx_amp" in text]
    return bool(with_core) and all("rx_amp, extracted by Magic" in text for text in with_core)


def cell(groups, corner):
    parts = sorted(((key[1], values) for key, values in groups.items() if key[0] == corner),
                   key=lambda item: temperature(item[0][0]))
    texts = []
    for (label, kind), values in parts:
        text = span(values)
        if kind == "samples":
            text += f" ({groups[('sample count', corner, (label, kind))]} samples)"
        elif kind == "3 sigma":
            text += " (mean ± 3 sigma)"
        elif kind == "sigma/mean":
            text += " (sigma/mean)"
        texts.append(f"{text} at {label}" if label is not None and len(parts) > 1 else text)
    return " / ".join(texts)


def temperature(label):
    return float(label.split()[0]) if label else 0.0


def table(config, spec_folder):
    figures, netlists = read_values(Path(spec_folder, "values.csv"))
    lines = ["| Row | Limit | tt | ss, 1.62 V | ff, 1.98 V | Netlist |", "| --- | --- | --- | --- | --- | --- |"]
    for row in rows_of(config):
        name = row["name"]
        if name not in figures:
            lines.append(f"| {name} | {limit_text(row)} | no figure | | | |")
            continue
        cells = [cell(figures[name], corner) for corner in CORNERS]
        stretch = " (stretch)" if row.get("stretch") else ""
        netlist = ", ".join(sorted(netlists[name]))
        bench = row["figure"].split(".")[0]
        extracted = core_extracted(spec_folder, bench)
        if bench in BENCH_NETLISTS:
            netlist = BENCH_NETLISTS[bench]
        elif extracted:
            netlist = "core extracted, the rest schematic"
        elif extracted is False:
            netlist = "schematic"
        lines.append(f"| {name}{stretch} | {limit_text(row)} | " + " | ".join(cells) + f" | {netlist} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: results_table.py CONFIG SPEC_FOLDER (of a sign-off run, holding values.csv)")
    print(table(argv[1], argv[2]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
