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


def timing_file(path, data_delay, clock_delay, invert=False, late_delay=8 * NS, late=None, names=post.TIMING_WAVES):
    """Probe, rxd, rxc, aout, vref and rxd_late of the timing case with given delays.

    late replaces the rxd_late waveform, and names picks the vectors written.
    """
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
    rxd_late = np.interp(time - late_delay, time, rxd) if late is None else late(time, rxd)
    vectors = dict(probe=probe, rxd=rxd, rxc=rxc, aout=aout, vref=vref, rxd_late=rxd_late)
    columns = []
    for name in names:
        columns += [time, vectors[name]]
    np.savetxt(path / "timing.dat", np.column_stack(columns), fmt="%.9e")


def figures(text, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)]


def test_timing_delays_known(tmp_path, capsys):
    timing_file(tmp_path, 20 * NS, 240 * NS)
    post.timing(tmp_path, VDD, VCABLE)
    text = capsys.readouterr().out
    count = len(stimuli.CASES["timing"]["bits"])
    assert figures(text, "sample_delay_ns") == pytest.approx([240.0] * count, abs=0.6)
    assert figures(text, "cable_rxd_delay_ns") == pytest.approx([20.0] * count, abs=0.6)
    assert figures(text, "first_bits_margin_mv")[0] == pytest.approx(50.0, abs=1)


def test_timing_guard_and_probe_delay_known(tmp_path, capsys):
    # rxc at 260 ns into each bit: a '0' fell 115 ns before it on rxd and 107 ns on rxd_late,
    # a '1' falls 135 ns after it on rxd and 143 ns on rxd_late
    print("post: guard at rxd_late and at rxd, early clock")
    timing_file(tmp_path, 20 * NS, 240 * NS)
    post.timing(tmp_path, VDD, VCABLE)
    text = capsys.readouterr().out
    bits = stimuli.CASES["timing"]["bits"]
    late = [143.0 if bit else 107.0 for bit in bits[post.ARMING_BITS:]]
    early = [135.0 if bit else 115.0 for bit in bits[post.ARMING_BITS:]]
    assert figures(text, "guard_ns") == pytest.approx(late, abs=0.6)
    assert figures(text, "guard_rxd_ns") == pytest.approx(early, abs=0.6)
    assert min(figures(text, "guard_ns")) == pytest.approx(107.0, abs=0.6)
    assert figures(text, "probe_sample_delay_ns") == pytest.approx([259.5] * len(bits), abs=0.6)


def test_timing_guard_follows_a_late_clock(tmp_path, capsys):
    # 70 ns later, the clock comes within 65 ns of a '1' falling edge on rxd and 73 ns on rxd_late,
    # so here the guard at rxd_late is the larger of the two
    print("post: guard at rxd_late and at rxd, late clock")
    timing_file(tmp_path, 20 * NS, 310 * NS)
    post.timing(tmp_path, VDD, VCABLE)
    text = capsys.readouterr().out
    assert min(figures(text, "guard_ns")) == pytest.approx(73.0, abs=0.6)
    assert min(figures(text, "guard_rxd_ns")) == pytest.approx(65.0, abs=0.6)


def test_timing_guard_follows_the_lag_of_rxd_late(tmp_path, capsys):
    # 20 ns of lag takes the '0' guard from 115 to 95 ns
    timing_file(tmp_path, 20 * NS, 240 * NS, late_delay=20 * NS)
    post.timing(tmp_path, VDD, VCABLE)
    text = capsys.readouterr().out
    assert min(figures(text, "guard_ns")) == pytest.approx(95.0, abs=0.6)
    assert min(figures(text, "guard_rxd_ns")) == pytest.approx(115.0, abs=0.6)


def test_timing_guard_in_the_runs(tmp_path, capsys):
    # The run of ones and the run of zeros are judged: a clock 130 ns later than the first
    # cases lands on the falling edge of every '1', so the run of ones holds the least guard
    print("post: guard over the run of ones")
    timing_file(tmp_path, 20 * NS, 370 * NS)
    post.timing(tmp_path, VDD, VCABLE)
    text = capsys.readouterr().out
    bits = stimuli.CASES["timing"]["bits"]
    guards = figures(text, "guard_ns")
    assert len(guards) == len(bits) - post.ARMING_BITS
    assert "1" * 32 + "0" * 32 in "".join(map(str, bits))
    ones = [guard for guard, bit in zip(guards, bits[post.ARMING_BITS:]) if bit]
    assert len(ones) >= 32
    assert ones == pytest.approx([13.0] * len(ones), abs=0.6)


def test_late_lags_known():
    rxd = np.array([100.0, 600.0]) * NS
    assert post.late_lags(rxd, rxd + np.array([5.0, 9.0]) * NS) == pytest.approx(np.array([5.0, 9.0]) * NS)


def test_late_lags_refuse_missing_stray_and_early_edges():
    rxd = np.array([100.0, 600.0]) * NS
    for late in (np.array([105.0]), np.array([105.0, 606.0, 900.0]), np.array([95.0, 606.0]),
                 np.array([105.0, 700.0]), np.array([]), np.array([105.0, 108.0])):
        with pytest.raises(measure.MeasureError):
            post.late_lags(rxd, late * NS)
    with pytest.raises(measure.MeasureError):
        post.late_lags([], [])


def test_timing_without_rxd_late_fails(tmp_path):
    print("post: missing and garbled rxd_late")
    timing_file(tmp_path, 20 * NS, 240 * NS, names=post.TIMING_WAVES[:-1])
    with pytest.raises(measure.MeasureError):
        post.timing(tmp_path, VDD, VCABLE)


@pytest.mark.parametrize("late", [
    lambda time, rxd: np.zeros_like(time),
    lambda time, rxd: np.where((time > 20e-6) & (time < 20.6e-6), VDD, np.interp(time - 8 * NS, time, rxd)),
    lambda time, rxd: np.interp(time - 80 * NS, time, rxd),
    lambda time, rxd: VDD - np.interp(time - 8 * NS, time, rxd),
])
def test_timing_with_a_wrong_rxd_late_fails(tmp_path, late):
    # stuck low, one pulse lost in a '1'-wide hold, 80 ns late, inverted
    timing_file(tmp_path, 20 * NS, 240 * NS, late=late)
    with pytest.raises(measure.MeasureError):
        post.timing(tmp_path, VDD, VCABLE)


def test_timing_with_a_garbled_rxd_late_fails(tmp_path):
    timing_file(tmp_path, 20 * NS, 240 * NS)
    path = tmp_path / "timing.dat"
    lines = path.read_text().splitlines()
    fields = lines[4000].split()
    lines[4000] = " ".join(fields[:-1] + ["x1.2"])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        post.timing(tmp_path, VDD, VCABLE)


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


def test_frames_split_at_idle_bits():
    runs = post.frames([0, 1, None, None, 1], 1000.0)
    assert [(round(a / NS), round(b / NS), bits) for a, b, bits in runs] == [(1000, 2000, [0, 1]), (3000, 3500, [1])]


def test_stray_clocks_counts_orphans_and_doubles():
    rxd = np.array([1000, 1500, 2000]) * NS
    rxc = np.array([900, 1250, 1750, 1800, 2600]) * NS
    # 900 ns is before the first rxd edge and left out; 2600 ns is 600 ns after the last edge
    assert post.stray_clocks(rxd, rxc, 450 * NS) == (1, 1)
    assert post.stray_clocks(rxd, np.array([1250, 1750, 2250]) * NS, 450 * NS) == (0, 0)
    with pytest.raises(measure.MeasureError):
        post.stray_clocks(np.array([]), rxc, 450 * NS)


def test_sampled_bits_read_the_late_data_at_each_clock():
    time = np.linspace(0, 2000 * NS, 2001)
    late = np.where((time % (500 * NS)) < 300 * NS, 1.8, 0.0)
    rxc = np.array([250, 1350]) * NS
    got = post.sampled_bits(time, rxc, late, [0.0, 500 * NS, 1000 * NS], 1.8)
    assert list(got) == [1, -1, 0]


def write_lock_run(path, delays_ns, vdd=1.8):
    """A lock.dat of the lock case: rxd 30 ns after each source edge for its high time, rxc from each rxd
    edge plus the bit's delay to the next rxd edge, rxd_late 5 ns after rxd."""
    case = stimuli.CASES["lock"]
    step = 1.0
    time = np.arange(0, 119000.0, step)
    rxd = np.zeros_like(time)
    rxc = np.zeros_like(time)
    starts = [(case["start_ns"] + index * stimuli.BIT_NS, bit) for index, bit in enumerate(case["bits"])
              if bit is not None]
    for number, (start, bit) in enumerate(starts):
        rise = start + 30
        rxd[(time >= rise) & (time < rise + stimuli.HIGH_NS[bit])] = vdd
        stop = starts[number + 1][0] + 30 if number + 1 < len(starts) else time[-1]
        rxc[(time >= rise + delays_ns(number)) & (time < stop)] = vdd
    late = np.interp(time - 5, time, rxd)
    columns = [time * NS, np.zeros_like(time), time * NS, rxd, time * NS, rxc, time * NS, late]
    columns[1] = np.full_like(time, 3.0)
    np.savetxt(path, np.column_stack(columns))


def test_lock_run_counts_lock_and_judges_from_the_25th_edge(tmp_path, capsys):
    # the first six edges of each frame sit 30 ns late, then 251 ns
    write_lock_run(tmp_path / "lock.dat", lambda n: 280.0 if n % 97 < 6 else 251.0)
    post.lock_run(tmp_path, 1.8)
    out = capsys.readouterr().out
    assert re.findall(r"^lock_bits = (\d+)$", out, re.M) == ["7", "7"]
    delays = [float(v) for v in re.findall(r"^lock_delay_ns = (\S+)$", out, re.M)]
    assert len(delays) == 2 * (97 - 24) and min(delays) == pytest.approx(251.0, abs=1.5)
    assert re.findall(r"^frame_bit_errors = (\d+)$", out, re.M) == ["0"]


def test_lock_run_fails_when_a_frame_ends_out_of_lock(tmp_path, capsys):
    # the second frame's delay jumps to 380 ns, so it ends out of the band
    write_lock_run(tmp_path / "lock.dat", lambda n: 251.0 if n < 150 else 380.0)
    with pytest.raises(measure.MeasureError):
        post.lock_run(tmp_path, 1.8)
