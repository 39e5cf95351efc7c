import re
import shutil
import subprocess
from pathlib import Path

import pytest

import model_ber

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "model_params.txt"
MODEL = [ROOT / "model" / "rx_model.sv", ROOT / "model" / "rx_line.sv"]

BENCH = """
`timescale 1ns/1ps
module tb_edges;
  real source;
  logic en, rxd, rxc;
  rx_line line (.source(source));
  rx_model model (.source(source), .en(en), .rxd(rxd), .rxc(rxc));
  always @(rxd) $display("rxd %b %0.3f", rxd, $realtime);
  always @(rxc) $display("rxc %b %0.3f", rxc, $realtime);
  initial begin
    real amplitude;
    string bits;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.2;
    if (!$value$plusargs("bits=%s", bits)) bits = "0";
    line.amplitude = amplitude;
    en = 1'b1;
    #1000;
    line.send_bits(bits);
    $finish;
  end
endmodule
"""


def parameters(path=PARAMS):
    values = {}
    for line in Path(path).read_text().splitlines():
        if line and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    return values


def with_parameter(tmp_path, name, value):
    """A copy of the test parameters with one value changed."""
    lines = [f"{name} {value}" if line.split()[:1] == [name] else line for line in PARAMS.read_text().splitlines()]
    path = tmp_path / f"{name}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_model(tmp_path, params, *plusargs):
    """Edges of rxd and rxc from the model in Icarus, as lists of (level, ns)."""
    assert shutil.which("iverilog"), "Icarus Verilog is not installed"
    bench = tmp_path / "tb_edges.sv"
    bench.write_text(BENCH)
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, MODEL), str(bench)], check=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+params={params}", *plusargs],
                            capture_output=True, text=True)
    edges = {"rxd": [], "rxc": []}
    for name, level, time in re.findall(r"^(rxd|rxc) ([01]) (\S+)$", result.stdout, re.MULTILINE):
        if float(time) > 0:
            edges[name].append((int(level), float(time)))
    return result, edges


def test_sampling_delay_is_the_sum_of_the_timer_parameters(tmp_path):
    print("test_model: one '1' and one '0' through the model")
    result, edges = run_model(tmp_path, PARAMS, "+bits=10")
    assert result.returncode == 0, result.stdout + result.stderr
    values = parameters()
    expected = 1e9 * (values["edge_delay_s"] + values["edge_width_s"] + values["timer_start_s"]
                      + values["timer_discharge_s"] + values["timer_compare_s"])
    rises = [time for level, time in edges["rxd"] if level == 1]
    samples = [time for level, time in edges["rxc"] if level == 1]
    assert len(rises) == 2 and len(samples) == 2
    for rise, sample in zip(rises, samples):
        assert sample - rise == pytest.approx(expected, abs=0.002)


def test_pulse_widths_follow_the_bits(tmp_path):
    result, edges = run_model(tmp_path, PARAMS, "+bits=10")
    assert result.returncode == 0
    levels = edges["rxd"]
    widths = [fall - rise for (_, rise), (_, fall) in zip(levels[0::2], levels[1::2])]
    assert widths[0] - widths[1] == pytest.approx(250, abs=15)
    assert widths[1] == pytest.approx(125, abs=60)


def test_cable_to_data_delay_moves_with_the_slicer_delay(tmp_path):
    values = parameters()
    slower = with_parameter(tmp_path, "slicer_delay_rise_s", values["slicer_delay_rise_s"] + 20e-9)
    _, base = run_model(tmp_path, PARAMS, "+bits=1")
    _, late = run_model(tmp_path, slower, "+bits=1")
    assert late["rxd"][0][1] - base["rxd"][0][1] == pytest.approx(20, abs=0.01)


def test_signal_inside_the_hysteresis_gives_no_edge(tmp_path):
    values = parameters()
    amplitude = 0.4 * (values["slicer_fall_v"] - values["slicer_rise_v"]) / values["amp_gain"]
    result, edges = run_model(tmp_path, PARAMS, "+bits=1", f"+amplitude={amplitude}")
    assert result.returncode == 0
    assert edges["rxd"] == [] and edges["rxc"] == []


def test_missing_parameter_is_fatal(tmp_path):
    broken = tmp_path / "broken.txt"
    broken.write_text("\n".join(line for line in PARAMS.read_text().splitlines() if "noise_rms_v" not in line))
    result, _ = run_model(tmp_path, broken)
    assert "noise_rms_v is missing" in result.stdout + result.stderr


def test_unknown_parameter_is_fatal(tmp_path):
    broken = tmp_path / "broken.txt"
    broken.write_text(PARAMS.read_text() + "\nslicer_gain 100\n")
    result, _ = run_model(tmp_path, broken)
    assert "unknown parameter slicer_gain" in result.stdout + result.stderr


def test_ber_counts_are_read():
    log = "bits = 1000\nmissing = 1\nextra = 2\nwrong = 3\nerrors = 6\n"
    assert model_ber.read_counts(log) == {"bits": 1000, "missing": 1, "extra": 2, "wrong": 3, "errors": 6}


@pytest.mark.parametrize("log", ["bits = 1000\nmissing = 1\nextra = 2\nwrong = 3\n",
                                 "bits = 1000\nmissing = 1\nextra = 2\nwrong = 3\nerrors = 5\n",
                                 "bits = 0\nmissing = 0\nextra = 0\nwrong = 0\nerrors = 0\n",
                                 "bits = 1000\nbits = 1000\nmissing = 0\nextra = 0\nwrong = 0\nerrors = 0\n",
                                 ""])
def test_garbled_ber_log_fails(log):
    with pytest.raises(model_ber.BerError):
        model_ber.read_counts(log)


def test_worst_record_in_both_orders():
    low = {"bits": 1000, "errors": 1}
    high = {"bits": 1000, "errors": 5}
    assert model_ber.worst({"positive": low, "negative": high}) == ("negative", 0.005)
    assert model_ber.worst({"positive": high, "negative": low}) == ("positive", 0.005)
