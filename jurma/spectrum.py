"""Windowed spectra of the modulator's output, and its in-band noise and SNDR."""

import numpy as np

SAMPLE_RATE = 3e6
RECORD = 2 ** 16        # clocks, bin width 45.78 Hz
OSR = 64
FULL_SCALE_POWER = 0.5  # FS^2 of a full-scale sine, which reads 0 dBFS

# WINDOW
# The periodic (DFT-even) 4-term Blackman-Harris has a DFT of exactly seven nonzero bins, so a
# sine on an exact bin leaks into its own bin +-3 and nowhere else. Outside those bins float64
# leaves about -280 dBc.
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
LEAKAGE_BINS = 3

# TEST SINE
SIGNAL_BIN = 43                         # 1968 Hz, an odd prime
SIGNAL_AMPLITUDE = 10 ** (-3 / 20)      # FS peak, -3 dBFS

# BAND
# Bins 1 to 512 (46 Hz to 23.44 kHz) are in band. Bins 0 to 3 hold the offset that the cancelled
# output carries, and the signal's bin +-3 hold the signal. Both are dropped from the noise sum
# and not interpolated, so the noise under them is not counted.
DC_BINS = LEAKAGE_BINS + 1


class SpectrumError(ValueError):
    pass


def window(length=RECORD):
    phase = 2 * np.pi * np.arange(length) / length
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def sine_input(clocks, signal_bin=SIGNAL_BIN, amplitude=SIGNAL_AMPLITUDE):
    """Input samples in FS of the test sine for clocks clocks, on an exact bin of a 2^16 record."""
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(clocks) / RECORD)


def band_edge(length=RECORD):
    """Last in-band bin, fs / (2 OSR)."""
    return length // (2 * OSR)


def signal_bins(signal_bin, length=RECORD):
    """Slice of the signal's bin +-3, which must lie in band and clear of the DC bins."""
    lowest = DC_BINS + LEAKAGE_BINS
    highest = band_edge(length) - LEAKAGE_BINS
    if int(signal_bin) != signal_bin or not lowest <= signal_bin <= highest:
        raise SpectrumError(f"signal bin {signal_bin!r} is not an in-band bin from {lowest} to {highest}")
    return slice(int(signal_bin) - LEAKAGE_BINS, int(signal_bin) + LEAKAGE_BINS + 1)


def noise_bins(length=RECORD, signal_bin=None):
    """Mask over the one-sided bins that the in-band noise sums."""
    mask = np.zeros(length // 2 + 1, dtype=bool)
    mask[DC_BINS:band_edge(length) + 1] = True
    if signal_bin is not None:
        mask[signal_bins(signal_bin, length)] = False
    return mask


def spectrum(samples):
    """One-sided windowed DFT of any length, scaled so that |X|^2 is FS^2 a bin.

    A sine's bins then sum to its power, and white noise's bins to its variance.
    """
    samples = np.asarray(samples, dtype=float)
    taper = window(len(samples))
    return np.sqrt(2 / (len(samples) * np.sum(taper ** 2))) * np.fft.rfft(taper * samples)


def checked(record):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) != RECORD:
        raise SpectrumError(f"record has shape {record.shape}, a spectrum needs exactly {RECORD} "
                            f"samples in one dimension")
    bad = np.nonzero(~np.isfinite(record))[0]
    if len(bad):
        raise SpectrumError(f"record holds {len(bad)} non-finite samples, the first at clock {bad[0]}"
                            f" ({record[bad[0]]})")
    return record


def power_spectrum(record):
    """FS^2 a bin, one-sided, of a 2^16-sample record. dbfs() of a full-scale sine's bins is 0."""
    return np.abs(spectrum(checked(record))) ** 2


def dbfs(power):
    return 10 * np.log10(power / FULL_SCALE_POWER)


def inband_noise(record, signal_bin=None):
    """In-band noise and distortion in FS^2."""
    return float(power_spectrum(record)[noise_bins(RECORD, signal_bin)].sum())


def signal_power(record, signal_bin):
    return float(power_spectrum(record)[signal_bins(signal_bin)].sum())


def sndr_db(record, signal_bin):
    power = power_spectrum(record)
    signal = power[signal_bins(signal_bin)].sum()
    noise = power[noise_bins(RECORD, signal_bin)].sum()
    if noise <= 0:
        raise SpectrumError("record has no in-band noise, so its SNDR is unbounded")
    return float(10 * np.log10(signal / noise))
