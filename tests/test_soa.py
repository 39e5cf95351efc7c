"""Safe operating area measurement on known waveforms."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from funrx import soa

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SUPPLY = 1.8
NODES = ["vdd", "na", "nb", "xdut.xleaf.out"]


def write_raw(path, columns, points=301, stop=3e-6):
    """Binary raw file in ngspice's layout: time, then one real vector a node."""
    time = np.linspace(0, stop, points)
    data = np.column_stack([time] + [columns[name](time) for name in columns])
    header = ["Title: soa test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {data.shape[1]}", f"No. Points: {points}", "Variables:", "\t0\ttime\ttime"]
    header += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(columns, start=1)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())
    return path


def ramp(time):
    return np.clip(time / 1e-6, 0, 1) * SUPPLY


def pulse(level, at, rest=0.0):
    """A level held for 0.2 us from at, rest elsewhere."""
    return lambda time: np.where((time >= at) & (time < at + 0.2e-6), level, rest)


def waves(**override):
    columns = {"vdd": ramp, "na": lambda t: 0 * t, "nb": lambda t: 0 * t, "xdut.xleaf.out": lambda t: 0 * t}
    columns.update(override)
    return columns


def run_folder(tmp_path):
    """A run folder as signoff leaves it: the deck as run.sp and the cells as cells.spice."""
    shutil.copy(CASES / "soa_bench.sp", tmp_path / "run.sp")
    shutil.copy(CASES / "soa_cells.spice", tmp_path / "cells.spice")
    return tmp_path


def run_script(folder, supply=SUPPLY):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if supply is not None:
        environment["SIGNOFF_VDD"] = str(supply)
    run = subprocess.run([sys.executable, str(ROOT / "python" / "soa.py"), "soa_top"], env=environment,
                         capture_output=True, text=True)
    print(run.stdout, run.stderr)
    return run


def judge(tmp_path, columns):
    raw = write_raw(tmp_path / "stress.raw", columns)
    figures, count = soa.judge(CASES / "soa_bench.sp", [CASES / "soa_cells.spice"], "soa_top", raw, SUPPLY)
    print({name: (round(1000 * worst.value, 1), worst.device, worst.terminals) for name, worst in figures.items()})
    return figures, count


def test_flattened_devices():
    subcircuits = soa.read_subcircuits([CASES / "soa_cells.spice"])
    devices = {device.name: device.nets for device in soa.flatten(subcircuits, "soa_top", "xdut", ["vdd", "0", "na", "nb"])}
    assert devices == {"xdut.xn": ("na", "nb", "0", "0"),
                       "xdut.xleaf.xp": ("xdut.xleaf.out", "na", "vdd", "vdd"),
                       "xdut.xleaf.xl": ("xdut.xleaf.out", "na", "0", "0")}


def test_product_netlist_holds_the_input_switches():
    subcircuits = soa.read_subcircuits(sorted((ROOT / "circuits").glob("*.spice")))
    name, nets = soa.find_instance(ROOT / "benches" / "stress.sp", "rx_afe")
    devices = {device.name: device for device in soa.flatten(subcircuits, "rx_afe", name, nets)}
    print(f"{len(devices)} MOSFETs in rx_afe")
    assert len(devices) > 90
    assert devices["xdut.xin.xmhold"].nets == ("xdut.sum", "xdut.xin.en_n", "0", "0")
    assert devices["xdut.xamp.xm6"].nets == ("xdut.aout", "xdut.xamp.d2", "vdd", "vdd")


@pytest.mark.parametrize("drain, gate, terminals", [(1.95, -0.1, ("drain", "gate")),
                                                     (-0.1, 1.95, ("gate", "drain"))])
def test_overstressed_pair_found_in_both_orders(tmp_path, drain, gate, terminals):
    figures, count = judge(tmp_path, waves(na=pulse(drain, 2e-6), nb=pulse(gate, 2e-6)))
    worst = figures["overvoltage"]
    assert count == 3
    assert worst.device == "xdut.xn"
    assert worst.terminals == terminals
    assert 1000 * worst.value == pytest.approx(250, abs=1)
    assert worst.time == pytest.approx(2e-6, abs=0.02e-6)


@pytest.mark.parametrize("first, second, expected", [(2.1, 1.95, "xdut.xn"), (1.95, 2.1, "xdut.xleaf.xl")])
def test_larger_overstress_wins_in_both_orders(tmp_path, first, second, expected):
    # xn sees nb against vss, and xl sees xdut.xleaf.out against vss, at different times
    figures, _ = judge(tmp_path, waves(na=lambda time: 0 * time + 0.9, nb=pulse(first, 1.5e-6),
                                       **{"xdut.xleaf.out": pulse(second, 2.5e-6)}))
    worst = figures["overvoltage"]
    assert worst.device == expected
    assert 1000 * worst.value == pytest.approx(300, abs=1)


def test_forward_bias_split_by_supply(tmp_path):
    # out 0.5 V below the nfet body during the ramp, 0.2 V above the pfet well once vdd is up
    out = lambda time: np.where((time >= 0.3e-6) & (time < 0.5e-6), -0.5,
                                np.where((time >= 2e-6) & (time < 2.2e-6), SUPPLY + 0.2, 0.0))
    figures, _ = judge(tmp_path, waves(**{"xdut.xleaf.out": out}))
    ramp_worst, up_worst = figures["forward_ramp"], figures["forward"]
    assert ramp_worst.device == "xdut.xleaf.xl" and ramp_worst.terminals == ("drain", "body")
    assert 1000 * ramp_worst.value == pytest.approx(500, abs=1)
    assert up_worst.device == "xdut.xleaf.xp" and up_worst.terminals == ("drain", "body")
    assert 1000 * up_worst.value == pytest.approx(200, abs=1)


def test_reverse_bias_is_not_forward(tmp_path):
    # out 1 V above the nfet body and 1 V below the pfet well: both junctions reverse
    figures, _ = judge(tmp_path, waves(**{"xdut.xleaf.out": pulse(0.8, 2e-6)}))
    assert figures["forward"].value == pytest.approx(0.0, abs=1e-9)


def test_missing_node_fails(tmp_path):
    columns = waves()
    del columns["nb"]
    with pytest.raises(soa.SoaError, match="nb"):
        judge(tmp_path, columns)


def test_truncated_file_fails(tmp_path):
    raw = write_raw(tmp_path / "stress.raw", waves())
    raw.write_bytes(raw.read_bytes()[:-100])
    with pytest.raises(soa.SoaError, match="bytes of data"):
        soa.read_raw(raw)


def test_garbled_header_fails(tmp_path):
    raw = write_raw(tmp_path / "stress.raw", waves())
    raw.write_bytes(raw.read_bytes().replace(b"No. Points", b"No. Pints"))
    with pytest.raises(soa.SoaError):
        soa.read_raw(raw)


def test_script_prints_the_figures(tmp_path):
    folder = run_folder(tmp_path)
    write_raw(folder / "stress.raw", waves(na=pulse(1.95, 2e-6), nb=pulse(-0.1, 2e-6)))
    run = run_script(folder)
    assert run.returncode == 0
    assert "overvoltage_mv = 250.0" in run.stdout
    assert "xdut.xn, drain to gate" in run.stdout


def test_script_exits_non_zero_on_a_truncated_run(tmp_path):
    folder = run_folder(tmp_path)
    raw = write_raw(folder / "stress.raw", waves())
    raw.write_bytes(raw.read_bytes()[:-8])
    run = run_script(folder)
    assert run.returncode != 0
    assert "overvoltage_mv" not in run.stdout


def test_script_exits_non_zero_without_the_supply(tmp_path):
    folder = run_folder(tmp_path)
    write_raw(folder / "stress.raw", waves())
    assert run_script(folder, supply=None).returncode != 0


def test_script_exits_non_zero_without_the_netlist(tmp_path):
    folder = run_folder(tmp_path)
    write_raw(folder / "stress.raw", waves())
    (folder / "cells.spice").unlink()
    assert run_script(folder).returncode != 0


def test_subcircuit_defined_twice_fails():
    with pytest.raises(soa.SoaError, match="twice"):
        soa.read_subcircuits([CASES / "soa_cells.spice", CASES / "soa_cells.spice"])


def test_reads_a_raw_file_from_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = tmp_path / "deck.sp"
    deck.write_text("raw format check\nvdd vdd 0 pwl(0 0 1u 1.8)\nr1 vdd mid 1k\nr2 mid 0 1k\n"
                    ".control\nset filetype=binary\ntran 10n 2u\nwrite check.raw\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    names, data = soa.read_raw(tmp_path / "check.raw")
    waves_read = soa.Waveforms(names, data)
    print(f"ngspice raw: {names}, {data.shape[0]} points")
    assert waves_read.voltage("mid")[-1] == pytest.approx(0.9, abs=1e-6)
    assert waves_read.voltage("vdd")[-1] == pytest.approx(1.8, abs=1e-6)
