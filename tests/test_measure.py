"""Measurement code on waveforms with known answers."""
import numpy as np
import pytest

from funrx import measure

NS = 1e-9


def pulse_train(widths, period=500 * NS, edge=2 * NS, start=100 * NS, step=0.5 * NS, high=1.8):
    """Trapezoid pulses with given widths at mid-level, one a period."""
    stop = start + period * len(widths) + period
    time = np.arange(0, stop, step)
    values = np.zeros_like(time)
    for index, width in enumerate(widths):
        rise = start + index * period
        up = np.clip((time - (rise - edge / 2)) / edge, 0, 1)
        down = np.clip((time - (rise + width - edge / 2)) / edge, 0, 1)
        values = np.maximum(values, high * (up - down))
    return time, values


def write_wrdata(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def test_pulse_widths_known():
    time, values = pulse_train([125 * NS, 375 * NS, 125 * NS])
    widths = measure.pulse_widths(time, values, 0.9)
    assert widths == pytest.approx([125 * NS, 375 * NS, 125 * NS], abs=0.05 * NS)


def test_crossings_direction_not_swapped():
    time, values = pulse_train([125 * NS])
    rises = measure.crossings(time, values, 0.9, 1)
    falls = measure.crossings(time, values, 0.9, -1)
    assert rises == pytest.approx([100 * NS], abs=0.05 * NS)
    assert falls == pytest.approx([225 * NS], abs=0.05 * NS)


def test_edge_delays_known_and_signed():
    reference = np.array([100, 600, 1100]) * NS
    response = np.array([338, 838, 1338]) * NS
    delays = measure.edge_delays(reference, response, 400 * NS)
    assert delays == pytest.approx([238 * NS] * 3, abs=1e-15)
    assert np.all(delays > 0)


def test_edge_delays_missing_edge_fails():
    with pytest.raises(measure.MeasureError):
        measure.edge_delays(np.array([100, 600]) * NS, np.array([338]) * NS, 400 * NS)


def test_edge_delay_ignores_earlier_edge():
    # A response edge before the reference belongs to the bit before
    delays = measure.edge_delays(np.array([600]) * NS, np.array([590, 838]) * NS, 400 * NS)
    assert delays == pytest.approx([238 * NS])


@pytest.mark.parametrize("values", [[172, 240, 330], [330, 240, 172]])
def test_worst_picks_nearest_limit_either_order(values):
    assert measure.worst(values, 165, 335) == 330


@pytest.mark.parametrize("values", [[160, 240, 300], [300, 240, 160]])
def test_worst_picks_violation_either_order(values):
    assert measure.worst(values, 165, 335) == 160


def test_read_wrdata_round_trip(tmp_path):
    time, values = pulse_train([125 * NS, 375 * NS])
    path = tmp_path / "run.dat"
    write_wrdata(path, time, values, 1.8 - values)
    read_time, wave = measure.read_wrdata(path, ["a", "b"])
    assert read_time == pytest.approx(time)
    assert wave["b"] == pytest.approx(1.8 - values)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.dat", ["a"])


def test_read_wrdata_truncated_row(tmp_path):
    time, values = pulse_train([125 * NS])
    path = tmp_path / "run.dat"
    write_wrdata(path, time, values, values)
    text = path.read_text().rstrip("\n")
    path.write_text(text[: text.rfind(" ")] + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a", "b"])


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 0.1\n1e-9 abc\n2e-9 0.3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a"])


def test_read_wrdata_empty(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a"])
