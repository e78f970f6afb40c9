import numpy as np
import pytest

from jurma import dc_code
from jurma.bitstream import BitstreamError
from jurma.ideal import modulate

CLOCKS = 336
STEPS = 8       # grid points a clock, as the bench writes them
VDD = 1.8


def write_bench_data(path, level, phi1_garbage=False, vcmi=0.2):
    y1, y2 = modulate(np.full(CLOCKS, level))
    time = np.arange(-dc_code.START / dc_code.PERIOD * STEPS, CLOCKS * STEPS) * dc_code.PERIOD / STEPS
    time += dc_code.START
    clock = np.floor((time - dc_code.START) / dc_code.PERIOD).astype(int)
    phase = (time - dc_code.START) / dc_code.PERIOD - clock
    valid = clock >= 0
    bits1 = np.where(valid, y1[np.clip(clock, 0, CLOCKS - 1)], -1)
    bits2 = np.where(valid, y2[np.clip(clock, 0, CLOCKS - 1)], -1)
    if phi1_garbage:
        # outputs inverted during early PHI1, before the comparators have decided
        early = phase < 0.2
        bits1 = np.where(early, -bits1, bits1)
        bits2 = np.where(early, -bits2, bits2)
    with open(path, "w") as handle:
        handle.write(" time v(y1) v(y2) v(xmod.vcmi) v(vdda)\n")
        for t, b1, b2 in zip(time, bits1, bits2):
            handle.write(f" {t:.10e} {VDD * (b1 > 0):.6e} {VDD * (b2 > 0):.6e} {vcmi:.6e} {VDD:.6e}\n")
    return path


@pytest.mark.parametrize("level", [-0.5, 0.0, 0.5])
def test_known_levels(tmp_path, level):
    figures = dc_code.measure(write_bench_data(tmp_path / "mod_dc.dat", level), level)
    assert figures["error_pct"] == pytest.approx(0, abs=0.2)


def test_wrong_level_shows_as_error(tmp_path):
    data = write_bench_data(tmp_path / "mod_dc.dat", 0.5)
    assert dc_code.measure(data, 0.25)["error_pct"] == pytest.approx(25, abs=0.2)


def test_samples_on_phi2_not_phi1(tmp_path):
    data = write_bench_data(tmp_path / "mod_dc.dat", 0.5, phi1_garbage=True)
    assert dc_code.measure(data, 0.5)["error_pct"] == pytest.approx(0, abs=0.2)


def test_missing_file(tmp_path):
    with pytest.raises(BitstreamError, match="no such bitstream file"):
        dc_code.measure(tmp_path / "absent.dat", 0.0)


def test_garbled_file(tmp_path):
    data = write_bench_data(tmp_path / "mod_dc.dat", 0.0)
    lines = data.read_text().splitlines()
    lines[500] = " 1.0e-05 nan? 1.8"
    data.write_text("\n".join(lines) + "\n")
    with pytest.raises(BitstreamError, match="columns"):
        dc_code.measure(data, 0.0)


def test_short_file(tmp_path):
    data = write_bench_data(tmp_path / "mod_dc.dat", 0.0)
    lines = data.read_text().splitlines()
    data.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(BitstreamError, match="ends at"):
        dc_code.measure(data, 0.0)


def test_mid_rail_bit_is_refused(tmp_path):
    data = write_bench_data(tmp_path / "mod_dc.dat", 0.0)
    lines = data.read_text().splitlines()
    row = 1 + int((dc_code.START / dc_code.PERIOD + 100.5) * STEPS)
    fields = lines[row].split()
    fields[1] = "0.9"
    lines[row] = " " + " ".join(fields)
    data.write_text("\n".join(lines) + "\n")
    with pytest.raises(BitstreamError, match="not a logic level"):
        dc_code.measure(data, 0.0)


def test_main_without_level_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_LEVEL", raising=False)
    with pytest.raises(SystemExit, match="no input level"):
        dc_code.main(["--data", str(tmp_path / "mod_dc.dat")])


def test_settle_clock_known_answer():
    samples = np.array([0.5, 0.3, 0.21, 0.199, 0.203, 0.2, 0.2])
    assert dc_code.settle_clock(samples, 0.2) == 3


def test_settle_clock_refuses_a_node_that_never_settles():
    with pytest.raises(BitstreamError, match="never settles"):
        dc_code.settle_clock(np.array([0.2, 0.2, 0.3]), 0.2)


def test_first_active_clock_after_a_stuck_start():
    bits = np.array([-1] * 20 + [1, -1] * 20)
    assert dc_code.first_active_clock(bits) == 20
    with pytest.raises(BitstreamError, match="holds one value"):
        dc_code.first_active_clock(np.array([1, -1] * 20 + [1] * 20))
