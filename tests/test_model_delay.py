"""Bit-by-bit comparison of the model's sampling delay with known edges."""
import re
from pathlib import Path

import numpy as np
import pytest

import model_delay
from funrx import measure

NS = 1e-9
CASES = Path(__file__).resolve().parent / "cases"


def edges_of(sources, rxd_after, rxc_after):
    sources = np.asarray(sources) * NS
    return sources, sources + np.asarray(rxd_after) * NS, sources + np.asarray(rxc_after) * NS


def test_pattern_of_the_timing_run():
    print("model_delay: bits and source edges of the timing run")
    bits, start_ns, rises = model_delay.read_pattern(CASES / "timing_bits.spice")
    assert bits == "0" * 32 + "11010010101001100001111100001100" + "1" * 32 + "0" * 32
    assert start_ns == 1000.0
    assert rises.size == 128
    assert rises[0] == pytest.approx(1002.5 * NS)
    assert np.diff(rises) == pytest.approx(np.full(127, 500 * NS))


def test_timing_deck_covers_the_last_bit():
    print("model_delay: the timing deck runs past the last bit")
    _, _, rises = model_delay.read_pattern(CASES / "timing_bits.spice")
    deck = (model_delay.ROOT / "benches/timing.sp").read_text()
    stops = re.findall(r"^tran \S+ ([\d.]+)u$", deck, re.MULTILINE)
    assert len(stops) == 1
    stop = float(stops[0]) * 1e-6
    assert rises[-1] + model_delay.BIT + model_delay.RXC_LATE <= stop < rises[-1] + 2 * model_delay.BIT


def test_pattern_refuses_a_garbled_file(tmp_path):
    text = (CASES / "timing_bits.spice").read_text()
    for bad in (text.replace("* 128 bits", "* 127 bits"),
                text.replace("+ 1005.0n 1.0000\n+ 1125.0n 1.0000\n", ""),
                "\n".join(line for line in text.splitlines() if not line.startswith("+"))):
        path = tmp_path / "bits.spice"
        path.write_text(bad)
        with pytest.raises(measure.MeasureError):
            model_delay.read_pattern(path)


def test_model_log_gives_the_edges():
    print("model_delay: edges of the model bench's output")
    events = model_delay.read_model_log((CASES / "model_delay_tb.log").read_text())
    assert events["source", "rise"] == pytest.approx(np.array([1002.0, 1502.0]) * NS)
    assert events["rxd", "rise"] == pytest.approx(np.array([1028.814, 1529.834]) * NS)
    assert events["rxc", "rise"] == pytest.approx(np.array([1266.696, 1767.716]) * NS)
    assert events["rxc", "fall"] == pytest.approx(np.array([1530.281]) * NS)
    sample, whole = model_delay.bit_delays(events["source", "rise"], events["rxd", "rise"], events["rxc", "rise"])
    assert sample == pytest.approx(np.array([237.882, 237.882]) * NS)
    assert whole == pytest.approx(np.array([264.696, 265.716]) * NS)


def test_model_log_refuses_garbled_or_cut_output():
    text = (CASES / "model_delay_tb.log").read_text()
    for bad in (text.replace("done 2500.000\n", ""),
                text.replace("rxd rise 1529.834", "rxd rise 1529.8.34"),
                text.replace("rxd rise 1529.834", "rxd rises 1529.834"),
                text.replace("rxc rise 1266.696", "rxc rise")):
        assert bad != text
        with pytest.raises(measure.MeasureError):
            model_delay.read_model_log(bad)


def test_bit_delays_of_known_edges():
    sources, rxd, rxc = edges_of([1000, 1500, 2000], [20, 25, 30], [260, 266, 272])
    sample, whole = model_delay.bit_delays(sources, rxd, rxc)
    assert sample == pytest.approx(np.array([240, 241, 242]) * NS)
    assert whole == pytest.approx(np.array([260, 266, 272]) * NS)


def test_bit_delays_refuse_swapped_missing_and_extra_edges():
    print("model_delay: swapped, missing and extra edges")
    sources, rxd, rxc = edges_of([1000, 1500, 2000], [20, 25, 30], [260, 266, 272])
    cases = [(rxc, rxd), (rxd[1:], rxc), (rxd, rxc[:2]), (np.append(rxd, 1700 * NS), rxc),
             (rxd, np.append(rxc, 1600 * NS)), (rxd, np.append(rxc, 2600 * NS))]
    for rxd_case, rxc_case in cases:
        with pytest.raises(measure.MeasureError):
            model_delay.bit_delays(sources, np.sort(rxd_case), np.sort(rxc_case))


def test_bit_delays_ignore_edges_before_the_first_bit():
    sources, rxd, rxc = edges_of([1000, 1500], [20, 25], [260, 266])
    sample, _ = model_delay.bit_delays(sources, np.append(500 * NS, rxd), np.append(760 * NS, rxc))
    assert sample == pytest.approx(np.array([240, 241]) * NS)


def test_opening_bits():
    sources, rxd, _ = edges_of(np.arange(10) * 500 + 1000, np.full(10, 20), np.full(10, 260))
    assert model_delay.opening_bits(sources, rxd) == 0
    assert model_delay.opening_bits(sources, rxd[1:]) == 1
    assert model_delay.opening_bits(sources, rxd[3:]) == 3
    with pytest.raises(measure.MeasureError):
        model_delay.opening_bits(sources, rxd[9:])
    with pytest.raises(measure.MeasureError):
        model_delay.opening_bits(sources, np.array([]))


def test_largest_keeps_the_sign_in_either_order():
    print("model_delay: worst pick in both orders")
    assert model_delay.largest([3.0, -5.0]) == -5.0
    assert model_delay.largest([-5.0, 3.0]) == -5.0
    assert model_delay.largest([5.0, -3.0]) == 5.0
    assert model_delay.largest([-3.0, 5.0]) == 5.0
    assert model_delay.largest([4.0, -4.0]) == 4.0
    with pytest.raises(measure.MeasureError):
        model_delay.largest([])
    with pytest.raises(measure.MeasureError):
        model_delay.largest([1.0, np.nan])


def test_compare_of_known_delays():
    spice = (np.array([240.0, 241.0, 242.0]) * NS, np.array([270.0, 271.0, 272.0]) * NS)
    model = (spice[0] + np.array([1.0, -2.0, 0.5]) * NS, spice[1] + np.array([3.0, 0.0, -4.0]) * NS)
    figures = model_delay.compare(model, spice)
    assert figures["error_rxd_ns"] == pytest.approx(-2.0)
    assert figures["error_source_ns"] == pytest.approx(-4.0)
    assert figures["error_ns"] == pytest.approx(-4.0)
    assert figures["model_sample_delay_ns"] == pytest.approx(241.0 - 0.5 / 3)
    assert figures["spice_sample_delay_ns"] == pytest.approx(241.0)
    assert figures["bits"] == 3

    # the rxd-to-rxc definition holds the worst error now
    model = (spice[0] + np.array([1.0, 6.0, 0.5]) * NS, model[1])
    figures = model_delay.compare(model, spice)
    assert figures["error_ns"] == pytest.approx(6.0)
    assert figures["error_rxd_ns"] == pytest.approx(6.0)


def test_compare_refuses_unequal_bits():
    spice = (np.array([240.0, 241.0]) * NS, np.array([270.0, 271.0]) * NS)
    with pytest.raises(measure.MeasureError):
        model_delay.compare((spice[0][:1], spice[1][:1]), spice)


def test_main_needs_the_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert model_delay.main() == 1


def test_deck_amplitude(tmp_path):
    assert model_delay.deck_amplitude() == 0.2
    path = tmp_path / "timing.sp"
    path.write_text("title\n.param amp=0.35\n")
    assert model_delay.deck_amplitude(path) == 0.35
    path.write_text("title\n.param amplitude=0.35\n")
    with pytest.raises(model_delay.BenchError):
        model_delay.deck_amplitude(path)


def test_delays_are_written_bit_by_bit(tmp_path):
    model = (np.array([240e-9, 241e-9]), np.array([270e-9, 272e-9]))
    spice = (np.array([238e-9, 239e-9]), np.array([268e-9, 275e-9]))
    path = tmp_path / "delays.csv"
    model_delay.write_delays(path, 1, model, spice)
    lines = path.read_text().splitlines()
    assert lines[0] == "bit,model_rxd_ns,transistor_rxd_ns,model_source_ns,transistor_source_ns"
    assert lines[1] == "1,240.0000,238.0000,270.0000,268.0000"
    assert lines[2] == "2,241.0000,239.0000,272.0000,275.0000"
