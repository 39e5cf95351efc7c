#!/usr/bin/env python3
"""Icarus run of the logic testbench; prints its checks and failures as figures."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from funrx.bench import ROOT, BenchError, kit_verilog  # noqa: E402


def run(folder):
    """Compile and run tests/logic/tb_rx_logic.sv on the RTL; return (checks, failures, log)."""
    kit, models = kit_verilog()
    image = Path(folder, "tb.vvp")
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(image), "-I", str(kit),
                    *map(str, models), *sources,
                    str(ROOT / "tests/logic/tb_rx_logic.sv")], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    checks, failures = count_checks(result.stdout)
    return checks, failures, result.stdout


def count_checks(log):
    """Checks and failures of a self-checking testbench, its ok and FAIL lines against its one summary line."""
    checks = re.findall(r"^(ok|FAIL) ", log, re.MULTILINE)
    summary = re.findall(r"^(\d+) failures$", log, re.MULTILINE)
    if not checks or len(summary) != 1:
        raise RuntimeError("the logic testbench printed no checks or no summary")
    failures = checks.count("FAIL")
    if failures != int(summary[0]):
        raise RuntimeError("the logic testbench's summary disagrees with its checks")
    return len(checks), failures


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp()
    try:
        checks, failures, log = run(folder)
    except (subprocess.CalledProcessError, RuntimeError, BenchError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    print(log, end="")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
