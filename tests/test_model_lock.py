"""Lock of the model against the transistors, on edges with known answers."""
import re
from pathlib import Path

import numpy as np
import pytest

import model_lock
from funrx import measure

NS = 1e-9
T = 500 * NS
CASES = Path(__file__).resolve().parent / "cases"
SOURCES = 2002.5 * NS + T * np.arange(65)


def run(delays_ns, first_bit=0, rxd_after_ns=25.0):
    """rxd and rxc rising edges with an rxd edge in every bit from first_bit on, and the given delays."""
    rxd = SOURCES[first_bit:first_bit + len(delays_ns)] + rxd_after_ns * NS
    return rxd, rxd + np.asarray(delays_ns) * NS


def settling(count, start_ns, locked_ns, step):
    """Delays that close the gap to locked_ns by the factor (1 - step) per bit after two unchanged bits."""
    delays = [start_ns, start_ns]
    while len(delays) < count:
        delays.append(delays[-1] + step * (locked_ns - delays[-1]))
    return np.array(delays)


def test_bit_numbers_follow_the_source_bits():
    print("model_lock: rxd edges by source bit")
    rxd = SOURCES[[1, 2, 4]] + 30 * NS
    assert model_lock.bit_numbers(SOURCES, rxd).tolist() == [1, 2, 4]


def test_bit_numbers_refuse_stray_edges():
    for rxd in (np.array([SOURCES[0] - 10 * NS]),
                SOURCES[[3]] + 30 * NS + np.array([0, 200 * NS]),
                np.array([SOURCES[-1] + T + 1 * NS]),
                np.array([])):
        with pytest.raises(measure.MeasureError):
            model_lock.bit_numbers(SOURCES, rxd)


def test_lock_run_counts_from_the_first_rxd_edge():
    print("model_lock: lock bit of a settling run")
    delays = settling(65, 237.0, 251.0, 0.3)
    first, numbers, measured = model_lock.lock_run(SOURCES, *run(delays))
    expected = 1 + int(np.nonzero(np.abs(delays - 250.0) > 10.0)[0][-1]) + 1
    assert first == expected == 3
    assert numbers[0] == 0 and measured == pytest.approx(delays * NS)
    # the same run with its first bit missed locks one rxd edge earlier in its own count
    first, numbers, _ = model_lock.lock_run(SOURCES, *run(delays[1:], first_bit=1))
    assert first == 2 and numbers[0] == 1


def test_lock_run_that_never_locks_fails():
    with pytest.raises(measure.MeasureError):
        model_lock.lock_run(SOURCES, *run(np.full(65, 237.0)))


def lock_of(delays, first_bit=0):
    return model_lock.lock_run(SOURCES, *run(delays, first_bit))


def test_compare_from_the_later_lock_bit():
    print("model_lock: comparison of two known runs")
    model = settling(65, 220.0, 251.0, 0.4)
    spice = settling(65, 220.0, 249.5, 0.25)
    # the model enters the band at 244.30 ns (edge 5), the transistors at 240.16 ns (edge 6)
    assert model[3:5] == pytest.approx([239.84, 244.304]) and spice[4:6] == pytest.approx([237.05, 240.16], abs=0.01)
    figures = model_lock.compare(lock_of(model), lock_of(spice), 65)
    assert figures["model_lock_bits"] == 5 and figures["spice_lock_bits"] == 6
    assert figures["lock_bits_error"] == -1
    assert figures["compared_from_bit"] == 5 and figures["bits"] == 60
    difference = model[5:] - spice[5:]
    assert figures["lock_delay_error_ns"] == pytest.approx(difference[np.argmax(np.abs(difference))])
    assert figures["lock_delay_error_ns"] == pytest.approx(251.0 - 0.6 ** 4 * 31 - 240.16, abs=0.01)
    assert figures["model_locked_delay_ns"] == pytest.approx(np.mean(model[5:]))

    # swapped, every sign turns
    figures = model_lock.compare(lock_of(spice), lock_of(model), 65)
    assert figures["lock_bits_error"] == 1
    assert figures["lock_delay_error_ns"] == pytest.approx(-difference[np.argmax(np.abs(difference))])


def test_compare_keeps_the_sign_of_the_largest_difference_in_both_orders():
    base = np.full(65, 250.0)
    for low, high in ((-3.0, 2.0), (3.0, -2.0)):
        model = base.copy()
        model[[20, 40]] += [low, high]
        figures = model_lock.compare(lock_of(model), lock_of(base), 65)
        assert figures["lock_delay_error_ns"] == pytest.approx(low)
        assert figures["lock_bits_error"] == 0


def test_compare_aligns_the_bits_when_one_run_misses_its_first_bit():
    model = settling(65, 237.0, 250.0, 0.3)
    spice = model[1:] + 2.0
    figures = model_lock.compare(lock_of(model), lock_of(spice, first_bit=1), 65)
    assert figures["lock_bits_error"] == 1
    assert figures["compared_from_bit"] == 2
    assert figures["lock_delay_error_ns"] == pytest.approx(-2.0)


def test_compare_fails_on_a_missing_locked_bit():
    delays = np.full(65, 250.0)
    rxd, rxc = run(delays)
    keep = np.arange(65) != 40
    broken = model_lock.lock_run(SOURCES, rxd[keep], rxc[keep])
    with pytest.raises(measure.MeasureError):
        model_lock.compare(lock_of(delays), broken, 65)
    with pytest.raises(measure.MeasureError):
        model_lock.compare(broken, lock_of(delays), 65)


def test_delays_file(tmp_path):
    model = lock_of(np.full(65, 250.0))
    spice = lock_of(np.full(64, 248.5), first_bit=1)
    path = tmp_path / "model_lock.csv"
    model_lock.write_delays(path, model, spice)
    lines = path.read_text().splitlines()
    assert lines[0] == "bit,model_delay_ns,transistor_delay_ns"
    assert lines[1] == "0,250.0000," and lines[2] == "1,250.0000,248.5000" and len(lines) == 66


def test_pattern_and_deck_agree():
    print("model_lock: stimulus and deck")
    bits, start_ns, rises = model_lock.read_pattern(model_lock.PATTERN)
    assert bits == "0" * 32 + "1" + bits[33:] and len(bits) == 65
    assert start_ns == 2000.0 and rises[0] == pytest.approx(2002.5 * NS)
    deck = model_lock.DECK.read_text()
    assert model_lock.deck_amplitude(model_lock.DECK) == 0.2
    assert re.search(r"^xdut vdd 0 en track probe rxd rxc rxd_late line_idle rx_afe$", deck, re.MULTILINE)
    stops = re.findall(r"^tran \S+ ([\d.]+)u$", deck, re.MULTILINE)
    assert len(stops) == 1
    assert rises[-1] + T <= float(stops[0]) * 1e-6 < rises[-1] + 2 * T
    assert not re.search(r"bypass\s*=\s*1", deck)


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        model_lock.spice_edges(tmp_path, 1.8)
    (tmp_path / "model_lock.dat").write_text(" 0 0 0 0 0 0 0 0\n 1e-9 0 1e-9 0 1e-9\n")
    with pytest.raises(measure.MeasureError):
        model_lock.spice_edges(tmp_path, 1.8)


def test_main_needs_the_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert model_lock.main() == 1
