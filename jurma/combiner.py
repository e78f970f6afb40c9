"""Cancellation combiner, trim coefficient and windowed DC code of the 1-1 MASH."""

import numpy as np

TRIM_BITS = 5
TRIM_UNTRIMMED = 16
GAIN_FRACTION_BITS = 10

BIAS_CLOCKS = 20        # 6.7 us of bias settling at 3 MHz
SETTLING_CLOCKS = 32
BOXCAR = 128


def trim_gain(code):
    """Coefficient g for a trim code, held in 10 fractional bits."""
    if not 0 <= code < 2 ** TRIM_BITS or int(code) != code:
        raise ValueError(f"trim code {code!r} is not a 5-bit code")
    scale = 2 ** GAIN_FRACTION_BITS
    return round(scale * (0.90 + 0.20 * code / 31)) / scale


def cancel(y1, y2, gain):
    """y[n] = y1[n-1] + g (y2[n] - y2[n-1]); the first sample has no history and is dropped."""
    y1 = np.asarray(y1, dtype=float)
    y2 = np.asarray(y2, dtype=float)
    if y1.shape != y2.shape or y1.ndim != 1:
        raise ValueError("bitstreams y1 and y2 must be one-dimensional and of equal length")
    return y1[:-1] + gain * (y2[1:] - y2[:-1])


def triangular_window():
    """Two 128-clock boxcars in cascade: 255 taps that sum to 128 squared."""
    box = np.ones(BOXCAR)
    return np.convolve(box, box)


def window_start():
    """Index of the first windowed clock, counted from the first clock after the ramp."""
    return BIAS_CLOCKS + SETTLING_CLOCKS


def windowed_dc(y1, y2, gain):
    """Windowed DC code of the cancelled output, in units of full scale."""
    y = cancel(y1, y2, gain)
    window = triangular_window()
    first = window_start()
    # y[k] is output clock k + 1, because the first clock has no history
    segment = y[first - 1:first - 1 + len(window)]
    if len(segment) < len(window):
        needed = first + len(window)
        raise ValueError(f"bitstreams hold {len(y1)} clocks, the window needs {needed}")
    return float(np.dot(window, segment) / window.sum())
