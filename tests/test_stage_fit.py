import importlib.util
from pathlib import Path

import numpy as np
import pytest

from jurma import stage_fit
from jurma.combiner import trim_gain
from jurma.stage_fit import CollinearError, FitError, code_for_gain, fit

ROOT = Path(__file__).resolve().parents[1]
STEPS = 16      # grid points a clock, as the benches write them
VDD = 1.8


def stages(level, clocks=120, a1=0.5, kv=0.5, ky=0.25, kd=0.25, p1=1.0, p2=1.0, b2=0.0, rail=None):
    """v1[n], v2[n], y1[n], y2[n] of the stage equations, for clocks + 1 states."""
    v1 = np.zeros(clocks + 1)
    v2 = np.zeros(clocks + 1)
    y1 = np.zeros(clocks + 1)
    y2 = np.zeros(clocks + 1)
    for n in range(clocks + 1):
        y1[n] = 1.0 if v1[n] >= 0 else -1.0
        y2[n] = 1.0 if v2[n] >= 0 else -1.0
        if n == clocks:
            break
        v1[n + 1] = p1 * v1[n] + a1 * (level - y1[n])
        v2[n + 1] = p2 * v2[n] + kv * v1[n] - ky * y1[n] - kd * y2[n] + b2
        if rail is not None:
            v2[n + 1] = np.clip(v2[n + 1], -rail, rail)
    return v1, v2, y1, y2


def settled(record, first=40):
    return [values[first:] for values in record]


def nearest_code(gain):
    return min(range(32), key=lambda code: abs(trim_gain(code) - gain))


# KNOWN ANSWERS

def test_nominal_weights():
    result = fit(*settled(stages(0.3)))
    assert result["a1"] == pytest.approx(0.5, abs=1e-9)
    assert result["stage2_kv"] == pytest.approx(0.5, abs=1e-9)
    assert result["stage2_ky"] == pytest.approx(0.25, abs=1e-9)
    assert result["stage2_kd"] == pytest.approx(0.25, abs=1e-9)
    assert result["coefficient"] == pytest.approx(1.0, abs=1e-9)
    assert result["code_inverse"] in (15, 16)       # 1.000 lies halfway between them
    assert result["residual1"] < 1e-9
    assert result["residual2"] < 1e-9


def test_leaky_stages_with_other_weights():
    record = stages(0.3, a1=0.52, kv=0.47, ky=0.27, kd=0.23, p1=0.995, p2=0.99, b2=0.004)
    result = fit(*settled(record))
    assert result["a1"] == pytest.approx(0.52, abs=1e-6)
    assert result["leak1"] == pytest.approx(0.005, abs=1e-6)
    assert result["stage2_kv"] == pytest.approx(0.47, abs=1e-6)
    assert result["stage2_ky"] == pytest.approx(0.27, abs=1e-6)
    assert result["stage2_kd"] == pytest.approx(0.23, abs=1e-6)
    assert result["leak2"] == pytest.approx(0.01, abs=1e-6)
    assert result["coefficient"] == pytest.approx(0.52 * 0.47 / 0.23, rel=1e-6)
    assert result["weight_ratio"] == pytest.approx(0.27 / 0.23, rel=1e-6)
    assert result["code_inverse"] == nearest_code(0.23 / (0.52 * 0.47)) == 6


def test_halved_kd_moves_the_code_out_of_range():
    result = fit(*settled(stages(0.3, kd=0.125)))
    assert result["coefficient"] == pytest.approx(2.0, rel=1e-6)
    assert result["code_inverse"] < -60


def test_given_a1_is_used_for_the_coefficient():
    record = stages(0.3, a1=0.5, kv=0.5)
    result = fit(*settled(record), a1=0.4)
    assert result["a1"] == 0.4
    assert result["coefficient"] == pytest.approx(0.4 * 0.5 / 0.25, rel=1e-6)


@pytest.mark.parametrize("level", [-0.5, 0.5, 1 / 256])
def test_levels_that_stage_1_can_be_fitted_at(level):
    result = fit(*settled(stages(level, clocks=300)))
    assert result["stage2_kv"] == pytest.approx(0.5, abs=1e-6)


def chopped_stage1(level, clocks=200, a1=0.5, p1=1.0, alternating=0.0, offset=0.0):
    """v1[n], y1[n] and the chopper state of stage 1 with a chopped offset step."""
    chop = np.array([1.0 if n % 2 == 0 else -1.0 for n in range(clocks + 1)])
    v1 = np.zeros(clocks + 1)
    y1 = np.zeros(clocks + 1)
    for n in range(clocks + 1):
        y1[n] = 1.0 if v1[n] >= 0 else -1.0
        if n < clocks:
            v1[n + 1] = p1 * v1[n] + a1 * (level - y1[n]) + alternating * chop[n] + offset
    return v1[40:], y1[40:], chop[40:]


def test_alternating_term_is_recovered_beside_a1_and_leak():
    v1, y1, chop = chopped_stage1(0.53, a1=0.503, p1=0.9996, alternating=0.004)
    result = stage_fit.fit_stage1(v1, y1, chop)
    assert result["a1"] == pytest.approx(0.503, abs=1e-6)
    assert result["leak1"] == pytest.approx(4e-4, abs=1e-6)
    assert result["alternating1"] == pytest.approx(0.004, abs=1e-6)
    assert result["residual1"] < 1e-9
    # the same record without the chopper's state leaves the step in the residual
    blind = stage_fit.fit_stage1(v1, y1)
    assert blind["residual1"] > 1e-3


def test_anti_leak_keeps_its_sign():
    v1, y1, chop = chopped_stage1(0.53, p1=1.002)
    assert stage_fit.fit_stage1(v1, y1, chop)["leak1"] == pytest.approx(-2e-3, abs=1e-6)


def test_mean_y1_gives_the_dc_error_of_an_offset():
    # an offset step of 0.001 FS a clock moves the mean of y1 by 0.001 / a1
    v1, y1, chop = chopped_stage1(0.53, a1=0.5, offset=0.001)
    result = stage_fit.fit_stage1(v1, y1, chop)
    assert result["mean_y1"] - 0.53 == pytest.approx(0.002, abs=1e-6)


def test_mean_y1_with_leak_matches_a_long_record():
    v1, y1, chop = chopped_stage1(0.53, clocks=20000, p1=0.998, offset=0.001, alternating=0.003)
    result = stage_fit.fit_stage1(v1[:200], y1[:200], chop[:200])
    assert result["mean_y1"] == pytest.approx(np.mean(y1), abs=2e-4)
    assert abs(result["mean_y1"] - 0.532) > 1e-3


def test_stuck_chopper_is_refused():
    v1, y1, _ = chopped_stage1(0.53)
    with pytest.raises(CollinearError, match="chop is collinear"):
        stage_fit.fit_stage1(v1, y1, np.ones(len(v1)))


def test_chopper_state_of_other_length_is_refused():
    v1, y1, chop = chopped_stage1(0.53)
    with pytest.raises(FitError, match="different numbers"):
        stage_fit.fit_stage1(v1, y1, chop[:-1])


# FAULTS

def test_swapped_y1_sign_shows_in_the_ratio():
    result = fit(*settled(stages(0.3, ky=-0.25)))
    assert result["weight_ratio"] == pytest.approx(-1.0, abs=1e-6)


def test_swapped_y1_sign_rails_stage_2_at_the_bench_level():
    result = fit(*settled(stages(stage_fit.BENCH_LEVEL, ky=-0.25, rail=1.0)))
    assert result["y2_stuck"]
    assert result["code_inverse"] < -100


def test_swapped_v1_sign_gives_a_negative_code():
    result = fit(*settled(stages(0.3, kv=-0.5)))
    assert result["coefficient"] == pytest.approx(-1.0, rel=1e-6)
    assert result["code_inverse"] < -200


def test_stuck_y2_gives_a_code_far_below_range():
    v1, v2, y1, y2 = settled(stages(0.3))
    railed = np.full(len(v2), 0.9)
    result = fit(v1, railed, y1, np.ones(len(y2)))
    assert result["stage2_kd"] == 0
    assert result["coefficient"] is None
    assert result["weight_ratio"] is None
    assert result["code_inverse"] == -140
    lines = stage_fit.printed(result)
    assert "code_inverse = -140" in lines
    assert not any(line.startswith("coefficient =") for line in lines)


# REFUSALS

def test_zero_input_is_refused_as_collinear():
    with pytest.raises(CollinearError, match="v1 is collinear with y1"):
        fit(*settled(stages(0.0, clocks=300)))


def test_stopped_stage_1_is_refused():
    v1, v2, y1, y2 = settled(stages(0.3))
    with pytest.raises(CollinearError, match="y1 never changes"):
        fit(v1, v2, np.ones(len(y1)), y2)


def test_short_record_is_refused():
    v1, v2, y1, y2 = stages(0.3, clocks=20)
    with pytest.raises(FitError, match="needs at least"):
        fit(v1, v2, y1, y2)


def test_unequal_lengths_are_refused():
    v1, v2, y1, y2 = settled(stages(0.3))
    with pytest.raises(FitError, match="different numbers"):
        fit(v1, v2[:-1], y1, y2)


@pytest.mark.parametrize("column, value, message", [
    (1, np.nan, "not numbers"), (0, 40.0, "no stage can hold"), (2, 0.5, "other than"), (3, 0.0, "other than")])
def test_garbled_record_is_refused(column, value, message):
    record = [values.copy() for values in settled(stages(0.3))]
    record[column][10] = value
    with pytest.raises(FitError, match=message):
        fit(*record)


# TRIM CODES

def test_code_for_gain_inside_the_range():
    assert code_for_gain(trim_gain(0)) == 0
    assert code_for_gain(trim_gain(31)) == 31
    assert code_for_gain(trim_gain(7) + 0.001) == 7
    assert code_for_gain(0.99) == nearest_code(0.99) == 14


def test_code_for_gain_extends_the_range_linearly():
    assert code_for_gain(0.0) == -140
    assert code_for_gain(0.88) == -3
    assert code_for_gain(1.12) == 34
    assert code_for_gain(1.9) == 155


# BENCH FILE

def write_stage2_data(path, record, bits_late=False):
    """Waveforms on the bench's grid: each state moves in PHI2 and holds in PHI1, and the bits are
    stale until the comparators decide just after PHI1 rises."""
    v1, v2, y1, y2 = record
    clocks = len(y1) - 1
    period, start = stage_fit.PERIOD, stage_fit.START
    time = start + np.arange(-int(round(start / period * STEPS)), clocks * STEPS) * period / STEPS
    clock = np.floor((time - start) / period + 1e-9).astype(int)
    phase = (time - start) / period - clock
    index = np.clip(clock, 0, clocks - 1)
    moved = phase >= 0.5
    states1 = np.where(moved, v1[index + 1], v1[index])
    states2 = np.where(moved, v2[index + 1], v2[index])
    decided = phase >= (0.55 if bits_late else 0.05)
    bits1 = np.where(decided, y1[index], y1[np.maximum(index - 1, 0)])
    bits2 = np.where(decided, y2[index], y2[np.maximum(index - 1, 0)])
    with open(path, "w") as handle:
        handle.write(" time v(y1) v(y2) v(vdda) v(v1p) v(v1n) v(v2p) v(v2n)\n")
        for row in zip(time, bits1, bits2, states1, states2):
            t, b1, b2, s1, s2 = row
            handle.write(f" {t:.10e} {VDD * (b1 > 0):.6e} {VDD * (b2 > 0):.6e} {VDD:.6e}"
                         f" {0.9 + 0.4 * s1:.6e} {0.9 - 0.4 * s1:.6e} {0.9 + 0.4 * s2:.6e} {0.9 - 0.4 * s2:.6e}\n")
    return path


def bench_record(**weights):
    return stages(stage_fit.BENCH_LEVEL, clocks=stage_fit.BENCH_CLOCKS, **weights)


def test_bench_file_known_answer(tmp_path):
    data = write_stage2_data(tmp_path / "stage2.dat", bench_record(kv=0.47, ky=0.26, kd=0.24, p2=0.998))
    result = stage_fit.measure_bench(data)
    assert result["a1"] == stage_fit.A1_NOMINAL
    assert result["stage2_kv"] == pytest.approx(0.47, abs=1e-5)
    assert result["stage2_ky"] == pytest.approx(0.26, abs=1e-5)
    assert result["stage2_kd"] == pytest.approx(0.24, abs=1e-5)
    assert result["leak2"] == pytest.approx(0.002, abs=1e-5)
    assert result["residual2"] < 1e-5


def test_bench_file_read_at_the_wrong_phase_does_not_fit(tmp_path):
    # bits that settle only after PHI2 rises are read one clock late
    data = write_stage2_data(tmp_path / "stage2.dat", bench_record(), bits_late=True)
    result = stage_fit.measure_bench(data)
    assert result["residual2"] > 0.01 or abs(result["stage2_kv"] - 0.5) > 0.05


def test_bench_main_prints_every_figure(tmp_path, capsys):
    data = write_stage2_data(tmp_path / "stage2.dat", bench_record())
    stage_fit.main(["--data", str(data)])
    printed = capsys.readouterr().out
    # the bench's stage 1 is an ideal sequence with no chopper, so it has no alternating term
    for name in stage_fit.FIGURES:
        assert (f"\n{name} = " in printed) == (name != "alternating1")
    assert "\na1 = 0.5\n" in printed


def test_bench_main_refuses_a_short_file(tmp_path):
    data = write_stage2_data(tmp_path / "stage2.dat", bench_record())
    lines = data.read_text().splitlines()
    data.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(SystemExit, match="ends at"):
        stage_fit.main(["--data", str(data)])


def test_bench_main_refuses_a_missing_file(tmp_path):
    with pytest.raises(SystemExit, match="no such bitstream file"):
        stage_fit.main(["--data", str(tmp_path / "absent.dat")])


def test_bench_main_without_data_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="no data file"):
        stage_fit.main([])


def test_drive_include_is_current():
    spec = importlib.util.spec_from_file_location("stage2_drive", ROOT / "scripts" / "stage2_drive.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (ROOT / "benches" / "stage2_drive.inc").read_text() == module.drive()
