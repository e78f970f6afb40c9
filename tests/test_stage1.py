import re
from pathlib import Path

import numpy as np
import pytest

from jurma import stage1, stage_fit
from jurma.bitstream import BitstreamError

ROOT = Path(__file__).resolve().parents[1]
STEPS = 16
VDD = 1.8


def write_stage1_data(path, a1=0.5, p1=1.0, alternating=0.0, offset=0.0, level=stage1.LEVEL,
                      clocks=stage1.FIRST + stage1.COUNT + 2, chop_column=True):
    """Waveforms on the bench's grid: V1 moves in PHI2, y1 is decided as PHI1 rises and the chopper
    changes state as PHI1 falls."""
    v1 = np.zeros(clocks + 1)
    y1 = np.zeros(clocks + 1)
    chop = np.array([1.0 if n % 2 == 0 else -1.0 for n in range(clocks + 1)])
    for n in range(clocks + 1):
        y1[n] = 1.0 if v1[n] >= 0 else -1.0
        if n < clocks:
            v1[n + 1] = p1 * v1[n] + a1 * (level - y1[n]) + alternating * chop[n] + offset
    period, start = stage_fit.PERIOD, stage_fit.START
    time = start + np.arange(-int(round(start / period * STEPS)), clocks * STEPS) * period / STEPS
    clock = np.floor((time - start) / period + 1e-9).astype(int)
    phase = (time - start) / period - clock
    index = np.clip(clock, 0, clocks - 1)
    state = np.where(phase >= 0.5, v1[index + 1], v1[index])
    bits = np.where(phase >= 0.05, y1[index], y1[np.maximum(index - 1, 0)])
    chopper = np.where(phase >= 0.49, chop[index], chop[np.maximum(index - 1, 0)])
    names = " time v(y1) v(vdda) v(xmod.v1p) v(xmod.v1n)" + (" v(xmod.ch)" if chop_column else "")
    with open(path, "w") as handle:
        handle.write(names + "\n")
        for t, b, s, c in zip(time, bits, state, chopper):
            row = f" {t:.10e} {VDD * (b > 0):.6e} {VDD:.6e} {0.9 + 0.4 * s:.6e} {0.9 - 0.4 * s:.6e}"
            handle.write(row + (f" {VDD * (c > 0):.6e}" if chop_column else "") + "\n")
    return path


def test_known_answer(tmp_path):
    data = write_stage1_data(tmp_path / "stage1.dat", a1=0.495, p1=1.0004, alternating=-0.002)
    result = stage1.measure(data)
    assert result["a1"] == pytest.approx(0.495, abs=1e-5)
    assert result["leak1"] == pytest.approx(-4e-4, abs=1e-5)
    assert result["alternating1"] == pytest.approx(-0.002, abs=1e-5)


def test_offset_shows_as_dc_error(tmp_path):
    data = write_stage1_data(tmp_path / "stage1.dat", offset=0.001)
    assert stage1.measure(data)["fit_error_pct"] == pytest.approx(0.2, abs=1e-3)


def test_wrong_level_shows_as_dc_error(tmp_path):
    data = write_stage1_data(tmp_path / "stage1.dat", level=0.51)
    assert stage1.measure(data)["fit_error_pct"] == pytest.approx(-2.0, abs=1e-3)


def test_deck_level_is_the_fit_level():
    deck = (ROOT / "benches" / "stage1.sp").read_text()
    assert float(re.search(r"^\.param level = ([-\d.]+)", deck, re.M).group(1)) == stage1.LEVEL


def test_main_prints_every_figure(tmp_path, capsys):
    stage1.main(["--data", str(write_stage1_data(tmp_path / "stage1.dat"))])
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == list(stage1.FIGURES)


def test_missing_file(tmp_path):
    with pytest.raises(SystemExit, match="no such bitstream file"):
        stage1.main(["--data", str(tmp_path / "absent.dat")])


def test_missing_chopper_column(tmp_path):
    data = write_stage1_data(tmp_path / "stage1.dat", chop_column=False)
    with pytest.raises(BitstreamError, match="no column v\\(xmod.ch\\)"):
        stage1.measure(data)


def test_short_record(tmp_path):
    data = write_stage1_data(tmp_path / "stage1.dat", clocks=stage1.FIRST + 30)
    with pytest.raises(SystemExit, match="ends at"):
        stage1.main(["--data", str(data)])
