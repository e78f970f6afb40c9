import numpy as np
import pytest

from jurma import trim
from jurma.combiner import cancel, trim_gain
from jurma.ideal import modulate
from jurma.spectrum import noise_bins, window
from jurma.trim import CAPTURE, STAGE_LEVEL, TrimError, fit, read_code, write_code

NOISE = 2e-4            # FS rms a sample, about the sampled kT/C noise
STEP = 0.20 / 31        # gain between adjacent codes


def ideal_capture(c, offset=0.0, seed=5, levels=None, captures=None):
    """capture(level, clocks) from the ideal stage equations, with an input offset and seeded noise."""
    rng = np.random.default_rng(seed)

    def capture(level, clocks):
        if levels is not None:
            levels.append((level, clocks))
        bitstreams = modulate(level + offset + rng.normal(0, NOISE, clocks), c=c)
        if captures is not None:
            captures.append(bitstreams)
        return bitstreams

    return capture


def nearest_code(gain):
    return min(range(32), key=lambda code: abs(trim_gain(code) - gain))


def write_capture(path, y1, y2, lines=None):
    """Text capture as 0/1 levels, one clock a line."""
    rows = [f"{int(a > 0)} {int(b > 0)}" for a, b in zip(y1, y2)]
    path.write_text("\n".join(rows[:lines]) + "\n")
    return path


@pytest.fixture(scope="module")
def good():
    captures = []
    result = trim.trim(ideal_capture(0.93, captures=captures))
    return result, captures[0], captures[1]


# PROCEDURE

@pytest.mark.parametrize("c, code", [(0.93, 27), (1.00, 15.5), (1.07, 5)])
def test_code_of_ideal_stages(c, code):
    result = trim.trim(ideal_capture(c))
    assert abs(result.code - code) <= 1
    assert abs(result.code - nearest_code(1 / c)) <= 1
    assert result.gain == pytest.approx(1 / c, abs=STEP)
    assert result.powers.argmin() == result.code


def test_offset_sets_second_level():
    levels = []
    result = trim.trim(ideal_capture(1.07, offset=0.003, levels=levels))
    assert result.offset == pytest.approx(0.003, abs=1e-4)
    assert result.level == pytest.approx(STAGE_LEVEL - 0.003, abs=1e-4)
    assert levels == [(0.0, CAPTURE), (result.level, CAPTURE)]
    assert abs(result.code - 5) <= 1


def test_powers_lie_on_the_parabola(good):
    result = good[0]
    gains = np.array([trim_gain(code) for code in range(32)])
    assert result.powers == pytest.approx(np.polyval(result.coefficients, gains), rel=1e-9)
    assert result.swing > 10


def test_band_terms_follow_the_combiner(good):
    _, _, biased = good
    taper = window(CAPTURE)
    held, steps = trim.band_terms(*biased)
    # the combiner on the windowed streams, each led by its own last sample as the circular history
    windowed = [taper * stream for stream in biased]
    y = cancel(*(np.concatenate(([stream[-1]], stream)) for stream in windowed), trim_gain(27))
    expected = np.sqrt(2 / (CAPTURE * np.sum(taper ** 2))) * np.fft.rfft(y)[noise_bins(CAPTURE)]
    assert np.abs(held + trim_gain(27) * steps - expected).max() < 1e-9 * np.abs(expected).max()


def test_zero_or_one_levels_read_as_plus_minus_one(good):
    result, shorted, biased = good
    zero_one = [tuple((stream > 0).astype(int) for stream in capture) for capture in (shorted, biased)]
    again = fit(*zero_one)
    assert again.code == result.code and again.gain == pytest.approx(result.gain, abs=1e-12)


def test_longer_captures_cut_to_capture_length(good):
    result, shorted, biased = good
    longer = [tuple(np.concatenate((stream, stream[:100])) for stream in capture) for capture in (shorted, biased)]
    assert fit(*longer).gain == pytest.approx(result.gain, abs=1e-12)


# REFUSALS

def test_zero_input_refused_by_swing():
    zero = modulate(np.zeros(CAPTURE))
    with pytest.raises(TrimError, match="factor of .* less than 2"):
        fit(zero, zero)


def test_inverted_y2_refused(good):
    _, shorted, biased = good
    with pytest.raises(TrimError, match="factor of .* less than 2"):
        fit((shorted[0], -shorted[1]), (biased[0], -biased[1]))


def test_coefficient_outside_trim_range_refused():
    with pytest.raises(TrimError, match="outside the trim range"):
        trim.trim(ideal_capture(0.85))


def damaged(capture, stream, first, last, value):
    streams = [np.array(capture[0]), np.array(capture[1])]
    streams[stream][first:last] = value
    return tuple(streams)


BAD_CAPTURES = {
    "missing": (lambda y: None, "shorted capture is missing"),
    "missing_y2": (lambda y: (y[0], None), "y2 of the shorted capture is missing"),
    "not_a_pair": (lambda y: y[0], "not a pair"),
    "short": (lambda y: (y[0][:CAPTURE - 1], y[1][:CAPTURE - 1]), "short: 32767 clocks"),
    "half_level": (lambda y: damaged(y, 0, 500, 501, 0.5), "y1 of the shorted capture is garbled"),
    "mixed_levels": (lambda y: damaged(y, 1, 500, 501, 0), "y2 of the shorted capture is garbled"),
    "nan": (lambda y: damaged(y, 1, 500, 501, np.nan), "garbled: it holds -1, 1, nan"),
    "y1_stuck": (lambda y: damaged(y, 0, 1000, 1100, 1), "stage 1 is overloaded .* y1 holds \\+1 for 10[0-9] clocks"),
    "y2_stuck": (lambda y: damaged(y, 1, 2000, 2100, -1), "stage 2 is stuck .* y2 holds -1 for 10[0-9] clocks"),
    "y1_y2_unequal": (lambda y: (y[0], y[1][:-1]), "y1 holds 32768 clocks, y2 32767"),
}


@pytest.mark.parametrize("fault", BAD_CAPTURES)
def test_bad_shorted_capture_refused(good, fault):
    _, shorted, biased = good
    change, message = BAD_CAPTURES[fault]
    with pytest.raises(TrimError, match=message):
        fit(change(shorted), biased)


def test_bad_biased_capture_named(good):
    _, shorted, biased = good
    with pytest.raises(TrimError, match="y1 of the biased capture is garbled"):
        fit(shorted, damaged(biased, 0, 7, 8, 2))


def test_overloaded_mean_refused(good):
    _, shorted, _ = good
    overloaded = modulate(np.full(CAPTURE, 0.7))
    assert trim.longest_run(overloaded[0])[0] <= trim.Y1_LONGEST_RUN
    with pytest.raises(TrimError, match="y1 averages \\+0.7"):
        fit(shorted, overloaded)


@pytest.mark.parametrize("longer", ["shorted", "biased"])
def test_captures_of_unequal_length_refused(good, longer):
    _, shorted, biased = good
    extended = tuple(np.concatenate((stream, stream[:100])) for stream in (shorted if longer == "shorted" else biased))
    pair = (extended, biased) if longer == "shorted" else (shorted, extended)
    expected = "32868 clocks, the biased one 32768" if longer == "shorted" else "32768 clocks, the biased one 32868"
    with pytest.raises(TrimError, match=expected):
        fit(*pair)


def test_missing_second_capture_refused():
    def capture(level, clocks):
        return modulate(np.zeros(clocks)) if level == 0 else None

    with pytest.raises(TrimError, match="biased capture is missing"):
        trim.trim(capture)


# CODE FILE

def test_code_file_reads_back(good, tmp_path):
    result = good[0]
    path = tmp_path / "trim.txt"
    write_code(result, path)
    assert path.read_text() == "TRIM[4:0] = 11011\ntrim_code = 27\n"
    assert read_code(path) == 27


@pytest.mark.parametrize("text, message", [("TRIM[4:0] = 11011\ntrim_code = 26\n", "does not match"),
                                           ("TRIM[4:0] = 11011\n", "needs the lines"),
                                           ("trim code 27\n", "unparsed line")])
def test_bad_code_file_refused(tmp_path, text, message):
    path = tmp_path / "trim.txt"
    path.write_text(text)
    with pytest.raises(TrimError, match=message):
        read_code(path)


def test_command_line_writes_code_only_on_success(good, tmp_path, capsys):
    _, shorted, biased = good
    first = write_capture(tmp_path / "shorted.txt", *shorted)
    second = write_capture(tmp_path / "biased.txt", *biased)
    out = tmp_path / "trim.txt"
    trim.main(["--capture-files", str(first), str(second), "--out", str(out)])
    assert read_code(out) == 27
    assert "trim_code = 27" in capsys.readouterr().out

    cut = write_capture(tmp_path / "cut.txt", *biased, lines=CAPTURE - 10)
    with pytest.raises(SystemExit, match="refused, no code written: the biased capture is short"):
        trim.main(["--capture-files", str(first), str(cut), "--out", str(out)])
    assert not out.exists()


def test_command_line_refuses_unparsed_and_missing_files(good, tmp_path):
    _, shorted, _ = good
    first = write_capture(tmp_path / "shorted.txt", *shorted)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 0\n1 0 1\n")
    out = tmp_path / "trim.txt"
    with pytest.raises(SystemExit, match="garbled.txt:2: unparsed line"):
        trim.main(["--capture-files", str(first), str(garbled), "--out", str(out)])
    with pytest.raises(SystemExit, match="no such capture file"):
        trim.main(["--capture-files", str(first), str(tmp_path / "none.txt"), "--out", str(out)])
    assert not out.exists()
