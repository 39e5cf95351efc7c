#!/usr/bin/env python3
"""Device and gate delay tables from ngspice."""
import math
import os
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tables"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", ""))
MODELS = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

DEVICES = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
           "sky130_fd_pr__pfet_01v8_lvt"]
LENGTHS = [0.15, 0.25, 0.5, 1, 2, 4, 8, 20]
# The kit has no pfet_01v8_lvt under L 0.35
SHORTEST = {"sky130_fd_pr__pfet_01v8_lvt": 0.35}
WIDTH = 5.0
VDS = 0.9
VGS_STEP = 0.01
VGS_STOP = 1.8
DEVICE_COLUMNS = "device,l_um,vgs,id_per_um,gm_id,gm_gds,ft_hz"

CORNERS = ["tt", "ss", "ff"]
TEMPERATURES = [-40, 27, 125]
SUPPLIES = [1.62, 1.8, 1.98]
DELAY_COLUMNS = "corner,temp_c,vdd,tphl_ps,tplh_ps,tpd_ps"

WORKERS = 4
DEVICE_QUANTITIES = ["id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo"]


class TableError(Exception):
    pass


def report(message):
    """Print one progress line in a single write, so that lines of parallel runs do not mix."""
    sys.stdout.write(f"tables: {message}\n")
    sys.stdout.flush()


def junctions(width):
    """Drain and source geometry of a single-finger device, 0.29 um diffusion."""
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def lengths(device):
    """Table lengths that the device's model covers."""
    return [length for length in LENGTHS if length >= SHORTEST.get(device, 0)]


def probe(length_index, device, quantity):
    return f"@m.xl{length_index}.m{device}[{quantity}]"


def device_deck(device):
    """DC sweep of one model at every table length, drains at |VDS|, bodies at the sources."""
    sign = -1 if "pfet" in device else 1
    lines = [
        f"* {device} sweep",
        f".lib {MODELS} tt",
        ".temp 27",
        f"vd d 0 {sign * VDS}",
        "vg g 0 0",
    ]
    for index, length in enumerate(lengths(device)):
        lines.append(f"xl{index} d g 0 0 {device} w={WIDTH} l={length} nf=1 {junctions(WIDTH)}")
    vectors = [probe(i, device, q) for i in range(len(lengths(device))) for q in DEVICE_QUANTITIES]
    lines += [
        ".save " + " ".join(vectors),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"dc vg 0 {sign * VGS_STOP} {sign * VGS_STEP}",
        "wrdata sweep.dat " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", "sweep.dat"


def kit_cell(name):
    """Return the text of one standard cell subcircuit from the kit's netlist."""
    text = CELLS.read_text()
    start = text.find(f".subckt {name} ")
    if start < 0:
        raise TableError(f"{name} not found in {CELLS}")
    end = text.find(".ends", start)
    return text[start:end + len(".ends")]


def delay_deck(corner):
    """FO4 chain of inv_1: stage 2 is measured, driven and loaded by FO4 stages."""
    lines = [f"* inv_1 FO4 delay at {corner}", f".lib {MODELS} {corner}", kit_cell("sky130_fd_sc_hd__inv_1")]
    lines += [
        "vdd vdd 0 1.8",
        "vp p 0 pulse(0 1 1n 50p 50p 2n 4n)",
        "bin n0 0 v = v(vdd)*v(p)",
        "x1 n0 0 0 vdd vdd n1 sky130_fd_sc_hd__inv_1",
    ]
    for stage in (2, 3, 4):
        lines.append(f"x{stage}a n{stage - 1} 0 0 vdd vdd n{stage} sky130_fd_sc_hd__inv_1")
        for load in "bcd":
            lines.append(f"x{stage}{load} n{stage - 1} 0 0 vdd vdd l{stage}{load} sky130_fd_sc_hd__inv_1")
    lines += [
        ".control",
        "set num_threads=1",
        f"foreach t {' '.join(str(t) for t in TEMPERATURES)}",
        "  option temp=$t",
        f"  foreach v {' '.join(str(v) for v in SUPPLIES)}",
        "    alter vdd dc=$v",
        "    tran 1p 6n",
        "    meas tran thl trig v(n1) val=$v/2 rise=1 targ v(n2) val=$v/2 fall=1",
        "    meas tran tlh trig v(n1) val=$v/2 fall=1 targ v(n2) val=$v/2 rise=1",
        "    echo \"delay $t $v $&thl $&tlh\" >> delay.txt",
        "    destroy all",
        "  end",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", "delay.txt"


def run_ngspice(name, deck, result):
    """Run one deck in its own folder and return the text of its result file."""
    started = time.monotonic()
    report(f"{name} started")
    with tempfile.TemporaryDirectory(prefix=f"tables_{name}_") as folder:
        Path(folder, "run.sp").write_text(deck)
        with open(Path(folder, "run.log"), "w") as log:
            code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT).returncode
        log_text = Path(folder, "run.log").read_text(errors="replace")
        output = Path(folder, result)
        problems = [line for line in log_text.splitlines()
                    if line.lower().startswith("error") or "could not find a valid modelname" in line]
        if code != 0 or problems or not output.exists():
            tail = "\n".join(log_text.splitlines()[-20:])
            raise TableError(f"{name}: ngspice exit {code}, {result} "
                             f"{'present' if output.exists() else 'missing'}\n{tail}")
        text = output.read_text()
    report(f"{name} done in {time.monotonic() - started:.1f} s")
    return text


def device_rows(device, text):
    """Table rows of one model, with gm checked against the slope of ID."""
    lines = text.splitlines()
    header = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(header):
        raise TableError(f"{device}: {data.shape[1]} columns for {len(header)} names")
    column = {name.lower(): data[:, index] for index, name in enumerate(header)}
    vgs = np.abs(data[:, 0])

    rows = []
    for index, length in enumerate(lengths(device)):
        values = {q: np.abs(column[probe(index, device, q).lower()]) for q in DEVICE_QUANTITIES}
        current = values["id"]
        cgg = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
        gm_id = values["gm"] / current
        gm_gds = values["gm"] / values["gds"]
        ft = values["gm"] / (2 * math.pi * cgg)
        density = current / WIDTH
        for name, quantity in (("id", density), ("gm/id", gm_id), ("gm/gds", gm_gds), ("ft", ft)):
            if not np.all(np.isfinite(quantity)) or np.any(quantity <= 0):
                raise TableError(f"{device} L={length}: {name} has NaN, infinite or non-positive values")

        # Check the model's gm against the slope of ID where the central difference is good
        slope = np.gradient(current, vgs)
        inner = slice(5, -5)
        error = np.max(np.abs(slope[inner] / values["gm"][inner] - 1))
        if error > 0.08:
            raise TableError(f"{device} L={length}: gm differs from dID/dVGS by {error:.1%}")

        for k in range(len(vgs)):
            rows.append(f"{device},{length:g},{vgs[k]:.3f},{density[k]:.6e},{gm_id[k]:.6g},"
                        f"{gm_gds[k]:.6g},{ft[k]:.6e}")
    return rows


def delay_rows(corner, text):
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "delay":
            continue
        temp, vdd, fall, rise = fields[1], float(fields[2]), float(fields[3]), float(fields[4])
        if not all(math.isfinite(x) and 1e-12 < x < 1e-9 for x in (fall, rise)):
            raise TableError(f"delay {corner} {temp} C {vdd} V: delays {fall}, {rise} out of range")
        rows.append(f"{corner},{temp},{vdd:g},{fall * 1e12:.2f},{rise * 1e12:.2f},"
                    f"{(fall + rise) / 2 * 1e12:.2f}")
    if len(rows) != len(TEMPERATURES) * len(SUPPLIES):
        raise TableError(f"delay {corner}: {len(rows)} rows measured")
    return rows


def main():
    started = time.monotonic()
    for path in (MODELS, CELLS):
        if not path.exists():
            raise SystemExit(f"tables: {path} not found (is PDK_ROOT set?)")

    # Build every deck
    jobs = {}
    for device in DEVICES:
        jobs[device] = device_deck(device)
    for corner in CORNERS:
        jobs[f"delay_{corner}"] = delay_deck(corner)

    # Run them, four at a time
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run_ngspice, name, deck, result) for name, (deck, result) in jobs.items()}
        try:
            results = {name: future.result() for name, future in futures.items()}
        except (TableError, OSError) as error:
            for future in futures.values():
                future.cancel()
            raise SystemExit(f"tables: failed: {error}")

    # Write the tables only once every run has passed
    try:
        tables = {f"{device}.csv": [DEVICE_COLUMNS] + device_rows(device, results[device]) for device in DEVICES}
        delays = [DELAY_COLUMNS]
        for corner in CORNERS:
            delays += delay_rows(corner, results[f"delay_{corner}"])
        tables["delay.csv"] = delays
    except (TableError, ValueError, KeyError, IndexError) as error:
        raise SystemExit(f"tables: failed: {error}")
    OUT.mkdir(parents=True, exist_ok=True)
    for name, rows in tables.items():
        (OUT / name).write_text("\n".join(rows) + "\n")
        report(f"wrote {(OUT / name).relative_to(ROOT)} ({len(rows) - 1} rows)")
    report(f"finished in {time.monotonic() - started:.1f} s")


if __name__ == "__main__":
    main()
