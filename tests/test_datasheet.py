import pytest

import datasheet

VALUES = """row,where,value,unit,netlist
sample_delay,tt temp=-40,230.0,ns,schematic
sample_delay,tt temp=-40,231.0,ns,schematic
sample_delay,tt temp=125,251.0,ns,schematic
sample_delay,ss_n40C_1v62 temp=-40,295.0,ns,schematic
sample_delay,ss_n40C_1v62 temp=125,320.0,ns,schematic
sample_delay,ff_125C_1v98 temp=-40,176.0,ns,schematic
sample_delay,ff_125C_1v98 temp=125,192.0,ns,schematic
offset,tt sample 1,-1.0,mV,schematic
offset,tt sample 2,2.0,mV,schematic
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
    assert [value for _, value in datasheet.values_of(tmp_path, "offset")] == [-1.0, 2.0]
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
