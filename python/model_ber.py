#!/usr/bin/env python3
"""Bit-error rate of the real-number model."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / name for name in ("rx_model.sv", "rx_line.sv", "tb_model_ber.sv")]

# The offset row holds |mean| + 3 sigma of the input-referred offset to 20 mV, so 20 mV is the
# largest 3-sigma offset that a passing die can have. The record is run at each sign of it.
OFFSET_3SIGMA_V = 0.020

SEEDS = {"positive": 1, "negative": 2}
COUNTS = ("bits", "missing", "extra", "wrong", "errors")


class BerError(Exception):
    """A record that could not be run or read."""


def read_counts(log):
    """The counts that tb_model_ber printed, as a dict of ints."""
    counts = {}
    for name in COUNTS:
        values = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
        if len(values) != 1:
            raise BerError(f"the record printed {len(values)} lines of {name}")
        counts[name] = int(values[0])
    if counts["errors"] != counts["missing"] + counts["extra"] + counts["wrong"]:
        raise BerError("the record's errors are not the sum of its missing, extra and wrong bits")
    if counts["bits"] <= 0 or counts["errors"] > counts["bits"]:
        raise BerError(f"the record holds {counts['errors']} errors in {counts['bits']} bits")
    return counts


def worst(records):
    """The record with the highest error ratio, as (sign, ratio); ties go to the first."""
    ratios = {sign: counts["errors"] / counts["bits"] for sign, counts in records.items()}
    sign = max(ratios, key=lambda key: (ratios[key], -list(ratios).index(key)))
    return sign, ratios[sign]


def read_noise(params_path):
    """The input-referred noise that the parameter file holds, in volts."""
    match = re.search(r"^noise_rms_v\s+(\S+)", Path(params_path).read_text(), re.MULTILINE)
    if not match:
        raise BerError(f"{params_path} holds no noise_rms_v")
    return float(match.group(1))


def build(folder):
    """Compile the model and its record bench with Verilator into the run folder."""
    print("model_ber: compiling the model with Verilator", flush=True)
    result = subprocess.run(["verilator", "--binary", "--timing", "-O3", "-CFLAGS", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                             "-Wno-ZERODLY", "--top-module", "tb_model_ber", "--Mdir", "obj_dir", "-o", "ber",
                             *map(str, SOURCES)], cwd=folder, capture_output=True, text=True)
    Path(folder, "verilator.log").write_text(result.stdout + result.stderr)
    binary = Path(folder, "obj_dir", "ber")
    if result.returncode != 0 or not binary.is_file():
        raise BerError("Verilator failed; see verilator.log")
    return binary


def record(binary, folder, params, bits, amplitude, offset, seed):
    """Run one record and return its counts."""
    arguments = [str(binary), f"+params={params}", f"+bits={bits}", f"+amplitude={amplitude}",
                 f"+offset_v={offset}", "+noise=1", f"+seed={seed}"]
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    Path(folder, f"record_{seed}.log").write_text(log)
    if result.returncode != 0:
        raise BerError(f"the record with seed {seed} failed; see record_{seed}.log")
    return read_counts(log)


def make_params(folder):
    """Write the model's parameters from block runs at this corner."""
    params = Path(folder, "model_params.txt")
    print("model_ber: block runs for the model's parameters", flush=True)
    result = subprocess.run([sys.executable, str(ROOT / "python" / "model_params.py"), str(params)], cwd=ROOT)
    if result.returncode != 0 or not params.is_file():
        raise BerError("the block runs for the model's parameters failed")
    return params


def append_record(path, amplitude, noise, records):
    """Add this corner's record to a CSV file of long records."""
    new = not path.is_file()
    with path.open("a") as handle:
        if new:
            handle.write("corner,temp_c,vdd_v,amplitude_mv,noise_uv,bits,errors_positive,errors_negative\n")
        handle.write(f"{os.environ.get('SIGNOFF_CORNER', 'none')},{os.environ.get('SIGNOFF_TEMP', 'none')},"
                     f"{os.environ.get('SIGNOFF_VDD', 'none')},{amplitude * 1e3:.4g},{noise * 1e6:.4g},"
                     f"{records['positive']['bits']},{records['positive']['errors']},{records['negative']['errors']}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="parameter file to use in place of the block runs")
    parser.add_argument("--bits", type=float, default=float(os.environ.get("SIGNOFF_BITS", 1e5)))
    parser.add_argument("--amplitude", type=float, default=float(os.environ.get("SIGNOFF_AMPLITUDE", 0.1)))
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model_ber"))
    folder.mkdir(parents=True, exist_ok=True)
    bits = int(args.bits)
    try:
        params = Path(args.params).resolve() if args.params else make_params(folder)
        noise = read_noise(params)
        binary = build(folder)
        records = {}
        for sign, seed in SEEDS.items():
            offset = OFFSET_3SIGMA_V if sign == "positive" else -OFFSET_3SIGMA_V
            print(f"model_ber: {bits} bits of PRBS-15 at {args.amplitude * 1e3:.0f} mVpp, offset {offset * 1e3:+.0f} mV, "
                  f"noise {noise * 1e6:.0f} uV rms (estimate), seed {seed}", flush=True)
            records[sign] = record(binary, folder, params, bits, args.amplitude, offset, seed)
            print(f"model_ber: {records[sign]['errors']} errors ({records[sign]['missing']} missing, "
                  f"{records[sign]['extra']} extra, {records[sign]['wrong']} wrong)", flush=True)
    except (BerError, OSError, ValueError) as error:
        print(f"model_ber: {error}", file=sys.stderr)
        return 1

    sign, ratio = worst(records)
    print(f"model_ber: worst record at the {sign} offset")
    print(f"ber = {ratio:.6g}")
    print(f"bits = {min(counts['bits'] for counts in records.values())}")
    for name, counts in records.items():
        print(f"errors_{name} = {counts['errors']}")
    if os.environ.get("MODEL_BER_RECORD"):
        append_record(Path(os.environ["MODEL_BER_RECORD"]), args.amplitude, noise, records)
    print(f"noise_rms_uv = {noise * 1e6:.4g}")
    print(f"offset_mv = {OFFSET_3SIGMA_V * 1e3:.4g}")
    print(f"amplitude_mv = {args.amplitude * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
