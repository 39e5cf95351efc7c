#!/usr/bin/env python3
"""Crossed corners: each block's shortest bench at the crossings of benches/crossed.toml."""
import json
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("benches/crossed.toml")
OUT = Path("build/crossed")
REPORT = Path("doc/crossed_corners_table.rst")
BENCHES = ["bias_loop", "bias_startup", "amp_loop", "coupling", "timing", "startup_en", "stress"]
BLOCKS = {
    "bias_loop": "rx_bias_ota and rx_bias",
    "bias_startup": "rx_ref and rx_bias",
    "amp_loop": "rx_input, rx_amp and rx_slicer",
    "coupling": "rx_input and rx_amp",
    "timing": "rx_afe: slicer, rx_edge and rx_timer",
    "startup_en": "rx_afe after en",
    "stress": "rx_afe at power-up",
}
ROW = re.compile(r"^row (\S+), (\w+)(?: on the \w+)?: (.*)$")


def crossed_corners():
    config = tomllib.loads(CONFIG.read_text())
    return config["corner"]


def run(corner, bench, jobs):
    folder = OUT / corner["name"] / bench
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner["name"],
               "--at", f"temp={corner['temp']}", "-j", str(jobs), "--out", str(folder)]
    print(f"crossed: {corner['name']} {bench}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr)
    rows = [ROW.match(line).groups() for line in result.stdout.splitlines() if ROW.match(line)]
    # A missed row also ends signoff sim with exit 1, so only a run with no row at all has failed
    if not rows:
        rows.append(("(bench)", "failed", f"exit {result.returncode} and no row; see sim.log"))
    (folder / "rows.json").write_text(json.dumps(rows))
    return corner, bench, rows


def saved(corner, bench):
    """Rows of the last run of a bench at a corner, or a row that says it has not run."""
    path = OUT / corner["name"] / bench / "rows.json"
    if not path.is_file():
        return corner, bench, [("(bench)", "not run", "no run of this bench at this corner")]
    return corner, bench, [tuple(row) for row in json.loads(path.read_text())]


def corner_label(corner):
    return (f"{corner['process']}, res and cap {corner['res']}, {corner['vdd']:.2f} V, "
            f"{corner['temp']} °C")


def write_report(results):
    lines = [".. This file is written by make crossed (python/crossed.py) and is not edited by hand.", "",
             "Each block's shortest bench was run once at each crossing below, with rx_amp and rx_slicer "
             "extracted and the other cells from their schematics. A row that is missed or a bench that "
             "failed is listed as it was seen. The locked corners are not repeated here.", ""]
    misses = [(corner, bench, row) for corner, bench, rows in results for row in rows if row[1] != "met"]
    lines += [f"{len(results)} runs, {len(misses)} rows missed or failed.", ""]
    for corner in crossed_corners():
        title = f"{corner['name']} ({corner_label(corner)})"
        lines += [title, "~" * len(title), "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Bench", "     - Row", "     - Result", "     - Figure"]
        for done, bench, rows in results:
            if done["name"] != corner["name"]:
                continue
            for name, status, text in rows:
                lines += [f"   * - {bench} ({BLOCKS[bench]})", f"     - {name}", f"     - {status}",
                          f"     - {text}"]
        lines.append("")
    REPORT.write_text("\n".join(lines))
    return misses


def main(argv):
    workers = int(argv[1]) if len(argv) > 1 else 4
    chosen = argv[2:] or BENCHES
    unknown = set(chosen) - set(BENCHES)
    if unknown:
        raise SystemExit(f"crossed: unknown benches {sorted(unknown)}")

    # Run the chosen benches, then report every bench from its last run
    tasks = [(corner, bench) for corner in crossed_corners() for bench in chosen]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda task: run(*task, jobs=1), tasks))
    results = [saved(corner, bench) for corner in crossed_corners() for bench in BENCHES]
    misses = write_report(results)
    print(f"crossed: {len(results)} runs, {len(misses)} rows missed or failed; written to {REPORT}")
    for corner, bench, (name, status, text) in misses:
        print(f"crossed: {status} {corner['name']} {bench} {name}: {text}")
    return 1 if any(status != "missed" for _, _, (_, status, _) in misses) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
