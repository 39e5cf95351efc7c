"""Bit patterns and PWL sources."""
import numpy as np
import pytest

from funrx import measure, stimuli

NS = 1e-9


def test_prbs5_opening():
    bits = stimuli.prbs5(14)
    assert "".join(map(str, bits)) == "11111000110111"


def test_prbs5_period():
    bits = stimuli.prbs5(62)
    assert bits[:31] == bits[31:]
    assert sum(bits[:31]) == 16


def test_decode_word_has_32_ones():
    assert sum(stimuli.word_bits(stimuli.DECODE_WORD, 64)) == 32


def test_timing_pattern_holds_long_runs():
    bits = "".join(map(str, stimuli.CASES["timing"]["bits"]))
    assert len(bits) == 128
    assert bits[:32] == "0" * 32
    assert bits[32:64] == "".join(map(str, stimuli.word_bits(stimuli.TIMING_WORD, 32)))
    assert bits[64:] == "1" * 32 + "0" * 32
    assert "1" * 33 not in bits and "0" * 33 not in bits[32:]


def test_pwl_widths_and_levels(tmp_path):
    bits = [0, 1, 0]
    points = stimuli.pwl_points(bits, 0.2, 1000.0)
    time = np.array([t for t, _ in points]) * NS
    values = np.array([v for _, v in points])
    dense = np.arange(0, time[-1], 0.1 * NS)
    wave = np.interp(dense, time, values)
    widths = measure.pulse_widths(dense, wave, 0.1)
    assert widths == pytest.approx([125 * NS, 375 * NS, 125 * NS], abs=0.2 * NS)
    assert wave.max() == pytest.approx(0.2)


def test_written_cases_match_generator(tmp_path):
    import write_stimuli
    from pathlib import Path
    write_stimuli.main(tmp_path)
    committed = Path(__file__).resolve().parent / "cases"
    for name in stimuli.CASES:
        assert (tmp_path / f"{name}_bits.spice").read_text() == (committed / f"{name}_bits.spice").read_text()


def test_idle_bits_leave_the_line_low():
    from funrx import stimuli
    points = stimuli.pwl_points([0, None, None, 1], 1.0, 1000.0)
    rises = [t for (t, v), (t2, v2) in zip(points, points[1:]) if v == 0.0 and v2 == 1.0]
    assert rises == [1000.0, 2500.0]
    assert stimuli.bit_text([0, None, 1]) == "0-1"
