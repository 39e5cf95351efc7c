#!/usr/bin/env python3
"""Long bit-error records of the model."""
import argparse
import csv
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/funrx.toml"
CORNERS = ["tt", "ss_n40C_1v62", "ff_125C_1v98"]
TEMPERATURES = {"tt": [27], "ss_n40C_1v62": [-40, 125], "ff_125C_1v98": [-40, 125]}
SWEEP_MV = [100, 90, 80, 70, 60, 50, 40]


def run(record, corner, bits, amplitude_mv, temp=None):
    """One signoff sim of the model_ber bench; returns True when it ran."""
    command = ["signoff", "sim", CONFIG, "model_ber", "--corner", corner,
               "--at", f"bits={bits}", "--at", f"amplitude={amplitude_mv / 1e3}"]
    if temp is not None:
        command += ["--at", f"temp={temp}"]
    print(f"model_ber_records: {' '.join(command[1:])}", flush=True)
    environment = dict(os.environ, MODEL_BER_RECORD=str(record))
    return subprocess.run(command, cwd=ROOT, env=environment).returncode == 0


def write_table(record, failed, out, commit):
    """Write the records as a reStructuredText page."""
    rows = list(csv.DictReader(record.open())) if record.is_file() else []
    lines = [".. Written by python/model_ber_records.py (make model-ber); do not edit.",
             "",
             "Long records of the model",
             "=========================",
             "",
             f"These records come from the real-number model, run with `make model-ber` on commit {commit}.",
             "Each row is two records of PRBS-15 through the model, one with the input-referred offset at",
             "+20 mV and one at -20 mV, the largest 3-sigma offset that the offset row lets through. The",
             "parameters come from block runs at the row's corner. The noise is an estimate: the",
             "input-referred noise of the front end from .noise, integrated over the band, applied as a",
             "seeded Gaussian at every 1 ns step of the model.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Corner",
             "     - Temperature (°C)",
             "     - Amplitude (mVpp)",
             "     - Noise (uV rms)",
             "     - Bits per record",
             "     - Errors at +20 mV",
             "     - Errors at -20 mV"]
    for row in rows:
        lines += [f"   * - {row['corner']}", f"     - {float(row['temp_c']):g}", f"     - {row['amplitude_mv']}",
                  f"     - {row['noise_uv']}", f"     - {row['bits']}", f"     - {row['errors_positive']}",
                  f"     - {row['errors_negative']}"]
    sweep = [row for row in rows if row["corner"] == "tt" and int(row["bits"]) < max(int(r["bits"]) for r in rows)]
    clean = [float(row["amplitude_mv"]) for row in sweep
             if int(row["errors_positive"]) == 0 and int(row["errors_negative"]) == 0]
    failing = [float(row["amplitude_mv"]) for row in sweep if float(row["amplitude_mv"]) not in clean]
    if clean and failing:
        lines += ["", f"In the amplitude sweep at tt, the lowest amplitude with no error in either record is "
                      f"{min(a for a in clean if a > max(failing)):g} mVpp, and errors start at "
                      f"{max(failing):g} mVpp."]
    if failed:
        lines += ["", "These runs failed and have no row:", ""]
        lines += [f"- {item}" for item in failed]
    out.write_text("\n".join(lines) + "\n")
    print(f"model_ber_records: wrote {out.relative_to(ROOT)} with {len(rows)} rows")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bits", type=int, default=1000000, help="bits per record at each corner")
    parser.add_argument("--sweep-bits", type=int, default=100000, help="bits per record of the amplitude sweep")
    parser.add_argument("--out", default=str(ROOT / "doc" / "model_ber.rst"))
    parser.add_argument("--table-only", action="store_true", help="rewrite the page from the last records")
    args = parser.parse_args(argv)

    folder = ROOT / "build" / "model_ber_records"
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / "records.csv"
    if args.table_only:
        commit = (folder / "commit").read_text().strip()
        write_table(record, [], Path(args.out), commit)
        return 0
    record.unlink(missing_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    (folder / "commit").write_text(commit + "\n")

    # Run the long records at every corner and temperature end, then sweep the amplitude at tt
    failed = []
    for corner in CORNERS:
        for temp in TEMPERATURES[corner]:
            if not run(record, corner, args.bits, 100, temp):
                failed.append(f"{corner} at {temp} °C, 100 mVpp, {args.bits} bits")
    for amplitude in SWEEP_MV:
        if not run(record, "tt", args.sweep_bits, amplitude):
            failed.append(f"tt, {amplitude} mVpp, {args.sweep_bits} bits")

    write_table(record, failed, Path(args.out), commit)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
