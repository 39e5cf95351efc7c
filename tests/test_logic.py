"""Logic testbench in Icarus, and the SPICE netlist of the synthesised logic."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", ""), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")


def test_tools_present():
    for tool in ("iverilog", "vvp", "yosys"):
        assert shutil.which(tool), f"{tool} is not installed"
    assert KIT_VERILOG.is_dir(), "PDK_ROOT does not hold the sky130_fd_sc_hd Verilog"


def test_logic_bench(tmp_path):
    import logic_bench
    checks, failures, log = logic_bench.run(tmp_path)
    print(log)
    assert checks >= 16, "the testbench ran fewer checks than it holds"
    assert failures == 0


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    spice = ROOT / "build/logic/rx_logic.spice"
    if not spice.is_file():
        subprocess.run(["make", "-C", str(ROOT), "logic"], check=True)
    return spice.read_text()


def kit_order(cell):
    text = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    match = re.search(rf"^\.subckt {cell} (.*)$", text, re.MULTILINE)
    return match.group(1).split()


def test_netlist_ports(netlist):
    header = re.search(r"^\.subckt rx_logic (.*)$", netlist, re.MULTILINE).group(1).split()
    assert header[:7] == ["vdd", "vss", "rxc", "rxd", "rst_n", "en", "tm"]
    assert header[7:71] == [f"cfg{i}" for i in range(64)]
    assert header[71:] == ["valid", "pass", "err0", "err1", "err2", "err3"]


def test_netlist_flops_wired_by_name(netlist):
    order = kit_order("sky130_fd_sc_hd__dfrtp_1")
    assert order == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    flops = re.findall(r"^x\d+ (.*) sky130_fd_sc_hd__dfrtp_1$", netlist, re.MULTILINE)
    assert len(flops) == 101
    for pins in flops:
        pins = pins.split()
        assert pins[3:7] == ["vss", "vss", "vdd", "vdd"]
    outputs = {pins.split()[7] for pins in flops}
    assert {f"cfg{i}" for i in range(64)} <= outputs
    assert {"valid", "pass", "err0", "err3"} <= outputs


def test_netlist_clock_gate(netlist):
    order = kit_order("sky130_fd_sc_hd__dlclkp_4")
    gates = re.findall(r"^x\d+ (.*) sky130_fd_sc_hd__dlclkp_4$", netlist, re.MULTILINE)
    assert len(gates) == 1
    pins = dict(zip(order, gates[0].split()))
    assert pins["CLK"] == "rxc"
