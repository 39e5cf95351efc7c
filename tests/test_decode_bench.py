"""Window, edge and log handling of the decode bench on known inputs."""
import subprocess

import numpy as np
import pytest

import decode_bench
from funrx import measure

NS = 1e-9
US = 1e-6
VDD = 1.8


def ramp_wave(edges, stop, step=0.05 * NS):
    """Logic waveform with linear edges given as (start, duration, direction)."""
    time = np.arange(0, stop, step)
    values = np.zeros_like(time)
    for start, duration, direction in edges:
        part = np.clip((time - start) / duration, 0, 1) * VDD
        values = values + part if direction == 1 else values - part
    return time, values


def test_busiest_window_finds_the_cluster():
    print("decode_bench: busiest window of a known cluster")
    events = np.concatenate([np.linspace(1, 49, 20) * US, np.linspace(30.2, 38.8, 200) * US])
    start, count = decode_bench.busiest_window(events, 1 * US, 49.5 * US, 10 * US, 0.5 * US)
    assert 28.8 * US <= start <= 30.2 * US
    assert count >= 200


def test_busiest_window_either_order():
    print("decode_bench: unequal clusters in both orders")
    for small, large, expected in ((5, 8, 25.5 * US), (8, 5, 0.5 * US)):
        events = np.concatenate([np.linspace(3, 5, small), np.linspace(33, 35, large)]) * US
        start, count = decode_bench.busiest_window(events, 0.5 * US, 49.5 * US, 10 * US, 0.5 * US)
        assert start == pytest.approx(expected)
        assert count == max(small, large)


def test_busiest_window_ties_go_first():
    events = np.array([2.2, 2.4, 40.2, 40.4]) * US
    start, count = decode_bench.busiest_window(events, 1 * US, 49.5 * US, 1 * US, 0.5 * US)
    assert start == pytest.approx(1.5 * US)
    assert count == 2


def test_busiest_window_needs_room():
    with pytest.raises(measure.MeasureError):
        decode_bench.busiest_window(np.array([1e-6]), 1 * US, 5 * US, 10 * US, 0.5 * US)


def test_edges_keep_the_slope():
    print("decode_bench: edges of a known waveform")
    time, values = ramp_wave([(100 * NS, 2 * NS, 1), (300 * NS, 4 * NS, -1)], 500 * NS)
    edges = decode_bench.edges(time, values, VDD)
    assert len(edges) == 2
    (start_rise, stop_rise, low, high), (start_fall, stop_fall, before, after) = edges
    assert (low, high, before, after) == (0.0, VDD, VDD, 0.0)
    assert start_rise == pytest.approx(100 * NS, abs=0.1 * NS)
    assert stop_rise - start_rise == pytest.approx(2 * NS, abs=0.1 * NS)
    assert start_fall == pytest.approx(300 * NS, abs=0.1 * NS)
    assert stop_fall - start_fall == pytest.approx(4 * NS, abs=0.1 * NS)


def test_pwl_points_follow_the_waveform():
    time, values = ramp_wave([(100 * NS, 2 * NS, 1), (300 * NS, 4 * NS, -1)], 500 * NS)
    points = decode_bench.pwl_points(time, values, VDD, 400 * NS)
    grid = np.linspace(0, 400 * NS, 4001)
    rebuilt = np.interp(grid, *zip(*points))
    assert np.max(np.abs(rebuilt - np.interp(grid, time, values))) < 0.05 * VDD
    assert points[-1] == (pytest.approx(400 * NS), 0.0)
    assert all(b[0] > a[0] for a, b in zip(points, points[1:]))


def test_pwl_points_start_high_and_stop_before_later_edges():
    time, values = ramp_wave([(0, 1 * NS, 1), (200 * NS, 1 * NS, -1), (600 * NS, 1 * NS, 1)], 800 * NS)
    values[time < 2 * NS] = VDD
    points = decode_bench.pwl_points(time[time >= 1.5 * NS], values[time >= 1.5 * NS], VDD, 400 * NS)
    assert points[0][1] == VDD
    assert points[-1][1] == 0.0
    assert max(t for t, _ in points) == pytest.approx(400 * NS)


def test_runt_edge_fails():
    time = np.arange(0, 100 * NS, 0.1 * NS)
    values = np.where((time > 40 * NS) & (time < 45 * NS), 0.6 * VDD, 0.0)
    with pytest.raises(measure.MeasureError):
        decode_bench.edges(time, values, VDD)


def test_transitions_ignore_noise_at_half_supply():
    time = np.arange(10) * 10 * NS
    values = np.array([0, 0.9, 0.9000001, 0.8999999, 0.9, 1.8, 1.8, 0, 0, 1.8])
    found = decode_bench.transitions(time, values, VDD)
    assert found == pytest.approx(np.array([10, 50, 70, 90]) * NS)


def test_figure_and_failures():
    log = "Reducing trtol to 1\nbit_errors = 0.000000e+00\nidd_analog_ua = 1.5e+02\n"
    assert decode_bench.figure(log, "bit_errors") == 0
    assert decode_bench.figure(log, "idd_analog_ua") == 150
    assert not decode_bench.FAILURES.search(log)
    with pytest.raises(decode_bench.BenchError):
        decode_bench.figure(log, "idd_ua")
    for line in ("Error: unknown subckt: x", "rx_logic_cosim.vvp: Unable to open input file.",
                 "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 5/0.",
                 "doAnalyses: TRAN:  Timestep too small; time = 1e-06"):
        assert decode_bench.FAILURES.search(log + line)


def test_main_without_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert decode_bench.main() == 1


def test_kit_cells_copies_and_refuses(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB nfet\n.ends\n"
                   ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n")
    text = decode_bench.kit_cells({"sky130_fd_sc_hd__inv_1"}, kit)
    assert "inv_1" in text and "buf_2" not in text and text.count(".ends") == 1
    with pytest.raises(decode_bench.BenchError):
        decode_bench.kit_cells({"sky130_fd_sc_hd__nand2_1"}, kit)


def test_state_mismatches_finds_a_wrong_bit():
    print("decode_bench: state of the current run against the co-simulation")
    grid = np.array([0, 10, 20]) * NS
    outputs = {name: np.array([0.0, 0.0, 0.0]) for name in decode_bench.OUTPUTS}
    outputs["cfg5"] = np.array([0.0, 1.8, 1.8])
    outputs["cfg9"] = np.array([0.9, 0.9, 0.9])
    states = {name: 0.0 for name in decode_bench.OUTPUTS}
    states.update(cfg5=1.79, cfg9=1.8)
    log = "\n".join(f"state {name} {value}" for name, value in states.items())
    assert decode_bench.state_mismatches(log, grid, outputs, 20 * NS, VDD) == []
    states.update(cfg5=0.01, valid=1.8)
    log = "\n".join(f"state {name} {value}" for name, value in states.items())
    assert decode_bench.state_mismatches(log, grid, outputs, 20 * NS, VDD) == ["valid", "cfg5"]
    with pytest.raises(decode_bench.BenchError):
        decode_bench.state_mismatches(log.replace("state cfg63", "cfg63"), grid, outputs, 20 * NS, VDD)


def test_pwl_points_from_a_later_start():
    print("decode_bench: PWL corners on a time scale that starts at 250 ns")
    time, values = ramp_wave([(100 * NS, 2 * NS, 1), (300 * NS, 4 * NS, -1), (600 * NS, 2 * NS, 1)], 800 * NS)
    points = decode_bench.pwl_points(time, values, VDD, 700 * NS, begin=250 * NS)
    assert points[0] == (0.0, VDD)
    falls = [t for (t, v), (_, w) in zip(points, points[1:]) if v == VDD and w == 0.0]
    assert falls[0] == pytest.approx(50 * NS, abs=1 * NS)
    assert points[-1] == (pytest.approx(450 * NS), VDD)


def test_pwl_points_refuse_an_edge_across_the_start():
    time, values = ramp_wave([(100 * NS, 4 * NS, 1)], 300 * NS)
    with pytest.raises(measure.MeasureError):
        decode_bench.pwl_points(time, values, VDD, 200 * NS, begin=102 * NS)


def test_run_start_lies_in_the_low_phase():
    # rxc high from 0 to 100 ns, low to 400 ns, high to 450 ns, low to 480 ns, high after
    time, values = ramp_wave([(0, 1 * NS, 1), (100 * NS, 1 * NS, -1), (400 * NS, 1 * NS, 1),
                              (450 * NS, 1 * NS, -1), (480 * NS, 1 * NS, 1)], 1000 * NS)
    begin = decode_bench.run_start(time, values, VDD, 900 * NS)
    assert begin == pytest.approx(150.5 * NS, abs=1 * NS)
    with pytest.raises(measure.MeasureError):
        decode_bench.run_start(time, values, VDD, 120 * NS)


def test_input_events_in_time_order():
    time, rising = ramp_wave([(300 * NS, 1 * NS, 1)], 1000 * NS)
    _, falling = ramp_wave([(0, 1 * NS, 1), (100 * NS, 1 * NS, -1)], 1000 * NS)
    waves = {name: np.zeros_like(time) for name in decode_bench.INPUTS}
    waves["rxc"], waves["rst_n"] = rising, falling
    initial, events = decode_bench.input_events(time, waves, VDD, 900 * NS)
    assert initial["rxc"] == 0
    assert [(name, level) for _, name, level in events] == [("rst_n", 1), ("rst_n", 0), ("rxc", 1)]
    assert [at for at, _, _ in events] == sorted(at for at, _, _ in events)


def clocked_inputs(bits, period=500 * NS):
    """Inputs of the logic for a run of bits: reset released at 100 ns, en high, line_idle low, one rxc edge a bit."""
    stop = 200 * NS + len(bits) * period + 100 * NS
    time, rst_n = ramp_wave([(100 * NS, 1 * NS, 1)], stop)
    edges = []
    for index in range(len(bits)):
        edges += [(200 * NS + index * period, 1 * NS, 1), (200 * NS + index * period + 250 * NS, 1 * NS, -1)]
    _, rxc = ramp_wave(edges, stop)
    data = []
    for index, bit in enumerate(bits):
        if bit:
            data += [(200 * NS + index * period - 100 * NS, 1 * NS, 1), (200 * NS + index * period + 100 * NS, 1 * NS, -1)]
    _, rxd = ramp_wave(data, stop)
    waves = {"rxc": rxc, "rxd_late": rxd, "rst_n": rst_n, "en": np.full_like(time, VDD), "tm": np.zeros_like(time),
             "line_idle": np.zeros_like(time)}
    return time, waves, stop


@pytest.fixture(scope="module")
def logic_json():
    path = decode_bench.ROOT / "build/logic/rx_logic.json"
    if not path.is_file():
        subprocess.run(["make", "-C", str(decode_bench.ROOT), "logic"], check=True)
    return path


def test_flip_flop_states_after_reset_are_zero(tmp_path, logic_json):
    print("decode_bench: flip-flop states from Icarus right after reset")
    time, waves, _ = clocked_inputs([])
    states = decode_bench.flip_flop_states(tmp_path, time, waves, VDD, 150 * NS)
    assert len(states) == 101
    assert set(states.values()) == {0}


def test_flip_flop_states_follow_a_frame(tmp_path, logic_json):
    time, waves, stop = clocked_inputs([0] * 8 + [1] + [1, 1, 1])
    states = decode_bench.flip_flop_states(tmp_path, time, waves, VDD, stop - 50 * NS)
    assert 3 <= sum(states.values()) < 101
