"""Safe operating area of the 1.8 V MOSFETs over a transient."""
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Kit models judged, and the polarity of their source and drain diffusions
MODELS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8": "p",
}
TERMINALS = ("drain", "gate", "source", "body")
GROUNDS = {"0", "gnd"}

# The supply counts as up from the first point at which it reaches this share of the corner's value
UP_SHARE = 0.99


class SoaError(Exception):
    """A netlist, a waveform file or a node that cannot be read."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple


@dataclass(frozen=True)
class Worst:
    value: float
    device: str
    terminals: tuple
    time: float


def logical_lines(text):
    """SPICE lines with continuations joined, comments dropped and everything in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r"[;$]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise SoaError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def instance(line):
    """(name, nets, model) of an x line; parameters are dropped."""
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    names = [token for token in tokens[1:] if "=" not in token]
    if not names:
        raise SoaError(f"instance without a model or subcircuit: {line!r}")
    return tokens[0], tuple(names[:-1]), names[-1]


def read_subcircuits(paths):
    """{name: (ports, instance lines)} of every .subckt in the given files; a name defined twice fails."""
    subcircuits = {}
    for path in paths:
        current = None
        for line in logical_lines(Path(path).read_text()):
            if line.startswith(".subckt"):
                fields = line.split()
                if len(fields) < 2:
                    raise SoaError(f"{path}: .subckt without a name")
                ports = tuple(field for field in fields[2:] if "=" not in field)
                current = (fields[1], ports, [])
            elif line.startswith(".ends"):
                if current is None:
                    raise SoaError(f"{path}: .ends without .subckt")
                if current[0] in subcircuits:
                    raise SoaError(f"{path}: subcircuit {current[0]} is defined twice")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
            elif current is not None and line.startswith("x"):
                current[2].append(line)
        if current is not None:
            raise SoaError(f"{path}: .subckt {current[0]} has no .ends")
    return subcircuits


def flatten(subcircuits, cell, path, nets):
    """Every judged MOSFET under CELL, named and wired as ngspice names them.

    path is the instance path of CELL (xdut), nets the parent's nets on its ports.
    """
    ports, lines = subcircuits[cell]
    if len(nets) != len(ports):
        raise SoaError(f"{path}: {len(nets)} nets on {cell}, which has {len(ports)} ports")
    binding = dict(zip(ports, nets))

    def net(name):
        if name in GROUNDS:
            return "0"
        return binding.get(name, f"{path}.{name}")

    devices = []
    for line in lines:
        name, local, model = instance(line)
        if model in MODELS:
            if len(local) != 4:
                raise SoaError(f"{path}.{name}: {model} with {len(local)} terminals")
            devices.append(Device(f"{path}.{name}", model, tuple(net(item) for item in local)))
        elif model in subcircuits:
            devices += flatten(subcircuits, model, f"{path}.{name}", [net(item) for item in local])
        elif not model.startswith("sky130_fd_pr__"):
            raise SoaError(f"{path}.{name}: subcircuit {model} is not defined")
    return devices


def find_instance(deck, cell):
    """(instance name, nets) of the one top-level instance of CELL in a deck."""
    found = []
    depth = 0
    for line in logical_lines(Path(deck).read_text()):
        if line.startswith(".subckt"):
            depth += 1
        elif line.startswith(".ends"):
            depth -= 1
        elif depth == 0 and line.startswith("x") and instance(line)[2] == cell:
            found.append(instance(line))
    if len(found) != 1:
        raise SoaError(f"{deck}: {len(found)} instances of {cell}, expected one")
    name, nets, _ = found[0]
    return name, tuple("0" if item in GROUNDS else item for item in nets)


def read_raw(path):
    """(names, data) of a binary ngspice raw file of one real plot; data has a column a vector."""
    path = Path(path)
    if not path.is_file():
        raise SoaError(f"{path}: no such file")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SoaError(f"{path}: no binary section")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        if line.startswith("Variables:"):
            for entry in header[number + 1:]:
                parts = entry.split()
                if len(parts) < 3 or not parts[0].isdigit():
                    raise SoaError(f"{path}: cannot read the variable line {entry!r}")
                names.append(parts[1].lower())
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SoaError(f"{path}: header lacks the counts of variables and points") from None
    if "complex" in fields.get("Flags", ""):
        raise SoaError(f"{path}: complex data, expected a transient")
    if len(names) != count:
        raise SoaError(f"{path}: {len(names)} variables listed, header says {count}")
    body = blob[marker + len(b"Binary:\n"):]
    expected = 8 * count * points
    if points < 2 or len(body) != expected:
        raise SoaError(f"{path}: {len(body)} bytes of data, expected {expected} for {points} points")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise SoaError(f"{path}: value not finite")
    if names[0] != "time" or np.any(np.diff(data[:, 0]) < 0):
        raise SoaError(f"{path}: no rising time vector first")
    return names, data


class Waveforms:
    """Node voltages of one run, by net name."""

    def __init__(self, names, data):
        self.time = data[:, 0]
        self.columns = {}
        for index, name in enumerate(names):
            match = re.fullmatch(r"v\((.+)\)", name)
            self.columns[match.group(1) if match else name] = index
        self.data = data

    def voltage(self, net):
        if net in GROUNDS:
            return np.zeros_like(self.time)
        if net not in self.columns:
            raise SoaError(f"node {net} is not in the waveforms")
        return self.data[:, self.columns[net]]


def junctions(device):
    """(diffusion, body) terminal indices and the sign that makes forward bias positive."""
    sign = 1.0 if MODELS[device.model] == "p" else -1.0
    return [((0, 3), sign), ((2, 3), sign)]


def worst_overvoltage(devices, waves, supply):
    """Largest voltage between two terminals of any device, less the supply."""
    best = None
    for device in devices:
        volts = [waves.voltage(net) for net in device.nets]
        for first in range(4):
            for second in range(first + 1, 4):
                difference = volts[first] - volts[second]
                span = np.abs(difference)
                index = int(np.argmax(span))
                value = span[index] - supply
                if best is None or value > best.value:
                    high, low = (first, second) if difference[index] >= 0 else (second, first)
                    best = Worst(value, device.name, (TERMINALS[high], TERMINALS[low]), waves.time[index])
    if best is None:
        raise SoaError("no device to judge")
    return best


def worst_forward(devices, waves, mask):
    """Largest forward bias of a source or drain junction over the points in mask."""
    if not np.any(mask):
        raise SoaError("no point to judge")
    best = None
    for device in devices:
        volts = [waves.voltage(net) for net in device.nets]
        for (diffusion, body), sign in junctions(device):
            bias = np.where(mask, sign * (volts[diffusion] - volts[body]), -np.inf)
            index = int(np.argmax(bias))
            if best is None or bias[index] > best.value:
                best = Worst(bias[index], device.name, (TERMINALS[diffusion], TERMINALS[body]),
                             waves.time[index])
    if best is None:
        raise SoaError("no device to judge")
    return best


def supply_up(waves, supply_net, supply):
    """Mask of the points from the first at which the supply is up."""
    level = waves.voltage(supply_net)
    reached = np.nonzero(level >= UP_SHARE * supply)[0]
    if reached.size == 0:
        raise SoaError(f"{supply_net} never reaches {UP_SHARE * supply:.3f} V")
    return np.arange(level.size) >= reached[0]


def judge(deck, netlists, cell, raw, supply, supply_port="vdd"):
    """{figure: Worst} for overvoltage, forward bias once the supply is up, and while it ramps.

    deck holds the instance of CELL; the deck and netlists hold every subcircuit under it.
    """
    subcircuits = read_subcircuits([deck, *netlists])
    if cell not in subcircuits:
        raise SoaError(f"{cell} is not defined in {deck} or {', '.join(map(str, netlists))}")
    path, nets = find_instance(deck, cell)
    devices = flatten(subcircuits, cell, path, nets)
    if not devices:
        raise SoaError(f"{cell} holds no judged MOSFET")
    waves = Waveforms(*read_raw(raw))
    ports = subcircuits[cell][0]
    if supply_port not in ports:
        raise SoaError(f"{cell} has no port {supply_port}")
    up = supply_up(waves, nets[ports.index(supply_port)], supply)
    figures = {"overvoltage": worst_overvoltage(devices, waves, supply),
               "forward": worst_forward(devices, waves, up)}
    if np.any(~up):
        figures["forward_ramp"] = worst_forward(devices, waves, ~up)
    else:
        raise SoaError("the run starts with the supply up, so it holds no ramp")
    return figures, len(devices)
