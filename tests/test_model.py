import math
import subprocess

import numpy as np
import pytest

from jurma import model
from jurma.ideal import modulate
from jurma.model import ModelError, ideal_parameters, read_bits, read_summary, run

BOLTZMANN = 1.380649e-23
FS_VOLTS = 0.8
CLOCK_HZ = 3e6
ROOM = 300.0
HUGE = 1e-6             # F, a capacitor whose kT/C is negligible
NOISE_CLOCKS = 2 ** 14


@pytest.fixture(scope="module")
def workdir(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


def sine(clocks, level=0.0, amplitude=0.0, cycles=0):
    """The testbench's input, computed in the same order."""
    return [level + amplitude * math.sin(2.0 * math.pi * cycles * n / clocks) for n in range(clocks)]


def reference(parameters, x):
    """The model's equations without noise, in the model's order of operations."""
    p = parameters
    tau = 1.0 / (2.0 * math.pi * p["beta1"] * p["ugb1"])
    linear = p["slew1"] * tau
    v1 = v2 = 0.0
    chop = 1.0
    counts = dict(clipped1=0, clipped2=0, slewed1=0, cut1=0)
    trace = {name: np.empty(len(x)) for name in ("y1", "y2", "v1", "v2")}
    for n, sample in enumerate(x):
        bit1 = 1.0 if v1 - p["cmp1_offset"] >= 0.0 else -1.0
        bit2 = 1.0 if v2 - p["cmp2_offset"] >= 0.0 else -1.0
        for name, value in (("y1", bit1), ("y2", bit2), ("v1", v1), ("v2", v2)):
            trace[name][n] = value

        next1 = (1.0 - p["leak1"]) * v1 + p["a1"] * (sample - bit1) + p["alternating1"] * chop + p["offset1"]
        step = next1 - v1
        volts = abs(step) * FS_VOLTS / 2.0
        slewing = (volts - linear) / p["slew1"] if volts > linear else 0.0
        if slewing > 0.0:
            counts["slewed1"] += 1
            if slewing >= p["settle_time"]:
                counts["cut1"] += 1
                next1 = v1 + (-1.0 if step < 0.0 else 1.0) * p["slew1"] * p["settle_time"] * 2.0 / FS_VOLTS
            else:
                error = linear * math.exp(-(p["settle_time"] - slewing) / tau)
                error0 = volts * math.exp(-p["settle_time"] / tau)
                next1 = next1 - step * (1.0 - (1.0 - error / volts) / (1.0 - error0 / volts))
        next2 = (1.0 - p["leak2"]) * v2 + (p["kv"] * v1 - p["ky"] * bit1 - p["kd"] * bit2) + p["offset2"]

        if abs(next1) > p["swing1"]:
            counts["clipped1"] += 1
            next1 = math.copysign(p["swing1"], next1)
        if abs(next2) > p["swing2"]:
            counts["clipped2"] += 1
            next2 = math.copysign(p["swing2"], next2)
        v1, v2 = next1, next2
        if p["chop"]:
            chop = -chop
    return trace, counts


def non_ideal():
    return dict(ideal_parameters(), a1=0.49, kv=0.51, ky=0.26, kd=0.24, leak1=2e-4, leak2=1e-3,
                offset1=3e-4, offset2=-2e-3, cmp1_offset=0.01, cmp2_offset=-0.02, alternating1=1e-3, chop=1)


# IDEAL

@pytest.mark.parametrize("drive", [dict(amplitude=0.7, cycles=3), dict(level=0.3), dict(level=-0.61)])
def test_ideal_parameters_give_the_ideal_bitstreams(workdir, drive):
    result = run(ideal_parameters(), 2000, workdir=workdir, **drive)
    y1, y2 = modulate(sine(2000, **drive))
    assert np.array_equal(result.y1, y1)
    assert np.array_equal(result.y2, y2)
    assert result.summary["clocks"] == 2000
    assert result.summary["clipped1"] == result.summary["clipped2"] == result.summary["cut1"] == 0


def test_sine_period_may_differ_from_the_record(workdir):
    longer = run(ideal_parameters(), 2001, amplitude=0.7, cycles=3, period=2000, workdir=workdir)
    y1, y2 = modulate(sine(2000, amplitude=0.7, cycles=3))
    assert np.array_equal(longer.y1[:2000], y1) and np.array_equal(longer.y2[:2000], y2)
    other = run(ideal_parameters(), 2000, amplitude=0.7, cycles=3, period=1000, workdir=workdir)
    assert not np.array_equal(other.y1, y1)
    with pytest.raises(ModelError, match="period is 0"):
        run(ideal_parameters(), 10, amplitude=0.7, cycles=3, period=0, workdir=workdir)


def test_zero_temperature_turns_every_source_off(workdir):
    parameters = dict(ideal_parameters(), ota1_thermal_uv=22.0, ota1_flicker_uv=15.0)
    result = run(parameters, 2000, amplitude=0.7, cycles=3, workdir=workdir)
    y1, y2 = modulate(sine(2000, amplitude=0.7, cycles=3))
    assert np.array_equal(result.y1, y1) and np.array_equal(result.y2, y2)


# PLANTED CHANGES

@pytest.mark.parametrize("leak", [1e-2, -1e-2])
def test_leak_pulls_v1_the_right_way(workdir, leak):
    parameters = dict(ideal_parameters(), leak1=leak)
    x = sine(200, amplitude=0.7, cycles=1)
    result = run(parameters, 200, amplitude=0.7, cycles=1, workdir=workdir, trace=True)
    expected, _ = reference(parameters, x)
    assert np.max(np.abs(result.v1 - expected["v1"])) < 1e-9

    # a leak moves every step against v1, an anti-leak with it
    ideal_step = result.v1[:-1] + 0.5 * (np.array(x[:-1]) - result.y1[:-1])
    departure = result.v1[1:] - ideal_step
    assert departure == pytest.approx(-leak * result.v1[:-1], abs=1e-12)
    large = np.abs(result.v1[:-1]) > 0.05
    assert np.all(np.sign(departure[large]) == -np.sign(leak) * np.sign(result.v1[:-1][large]))


def test_non_ideal_weights_match_the_equations(workdir):
    parameters = non_ideal()
    x = sine(2000, level=0.1, amplitude=0.6, cycles=5)
    result = run(parameters, 2000, level=0.1, amplitude=0.6, cycles=5, workdir=workdir, trace=True)
    expected, counts = reference(parameters, x)
    assert np.array_equal(result.y1, expected["y1"])
    assert np.array_equal(result.y2, expected["y2"])
    assert np.max(np.abs(result.v1 - expected["v1"])) < 1e-9
    assert np.max(np.abs(result.v2 - expected["v2"])) < 1e-9
    assert result.summary["slewed1"] == counts["slewed1"]
    # and the weights are not ideal enough to give the ideal bitstreams
    y1, _ = modulate(x)
    assert not np.array_equal(result.y1, y1)


def test_chopper_state_alternates_from_plus(workdir):
    # at x = 0 with y1 = +1 first, the first two steps carry +r and -r
    parameters = dict(ideal_parameters(), alternating1=0.01)
    result = run(parameters, 3, workdir=workdir, trace=True)
    assert result.v1[1] == pytest.approx(-0.5 + 0.01, abs=1e-15)
    assert result.v1[2] == pytest.approx(result.v1[1] + 0.5 - 0.01, abs=1e-15)
    still = run(dict(parameters, chop=0), 3, workdir=workdir, trace=True)
    assert still.v1[2] == pytest.approx(still.v1[1] + 0.5 + 0.01, abs=1e-15)


@pytest.mark.parametrize("offset, bit", [(0.01, -1.0), (-0.01, 1.0)])
def test_comparator_offset_moves_the_threshold(workdir, offset, bit):
    # both states start at 0, where an ideal comparator decides +1
    parameters = dict(ideal_parameters(), cmp1_offset=offset, cmp2_offset=offset)
    result = run(parameters, 1, workdir=workdir)
    assert result.y1[0] == result.y2[0] == bit


# NOISE

def stage1_residual(result, parameters, level=0.0):
    """v1[n+1] - v1[n] - a1 (x - y1[n]), which holds only noise when leak and offsets are zero."""
    return result.v1[1:] - result.v1[:-1] - parameters["a1"] * (level - result.y1[:-1])


def stage2_residual(result, parameters):
    p = parameters
    return result.v2[1:] - result.v2[:-1] - (p["kv"] * result.v1[:-1] - p["ky"] * result.y1[:-1]
                                             - p["kd"] * result.y2[:-1])


def noisy(**changes):
    """Room temperature with every source off but the ones changed."""
    quiet = dict(ideal_parameters(), temperature_k=ROOM, slew1=1e12, cs1=HUGE, cs2v=HUGE, cs2y=HUGE,
                 cs2d=HUGE, partition_c=0.0)
    return dict(quiet, **changes)


# variance of each source in v1 or v2, FS squared
KTC_CS1 = 0.5 ** 2 * 4 * BOLTZMANN * ROOM / 800e-15 / FS_VOLTS ** 2
OTA1_THERMAL = 0.5 ** 2 * (22e-6 * 8 / FS_VOLTS) ** 2
PARTITION = 2 * BOLTZMANN * ROOM * 0.3e-12 / 1.6e-12 ** 2 / FS_VOLTS ** 2
KTC_CS2V = 0.5 ** 2 * 4 * BOLTZMANN * ROOM / 400e-15 / FS_VOLTS ** 2
KTC_CS2Y = 0.25 ** 2 * 4 * BOLTZMANN * ROOM / 200e-15 / FS_VOLTS ** 2
KTC_CS2D = 0.25 ** 2 * 4 * BOLTZMANN * ROOM / 100e-15 / FS_VOLTS ** 2


@pytest.mark.parametrize("changes, stage, variance", [
    (dict(cs1=800e-15), 1, KTC_CS1),
    (dict(ota1_thermal_uv=22.0), 1, OTA1_THERMAL),
    (dict(partition_c=0.3e-12), 1, PARTITION),
    (dict(cs2v=400e-15), 2, KTC_CS2V),
    (dict(cs2y=200e-15), 2, KTC_CS2Y),
    (dict(cs2d=100e-15), 2, KTC_CS2D),
    # independent sources add their variances
    (dict(cs1=800e-15, ota1_thermal_uv=22.0, partition_c=0.3e-12), 1, KTC_CS1 + OTA1_THERMAL + PARTITION),
    (dict(cs2v=400e-15, cs2y=200e-15, cs2d=100e-15), 2, KTC_CS2V + KTC_CS2Y + KTC_CS2D),
], ids=["ktc_cs1", "ota1_thermal", "partition", "ktc_cs2v", "ktc_cs2y", "ktc_cs2d", "stage1_all", "stage2_all"])
def test_noise_variance(workdir, changes, stage, variance):
    parameters = noisy(**changes)
    result = run(parameters, NOISE_CLOCKS, workdir=workdir, trace=True)
    residual = stage1_residual(result, parameters) if stage == 1 else stage2_residual(result, parameters)
    assert np.var(residual) == pytest.approx(variance, rel=0.1)


def test_partition_noise_needs_the_chopper(workdir):
    parameters = noisy(partition_c=0.3e-12, chop=0)
    result = run(parameters, NOISE_CLOCKS, workdir=workdir, trace=True)
    assert np.var(stage1_residual(result, parameters)) < 0.01 * PARTITION


def test_seed_fixes_the_noise(workdir):
    parameters = noisy(cs1=800e-15)
    first = run(parameters, 256, workdir=workdir, trace=True)
    again = run(parameters, 256, workdir=workdir, trace=True)
    other = run(dict(parameters, seed=2), 256, workdir=workdir, trace=True)
    assert np.array_equal(first.v1, again.v1)
    assert not np.array_equal(first.v1, other.v1)


def spectrum(sequence):
    """One-sided power spectral density with a Hann window, per Hz."""
    window = np.hanning(len(sequence))
    power = 2 * np.abs(np.fft.rfft(sequence * window)) ** 2 / (CLOCK_HZ * np.sum(window ** 2))
    return np.arange(len(power)) * CLOCK_HZ / len(sequence), power


def test_flicker_is_one_over_f_and_chopped_out_of_band(workdir):
    clocks = 2 ** 16
    parameters = noisy(ota1_flicker_uv=15.0)
    result = run(parameters, clocks + 1, workdir=workdir, trace=True)
    chopped = stage1_residual(result, parameters) / parameters["a1"]
    unchopped = chopped * np.where(np.arange(clocks) % 2 == 0, 1.0, -1.0)
    frequency, power = spectrum(unchopped)

    # The in-band rms comes from a 1/f fit, because the few lowest bins, which carry most of the
    # power, would leave a plain sum some 10% off with this record.
    fitted = slice(4, clocks // 128 + 1)
    level = np.mean(power[fitted] * frequency[fitted])
    slope = np.polyfit(np.log(frequency[fitted]), np.log(power[fitted]), 1)[0]
    in_band = math.sqrt(level * math.log(23437.5 / 46.0))
    assert in_band == pytest.approx(15e-6 / FS_VOLTS, rel=0.15)
    assert slope == pytest.approx(-1.0, abs=0.25)

    band = slice(1, clocks // 128 + 1)
    _, chopped_power = spectrum(chopped)
    assert 10 * math.log10(np.sum(chopped_power[band]) / np.sum(power[band])) < -20


# CLIPPING AND SLEWING

def test_clipping_holds_v1_within_its_swing(workdir):
    parameters = dict(ideal_parameters(), swing1=0.3, swing2=0.2)
    result = run(parameters, 500, level=0.9, workdir=workdir, trace=True)
    _, counts = reference(parameters, sine(500, level=0.9))
    assert result.summary["clipped1"] == counts["clipped1"] > 0
    assert result.summary["clipped2"] == counts["clipped2"] > 0
    assert np.max(np.abs(result.v1)) <= 0.3 and result.summary["v1_peak"] <= 0.3
    assert np.max(np.abs(result.v2)) <= 0.2


def slow(slew):
    # tau = 19.9 ns, so 150 ns of settling is 7.5 tau
    return dict(ideal_parameters(), ugb1=12.5e6, slew1=slew)


def test_slewing_shortens_the_step(workdir):
    parameters = slow(3e6)
    result = run(parameters, 2, level=-0.6, workdir=workdir, trace=True)
    # first step -0.8 FS, 0.32 V a side: 86.8 ns of slewing, then 3.18 tau of linear settling
    tau = 1 / (2 * math.pi * 0.64 * 12.5e6)
    volts = 0.32
    slewing = (volts - 3e6 * tau) / 3e6
    error = 3e6 * tau * math.exp(-(150e-9 - slewing) / tau)
    error0 = volts * math.exp(-150e-9 / tau)
    assert result.v1[1] == pytest.approx(-0.8 * (1 - error / volts) / (1 - error0 / volts), abs=1e-12)
    assert -0.8 < result.v1[1] < -0.79
    assert result.summary["cut1"] == 0


def test_fast_stage_does_not_slew(workdir):
    assert run(slow(1e12), 400, amplitude=0.7, cycles=2, workdir=workdir).summary["slewed1"] == 0


@pytest.mark.parametrize("slew", [3e6, 1e6])
def test_slewing_counts_and_cuts(workdir, slew):
    parameters = slow(slew)
    result = run(parameters, 400, amplitude=0.7, cycles=2, workdir=workdir, trace=True)
    expected, counts = reference(parameters, sine(400, amplitude=0.7, cycles=2))
    assert np.max(np.abs(result.v1 - expected["v1"])) < 1e-9
    assert result.summary["slewed1"] == counts["slewed1"] > 0
    assert result.summary["cut1"] == counts["cut1"]
    # no step gets further than slewing does in the whole settling time
    largest = 2 * slew * 150e-9 / FS_VOLTS
    assert np.max(np.abs(np.diff(result.v1))) <= largest * (1 + 1e-3)
    if slew == 1e6:
        assert result.summary["cut1"] > 0
        assert np.any(np.isclose(np.abs(np.diff(result.v1)), largest, rtol=1e-12, atol=0))


# REFUSALS

def test_missing_parameter_is_named(workdir):
    parameters = ideal_parameters()
    del parameters["kd"]
    with pytest.raises(ModelError, match="kd"):
        run(parameters, 10, workdir=workdir)


def test_unknown_parameter_is_refused_before_running(tmp_path):
    parameters = dict(ideal_parameters(), gain=1.0)
    with pytest.raises(ModelError, match="gain"):
        run(parameters, 10, workdir=tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_parameter_that_is_no_number_is_refused(workdir):
    with pytest.raises(ModelError, match="leak1"):
        run(dict(ideal_parameters(), leak1=float("nan")), 10, workdir=workdir)
    with pytest.raises(ModelError, match="chop"):
        run(dict(ideal_parameters(), chop=1.0), 10, workdir=workdir)


def test_model_itself_names_a_missing_plusarg(workdir):
    image = model.compile_model(workdir)
    texts = model.parameter_texts(ideal_parameters())
    del texts["slew1"]
    command = [model.VVP, "-n", str(image)] + [f"+{name}={text}" for name, text in texts.items()]
    command += ["+clocks=4", "+level=0", "+amplitude=0", "+cycles=0", f"+out={workdir / 'plusarg.txt'}"]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode != 0
    assert "+slew1" in done.stdout + done.stderr


def test_model_failure_is_raised(workdir):
    with pytest.raises(ModelError, match=r"\+chop=2"):
        run(dict(ideal_parameters(), chop=2), 10, workdir=workdir)


def test_compile_failure_is_raised(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module jurma_model(;\nendmodule\n")
    monkeypatch.setattr(model, "SOURCES", (broken,))
    with pytest.raises(ModelError, match="iverilog failed"):
        run(ideal_parameters(), 10, workdir=tmp_path / "run")


def test_parameters_are_recorded(workdir):
    run(ideal_parameters(), 10, workdir=workdir)
    lines = (workdir / "parameters.txt").read_text().splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(model.PARAMETER_NAMES)
    assert "a1 = 0.5" in lines and "chop = 1" in lines


def test_garbled_output_is_refused(workdir):
    run(ideal_parameters(), 50, workdir=workdir, trace=True)
    path = workdir / "bits.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:25]) + lines[25][:3])
    with pytest.raises(ModelError, match="26 lines for 50 clocks"):
        read_bits(path, 50, trace=True)
    lines[7] = "1 x 0.1 0.2\n"
    path.write_text("".join(lines))
    with pytest.raises(ModelError, match="bits.txt:8: unparsed line"):
        read_bits(path, 50, trace=True)
    lines[7] = "1 0 0.1\n"
    path.write_text("".join(lines))
    with pytest.raises(ModelError, match="bits.txt:8: unparsed line"):
        read_bits(path, 50, trace=True)


def test_summary_without_a_count_is_refused():
    text = "v1_peak = 0.5\nv2_peak = 0.5\nclipped1 = 0\nclipped2 = 0\nslewed1 = 0\nclocks = 10\n"
    with pytest.raises(ModelError, match="cut1"):
        read_summary(text, 10)
    with pytest.raises(ModelError, match="not 20"):
        read_summary(text + "cut1 = 0\n", 20)
    assert read_summary(text + "cut1 = 0\n", 10)["cut1"] == 0
