#!/usr/bin/env python3
"""rx_logic netlist writer: Yosys JSON to a SPICE subcircuit of kit cells."""
import json
import os
import re
import sys
from pathlib import Path

KIT_SPICE = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
KIT_LIBERTY = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def kit_port_orders(path):
    """Return the port order of every subcircuit in the kit's SPICE file."""
    orders = {}
    text = path.read_text().replace("\n+", " ")
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", text, re.MULTILINE | re.IGNORECASE):
        orders[match.group(1)] = [p for p in match.group(2).split() if "=" not in p]
    return orders


def port_net(name, index, width):
    return name if width == 1 else f"{name}{index}"


def bit_names(module):
    """Namer of every bit's net, ports by name and the rest by number, the names given so far, and the ports."""
    names = {}
    ports = []
    for name, port in module["ports"].items():
        width = len(port["bits"])
        for index, bit in enumerate(port["bits"]):
            if not isinstance(bit, int):
                raise SystemExit(f"port {name} has a constant bit {bit!r}")
            names[bit] = port_net(name, index, width)
            ports.append((names[bit], port["direction"]))

    def net(bit):
        if not isinstance(bit, int):
            raise SystemExit(f"constant {bit!r} left in the netlist: run hilomap")
        return names.setdefault(bit, f"n{bit}")

    return net, names, ports


def structural_verilog(json_path, top):
    """The netlist as Verilog with the SPICE writer's instance and net names, for a state dump in Icarus.

    Returns the text and the (instance, cell) pairs of its flip-flops and latches.
    """
    module = json.loads(Path(json_path).read_text())["modules"][top]
    net, names, ports = bit_names(module)

    cells, state = [], []
    for count, (name, cell) in enumerate(sorted(module["cells"].items())):
        connections = ", ".join(f".{pin}({net(bits[0])})" for pin, bits in sorted(cell["connections"].items()))
        cells.append(f"  {cell['type']} x{count} ({connections});")
        if re.search(r"__(df|dl)", cell["type"]):
            state.append((f"x{count}", cell["type"]))
    wires = sorted(set(names.values()) - {port for port, _ in ports})
    lines = [f"module {top}_flat ({', '.join(port for port, _ in ports)});"]
    lines += [f"  {direction} {port};" for port, direction in ports]
    lines += [f"  wire {wire};" for wire in wires]
    lines += cells + ["endmodule"]
    return "\n".join(lines) + "\n", state


def convert(json_path, top, out_path, kit_path=KIT_SPICE):
    design = json.loads(Path(json_path).read_text())
    module = design["modules"][top]
    orders = kit_port_orders(kit_path)
    net, _, named_ports = bit_names(module)
    ports = [port for port, _ in named_ports]

    # Write one instance a cell, pins in the kit's order
    lines = [f"* rx_logic, written by python/logic_to_spice.py from {Path(json_path).name}; do not edit",
             f".subckt {top} vdd vss {' '.join(ports)}"]
    for count, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in orders:
            raise SystemExit(f"cell {kind} of instance {name} is not in the kit's SPICE")
        pins = []
        for pin in orders[kind]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise SystemExit(f"pin {pin} of {name} is {len(bits)} bits wide")
                pins.append(net(bits[0]))
            else:
                raise SystemExit(f"pin {pin} of {kind} ({name}) is not connected")
        lines.append(f"x{count} {' '.join(pins)} {kind}")
    lines.append(f".ends {top}")
    Path(out_path).write_text("\n".join(lines) + "\n")
    return len(module["cells"])


def pin_capacitance(liberty_text, cell, pin):
    """Capacitance of one input pin in the Liberty's own unit."""
    start = liberty_text.find(f'cell ("{cell}")')
    if start < 0:
        raise SystemExit(f"cell {cell} is not in the Liberty")
    end = liberty_text.find("cell (", start + 1)
    body = liberty_text[start:end if end > 0 else len(liberty_text)]
    match = re.search(rf'pin \("{pin}"\)\s*{{(?:[^{{}}]|{{[^{{}}]*}})*?\bcapacitance : ([0-9.eE+-]+);', body)
    if not match:
        raise SystemExit(f"pin {pin} of {cell} has no capacitance in the Liberty")
    return float(match.group(1))


def input_load(json_path, top, liberty_path=KIT_LIBERTY):
    """Summed pin capacitance (pF) that each input port of top drives, from the Liberty."""
    module = json.loads(Path(json_path).read_text())["modules"][top]
    liberty = Path(liberty_path).read_text()
    if 'capacitive_load_unit(1.0000000000, "pf")' not in liberty:
        raise SystemExit("the Liberty's capacitance unit is not 1 pF")
    loads = {}
    for name, port in module["ports"].items():
        if port["direction"] != "input":
            continue
        bits = set(port["bits"])
        loads[name] = sum(pin_capacitance(liberty, cell["type"], pin)
                          for cell in module["cells"].values()
                          for pin, connected in cell["connections"].items()
                          if cell["port_directions"][pin] == "input" and bits & set(connected))
    return loads


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: logic_to_spice.py NETLIST.json OUT.spice")
    cells = convert(sys.argv[1], "rx_logic", sys.argv[2])
    print(f"logic_to_spice: {cells} cells written to {sys.argv[2]}")
    loads = input_load(sys.argv[1], "rx_logic")
    print("logic_to_spice: input pin load from the tt Liberty: "
          + ", ".join(f"{name} {1000 * value:.1f} fF" for name, value in loads.items()))
