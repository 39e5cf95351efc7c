"""The offset bench reads a known shift of the amplifier's input by the in-band gain."""
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests/cases/offset_shift.patch"
SHIFT_MV = 5.0 / 1.5


def copy_project(target):
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    for name in files.split():
        destination = target / name
        destination.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, destination)
    # Take the working copy of the files the test needs, committed or not
    for folder in ("circuits", "benches", "signoff"):
        shutil.copytree(ROOT / folder, target / folder, dirs_exist_ok=True)

    # Take the drawn core, which the benches simulate extracted
    layout = ROOT / "build/layout"
    assert (layout / "rx_amp.gds").is_file(), "run make layout first"
    shutil.copytree(layout, target / "build/layout")


def offset_mv(project):
    result = subprocess.run(["signoff", "sim", "signoff/funrx.toml", "offset", "--corner", "tt", "--samples", "0",
                             "--out", str(project / "build/offset")],
                            cwd=project, capture_output=True, text=True, timeout=900)
    print(result.stdout[-2000:])
    match = re.search(r"offset_mv=(-?[0-9.eE+-]+)", result.stdout)
    assert result.returncode == 0 and match, f"offset bench did not run:\n{result.stdout}\n{result.stderr}"
    return float(match.group(1))


def test_offset_reads_amplifier_shift(tmp_path):
    assert shutil.which("signoff"), "signoff is not installed"
    plain, shifted = tmp_path / "plain", tmp_path / "shifted"
    copy_project(plain)
    copy_project(shifted)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=shifted, check=True)
    with ThreadPoolExecutor(2) as pool:
        nominal, moved = pool.map(offset_mv, [plain, shifted])
    print(f"offset: {nominal:.3f} mV plain, {moved:.3f} mV with 5 mV at the amplifier")
    assert moved - nominal == pytest.approx(SHIFT_MV, abs=0.25)
