"""Tests of the stage1 window record: both windows fitted from one synthetic record."""

import subprocess
import sys
from pathlib import Path

from test_stage1 import write_stage1_data

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "stage1_window.py"


def run(*folders):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, folders)], capture_output=True, text=True)


def test_both_windows_recover_the_planted_leak(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    write_stage1_data(folder / "stage1.dat", a1=0.499, p1=1 - 3e-4, clocks=66)
    result = run(folder)
    assert result.returncode == 0, result.stderr
    (row,) = [line for line in result.stdout.splitlines() if line.startswith("| tt ")]
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    old_leak, new_leak, old_a1, new_a1 = float(cells[1]), float(cells[2]), float(cells[4]), float(cells[5])
    for leak in (old_leak, new_leak):
        assert abs(leak - 3e-4) < 2e-5          # a sign or factor-of-2 slip lands far outside
    assert abs(old_a1 - 0.499) < 1e-4 and abs(new_a1 - 0.499) < 1e-4


def test_refuses_a_short_or_missing_record(tmp_path):
    short = tmp_path / "short"
    short.mkdir()
    write_stage1_data(short / "stage1.dat", clocks=48)   # too short for the 40-clock window
    result = run(short)
    assert result.returncode != 0 and "stage1_window: " in result.stderr
    result = run(tmp_path / "absent")
    assert result.returncode != 0 and "stage1_window: " in result.stderr
