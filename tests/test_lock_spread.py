"""Locked delays of lock_block's mismatch samples."""
import pytest

import lock_spread
from crossed import CrossedError


def write_sample(root, sample, values):
    folder = root / "spec" / "lock_block" / f"ss_n40C_1v62_temp_125_sample_{sample}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("".join(f"lock_delay_ns = {value}\n" for value in values) + "idd_ua = 90\n")


def test_every_locked_bit_of_every_sample_is_read(tmp_path):
    write_sample(tmp_path, 1, [250.5, 250.7])
    write_sample(tmp_path, 2, [249.0])
    assert lock_spread.sample_delays(tmp_path) == {1: [250.5, 250.7], 2: [249.0]}


def test_a_missing_sample_or_figure_fails(tmp_path):
    write_sample(tmp_path, 1, [250.0])
    write_sample(tmp_path, 3, [250.0])
    with pytest.raises(CrossedError):
        lock_spread.sample_delays(tmp_path)
    write_sample(tmp_path, 2, [])
    with pytest.raises(CrossedError):
        lock_spread.sample_delays(tmp_path)
    with pytest.raises(CrossedError):
        lock_spread.sample_delays(tmp_path / "nothing")
