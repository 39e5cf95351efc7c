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
    assert netlists["amp_phase_margin"] == {"extracted"}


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


def test_samples_at_both_temperature_ends(tmp_path):
    print("test_results_table: mismatch samples and their sigma kept apart by temperature")
    values = write(tmp_path / "values.csv", [
        "timer_sample_delay,tt temp=125 sample 2,254.6,ns,schematic",
        "timer_sample_delay,tt temp=-40 sample 1,231.3,ns,schematic",
        "timer_sample_delay,tt temp=-40 sample 1,232.1,ns,schematic",
        "timer_sample_delay,tt temp=-40 sample 2,229.9,ns,schematic",
        "timer_sample_delay,tt temp=125 sample 1,253.5,ns,schematic",
        'timer_sample_sigma,"tt temp=125, sigma/mean of 2 samples",0.0018,,schematic',
        'timer_sample_sigma,"tt temp=-40, sigma/mean of 2 samples",0.0025,,schematic',
    ])
    figures, _ = results_table.read_values(values)
    assert results_table.cell(figures["timer_sample_delay"], "tt") == \
        "229.9 to 232.1 (2 samples) at -40 °C / 253.5 to 254.6 (2 samples) at 125 °C"
    assert results_table.cell(figures["timer_sample_sigma"], "tt") == \
        "0.0025 (sigma/mean) at -40 °C / 0.0018 (sigma/mean) at 125 °C"
    assert results_table.cell(figures["timer_sample_delay"], "ss_n40C_1v62") == ""


def test_unknown_corner_and_empty_file_fail(tmp_path):
    with pytest.raises(ValueError):
        results_table.read_values(write(tmp_path / "a.csv", ["offset,nokit_corner temp=27,1.0,mV,layout"]))
    with pytest.raises(ValueError):
        results_table.read_values(write(tmp_path / "b.csv", []))


def test_core_extracted_from_run_folders(tmp_path):
    def run(bench, corner, text):
        folder = tmp_path / bench / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(text)

    run("amp_loop", "tt", "* rx_amp, extracted by Magic\n.subckt rx_amp vdd\n.ends\n.subckt rx_ref vdd\n.ends\n")
    run("mixed", "tt", "* rx_amp, extracted by Magic\n.subckt rx_amp vdd\n.ends\n")
    run("mixed", "ss", "* rx_amp\n.subckt rx_amp vdd\n.ends\n")
    run("bias_loop", "tt", "* rx_ref\n.subckt rx_ref vdd\n.ends\n")
    run("rtl_logic", "tt", "* The cells of bench rtl_logic\n")
    assert results_table.core_extracted(tmp_path, "amp_loop") is True
    assert results_table.core_extracted(tmp_path, "mixed") is False
    assert results_table.core_extracted(tmp_path, "bias_loop") is False
    assert results_table.core_extracted(tmp_path, "rtl_logic") is None
    assert results_table.core_extracted(tmp_path, "missing") is None
