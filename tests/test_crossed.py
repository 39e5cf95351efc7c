"""Timer statistics of the crossed-corner record from run folders with known figures."""
import math

import pytest

import crossed


def write_samples(spec, figures, bench="timer", point="ff_rchigh_125C_1v98_temp_125"):
    for sample, text in figures.items():
        folder = spec / bench / f"{point}_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"sample_delay_ns = 1.0000000000e+02\n{text}\nNote: done\n")
    return spec


def test_statistics_known_answer():
    values = [100.0, 104.0, 102.0, 98.0, 96.0]
    for order in (values, values[::-1]):
        figures = crossed.statistics(order)
        print(f"crossed test: {order} give {figures}")
        assert figures["samples"] == 5
        assert figures["mean"] == pytest.approx(100.0, rel=1e-12)
        assert figures["sigma"] == pytest.approx(math.sqrt(10.0), rel=1e-12)
        assert figures["least"] == 96.0
        assert figures["greatest"] == 104.0
        assert figures["low"] == pytest.approx(100.0 - 3 * math.sqrt(10.0), rel=1e-12)
        assert figures["high"] == pytest.approx(100.0 + 3 * math.sqrt(10.0), rel=1e-12)


def test_statistics_needs_two_samples():
    with pytest.raises(crossed.CrossedError):
        crossed.statistics([250.0])


def test_sample_figures_read_every_sample(tmp_path):
    spec = write_samples(tmp_path, {1: "mean_delay_ns = 3.2000000000e+02", 2: "mean_delay_ns = 318.5",
                                    10: "mean_delay_ns = 3.3e2", 3: "mean_delay_ns = 321.25",
                                    4: "mean_delay_ns = 319", 5: "mean_delay_ns = 322", 6: "mean_delay_ns = 317",
                                    7: "mean_delay_ns = 316", 8: "mean_delay_ns = 315", 9: "mean_delay_ns = 314"})
    values = crossed.sample_figures(spec)
    print(f"crossed test: read {values}")
    assert values[1] == 320.0
    assert values[2] == 318.5
    assert values[10] == 330.0
    assert sorted(values) == list(range(1, 11))


@pytest.mark.parametrize("text", ["", "mean_delay_ns = nan", "mean_delay_ns = 3.2e+0x",
                                  "mean_delay_ns = 320\nmean_delay_ns = 321"])
def test_sample_figures_reject_a_bad_log(tmp_path, text):
    spec = write_samples(tmp_path, {1: "mean_delay_ns = 320", 2: text})
    with pytest.raises(crossed.CrossedError) as error:
        crossed.sample_figures(spec)
    print(f"crossed test: {text!r} refused: {error.value}")


def test_sample_figures_reject_a_missing_sample(tmp_path):
    spec = write_samples(tmp_path, {1: "mean_delay_ns = 320", 3: "mean_delay_ns = 321"})
    with pytest.raises(crossed.CrossedError, match=r"samples \[2\]"):
        crossed.sample_figures(spec)


def test_sample_figures_reject_a_missing_log_or_run(tmp_path):
    with pytest.raises(crossed.CrossedError):
        crossed.sample_figures(tmp_path)
    spec = write_samples(tmp_path, {1: "mean_delay_ns = 320"})
    (spec / "timer" / "ff_rchigh_125C_1v98_temp_125_sample_1" / "run.log").unlink()
    with pytest.raises(crossed.CrossedError, match="missing"):
        crossed.sample_figures(spec)
