import numpy as np
import pytest

from jurma import dc_code
from jurma.bitstream import BitstreamError
from jurma.ideal import modulate
from jurma.stage_fit import FIGURES

CLOCKS = 336
STEPS = 16      # grid points a clock, as the bench writes them
VDD = 1.8


def stage_states(level, a1=0.5, kv=0.5, ky=0.25, kd=0.25):
    """v1[n], v2[n] and the bits of the stage equations, the states one clock longer than the bits."""
    v1 = np.zeros(CLOCKS + 1)
    v2 = np.zeros(CLOCKS + 1)
    y1 = np.zeros(CLOCKS)
    y2 = np.zeros(CLOCKS)
    for n in range(CLOCKS):
        y1[n] = 1.0 if v1[n] >= 0 else -1.0
        y2[n] = 1.0 if v2[n] >= 0 else -1.0
        v1[n + 1] = v1[n] + a1 * (level - y1[n])
        v2[n + 1] = v2[n] + kv * v1[n] - ky * y1[n] - kd * y2[n]
    return v1, v2, y1, y2


def write_bench_data(path, level, phi1_garbage=False, vcmi=0.2, **weights):
    v1, v2, y1, y2 = stage_states(level, **weights)
    time = np.arange(-dc_code.START / dc_code.PERIOD * STEPS, CLOCKS * STEPS) * dc_code.PERIOD / STEPS
    time += dc_code.START
    clock = np.floor((time - dc_code.START) / dc_code.PERIOD + 1e-9).astype(int)
    phase = (time - dc_code.START) / dc_code.PERIOD - clock
    valid = clock >= 0
    index = np.clip(clock, 0, CLOCKS - 1)
    bits1 = np.where(valid, y1[index], -1)
    bits2 = np.where(valid, y2[index], -1)
    if phi1_garbage:
        # outputs inverted during early PHI1, before the comparators have decided
        early = phase < 0.2
        bits1 = np.where(early, -bits1, bits1)
        bits2 = np.where(early, -bits2, bits2)
    # both integrators move in PHI2 and hold in PHI1
    moved = phase >= 0.5
    state1 = np.where(valid, np.where(moved, v1[index + 1], v1[index]), 0)
    state2 = np.where(valid, np.where(moved, v2[index + 1], v2[index]), 0)
    # the chopper changes state as PHI1 falls
    chop = (clock + (phase >= 0.49)) % 2
    with open(path, "w") as handle:
        handle.write(" time v(y1) v(y2) v(xmod.vcmi) v(vdda) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n)"
                     " v(xmod.ch)\n")
        for t, b1, b2, s1, s2, c in zip(time, bits1, bits2, state1, state2, chop):
            handle.write(f" {t:.10e} {VDD * (b1 > 0):.6e} {VDD * (b2 > 0):.6e} {vcmi:.6e} {VDD:.6e}"
                         f" {0.9 + 0.4 * s1:.6e} {0.9 - 0.4 * s1:.6e} {0.9 + 0.4 * s2:.6e} {0.9 - 0.4 * s2:.6e}"
                         f" {VDD * c:.6e}\n")
    return path


def stage_values(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


@pytest.mark.parametrize("level", [-0.5, 0.0, 0.5])
def test_known_levels(tmp_path, level):
    figures, _ = dc_code.measure(write_bench_data(tmp_path / "mod_dc.dat", level), level)
    assert figures["error_pct"] == pytest.approx(0, abs=0.2)


def test_wrong_level_shows_as_error(tmp_path):
    data = write_bench_data(tmp_path / "mod_dc.dat", 0.5)
    assert dc_code.measure(data, 0.25)[0]["error_pct"] == pytest.approx(25, abs=0.2)


def test_samples_on_phi2_not_phi1(tmp_path):
    data = write_bench_data(tmp_path / "mod_dc.dat", 0.5, phi1_garbage=True)
    figures, lines = dc_code.measure(data, 0.5)
    assert figures["error_pct"] == pytest.approx(0, abs=0.2)
    assert stage_values(lines)["stage2_kd"] == pytest.approx(0.25, abs=1e-5)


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
    row = 1 + int(round((dc_code.START / dc_code.PERIOD + 100.5) * STEPS))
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


def test_main_refuses_a_level_that_is_not_a_number(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_LEVEL", "incm=0.9")
    with pytest.raises(SystemExit, match="not a number"):
        dc_code.main(["--data", str(tmp_path / "mod_dc.dat")])


@pytest.mark.parametrize("level", [-0.5, 0.5])
def test_stage_fit_figures_at_both_levels(tmp_path, level):
    data = write_bench_data(tmp_path / "mod_dc.dat", level, kv=0.47, ky=0.24, kd=0.26)
    values = stage_values(dc_code.measure(data, level)[1])
    assert set(values) == set(FIGURES) | {"fit_error_pct"}
    assert values["a1"] == pytest.approx(0.5, abs=1e-5)
    assert values["fit_error_pct"] == pytest.approx(0, abs=1e-3)
    assert values["stage2_kv"] == pytest.approx(0.47, abs=1e-5)
    assert values["stage2_ky"] == pytest.approx(0.24, abs=1e-5)
    assert values["stage2_kd"] == pytest.approx(0.26, abs=1e-5)
    assert values["coefficient"] == pytest.approx(0.5 * 0.47 / 0.26, rel=1e-4)
    assert values["weight_ratio"] == pytest.approx(0.24 / 0.26, rel=1e-4)
    assert values["residual2"] < 1e-5


def test_fit_error_follows_the_level(tmp_path):
    data = write_bench_data(tmp_path / "mod_dc.dat", 0.5)
    values = stage_values(dc_code.measure(data, 0.25)[1])
    assert values["fit_error_pct"] == pytest.approx(25, abs=1e-3)


def test_short_bench_fits_its_own_clocks(tmp_path, capsys):
    data = write_bench_data(tmp_path / "mod_short.dat", -0.5, kv=0.47, ky=0.24, kd=0.26)
    dc_code.main(["--short", "--data", str(data), "--level", "-0.5"])
    values = stage_values(capsys.readouterr().out.splitlines())
    assert "dc_code" not in values
    assert values["stage2_kv"] == pytest.approx(0.47, abs=1e-5)
    assert values["fit_error_pct"] == pytest.approx(0, abs=1e-3)


def test_short_bench_refuses_a_record_that_ends_early(tmp_path):
    data = write_bench_data(tmp_path / "mod_short.dat", 0.5)
    lines = data.read_text().splitlines()
    end = 1 + int(round((dc_code.START / dc_code.PERIOD + dc_code.SHORT_FIRST + 30) * STEPS))
    data.write_text("\n".join(lines[:end]) + "\n")
    with pytest.raises(SystemExit, match="ends at"):
        dc_code.main(["--short", "--data", str(data), "--level", "0.5"])


def test_missing_chopper_column(tmp_path):
    data = write_bench_data(tmp_path / "mod_dc.dat", 0.5)
    lines = data.read_text().splitlines()
    data.write_text("\n".join(" ".join(line.split()[:9]) for line in lines) + "\n")
    with pytest.raises(BitstreamError, match="no column v\\(xmod.ch\\)"):
        dc_code.measure(data, 0.5)


def test_zero_input_prints_one_refusal_and_the_dc_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    data = write_bench_data(tmp_path / "mod_dc.dat", 0.0)
    dc_code.main(["--data", str(data), "--level", "0"])
    printed = capsys.readouterr().out.splitlines()
    refusals = [line for line in printed if "refused" in line]
    assert len(refusals) == 1 and "collinear" in refusals[0]
    names = [line.split(" = ")[0] for line in printed if " = " in line]
    assert "error_pct" in names and "dc_code" in names
    assert not set(names) & set(FIGURES)


def test_main_prints_stage_figures(tmp_path, capsys):
    data = write_bench_data(tmp_path / "mod_dc.dat", 0.5)
    dc_code.main(["--data", str(data), "--level", "0.5"])
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert set(FIGURES) <= set(names)


def test_stage_columns_missing(tmp_path):
    data = write_bench_data(tmp_path / "mod_dc.dat", 0.5)
    lines = data.read_text().splitlines()
    data.write_text("\n".join(" ".join(line.split()[:5]) for line in lines) + "\n")
    with pytest.raises(BitstreamError, match="no column v\\(xmod.v1p\\)"):
        dc_code.measure(data, 0.5)


def test_stage_states_match_the_reference_bitstreams():
    _, _, y1, y2 = stage_states(0.5)
    reference1, reference2 = modulate(np.full(CLOCKS, 0.5))
    assert np.array_equal(y1, reference1) and np.array_equal(y2, reference2)
