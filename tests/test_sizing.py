"""Circuit sizes against the gm/ID tables."""
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import size_devices

ROOT = Path(__file__).resolve().parent.parent

TABLES = ROOT / "build" / "tables"
SIZED_CELLS = sorted(path.stem for path in (ROOT / "sizing").glob("*.csv")
                     if (ROOT / "circuits" / f"{path.stem}.spice").exists())

# A table is taken at |VDS| 0.9 V with the body at the source, while a device in a
# circuit sits at its own VDS and often with VSB above zero. Near weak inversion ID/W
# also moves exponentially with gm/ID, so a table interpolation is good to about 15%.
WIDTH_TOLERANCE = 0.15

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
UT = 0.02585


def spice_number(text):
    """Value of a SPICE number; kit sizes are in um because the models set scale=1u."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"cannot read {text!r} as a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2)]
    return value


def circuit_mosfets(cell):
    """{instance: (model, W, L)} for every kit MOSFET in circuits/CELL.spice."""
    text = (ROOT / "circuits" / f"{cell}.spice").read_text().lower()
    text = re.sub(r"\n\s*\+", " ", text)
    devices = {}
    for line in text.splitlines():
        line = re.split(r"\s[$;]", line)[0].strip()
        if not line.startswith("x"):
            continue
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        models = [token for token in tokens[1:] if re.fullmatch(r"sky130_fd_pr__[np]fet\w*", token)]
        if not models:
            continue
        values = dict(token.split("=", 1) for token in tokens if "=" in token)
        devices[tokens[0]] = (models[0], spice_number(values["w"]), spice_number(values["l"]))
    return devices


@pytest.fixture(scope="session")
def tables():
    """Load the tables, running python/tables.py first if any is missing."""
    if not all((TABLES / f"{model}.csv").exists() for model in size_devices.MIN_WIDTH):
        assert shutil.which("ngspice"), "ngspice is not installed, so the tables cannot be made"
        print("test_sizing: making the tables with python/tables.py", flush=True)
        run = subprocess.run([sys.executable, str(ROOT / "python" / "tables.py")], cwd=ROOT)
        assert run.returncode == 0, "python/tables.py failed"
    return size_devices.load_tables(TABLES)


@pytest.mark.parametrize("cell", SIZED_CELLS)
def test_every_mosfet_listed(cell):
    devices = circuit_mosfets(cell)
    rows = {row["device"]: row for row in size_devices.read_targets(ROOT / "sizing" / f"{cell}.csv")}
    print(f"{cell}: {len(devices)} MOSFETs in the circuit, {len(rows)} rows in the targets")
    assert sorted(devices) == sorted(rows), (
        f"{cell}: only in the circuit {sorted(set(devices) - set(rows))}, "
        f"only in the targets {sorted(set(rows) - set(devices))}")
    wrong_models = [f"{name} is {devices[name][0]} in the circuit, {rows[name]['model']} in the targets"
                    for name in devices if devices[name][0] != rows[name]["model"]]
    assert not wrong_models, f"{cell}: " + "; ".join(wrong_models)


@pytest.mark.parametrize("cell", SIZED_CELLS)
def test_sizes_follow_targets(cell, tables):
    devices = circuit_mosfets(cell)
    problems = []
    for result in size_devices.size_cell(ROOT / "sizing" / f"{cell}.csv", tables):
        name = result["device"]
        if name not in devices:
            continue
        _, w, l = devices[name]
        target = size_devices.describe(result)
        if result["error"]:
            problems.append(f"{name}: circuit W {w:g}, {target}: {result['error']}")
            continue
        print(f"{cell} {name}: L {l:g}, circuit W {w:g}, script W {result['w_um']:g} ({target})")
        if not math.isclose(l, result["l_um"], rel_tol=1e-6):
            problems.append(f"{name}: circuit L {l:g}, target L {result['l_um']:g}")
        if abs(w / result["w_um"] - 1) > WIDTH_TOLERANCE:
            problems.append(f"{name}: circuit W {w:g}, script W {result['w_um']:g} ({target})")
    assert not problems, f"{cell}:\n" + "\n".join(problems)


# Interpolation on a synthetic table
def ekv_gm_id(inversion, slope=1.3):
    return 2 / (slope * UT * (1 + np.sqrt(1 + 4 * inversion)))


def ekv_inversion(gm_id, slope=1.3):
    return ((2 / (slope * UT * gm_id) - 1) ** 2 - 1) / 4


def write_synthetic_table(path, lengths, specific=1e-6):
    """EKV device whose specific current per um scales as 1/L."""
    inversion = np.logspace(-3, 3, 181)
    lines = ["device,l_um,vgs,id_per_um,gm_id,gm_gds,ft_hz"]
    for length in lengths:
        for step, ic in enumerate(inversion):
            lines.append(f"synthetic,{length},{step * 0.01:.2f},{ic * specific / length:.6e},"
                         f"{ekv_gm_id(ic):.6g},100,1e9")
    path.write_text("\n".join(lines) + "\n")


def test_interpolation_on_a_table_length(tmp_path):
    write_synthetic_table(tmp_path / "table.csv", [1.0])
    curves = size_devices.load_table(tmp_path / "table.csv")
    for gm_id in (8, 15, 22):
        expected = ekv_inversion(gm_id) * 1e-6
        found = size_devices.current_density(curves, gm_id, 1.0)
        print(f"gm/ID {gm_id}: ID/W {found:.4e} A/um, expected {expected:.4e}")
        assert found == pytest.approx(expected, rel=0.02)


def test_interpolation_between_lengths(tmp_path):
    write_synthetic_table(tmp_path / "table.csv", [1.0, 4.0])
    curves = size_devices.load_table(tmp_path / "table.csv")
    expected = ekv_inversion(15) * 1e-6 / 2
    assert size_devices.current_density(curves, 15, 2.0) == pytest.approx(expected, rel=0.02)
    with pytest.raises(size_devices.SizingError):
        size_devices.current_density(curves, 15, 8.0)


def test_width_rounding_and_minimum(tmp_path):
    write_synthetic_table(tmp_path / "table.csv", [1.0])
    tables = {"sky130_fd_pr__nfet_01v8": size_devices.load_table(tmp_path / "table.csv")}
    row = {"model": "sky130_fd_pr__nfet_01v8", "target": "gmid", "value": 15.0, "l_um": 1.0, "id_ua": 10.0}
    expected = 10e-6 / (ekv_inversion(15) * 1e-6)
    assert size_devices.width(row, tables) == pytest.approx(expected, rel=0.02)
    row["id_ua"] = 0.01
    assert size_devices.width(row, tables) == 0.42
    fixed = {"model": "sky130_fd_pr__nfet_01v8", "target": "fixed", "w_um": 3.0}
    assert size_devices.width(fixed, tables) == 3.0


def test_unreachable_gm_id_raises(tmp_path):
    write_synthetic_table(tmp_path / "table.csv", [1.0])
    curves = size_devices.load_table(tmp_path / "table.csv")
    with pytest.raises(size_devices.SizingError):
        size_devices.current_density(curves, 40, 1.0)


def test_hump_keeps_the_strong_inversion_branch():
    vgs = np.array([0.1, 0.2, 0.3, 0.4, 0.5, 0.6])
    gm_id = np.array([20.0, 14.0, 15.0, 14.5, 10.0, 5.0])
    density = np.array([1e-9, 1e-8, 1e-7, 2e-7, 1e-6, 1e-5])
    gm_ids, densities = size_devices.usable_branch(vgs, gm_id, density)
    assert list(gm_ids) == [5.0, 10.0, 14.5, 15.0, 20.0]
    assert list(densities) == [1e-5, 1e-6, 2e-7, 1e-7, 1e-9]


def test_spice_numbers():
    assert spice_number("0.42") == 0.42
    assert spice_number("650000u") == pytest.approx(0.65)
    assert spice_number("1e1") == 10.0
