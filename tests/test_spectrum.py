# ==========================================================================
# test_spectrum.py  SNDR, SFDR and worst-case picking
# ==========================================================================
import numpy as np
import pytest

import spectrum

FS = 1.28e6
BAND = 10e3


# --------------------------------------------------------------------------
# Short record
# --------------------------------------------------------------------------

def two_tones(amplitude, second, second_bin=4, count=512, phase=0.3):
    n = np.arange(count)
    return (amplitude * np.sin(2 * np.pi * n / count + phase)
            + second * np.sin(2 * np.pi * second_bin * n / count))


# A tone at the band edge (bin 4) keeps bins 3 and 4 of its Hann spectrum,
# 5/6 of its power, so it reads 0.79 dB above its ratio.
EDGE = 10 * np.log10(6 / 5)


@pytest.mark.parametrize("phase", [0.0, 0.3, 1.9])
def test_short_record_reads_known_ratio(phase):
    # the second harmonic is fitted beside the tone, so its ratio is exact
    assert spectrum.short_sndr_db(two_tones(1.0, 1e-3, 2, phase=phase)) == pytest.approx(60.0, abs=0.01)
    assert spectrum.short_sndr_db(two_tones(1.0, 1e-4, 2, phase=phase)) == pytest.approx(80.0, abs=0.01)
    assert spectrum.short_sndr_db(two_tones(2.0, 1e-3, 2, phase=phase)) == pytest.approx(66.02, abs=0.01)


def test_short_record_counts_the_band_edge():
    assert spectrum.short_sndr_db(two_tones(1.0, 1e-3, 4)) == pytest.approx(60.0 + EDGE, abs=0.01)


@pytest.mark.parametrize("noise_bin", [2, 3, 4])
def test_short_record_counts_each_noise_bin(noise_bin):
    assert spectrum.short_sndr_db(two_tones(1.0, 1e-3, noise_bin)) == pytest.approx(60.0, abs=0.8)


def test_short_record_leaves_out_of_band_tone():
    assert spectrum.short_sndr_db(two_tones(1.0, 1e-3, 6) + two_tones(0.0, 1e-5, 3)) > 95


def test_short_record_white_noise_known_level():
    # white noise of 1 mV rms leaves 6 of its 8 band degrees of freedom
    # beside the fitted tone: 76.3 dB for a 1 V tone
    rng = np.random.default_rng(11)
    n = np.arange(512)
    readings = [spectrum.short_sndr_db(np.sin(2 * np.pi * n / 512 + rng.uniform(0, 2 * np.pi))
                                       + rng.normal(0, 1e-3, 512)) for _ in range(400)]
    mean = -10 * np.log10(np.mean(10 ** (-np.array(readings) / 10)))
    assert mean == pytest.approx(10 * np.log10(0.5 / (1e-6 * 6 / 512)), abs=0.5)


def test_short_record_halved_band_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.short_sndr_db(two_tones(1.0, 1e-3), band_bin=2)


def test_short_record_wrong_signal_bin_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.short_sndr_db(two_tones(1.0, 1e-3), signal_bin=2)


def test_short_record_tone_elsewhere_fails():
    n = np.arange(512)
    record = np.sin(2 * np.pi * 2 * n / 512) + 1e-3 * np.sin(2 * np.pi * 4 * n / 512)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.short_sndr_db(record)


@pytest.mark.parametrize("record", [np.ones(4), np.array([1.0, np.nan] * 300), np.zeros((2, 512))])
def test_short_record_garbled_input_fails(record):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.short_sndr_db(record)


# --------------------------------------------------------------------------
# Long record
# --------------------------------------------------------------------------

def noisy_sine(snr_band_db, count=1 << 16, signal_bin=33, seed=3):
    """A sine whose in-band SNR (first_bin 4 to BAND) is snr_band_db."""
    rng = np.random.default_rng(seed)
    amplitude = 1.0
    last_bin = int(BAND * count / FS)
    band_bins = last_bin - 4 + 1 - (2 * spectrum.SIGNAL_HALF_WIDTH + 1)
    # white noise of variance s spreads s / (count / 2) over each one-sided bin
    noise_in_band = (amplitude ** 2 / 2) / 10 ** (snr_band_db / 10)
    variance = noise_in_band * (count / 2) / band_bins
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * signal_bin * n / count + 0.4) + rng.normal(0, np.sqrt(variance), count)


def test_long_record_reads_known_snr():
    sndr, _ = spectrum.sndr_sfdr_db(noisy_sine(80.0), FS, BAND, 33)
    assert sndr == pytest.approx(80.0, abs=0.5)


def test_long_record_halved_band_is_seen():
    # with white noise a band of half the width reads 3 dB better: a slip there shows
    record = noisy_sine(80.0)
    full, _ = spectrum.sndr_sfdr_db(record, FS, BAND, 33)
    half, _ = spectrum.sndr_sfdr_db(record, FS, BAND / 2, 33)
    assert half - full == pytest.approx(3.0, abs=0.6)


def test_long_record_wrong_signal_bin_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_sfdr_db(noisy_sine(80.0), FS, BAND, 66)


def test_long_record_signal_out_of_band_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_sfdr_db(noisy_sine(80.0), FS, BAND, 1000)


def test_sfdr_reads_known_spur():
    count = 1 << 15
    n = np.arange(count)
    record = np.sin(2 * np.pi * 41 * n / count) + 10 ** (-85 / 20) * np.sin(2 * np.pi * 123 * n / count)
    _, sfdr = spectrum.sndr_sfdr_db(record, FS, BAND, 41)
    assert sfdr == pytest.approx(85.0, abs=0.3)


# --------------------------------------------------------------------------
# Worsts and peaks
# --------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[70.0, 75.0], [75.0, 70.0]])
def test_worst_of_higher_is_better(values):
    assert spectrum.worst(values) == 70.0


@pytest.mark.parametrize("values", [[0.4, 0.9], [0.9, 0.4]])
def test_worst_of_lower_is_better(values):
    assert spectrum.worst(values, higher_is_better=False) == 0.9


def test_worst_of_nothing_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.worst([])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.worst([1.0, float("nan")])


@pytest.mark.parametrize("wave, expected", [
    (np.array([0.0, 0.24, -0.12]), 40.0),
    (np.array([0.0, 0.12, -0.24]), 40.0),
])
def test_peak_share_takes_either_polarity(wave, expected):
    assert spectrum.peak_share_pct(wave, 0.6) == pytest.approx(expected)
