"""README results table from a values file with known figures."""
import pytest

import results_table

HEADER = "row,where,value,unit,netlist\n"


def write(path, lines):
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_cells_per_corner_and_temperature(tmp_path):
    values = write(tmp_path / "values.csv", [
        "sample_delay,tt temp=-40,232.0,ns,schematic",
        "sample_delay,tt temp=-40,230.0,ns,schematic",
        "sample_delay,tt temp=125,254.0,ns,schematic",
        "sample_delay,ss_n40C_1v62 temp=125,321.0,ns,schematic",
        "amp_phase_margin,ff_125C_1v98 temp=-40,64.6,deg,layout",
    ])
    figures, netlists = results_table.read_values(values)
    assert results_table.cell(figures["sample_delay"], "tt") == "230 to 232 at -40 °C / 254 at 125 °C"
    assert results_table.cell(figures["sample_delay"], "ss_n40C_1v62") == "321"
    assert results_table.cell(figures["sample_delay"], "ff_125C_1v98") == ""
    assert netlists["amp_phase_margin"] == {"extracted core"}


def test_samples_and_three_sigma(tmp_path):
    values = write(tmp_path / "values.csv", [
        'offset,"tt, 3sigma of 30 samples",-6.5,mV,layout',
        'offset,"tt, 3sigma of 30 samples",7.1,mV,layout',
        "hysteresis,tt sample 1,2.5,mV,layout",
        "hysteresis,tt sample 2,5.2,mV,layout",
    ])
    figures, _ = results_table.read_values(values)
    assert results_table.cell(figures["offset"], "tt") == "-6.5 to 7.1 (mean ± 3 sigma)"
    assert results_table.cell(figures["hysteresis"], "tt") == "2.5 to 5.2 (2 samples)"


def test_unknown_corner_and_empty_file_fail(tmp_path):
    with pytest.raises(ValueError):
        results_table.read_values(write(tmp_path / "a.csv", ["offset,nokit_corner temp=27,1.0,mV,layout"]))
    with pytest.raises(ValueError):
        results_table.read_values(write(tmp_path / "b.csv", []))
