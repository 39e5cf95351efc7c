import shutil
from pathlib import Path

import pytest

import datasheet

# A spec folder as signoff writes it: values.csv and one run folder for each offset sample
SIGNOFF_RUN = Path(__file__).resolve().parent / "cases" / "signoff_offset"

VALUES = """row,where,value,unit,netlist
sample_delay,tt temp=-40,230.0,ns,schematic
sample_delay,tt temp=-40,231.0,ns,schematic
sample_delay,tt temp=125,251.0,ns,schematic
sample_delay,ss_n40C_1v62 temp=-40,295.0,ns,schematic
sample_delay,ss_n40C_1v62 temp=125,320.0,ns,schematic
sample_delay,ff_125C_1v98 temp=-40,176.0,ns,schematic
sample_delay,ff_125C_1v98 temp=125,192.0,ns,schematic
offset,"tt, 3sigma of 30 samples",-4.5,mV,schematic
offset,"tt, 3sigma of 30 samples",4.25,mV,schematic
"""


def test_missing_run_fails(tmp_path):
    print("test_datasheet: a spec folder with no run in it")
    assert datasheet.main(["--spec", str(tmp_path), "--out", str(tmp_path / "datasheet.md")]) == 1
    assert not (tmp_path / "datasheet.md").exists()


def test_sample_delay_plot_from_values(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    out = tmp_path / "delay.png"
    datasheet.plot_sample_delay(tmp_path, out)
    assert out.stat().st_size > 1000


def test_values_of_one_row(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    assert [value for _, value in datasheet.values_of(tmp_path, "offset")] == [-4.5, 4.25]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values_of(tmp_path, "hysteresis")


def test_corner_without_delay_fails(tmp_path):
    (tmp_path / "values.csv").write_text("\n".join(line for line in VALUES.splitlines() if "ff_125C" not in line))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.plot_sample_delay(tmp_path, tmp_path / "delay.png")


def test_temperature_is_read_from_where():
    assert datasheet.temperature_of("ss_n40C_1v62 temp=125") == 125
    assert datasheet.temperature_of("tt temp=-40 order=2") == -40
    with pytest.raises(datasheet.DatasheetError):
        datasheet.temperature_of("tt sample 3")


def test_values_of_signoff_file():
    print("test_datasheet: values.csv as signoff writes it")
    bounds = [value for _, value in datasheet.values_of(SIGNOFF_RUN, "offset")]
    assert bounds == pytest.approx([-4.361101219835042, 4.465346479568376])
    assert len(datasheet.values_of(SIGNOFF_RUN, "hysteresis")) == 3


def test_offset_histogram_plots_every_sample(tmp_path):
    print("test_datasheet: offset histogram from the three sample folders")
    values = datasheet.sample_figures(SIGNOFF_RUN, "offset", "offset_mv")
    assert values == pytest.approx([1.7096273957, -1.098451118, -0.4548083881], abs=1e-9)
    out = tmp_path / "offset.png"
    assert datasheet.plot_offset(SIGNOFF_RUN, out) == 3
    assert out.stat().st_size > 1000


def test_offset_sample_missing_figure_fails(tmp_path):
    print("test_datasheet: a sample log without its figure, and one with it twice")
    spec = tmp_path / "spec"
    shutil.copytree(SIGNOFF_RUN, spec)
    log = spec / "offset" / "tt_sample_2" / "run.log"
    text = log.read_text()
    log.write_text("\n".join(line for line in text.splitlines() if not line.startswith("offset_mv")))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.sample_figures(spec, "offset", "offset_mv")
    log.write_text(text + "offset_mv = 3.0\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.sample_figures(spec, "offset", "offset_mv")
    log.write_text(text.replace("offset_mv = ", "offset_mv = x"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.sample_figures(spec, "offset", "offset_mv")


def test_offset_without_samples_fails(tmp_path):
    (tmp_path / "offset").mkdir()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.sample_figures(tmp_path, "offset", "offset_mv")


def write_timer_samples(spec, place, values):
    for index, value in enumerate(values, start=1):
        folder = spec / "timer" / f"{place}_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"sample_delay_ns = {value + 0.5}\nmean_delay_ns = {value}\n")


def test_timer_spread_at_each_corner_and_temperature(tmp_path):
    print("test_datasheet: timer spread from the sample folders of every corner and temperature end")
    offsets = {"tt": 0.0, "ss_n40C_1v62": 60.0, "ff_125C_1v98": -50.0}
    for corner, shift in offsets.items():
        write_timer_samples(tmp_path, f"{corner}_temp_-40", [230.0 + shift, 234.0 + shift])
        write_timer_samples(tmp_path, f"{corner}_temp_125.0", [250.0 + shift, 251.0 + shift, 252.0 + shift])
    text, count = datasheet.timer_spread(tmp_path)
    lines = text.splitlines()
    assert len(lines) == 2 + 6
    assert lines[2] == "| tt, 1.8 V | -40 °C | 232.0 ns | 2.83 ns | 1.22% | 230.0 to 234.0 ns | 223.5 to 240.5 ns |"
    assert lines[3].startswith("| tt, 1.8 V | 125 °C | 251.0 ns | 1.00 ns | 0.40% | 250.0 to 252.0 ns |")
    assert lines[5].startswith("| ss, 1.62 V | 125 °C | 311.0 ns |")
    assert count == 3


def test_timer_spread_missing_place_fails(tmp_path):
    write_timer_samples(tmp_path, "tt_temp_-40", [230.0, 231.0])
    write_timer_samples(tmp_path, "tt_temp_-400", [100.0, 101.0])
    assert datasheet.sample_figures(tmp_path, "timer", "mean_delay_ns", "tt_temp_-40") == [230.0, 231.0]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.timer_spread(tmp_path)


def test_lock_table_from_the_post_logs(tmp_path):
    print("test_datasheet: the table of both modes, with one point that did not lock")
    (tmp_path / "values.csv").write_text(VALUES)
    figures = {"tt_temp_-40": "lock_bits = 2\nlock_bits = 1\nlock_delay_ns = 250.4\nlock_delay_ns = 251.0\n",
               "tt_temp_125": "lock_bits = 1\nlock_bits = 3\nlock_delay_ns = 251.5\nlock_delay_ns = 250.3\n",
               "ff_125C_1v98_temp_125": "post: not locked at the last of 77 bits (delay 86.7 ns)\n"}
    for name, text in figures.items():
        folder = tmp_path / "lock" / name
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)
    lines = datasheet.lock_table(tmp_path).splitlines()
    assert "| tt, 1.8 V | -40 °C | 230.0 to 231.0 ns | 250.4 to 251.0 ns | 2 |" in lines
    assert "| tt, 1.8 V | 125 °C | 251.0 to 251.0 ns | 250.3 to 251.5 ns | 3 |" in lines
    assert "| ff, 1.98 V | 125 °C | 192.0 to 192.0 ns | no lock in this run (signoff/pending) | none |" in lines
    assert "| ss, 1.62 V | -40 °C | 295.0 to 295.0 ns | no lock in this run (signoff/pending) | none |" in lines


def test_lock_table_needs_the_ratiometric_delay(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES.replace("sample_delay,tt temp=125,251.0,ns,schematic\n", ""))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.lock_table(tmp_path)
