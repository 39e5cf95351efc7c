"""Model parameters from block-run logs and waveforms with known answers."""
import math
from pathlib import Path

import numpy as np
import pytest

import model_params
from funrx import measure
from funrx.bench import BenchError

NS = 1e-9
CASES = Path(__file__).resolve().parent / "cases"


def block_logs():
    return {deck: (CASES / f"{deck}.log").read_text() for deck in model_params.DECKS}


def delayed_step(delay, tau, start=1000 * NS, stop=1100 * NS, step=0.01 * NS):
    """A unit step at start through a dead time and a first-order section."""
    time = np.arange(0, stop, step)
    values = np.where(time > start + delay, 1 - np.exp(-(time - start - delay) / tau), 0.0)
    return time, values


def test_dead_time_fit_recovers_a_known_step():
    print("model_params: fit of a delayed first-order step")
    for delay, tau in ((10 * NS, 3 * NS), (10 * NS, 6 * NS), (4 * NS, 1.5 * NS)):
        time, values = delayed_step(delay, tau)
        t20, t50, t80 = (measure.crossings(time, values, level, 1)[0] for level in (0.2, 0.5, 0.8))
        fitted_delay, fitted_tau = model_params.dead_time_fit(1000 * NS, t20, t50, t80)
        assert fitted_tau == pytest.approx(tau, rel=0.01)
        assert fitted_delay == pytest.approx(delay, abs=0.02 * NS)


def test_dead_time_fit_keeps_the_middle():
    delay, tau = model_params.dead_time_fit(1.0e-6, 1.010e-6, 1.012e-6, 1.014e-6)
    assert delay + math.log(2) * tau == pytest.approx(12 * NS)
    assert tau == pytest.approx(4 * NS / math.log(4))


def test_dead_time_fit_refuses_disorder():
    with pytest.raises(BenchError):
        model_params.dead_time_fit(1.0e-6, 1.012e-6, 1.010e-6, 1.014e-6)
    with pytest.raises(BenchError):
        model_params.dead_time_fit(1.011e-6, 1.010e-6, 1.012e-6, 1.014e-6)


def ramp(top, slope, start, hold=1 * NS, stop=600 * NS, step=0.05 * NS):
    """A ramp that holds top for hold, then follows the line that leaves top at start with slope."""
    time = np.arange(0, stop, step)
    line = top - slope * (time - start)
    return time, np.where(time < hold, top, np.minimum(top, line))


def test_ramp_split_finds_a_known_slope():
    print("model_params: split of a known timer ramp")
    vref = 0.9
    for top, slope, start in ((1.81, 4.0e6, 2 * NS), (1.81, 2.0e6, -3 * NS), (1.62, 3.6e6, 0.0)):
        time, values = ramp(top, slope, start)
        upper = vref + 0.75 * (top - vref)
        lower = vref + 0.25 * (top - vref)
        upper_at, lower_at, cross_at = (measure.crossings(time, values, level, -1)[0] for level in (upper, lower, vref))
        found_slope, discharge, found_start = model_params.ramp_split(top, vref, upper, lower, upper_at, lower_at,
                                                                      cross_at)
        assert found_slope == pytest.approx(slope, rel=1e-3)
        assert discharge == pytest.approx((top - vref) / slope, rel=1e-3)
        assert found_start == pytest.approx(start, abs=0.05 * NS)


def test_ramp_split_refuses_disorder():
    with pytest.raises(BenchError):
        model_params.ramp_split(1.8, 0.9, 1.1, 1.5, 50 * NS, 160 * NS, 220 * NS)
    with pytest.raises(BenchError):
        model_params.ramp_split(1.8, 0.9, 1.5, 1.1, 160 * NS, 50 * NS, 220 * NS)


def test_parameters_from_the_block_logs():
    print("model_params: parameters from the block runs at tt")
    values = model_params.parameters(block_logs(), 1.8)
    assert set(values) == set(model_params.NAMES)
    assert values["vdd_v"] == 1.8
    assert values["cable_tau_s"] == pytest.approx(3.925 * NS / math.log(4))
    assert values["cable_delay_s"] == pytest.approx(11.829 * NS - math.log(2) * values["cable_tau_s"])
    assert values["amp_slew_vps"] == pytest.approx(3.8920105843e7)
    assert values["slicer_delay_rise_s"] == pytest.approx(1.750948e-08)
    slope = (1.5858085750 - 1.1289090583) / (1.6347733333e-07 - 5.1142666667e-08)
    assert values["timer_discharge_s"] == pytest.approx((1.8142583333 - 0.9004593) / slope)
    assert values["timer_start_s"] == pytest.approx(2.2009266667e-07 - values["timer_discharge_s"])
    total = sum(values[name] for name in ("edge_delay_s", "edge_width_s", "timer_start_s", "timer_discharge_s",
                                          "timer_compare_s"))
    assert total == pytest.approx(237.88 * NS, abs=0.01 * NS)


def test_parameters_refuse_a_missing_or_odd_figure():
    logs = block_logs()
    with pytest.raises(BenchError):
        model_params.parameters({deck: log for deck, log in logs.items() if deck != "model_timer"}, 1.8)
    cases = [
        ("model_slicer", "slicer_delay_fall_s = 1.5200000000e-08", "slicer_delay_fall_s failed"),
        ("model_amp", "amp_bw_hz = 2.7980810000e+07", "amp_bw_hz = nan"),
        ("model_amp", "poly_noise_ratio = 9.9999953465e-01", "poly_noise_ratio = 0.000000e+00"),
        ("model_slicer", "slicer_rise_v = -2.599114000e-03", "slicer_rise_v = 3e-03"),
        ("model_cable", "probe_t20_s = 1.0102280000e-06", "probe_t20_s = 1.013e-06"),
        ("model_timer", "edge_width_s = 6.6630000000e-09", "edge_width_s = -6.6630000000e-09"),
    ]
    for deck, line, replacement in cases:
        assert line in logs[deck]
        changed = dict(logs, **{deck: logs[deck].replace(line, replacement)})
        with pytest.raises(BenchError):
            model_params.parameters(changed, 1.8)


def test_parameter_file_round_trip(tmp_path):
    values = model_params.parameters(block_logs(), 1.8)
    path = tmp_path / "model.params"
    model_params.write_parameters(path, values, "tt (tt, 1.8 V, 27 C)")
    first = path.read_text().splitlines()[0]
    assert first.startswith("#") and "tt" in first and "python/model_params.py" in first
    assert model_params.read_parameters(path) == pytest.approx(values, rel=1e-8)


def test_parameter_file_refuses_garbled_lines(tmp_path):
    path = tmp_path / "model.params"
    model_params.write_parameters(path, model_params.parameters(block_logs(), 1.8), "tt")
    good = path.read_text()
    for bad in (good.replace("amp_gain 1.518221", "amp_gain 1.518221 2"),
                good.replace("amp_gain 1.518221", "amp_gain one"),
                good.replace("amp_gain 1.518221", "amp_gain nan"),
                good.replace("amp_gain 1.518221", "amp_gains 1.518221"),
                good.replace("amp_gain 1.518221\n", ""),
                good + "amp_gain 1.5\n"):
        assert bad != good
        path.write_text(bad)
        with pytest.raises(BenchError):
            model_params.read_parameters(path)
    with pytest.raises(BenchError):
        model_params.read_parameters(tmp_path / "none.params")


def test_slopes_file(tmp_path):
    model_params.write_slopes(tmp_path, (CASES / "model_cable.log").read_text())
    text = (tmp_path / "model_slopes.spice").read_text()
    assert text == ".param aout_rise_vps=2.17458e+07 aout_fall_vps=2.15272e+07\n"
    with pytest.raises(BenchError):
        model_params.write_slopes(tmp_path, "aout_rise_vps = 2e7\naout_fall_vps = -2e7\n")
    with pytest.raises(BenchError):
        model_params.write_slopes(tmp_path, "aout_rise_vps = 2e7\n")


def test_main_needs_the_environment(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert model_params.main(["model_params.py", str(tmp_path / "model.params")]) == 1
    assert model_params.main(["model_params.py"]) == 2
    assert model_params.main(["model_params.py", "--lock"]) == 2
    assert model_params.main(["model_params.py", "--lock", str(tmp_path / "model.params")]) == 1
    assert not (tmp_path / "model.params").exists()


def lock_log():
    return (CASES / "lock_block.log").read_text()


def test_lock_parameters_from_the_example_log():
    print("model_params: loop parameters from the example lock_block log")
    values = model_params.lock_parameters(lock_log())
    assert set(values) == set(model_params.LOCK_NAMES)
    assert values["lock_gain"] == pytest.approx(0.33)
    assert values["lock_offset_s"] == pytest.approx(1.2 * NS)
    assert values["timeout_ratio"] == pytest.approx(1010.0 / 251.2)


def test_lock_timeout_takes_the_mean_delay():
    log = lock_log().replace("lock_delay_ns = 251.20\n", "lock_delay_ns = 200.0\nlock_delay_ns = 300.0\n"
                                                          "lock_delay_ns = 253.0\n")
    assert model_params.lock_parameters(log)["timeout_ratio"] == pytest.approx(1010.0 / 251.0)
    # the two steps are weighed alike, whatever their order
    swapped = lock_log().replace("lock_k = 0.310\nlock_k = 0.350", "lock_k = 0.350\nlock_k = 0.310")
    assert model_params.lock_parameters(swapped)["lock_gain"] == pytest.approx(0.33)


def test_lock_parameters_refuse_a_missing_or_odd_figure():
    good = lock_log()
    for bad in (good.replace("lock_k = 0.350\n", ""),
                good + "lock_k = 0.4\n",
                good.replace("lock_k = 0.350", "lock_k = 2.5"),
                good.replace("lock_k = 0.350", "lock_k = -0.1"),
                good.replace("lock_k = 0.350", "lock_k = nan"),
                good.replace("lock_k = 0.350", "lock_k = failed"),
                good.replace("lock_offset_ns = 1.20\n", ""),
                good.replace("lock_delay_ns = 251.20\n", ""),
                good.replace("lock_delay_ns = 251.20", "lock_delay_ns = -251.20"),
                good.replace("timeout_ns = 1010.0\n", ""),
                good.replace("timeout_ns = 1010.0", "timeout_ns = 0"),
                ""):
        assert bad != good
        with pytest.raises(BenchError):
            model_params.lock_parameters(bad)


def test_parameter_file_with_the_loop(tmp_path):
    values = model_params.parameters(block_logs(), 1.8)
    values.update(model_params.lock_parameters(lock_log()))
    path = tmp_path / "model.params"
    model_params.write_parameters(path, values, "tt")
    assert model_params.read_parameters(path) == pytest.approx(values, rel=1e-8)
    # the loop's parameters come all together or not at all
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("timeout_ratio")))
    with pytest.raises(BenchError):
        model_params.read_parameters(path)


def test_lock_block_runs_only_when_asked(monkeypatch, tmp_path):
    print("model_params: block runs with and without the loop")
    logs = dict(block_logs(), lock_block=lock_log())
    decks = []

    def fake_run(name, folder, header, netlist):
        decks.append(name)
        return logs[name]

    monkeypatch.setattr(model_params, "run_deck", fake_run)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "netlist.spice"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)
    values = model_params.generate(tmp_path / "plain.params")
    assert "lock_block" not in decks and not set(model_params.LOCK_NAMES) & set(values)
    decks.clear()
    values = model_params.generate(tmp_path / "lock.params", lock=True)
    assert "lock_block" in decks and values["lock_gain"] == pytest.approx(0.33)
    assert model_params.read_parameters(tmp_path / "lock.params")["timeout_ratio"] == pytest.approx(1010.0 / 251.2)
