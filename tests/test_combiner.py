import numpy as np
import pytest

from jurma.combiner import cancel, trim_gain, triangular_window, windowed_dc
from jurma.ideal import modulate


def in_band_sndr(y, bin_, osr=64):
    spectrum = np.abs(np.fft.rfft(y * np.hanning(len(y)))) ** 2
    band = len(y) // (2 * osr)
    signal = spectrum[bin_ - 3:bin_ + 4].sum()
    return 10 * np.log10(signal / (spectrum[1:band].sum() - signal))


def test_trim_gain_codes():
    assert trim_gain(16) == 1027 / 1024
    assert trim_gain(0) == 922 / 1024
    assert trim_gain(31) == 1126 / 1024
    assert trim_gain(15) < 1.0 < trim_gain(16)


@pytest.mark.parametrize("code", [-1, 32, 3.5])
def test_trim_gain_refuses_bad_codes(code):
    with pytest.raises(ValueError):
        trim_gain(code)


def test_cancel_known_sequence():
    # y[n] = y1[n-1] + g (y2[n] - y2[n-1]), worked by hand
    y = cancel([1, -1, 1, 1], [1, 1, -1, 1], 0.5)
    assert list(y) == [1.0, -2.0, 2.0]


def test_cancel_refuses_unequal_streams():
    with pytest.raises(ValueError):
        cancel([1, -1, 1], [1, 1], 1.0)


def test_window_is_two_boxcars():
    window = triangular_window()
    assert len(window) == 255
    assert window.sum() == 128 ** 2
    assert window[127] == 128 and window[0] == window[-1] == 1


@pytest.mark.parametrize("level", [-0.5, 0.0, 0.3, 0.5])
def test_windowed_dc_of_ideal_modulator(level):
    y1, y2 = modulate(np.full(400, level))
    assert windowed_dc(y1, y2, trim_gain(16)) == pytest.approx(level, abs=2e-3)


def test_windowed_dc_refuses_short_streams():
    y1, y2 = modulate(np.full(200, 0.1))
    with pytest.raises(ValueError, match="window needs"):
        windowed_dc(y1, y2, 1.0)


def test_cancellation_sign():
    length, bin_ = 2 ** 14, 21
    x = 0.5 * np.sin(2 * np.pi * np.arange(length) * bin_ / length)
    y1, y2 = modulate(x)
    right = in_band_sndr(cancel(y1, y2, 1.0), bin_)
    assert right > 70
    assert in_band_sndr(cancel(y1, -y2, 1.0), bin_) < right - 20
