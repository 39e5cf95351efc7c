"""Runs of the bench decks with the corner's header and netlist."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
KIT_SPICE = Path(os.environ.get("PDK_ROOT", ""), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# Lines of an ngspice log that void a run; the Icarus shim only warns when it cannot load the .vvp
FAILURES = re.compile(r"^\s*error\b|fatal|unable to open|mismatched xspice|time reversal|timestep too small"
                      r"|simulation interrupted|run simulation\(s\) aborted", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    """A simulation that failed or printed no figure."""


def kit_verilog():
    """Folder of the kit's Verilog cell models, and the two files that Icarus compiles from it."""
    kit = Path(os.environ.get("PDK_ROOT", ""), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
    models = [kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]
    if not all(model.is_file() for model in models):
        raise BenchError("PDK_ROOT does not hold the sky130_fd_sc_hd Verilog models")
    return kit, models


def kit_cells(names, kit_path=KIT_SPICE):
    """Subcircuits of the named kit cells, copied from the kit's SPICE."""
    text = Path(kit_path).read_text()
    blocks = []
    for name in sorted(names):
        match = re.search(rf"^\.subckt {name}\s.*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise BenchError(f"{name} is not in {kit_path}")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


def figure(log, name):
    """The last value that ngspice printed as 'name = value'."""
    values = re.findall(rf"^{name} = (\S+)", log, re.MULTILINE)
    if not values:
        raise BenchError(f"no {name} in the log")
    return float(values[-1])


def run_deck(name, folder, header, netlist):
    """Write benches/NAME.sp into the run folder with the corner and the cells, run it and return its log."""
    template = (ROOT / "benches" / f"{name}.sp").read_text()
    title, body = template.split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    cells = set(re.findall(r"\bsky130_fd_sc_hd__\w+", body))
    for included in re.findall(r"^\.include (\S+)", body, re.MULTILINE):
        path = Path(folder, included)
        if path.is_file():
            cells |= set(re.findall(r"\bsky130_fd_sc_hd__\w+", path.read_text()))
    Path(folder, f"{name}_cells.spice").write_text(kit_cells(cells))
    deck = Path(folder, f"{name}.cir")
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n.include {name}_cells.spice\n{body}")

    print(f"{Path(sys.argv[0]).stem}: running {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    Path(folder, f"{name}.log").write_text(log)
    failure = FAILURES.search(log)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit {result.returncode}"
        raise BenchError(f"{deck.name} failed ({reason}); see {name}.log")
    return log
