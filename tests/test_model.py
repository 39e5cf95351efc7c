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
  logic en, track, rxd, rxc;
  rx_line line (.source(source));
  rx_model model (.source(source), .en(en), .track(track), .rxd(rxd), .rxc(rxc));
  always @(rxd) $display("rxd %b %0.3f", rxd, $realtime);
  always @(rxc) $display("rxc %b %0.3f", rxc, $realtime);
  initial begin
    real amplitude;
    string bits;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.2;
    if (!$value$plusargs("bits=%s", bits)) bits = "0";
    line.amplitude = amplitude;
    en = 1'b1;
    track = 1'b0;
    #1000;

    // Bits, and '.' for an idle bit, 'H' and 'L' to raise and lower track, 'E' for an en cycle
    for (int i = 0; i < bits.len(); i++) begin
      case (bits[i])
        "0": line.send_bit(1'b0);
        "1": line.send_bit(1'b1);
        ".": line.idle(500.0);
        "H": track = 1'b1;
        "L": track = 1'b0;
        "E": begin
          en = 1'b0;
          line.idle(500.0);
          en = 1'b1;
        end
        default: $fatal(1, "tb_edges: '%s' is not a step", bits[i]);
      endcase
    end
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


def rise_times(edges, name):
    return [time for level, time in edges[name] if level == 1]


def sample_delays(edges):
    """rxd rising edges and the delay from each to the next rxc rising edge, in ns."""
    rises, samples = rise_times(edges, "rxd"), rise_times(edges, "rxc")
    delays = []
    for rise in rises:
        later = [sample for sample in samples if sample > rise]
        assert later, f"no rxc rising edge after the rxd edge at {rise} ns"
        delays.append(later[0] - rise)
    return rises, delays


def ratiometric_delay(values):
    return 1e9 * sum(values[name] for name in ("edge_delay_s", "edge_width_s", "timer_start_s", "timer_discharge_s",
                                               "timer_compare_s"))


def loop_delays(rises, values, presets=()):
    """Delays that the loop's equation gives for the rxd edges, with a preset by track low before every
    edge in presets and a preset by the timeout after an idle gap past it. The first corrected edge is
    the third after track or en rises and the second after the timeout. Every run here raises track
    after the start, so the first preset is one of track."""
    gain, offset, ratio = values["lock_gain"], 1e9 * values["lock_offset_s"], values["timeout_ratio"]
    tau, count, last, delays, first = ratiometric_delay(values), 0, None, [], 3
    for index, rise in enumerate(rises):
        if index in presets:
            tau, count, first = ratiometric_delay(values), 0, 3
        elif last is not None and rise - last >= ratio * tau:
            tau, count, first = ratiometric_delay(values), 0, 2
        count += 1
        if count >= first:
            tau -= gain * (2 * tau - (rise - last) - 2 * offset) / 2
        last = rise
        delays.append(tau)
    return delays


def test_loop_follows_its_equation_and_settles_at_half_the_period(tmp_path):
    print("test_model: 30 zeros in track mode")
    values = parameters()
    result, edges = run_model(tmp_path, PARAMS, "+bits=H" + "0" * 30)
    assert result.returncode == 0, result.stdout + result.stderr
    rises, delays = sample_delays(edges)
    assert len(rises) == 30
    tau0 = ratiometric_delay(values)
    assert delays[0] == pytest.approx(tau0, abs=0.002) and delays[1] == pytest.approx(tau0, abs=0.002)
    assert abs(delays[2] - tau0) > 1
    assert delays == pytest.approx(loop_delays(rises, values), abs=0.003)
    assert delays[-1] == pytest.approx(250 + 1e9 * values["lock_offset_s"], abs=0.05)


def test_gain_of_one_corrects_in_one_bit(tmp_path):
    values = parameters()
    params = with_parameter(tmp_path, "lock_gain", 1.0)
    _, edges = run_model(tmp_path, params, "+bits=H" + "0" * 5)
    rises, delays = sample_delays(edges)
    period = rises[2] - rises[1]
    assert period == pytest.approx(500, abs=2)
    assert delays[2] == pytest.approx(period / 2 + 1e9 * values["lock_offset_s"], abs=0.003)
    assert delays[3] == pytest.approx((rises[3] - rises[2]) / 2 + 1e9 * values["lock_offset_s"], abs=0.003)


def test_gap_past_the_timeout_presets_and_a_shorter_one_does_not(tmp_path):
    print("test_model: idle gaps in track mode")
    params = with_parameter(tmp_path, "timeout_ratio", 5.0)
    values = parameters(params)
    tau0 = ratiometric_delay(values)
    _, edges = run_model(tmp_path, params, "+bits=H" + "0" * 20 + "..." + "0" * 5 + "." + "0" * 5)
    rises, delays = sample_delays(edges)
    assert len(rises) == 30
    assert delays == pytest.approx(loop_delays(rises, values), abs=0.003)
    # after three idle bits the loop starts again from the ratiometric delay, and ramp B's last trip
    # arms the detector at the first rxc edge
    assert delays[20] == pytest.approx(tau0, abs=0.002) and abs(delays[21] - tau0) > 1
    # one idle bit is inside the timeout, so the next edge sees a period of two bits and lengthens tau
    assert delays[25] - delays[24] > 0.3 * 0.3 * 500


def test_track_low_and_en_low_preset_the_loop(tmp_path):
    values = parameters()
    tau0 = ratiometric_delay(values)
    _, edges = run_model(tmp_path, PARAMS, "+bits=H" + "0" * 12 + "L" + "0" * 3 + "H" + "0" * 6 + "E" + "0" * 6)
    rises, delays = sample_delays(edges)
    assert len(rises) == 12 + 3 + 6 + 6
    assert delays == pytest.approx(loop_delays(rises, values, presets={12, 13, 14, 15, 21}), abs=0.003)
    assert delays[12:17] == pytest.approx([tau0] * 5, abs=0.002)
    assert delays[21:23] == pytest.approx([tau0] * 2, abs=0.002)
    assert abs(delays[17] - tau0) > 1 and abs(delays[23] - tau0) > 1


def test_lock_parameters_are_needed_only_in_track_mode(tmp_path):
    without = tmp_path / "without_lock.txt"
    without.write_text("\n".join(line for line in PARAMS.read_text().splitlines()
                                 if line.split()[:1] != ["lock_gain"]) + "\n")
    result, edges = run_model(tmp_path, without, "+bits=000")
    assert result.returncode == 0 and len(rise_times(edges, "rxc")) == 3
    result, _ = run_model(tmp_path, without, "+bits=H000")
    assert "lock_gain is missing" in result.stdout + result.stderr
