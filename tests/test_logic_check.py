"""Logic bench: reading its two testbenches, and the reset test against a clock gate without reset."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import logic_check
from funrx.bench import BenchError
from logic_bench import count_checks

ROOT = Path(__file__).resolve().parent.parent

MODEL_LOG = """ok reset clears the outputs
ok frame at 200 mVpp
  2 stray clock edge(s) in all
FAIL test run passes (cfg=0000000000000000 valid=0 pass=0 err=15)
ok errors saturate at 15
1 failures
"""

RESET_LOG = """reset from power-up
  1 unknown (rxc held high, en 0, tm 0, rxd 1) after release, from power-up: cfg[0]
checked release, from power-up: 1 unknown output bits
checked 50 ns, from power-up: 51 unknown output bits
reset after clock edges
checked release, after clock edges: 0 unknown output bits
3 checks
52 unknown outputs
"""


def test_model_log_counts():
    assert count_checks(MODEL_LOG) == (4, 1)
    assert count_checks(MODEL_LOG.replace("FAIL test", "ok test").replace("1 failures", "0 failures")) == (4, 0)


@pytest.mark.parametrize("log", [
    MODEL_LOG.replace("1 failures\n", ""),
    MODEL_LOG.replace("1 failures", "0 failures"),
    MODEL_LOG.replace("1 failures", "2 failures"),
    MODEL_LOG + "1 failures\n",
    "0 failures\n",
    "",
])
def test_model_log_without_summary_or_disagreeing(log):
    with pytest.raises(RuntimeError):
        count_checks(log)


def test_reset_log_counts():
    assert logic_check.count_unknowns(RESET_LOG) == 52
    clean = re.sub(r": \d+ unknown output bits", ": 0 unknown output bits", RESET_LOG)
    clean = clean.replace("52 unknown", "0 unknown")
    assert logic_check.count_unknowns(clean) == 0


@pytest.mark.parametrize("log", [
    RESET_LOG.replace("52 unknown outputs\n", ""),
    RESET_LOG.replace("3 checks\n", ""),
    RESET_LOG.replace("52 unknown outputs", "0 unknown outputs"),
    RESET_LOG.replace("52 unknown outputs", "53 unknown outputs"),
    RESET_LOG.replace("3 checks", "4 checks"),
    RESET_LOG.replace("51 unknown output bits", "many unknown output bits"),
    RESET_LOG + "52 unknown outputs\n",
    "",
])
def test_reset_log_without_summary_or_disagreeing(log):
    with pytest.raises(BenchError):
        logic_check.count_unknowns(log)


@pytest.fixture
def ungated_rtl(tmp_path):
    """The RTL with the clock gate driven by rxc alone, so reset leaves its latch unknown while rxc is high."""
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    shift = rtl / "rx_shift.sv"
    text = shift.read_text()
    assert ".CLK (gate_clk)," in text
    shift.write_text(text.replace(".CLK (gate_clk),", ".CLK (clk),"))
    return rtl


def test_reset_test_finds_the_ungated_latch(tmp_path, ungated_rtl):
    print("test_logic_check: reset test on a clock gate that reset does not reach")
    folder = tmp_path / "run"
    folder.mkdir()
    unknowns, log = logic_check.reset_test(folder, ungated_rtl)
    assert unknowns > 0
    cases = re.findall(r"^  \d+ unknown \((rxc [a-z ]+),.*?: (\S+)", log, re.MULTILINE)
    assert cases
    assert {case for case, _ in cases} == {"rxc held high"}
    assert "cfg[0]" in {first for _, first in cases}


def test_reset_test_clean(tmp_path):
    print("test_logic_check: reset test on the project's RTL")
    unknowns, log = logic_check.reset_test(tmp_path)
    assert unknowns == 0
    assert re.search(r"^10 checks$", log, re.MULTILINE)


def test_bench_fails_without_block_runs(tmp_path):
    print("test_logic_check: the bench without the corner's header and netlist")
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "python/logic_check.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode != 0
    assert not re.search(r"^(checks|failures|reset_unknowns) = ", result.stdout, re.MULTILINE)
    assert "model_params" in result.stderr
