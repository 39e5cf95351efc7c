"""Logic testbench in Icarus, and the synthesised logic as SPICE and as a d_cosim image."""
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
    assert header[:8] == ["vdd", "vss", "rxc", "rxd", "rst_n", "en", "tm", "line_idle"]
    assert header[8:72] == [f"cfg{i}" for i in range(64)]
    assert header[72:] == ["valid", "pass", "err0", "err1", "err2", "err3"]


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

    # Reset holds the gate's own clock low through one and2 from rxc
    and_order = kit_order("sky130_fd_sc_hd__and2_0")
    ands = [dict(zip(and_order, line.split()))
            for line in re.findall(r"^x\d+ (.*) sky130_fd_sc_hd__and2_\d+$", netlist, re.MULTILINE)]
    drivers = [pins_of for pins_of in ands if pins_of["X"] == pins["CLK"]]
    assert len(drivers) == 1
    assert {drivers[0]["A"], drivers[0]["B"]} == {"rxc", "rst_n"}


@pytest.fixture(scope="module")
def cosim_image():
    image = ROOT / "build/logic/rx_logic_cosim.vvp"
    if not image.is_file():
        subprocess.run(["make", "-C", str(ROOT), "logic"], check=True)
    return image


def bracket_lists(line):
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


def rx_top_instance(name):
    """One XSPICE instance of rx_top with its continuation lines joined."""
    text = (ROOT / "circuits/rx_top.spice").read_text().replace("\n+", " ")
    return re.search(rf"^{name} (.*)$", text, re.MULTILINE).group(1)


def test_cosim_ports_match_wrapper():
    print("test_logic: rx_top's bridges against the wrapper's ports")
    wrapper = (ROOT / "benches/rx_logic_cosim.v").read_text()
    header = re.search(r"module rx_logic_cosim \((.*?)\);", wrapper, re.DOTALL).group(1)
    inputs, outputs = [], []
    for direction, names in re.findall(r"(input|output)\s+([^;]*?)(?=,\s*(?:input|output)|\s*$)", header, re.DOTALL):
        (inputs if direction == "input" else outputs).extend(n.strip() for n in names.split(",") if n.strip())
    bridge_in = dict(zip(*reversed(bracket_lists(rx_top_instance("abridge_in")))))
    bridge_out = dict(zip(*bracket_lists(rx_top_instance("abridge_out"))))
    logic_in, logic_out = bracket_lists(rx_top_instance("alogic"))
    assert [bridge_in[name] for name in logic_in] == inputs
    assert [bridge_out[name] for name in logic_out] == outputs
    assert len(outputs) == 70


def test_pin_capacitance_known():
    import logic_to_spice
    liberty = logic_to_spice.KIT_LIBERTY.read_text()
    assert logic_to_spice.pin_capacitance(liberty, "sky130_fd_sc_hd__dfrtp_1", "CLK") == pytest.approx(0.001788)
    assert logic_to_spice.pin_capacitance(liberty, "sky130_fd_sc_hd__dfrtp_1", "RESET_B") == pytest.approx(0.003556, rel=0.2)
    with pytest.raises(SystemExit):
        logic_to_spice.pin_capacitance(liberty, "sky130_fd_sc_hd__dfrtp_1", "SET_B")
    with pytest.raises(SystemExit):
        logic_to_spice.pin_capacitance(liberty, "sky130_fd_sc_hd__no_such_cell", "A")


def test_rx_top_pin_capacitance(netlist):
    print("test_logic: input pin load in rx_top against the Liberty")
    import logic_to_spice
    loads = logic_to_spice.input_load(ROOT / "build/logic/rx_logic.json", "rx_logic")
    text = (ROOT / "circuits/rx_top.spice").read_text()
    placed = {net: float(value) * 1e-3 for net, value in re.findall(r"^cpin_\w+ (\w+) vss ([0-9.]+)f$", text, re.MULTILINE)}
    placed["rxd"] = placed.pop("rxd_late")
    assert set(placed) == set(loads)
    for name, value in loads.items():
        assert placed[name] == pytest.approx(value, rel=0.01), name


def test_cosim_decodes_a_frame(tmp_path, cosim_image):
    print("test_logic: a frame through d_cosim in ngspice")
    from funrx import stimuli
    case = stimuli.CASES["decode"]
    rxd, rxc = [(0, 0)], [(0, 0)]
    for index, bit in enumerate(case["bits"]):
        start = case["start_ns"] + index * stimuli.BIT_NS + 20
        width = stimuli.HIGH_NS[bit]
        rxd += [(start, 0), (start + 1, 1.8), (start + width, 1.8), (start + width + 1, 0)]
        rxc += [(start + 8, 1.8), (start + 9, 0), (start + 240, 0), (start + 241, 1.8)]
    stop = case["start_ns"] + len(case["bits"]) * stimuli.BIT_NS + 500
    pwl = lambda points: " ".join(f"{t}n {v}" for t, v in points)
    instance = rx_top_instance("alogic")
    bridge_in = rx_top_instance("abridge_in")
    outputs = bracket_lists(rx_top_instance("abridge_out"))[1]
    deck = tmp_path / "frame.cir"
    deck.write_text(f"""frame through the co-simulated logic
.param vdd=1.8
vrxc rxc 0 pwl({pwl(rxc)})
vrxd rxd_late 0 pwl({pwl(rxd)})
vrst rst_n 0 pwl(0 0 500n 0 505n 1.8)
ven en 0 1.8
vtm tm 0 0
vidle line_idle 0 0
.model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model logic_vvp d_cosim simulation="ivlng" sim_args=["{cosim_image}"]
.model logic_out dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p)
abridge_in {bridge_in}
alogic {instance}
abridge_out {rx_top_instance("abridge_out").replace("logic_out", "")} logic_out
.control
tran 10n {stop}n
let last = length(time) - 1
print {' '.join(name + '[last]' for name in outputs)}
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert "mismatched" not in result.stdout + result.stderr
    levels = {name: float(value) for name, value in re.findall(r"^(\w+)\[last\] = (\S+)$", result.stdout, re.MULTILINE)}
    assert set(levels) == set(outputs), result.stdout[-2000:] + result.stderr[-2000:]
    word = stimuli.word_bits(stimuli.DECODE_WORD, 64)
    assert [int(levels[f"cfg{63 - index}"] > 0.9) for index in range(64)] == word
    assert levels["valid"] > 1.7 and levels["pass"] < 0.1
