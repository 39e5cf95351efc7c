#!/usr/bin/env python3
"""Crossed corners: each block's shortest bench, and the timer over mismatch at the RC ends."""
import json
import math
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
    "timer": "rx_edge and rx_timer with reference and bias, 30 mismatch samples",
}
# The slowest and the fastest RC crossings, where the timer's spread meets the window's ends
TIMER = "timer"
TIMER_CORNERS = ["ff_rchigh_125C_1v98", "ss_rclow_n40C_1v62"]
SAMPLE_FIGURE = "mean_delay_ns"
ROW = re.compile(r"^row (\S+), (\w+)(?: on the \w+)?: (.*)$")
SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CrossedError(Exception):
    """A run whose figures cannot be read."""


def crossed_corners():
    config = tomllib.loads(CONFIG.read_text())
    return config["corner"]


def corner_named(name):
    for corner in crossed_corners():
        if corner["name"] == name:
            return corner
    raise CrossedError(f"no corner {name} in {CONFIG}")


def command_of(corner, bench, jobs, folder):
    return ["signoff", "sim", str(CONFIG), bench, "--corner", corner["name"],
            "--at", f"temp={corner['temp']}", "-j", str(jobs), "--out", str(folder)]


def run(corner, bench, jobs):
    folder = OUT / corner["name"] / bench
    command = command_of(corner, bench, jobs, folder)
    print(f"crossed: {corner['name']} {bench}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr)
    rows = [ROW.match(line).groups() for line in result.stdout.splitlines() if ROW.match(line)]
    # A missed row also ends signoff sim with exit 1, so only a run with no row at all has failed
    if not rows:
        rows.append(("(bench)", "failed", f"exit {result.returncode} and no row; see sim.log"))
    (folder / "rows.json").write_text(json.dumps(rows))
    (folder / "command.txt").write_text(" ".join(command) + "\n")
    return corner, bench, rows


def saved(corner, bench):
    """Rows of the last run of a bench at a corner, or a row that says it has not run."""
    path = OUT / corner["name"] / bench / "rows.json"
    if not path.is_file():
        return corner, bench, [("(bench)", "not run", "no run of this bench at this corner")]
    return corner, bench, [tuple(row) for row in json.loads(path.read_text())]


def sample_figures(spec, bench=TIMER, figure=SAMPLE_FIGURE):
    """{sample: value} of one figure that each mismatch run of a bench printed once."""
    folders = [path for path in Path(spec, bench).glob("*_sample_*") if path.is_dir()]
    if not folders:
        raise CrossedError(f"no sample folder of {bench} in {spec}")
    values = {}
    for folder in folders:
        sample = int(SAMPLE_FOLDER.search(folder.name).group(1))
        log = folder / "run.log"
        if not log.is_file():
            raise CrossedError(f"{log} is missing")
        found = re.findall(rf"^{figure}\s*=\s*(\S+)\s*$", log.read_text(errors="replace"), re.M)
        if len(found) != 1:
            raise CrossedError(f"{log} holds {len(found)} lines of {figure}, not one")
        if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
            raise CrossedError(f"{log}: {figure} = {found[0]} is not a number")
        values[sample] = float(found[0])
    missing = sorted(set(range(1, max(values) + 1)) - set(values))
    if missing:
        raise CrossedError(f"samples {missing} of {bench} are missing in {spec}")
    return values


def statistics(values):
    """Mean, sigma (n - 1), least, greatest and mean -/+ 3 sigma of a list of figures."""
    if len(values) < 2:
        raise CrossedError(f"{len(values)} samples give no sigma")
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return {"samples": count, "mean": mean, "sigma": sigma, "least": min(values),
            "greatest": max(values), "low": mean - 3 * sigma, "high": mean + 3 * sigma}


def commit():
    """Short hash of HEAD, and a note when the worktree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown (no git)"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def timer_record(corner):
    """Statistics of the timer's last mismatch run at a corner, with its command and commit."""
    folder = OUT / corner["name"] / TIMER
    record_path = folder / "record.json"
    if not record_path.is_file():
        return None
    return json.loads(record_path.read_text())


def run_timer(corner, jobs):
    """Run the timer bench's mismatch samples at one corner and keep their statistics."""
    _, _, rows = run(corner, TIMER, jobs)
    folder = OUT / corner["name"] / TIMER
    record = {"command": (folder / "command.txt").read_text().strip(), "commit": commit(), "rows": rows}
    try:
        record["figures"] = statistics(list(sample_figures(folder / "spec").values()))
    except CrossedError as error:
        record["error"] = str(error)
    (folder / "record.json").write_text(json.dumps(record, indent=1))
    return record


def corner_label(corner):
    return (f"{corner['process']}, res and cap {corner['res']}, {corner['vdd']:.2f} V, "
            f"{corner['temp']} °C")


def timer_lines():
    lines = ["Timer over mismatch at the RC ends", "----------------------------------", "",
             f"The timer bench ran its 30 mismatch samples at the two RC crossings. Each sample's figure is "
             f"{SAMPLE_FIGURE}, the mean sampling delay of its bits, in ns.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Samples", "     - Mean", "     - Sigma", "     - Least", "     - Greatest",
             "     - Mean - 3 sigma", "     - Mean + 3 sigma"]
    notes = []
    for name in TIMER_CORNERS:
        corner = corner_named(name)
        record = timer_record(corner)
        if record is None or "figures" not in record:
            reason = "not run" if record is None else record["error"]
            lines += [f"   * - {name}", f"     - {reason}"] + ["     -"] * 6
            continue
        figures = record["figures"]
        lines += [f"   * - {name} ({corner_label(corner)})", f"     - {figures['samples']}"]
        lines += [f"     - {figures[key]:.2f}" for key in ("mean", "sigma", "least", "greatest", "low", "high")]
        notes.append(f"- {name}: ``{record['command']}`` on commit {record['commit']}.")
    lines += ["", "The runs were made with these commands:", ""] + notes + [""]
    return lines


def write_report(results, timer_results):
    lines = [".. This file is written by make crossed (python/crossed.py) and is not edited by hand.", "",
             "Each block's shortest bench was run once at each crossing below, with rx_amp and rx_slicer "
             "extracted and the other cells from their schematics. A row that is missed or a bench that "
             "failed is listed as it was seen. The locked corners are not repeated here.", ""]
    every = results + timer_results
    misses = [(corner, bench, row) for corner, bench, rows in every for row in rows if row[1] != "met"]
    lines += [f"{len(every)} runs, {len(misses)} rows missed or failed.", ""]
    lines += timer_lines()
    for corner in crossed_corners():
        title = f"{corner['name']} ({corner_label(corner)})"
        lines += [title, "~" * len(title), "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Bench", "     - Row", "     - Result", "     - Figure"]
        for done, bench, rows in every:
            if done["name"] != corner["name"]:
                continue
            for name, status, text in rows:
                lines += [f"   * - {bench} ({BLOCKS[bench]})", f"     - {name}", f"     - {status}",
                          f"     - {text}"]
        lines.append("")
    REPORT.write_text("\n".join(lines))
    return misses


def main(argv):
    workers = int(argv[1]) if len(argv) > 1 else 3
    chosen = argv[2:] or BENCHES + [TIMER]
    unknown = set(chosen) - set(BENCHES) - {TIMER}
    if unknown:
        raise SystemExit(f"crossed: unknown benches {sorted(unknown)}")

    # Run the chosen block benches, one process each
    tasks = [(corner, bench) for corner in crossed_corners() for bench in chosen if bench in BENCHES]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda task: run(*task, jobs=1), tasks))

    # Run the timer's mismatch samples at the RC ends, the samples in parallel
    if TIMER in chosen:
        for name in TIMER_CORNERS:
            record = run_timer(corner_named(name), workers)
            figures = record.get("figures")
            print(f"crossed: {name} timer " + (
                f"mean {figures['mean']:.2f} ns, sigma {figures['sigma']:.3f} ns, "
                f"{figures['least']:.2f} to {figures['greatest']:.2f} ns" if figures else record["error"]), flush=True)

    # Report every bench from its last run
    results = [saved(corner, bench) for corner in crossed_corners() for bench in BENCHES]
    timer_results = [saved(corner_named(name), TIMER) for name in TIMER_CORNERS]
    misses = write_report(results, timer_results)
    print(f"crossed: {len(results) + len(timer_results)} runs, {len(misses)} rows missed or failed; "
          f"written to {REPORT}")
    for corner, bench, (name, status, text) in misses:
        print(f"crossed: {status} {corner['name']} {bench} {name}: {text}")
    broken = [corner_named(name)["name"] for name in TIMER_CORNERS
              if (timer_record(corner_named(name)) or {}).get("figures") is None]
    if broken:
        print(f"crossed: no timer statistics at {', '.join(broken)}")
    return 1 if broken or any(status != "missed" for _, _, (_, status, _) in misses) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
