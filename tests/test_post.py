"""Bench figures from synthetic waveforms with known answers."""
import re

import numpy as np
import pytest

import post
from funrx import measure, stimuli

NS = 1e-9
VDD = 1.8
VCABLE = 3.0


def square(time, rises, widths, low, high, edge=1 * NS):
    values = np.full_like(time, low)
    for rise, width in zip(rises, widths):
        up = np.clip((time - rise) / edge, 0, 1)
        down = np.clip((time - rise - width) / edge, 0, 1)
        values += (high - low) * (up - down)
    return values


def timing_file(path, data_delay, clock_delay, invert=False):
    """Probe, rxd, rxc, aout and vref of the timing case with given delays."""
    case = stimuli.CASES["timing"]
    starts = np.array(stimuli.bit_starts(case["bits"], case["start_ns"])) * NS
    widths = np.array([stimuli.HIGH_NS[bit] for bit in case["bits"]]) * NS
    time = np.arange(0, starts[-1] + 600 * NS, 0.5 * NS)
    probe = square(time, starts, widths, VCABLE, VCABLE + case["amplitude"])
    if invert:
        rxd = square(time, starts + widths + data_delay, 500 * NS - widths, 0, VDD)
        rises = starts + widths + data_delay
    else:
        rxd = square(time, starts + data_delay, widths, 0, VDD)
        rises = starts + data_delay
    rxc = square(time, rises + clock_delay, np.full(len(starts), 200 * NS), 0, VDD)
    aout = 0.9 - 0.15 * (rxd / VDD - 0.5)
    vref = np.full_like(time, 0.9)
    columns = []
    for vector in (probe, rxd, rxc, aout, vref):
        columns += [time, vector]
    np.savetxt(path / "timing.dat", np.column_stack(columns), fmt="%.9e")


def figures(text, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)]


def test_timing_delays_known(tmp_path, capsys):
    timing_file(tmp_path, 20 * NS, 240 * NS)
    post.timing(tmp_path, VDD, VCABLE)
    text = capsys.readouterr().out
    assert figures(text, "sample_delay_ns") == pytest.approx([240.0] * 64, abs=0.6)
    assert figures(text, "cable_rxd_delay_ns") == pytest.approx([20.0] * 64, abs=0.6)
    assert figures(text, "first_bits_margin_mv")[0] == pytest.approx(50.0, abs=1)


def test_timing_guard_and_probe_delay_known(tmp_path, capsys):
    # rxc at 260 ns into each bit: a '0' fell 115 ns before it, a '1' falls 135 ns after it
    timing_file(tmp_path, 20 * NS, 240 * NS)
    post.timing(tmp_path, VDD, VCABLE)
    text = capsys.readouterr().out
    bits = stimuli.CASES["timing"]["bits"]
    expected = [135.0 if bit else 115.0 for bit in bits[post.ARMING_BITS:]]
    assert figures(text, "guard_ns") == pytest.approx(expected, abs=0.6)
    assert figures(text, "probe_sample_delay_ns") == pytest.approx([259.5] * 64, abs=0.6)


def test_timing_guard_follows_a_late_clock(tmp_path, capsys):
    # 70 ns later, the clock comes within 65 ns of a '1' falling edge
    timing_file(tmp_path, 20 * NS, 310 * NS)
    post.timing(tmp_path, VDD, VCABLE)
    guards = figures(capsys.readouterr().out, "guard_ns")
    assert min(guards) == pytest.approx(65.0, abs=0.6)


def test_nearest_distance_either_side():
    assert measure.nearest_distance([100 * NS, 300 * NS], 180 * NS) == pytest.approx(80 * NS)
    assert measure.nearest_distance([300 * NS, 100 * NS], 220 * NS) == pytest.approx(80 * NS)
    with pytest.raises(measure.MeasureError):
        measure.nearest_distance([], 0.0)


def test_timing_catches_inverted_slicer(tmp_path, capsys):
    # rxd rising on the cable's falling edge reads 125 or 375 ns, far outside the row
    timing_file(tmp_path, 20 * NS, 240 * NS, invert=True)
    try:
        post.timing(tmp_path, VDD, VCABLE)
    except measure.MeasureError:
        return
    delays = figures(capsys.readouterr().out, "cable_rxd_delay_ns")
    assert max(delays) > 100


def test_timing_missing_clock_fails(tmp_path):
    timing_file(tmp_path, 20 * NS, 600 * NS)
    with pytest.raises(measure.MeasureError):
        post.timing(tmp_path, VDD, VCABLE)


def test_timing_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.timing(tmp_path, VDD, VCABLE)
