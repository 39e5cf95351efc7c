#!/usr/bin/env python3
"""Logic bench: the logic around the real-number model, and the reset test of the synthesised netlist."""
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from funrx.bench import ROOT, BenchError, kit_verilog  # noqa: E402
from logic_bench import count_checks  # noqa: E402

MODEL_SOURCES = [ROOT / "model/rx_line.sv", ROOT / "model/rx_model.sv"]
MODEL_BENCH = ROOT / "tests/logic/tb_model_logic.sv"
RESET_BENCH = ROOT / "tests/logic/tb_reset.sv"

# Time-outs of a hung tool, far above a normal run (both parts take about a minute at tt)
SYNTHESIS_SECONDS = 600
BLOCK_SECONDS = 3600
BENCH_SECONDS = 1800


def run_tool(command, folder, name, timeout, cwd=None, env=None):
    """Run one tool, by default in the run folder, keep its output there in NAME.log and return its standard output."""
    print(f"logic_check: {name}", flush=True)
    try:
        result = subprocess.run([str(part) for part in command], cwd=cwd or folder, capture_output=True, text=True,
                                timeout=timeout, env=env)
    except FileNotFoundError as error:
        raise BenchError(f"{name}: {error}") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} did not finish in {timeout} s") from None
    Path(folder, f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name} failed (exit {result.returncode}); see {name}.log")
    return result.stdout


def compile_bench(folder, name, sources):
    """Compile a testbench with the kit's cell models into NAME.vvp."""
    kit, models = kit_verilog()
    image = Path(folder, f"{name}.vvp")
    run_tool(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", name, "-I", kit, "-o", image,
              *models, *sources], folder, f"{name}_compile", SYNTHESIS_SECONDS)
    return image


def count_unknowns(log):
    """Unknown output bits of the reset test, its per-check counts against its check and total lines."""
    counts = re.findall(r"^checked .+: (\d+) unknown output bits$", log, re.MULTILINE)
    checks = re.findall(r"^(\d+) checks$", log, re.MULTILINE)
    total = re.findall(r"^(\d+) unknown outputs$", log, re.MULTILINE)
    if not counts or len(checks) != 1 or len(total) != 1:
        raise BenchError("the reset test printed no checks or no summary")
    if int(checks[0]) != len(counts):
        raise BenchError(f"the reset test made {checks[0]} checks but printed {len(counts)}")
    if sum(int(count) for count in counts) != int(total[0]):
        raise BenchError("the reset test's total disagrees with its checks")
    return int(total[0])


def reset_test(folder, rtl=ROOT / "rtl"):
    """Synthesise the RTL into the folder with flow/synth_logic.tcl and run the reset test on the netlist."""
    synthesis = Path(folder, "synth")
    if synthesis.exists():
        shutil.rmtree(synthesis)
    (synthesis / "rtl").mkdir(parents=True)
    for source in Path(rtl).glob("*.sv"):
        shutil.copy(source, synthesis / "rtl")
    env = dict(os.environ, TMPDIR=os.environ.get("TMPDIR", "/tmp"))
    run_tool(["yosys", "-q", "-l", "synth.log", "-c", ROOT / "flow/synth_logic.tcl"], folder, "synthesis",
             SYNTHESIS_SECONDS, cwd=synthesis, env=env)
    netlist = synthesis / "build/logic/rx_logic.v"
    if not netlist.is_file():
        raise BenchError(f"synthesis wrote no {netlist.relative_to(folder)}")

    image = compile_bench(folder, "tb_reset", [RESET_BENCH, netlist])
    log = run_tool(["vvp", "-n", image], folder, "tb_reset", BENCH_SECONDS)
    return count_unknowns(log), log


def model_bench(folder):
    """Write the model's parameters from block runs at the corner, then run the logic around the model."""
    params = Path(folder, "model.params")
    params.unlink(missing_ok=True)
    run_tool([sys.executable, ROOT / "python/model_params.py", "--lock", params], folder, "model_params",
             BLOCK_SECONDS, cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    if not params.is_file():
        raise BenchError("python/model_params.py wrote no parameter file")

    image = compile_bench(folder, "tb_model_logic", [*sorted((ROOT / "rtl").glob("*.sv")), *MODEL_SOURCES,
                                                     MODEL_BENCH])
    log = run_tool(["vvp", "-n", image, f"+params={params}"], folder, "tb_model_logic", BENCH_SECONDS)
    try:
        checks, failures = count_checks(log)
    except RuntimeError as error:
        raise BenchError(f"tb_model_logic: {error}") from None
    return checks, failures, log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp())
    try:
        unknowns, log = reset_test(folder)
        print(log, end="")
        checks, failures, log = model_bench(folder)
        print(log, end="")
    except (BenchError, OSError) as error:
        print(f"logic_check: {error}", file=sys.stderr)
        return 1

    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
