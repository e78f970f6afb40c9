import numpy as np
import pytest

from jurma.combiner import cancel
from jurma.ideal import modulate
from jurma.spectrum import (LEAKAGE_BINS, RECORD, SIGNAL_AMPLITUDE, SIGNAL_BIN, SpectrumError, dbfs,
                            inband_noise, noise_bins, power_spectrum, signal_power, sine_input,
                            sndr_db)

NOISE = 1e-3        # FS rms
RECORDS = 16        # seeded noise records averaged


def expected_snr(amplitude, sigma):
    """SNR of a sine in white noise, from the noise's variance and the share of bins summed."""
    share = 2 * noise_bins(RECORD, SIGNAL_BIN).sum() / RECORD
    return 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * share))


def measured_snr(amplitude, sigma):
    """SNR from the noise averaged over RECORDS seeded records, and the worst single record's error."""
    x = sine_input(RECORD, amplitude=amplitude)
    signal = signal_power(x, SIGNAL_BIN)
    noises = [inband_noise(x + np.random.default_rng(seed).normal(0, sigma, RECORD), SIGNAL_BIN)
              for seed in range(RECORDS)]
    singles = 10 * np.log10(signal / np.array(noises)) - expected_snr(amplitude, sigma)
    return 10 * np.log10(signal / np.mean(noises)), np.abs(singles).max()


@pytest.fixture(scope="module")
def mash_bitstreams():
    return modulate(sine_input(RECORD + 1))


# WINDOW

def test_exact_bin_sine_leaks_into_three_bins_only():
    power = power_spectrum(sine_input(RECORD))
    inside = np.zeros(len(power), dtype=bool)
    inside[SIGNAL_BIN - LEAKAGE_BINS:SIGNAL_BIN + LEAKAGE_BINS + 1] = True
    signal = power[inside].sum()
    assert 10 * np.log10(power[~inside].sum() / signal) < -200
    assert power[SIGNAL_BIN + LEAKAGE_BINS] / signal > 1e-5
    assert power[SIGNAL_BIN - LEAKAGE_BINS] / signal > 1e-5


def test_full_scale_sine_reads_0_dbfs():
    assert dbfs(signal_power(sine_input(RECORD, amplitude=1.0), SIGNAL_BIN)) == pytest.approx(0, abs=1e-9)
    assert dbfs(signal_power(sine_input(RECORD), SIGNAL_BIN)) == pytest.approx(-3, abs=1e-9)


# NOISE AND SNDR

def test_sine_in_white_noise():
    snr, worst = measured_snr(SIGNAL_AMPLITUDE, NOISE)
    assert snr == pytest.approx(expected_snr(SIGNAL_AMPLITUDE, NOISE), abs=0.2)
    assert worst < 1.5


@pytest.mark.parametrize("amplitude, sigma", [(SIGNAL_AMPLITUDE / 2, NOISE), (SIGNAL_AMPLITUDE, 2 * NOISE)])
def test_factor_of_two_is_caught(amplitude, sigma):
    snr, _ = measured_snr(amplitude, sigma)
    assert snr == pytest.approx(expected_snr(SIGNAL_AMPLITUDE, NOISE) - 6.02, abs=0.2)


def test_signal_bins_are_not_noise():
    assert inband_noise(sine_input(RECORD), SIGNAL_BIN) < 1e-25
    assert sndr_db(sine_input(RECORD), SIGNAL_BIN) > 200


def test_band_edges():
    mask = noise_bins(RECORD, SIGNAL_BIN)
    assert not mask[:4].any() and mask[4]
    assert mask[39] and not mask[40:47].any() and mask[47]
    assert mask[512] and not mask[513:].any()
    assert mask.sum() == 509 - 7


def test_offset_not_counted_and_tones_beside_the_band_edges_counted():
    x = sine_input(RECORD)
    tones = 1e-3 * (np.sin(2 * np.pi * 7 * np.arange(RECORD) / RECORD)
                    + np.sin(2 * np.pi * (SIGNAL_BIN + 7) * np.arange(RECORD) / RECORD))
    assert inband_noise(x + 0.1, SIGNAL_BIN) < 1e-25
    assert inband_noise(x + 0.1 + tones, SIGNAL_BIN) == pytest.approx(1e-6, rel=1e-9)
    assert inband_noise(tones) == pytest.approx(1e-6, rel=1e-9)


def test_ideal_mash_sndr(mash_bitstreams):
    trimmed = sndr_db(cancel(*mash_bitstreams, 1.0), SIGNAL_BIN)
    assert 74 < trimmed < 78
    assert sndr_db(cancel(*mash_bitstreams, 0.90), SIGNAL_BIN) < trimmed - 3


# REFUSALS

@pytest.mark.parametrize("length", [RECORD // 2, RECORD - 1, RECORD + 1])
def test_refuses_record_of_wrong_length(length):
    with pytest.raises(SpectrumError, match="exactly 65536"):
        inband_noise(np.zeros(length))


def test_refuses_two_dimensional_record():
    with pytest.raises(SpectrumError, match="exactly 65536"):
        power_spectrum(np.zeros((2, RECORD // 2)))


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_refuses_non_finite_record(bad):
    record = sine_input(RECORD)
    record[1000] = bad
    with pytest.raises(SpectrumError, match="non-finite samples, the first at clock 1000"):
        sndr_db(record, SIGNAL_BIN)


@pytest.mark.parametrize("signal_bin", [6, 510, 43.5])
def test_refuses_signal_bin_outside_band(signal_bin):
    with pytest.raises(SpectrumError, match="not an in-band bin"):
        sndr_db(sine_input(RECORD), signal_bin)


def test_refuses_record_without_noise():
    with pytest.raises(SpectrumError, match="unbounded"):
        sndr_db(np.zeros(RECORD), SIGNAL_BIN)
