#!/usr/bin/env python3
"""Locked delay of lock_block over mismatch at the two RC ends, outside CI."""
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossed import CrossedError, commit, statistics  # noqa: E402

CONFIG = Path("benches/lock_spread.toml")
OUT = Path("build/lock_spread")
REPORT = Path("doc/lock_spread.rst")
ENDS = [("ss_n40C_1v62", 125, "ss, res and cap high, 1.62 V, 125 °C"),
        ("ff_125C_1v98", -40, "ff, res and cap low, 1.98 V, -40 °C")]
SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")
DELAY = re.compile(r"^lock_delay_ns\s*=\s*(\S+)\s*$", re.M)


def sample_delays(folder):
    """{sample: [locked delays in ns]} from every sample folder of lock_block under folder."""
    found = {}
    for log in Path(folder).glob("spec/lock_block/*_sample_*/run.log"):
        sample = int(SAMPLE_FOLDER.search(log.parent.name).group(1))
        values = [float(value) for value in DELAY.findall(log.read_text(errors="replace"))]
        if not values:
            raise CrossedError(f"{log} holds no lock_delay_ns")
        found[sample] = values
    if not found:
        raise CrossedError(f"no lock_block sample under {folder}")
    missing = sorted(set(range(1, max(found) + 1)) - set(found))
    if missing:
        raise CrossedError(f"samples {missing} are missing under {folder}")
    return found


def run(corner, temp, jobs):
    folder = OUT / corner
    command = ["signoff", "sim", str(CONFIG), "lock_block", "--corner", corner, "--at", f"temp={temp}",
               "-j", str(jobs), "--out", str(folder)]
    print(f"lock_spread: {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr)
    return " ".join(command)


def main(argv):
    jobs = int(argv[1]) if len(argv) > 1 else 3
    lines = [".. This file is written by make lock-spread (python/lock_spread.py) and is not edited by hand.", "",
             "Locked delay over mismatch", "==========================", "",
             "lock_block ran its 30 mismatch samples at the two RC ends with track high at 2 Mb/s. Each value "
             "is a locked delay, rxd rising to rxc rising of one bit from the 25th edge on, and the statistics "
             "are taken over every bit of every sample (schematic).", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Samples", "     - Mean", "     - Sigma", "     - Least", "     - Greatest",
             "     - Mean - 3 sigma", "     - Mean + 3 sigma"]
    notes = []
    failed = False
    for corner, temp, label in ENDS:
        command = run(corner, temp, jobs)
        try:
            delays = sample_delays(OUT / corner)
            figures = statistics([value for values in delays.values() for value in values])
            figures["samples"] = len(delays)
        except CrossedError as error:
            print(f"lock_spread: {corner}: {error}", file=sys.stderr)
            lines += [f"   * - {label}", f"     - {error}"] + ["     -"] * 6
            failed = True
            continue
        lines += [f"   * - {label}", f"     - {figures['samples']}"]
        lines += [f"     - {figures[key]:.2f} ns" for key in ("mean", "sigma", "least", "greatest", "low", "high")]
        notes.append(f"- ``{command}`` on commit {commit()}.")
        print(f"lock_spread: {corner} mean {figures['mean']:.2f} ns, sigma {figures['sigma']:.3f} ns", flush=True)
    lines += ["", "The runs were made with these commands:", ""] + notes + [""]
    REPORT.write_text("\n".join(lines))
    print(f"lock_spread: written to {REPORT}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
