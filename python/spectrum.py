# ==========================================================================
# spectrum.py  SNDR and SFDR of modulator output records
# ==========================================================================
import numpy as np
from scipy.signal import get_window


class SpectrumError(ValueError):
    pass


def _record(record):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < 16 or not np.all(np.isfinite(record)):
        raise SpectrumError("record must be a finite 1-D sequence of 16 or more values")
    return record - np.mean(record)


def _power(record, window):
    record = _record(record)
    w = get_window(window, len(record), fftbins=True)
    return np.abs(np.fft.rfft(record * w)) ** 2


# --------------------------------------------------------------------------
# Short record (one tone period, 512 codes)
# --------------------------------------------------------------------------

def short_sndr_db(record, signal_bin=1, band_bin=4):
    """Short-record function figure of a coherent record, in dB.

    The mean is removed. Under a periodic Hann window the tone at
    signal_bin and its second harmonic are fitted by weighted least
    squares. Noise and distortion are the harmonic and the power of what is
    left in bins 1 to band_bin of its Hann spectrum.
    """
    record = _record(record)
    count = len(record)
    if band_bin >= count // 2:
        raise SpectrumError("band edge beyond the spectrum")
    noise_bins = [k for k in range(1, band_bin + 1) if k != signal_bin]
    if len(noise_bins) < 2:
        raise SpectrumError(f"only {len(noise_bins)} noise bins remain in band")

    window = get_window("hann", count, fftbins=True)
    power = np.abs(np.fft.rfft(record * window)) ** 2
    peak = 1 + int(np.argmax(power[1:band_bin + 1]))
    if peak != signal_bin:
        raise SpectrumError(f"largest band bin {peak} is not the signal bin {signal_bin}")

    # The second harmonic is fitted beside the tone, since a Hann-weighted
    # tone fit alone takes up part of it. Each further fitted bin lets more
    # of the shaped noise above the band in, through the unmixed leakage.
    n = np.arange(count)
    fitted = [signal_bin] + ([2 * signal_bin] if 2 * signal_bin < band_bin else [])
    columns = [np.ones(count)]
    for k in fitted:
        columns += [np.sin(2 * np.pi * k * n / count), np.cos(2 * np.pi * k * n / count)]
    basis = np.column_stack(columns)
    weight = np.sqrt(window)
    coefficients = np.linalg.lstsq(basis * weight[:, None], record * weight, rcond=None)[0]
    powers = (coefficients[1::2] ** 2 + coefficients[2::2] ** 2) / 2

    # residual power in band, from its Hann spectrum
    residual = np.abs(np.fft.rfft((record - basis @ coefficients) * window)) ** 2
    residual_power = 2 * residual[1:band_bin + 1].sum() / (count * np.sum(window ** 2))

    noise = residual_power + powers[1:].sum()
    if noise <= 0:
        raise SpectrumError("no noise in band")
    return 10 * np.log10(powers[0] / noise)


# --------------------------------------------------------------------------
# Long record
# --------------------------------------------------------------------------

SIGNAL_HALF_WIDTH = 4  # bins each side of the tone, Blackman-Harris main lobe


def sndr_sfdr_db(record, fs, band, signal_bin, first_bin=4):
    """SNDR and SFDR in band with a Blackman-Harris window.

    Band bins run from first_bin to the bin of frequency band. The tone
    takes signal_bin +- SIGNAL_HALF_WIDTH. SFDR is the tone against the
    largest other band bin.
    """
    power = _power(record, "blackmanharris")
    count = len(record)
    last_bin = int(np.floor(band * count / fs))
    if not first_bin <= signal_bin <= last_bin:
        raise SpectrumError("signal bin outside the band")
    peak = first_bin + int(np.argmax(power[first_bin:last_bin + 1]))
    if abs(peak - signal_bin) > 1:
        raise SpectrumError(f"largest band bin {peak} is not the signal bin {signal_bin}")

    tone = np.arange(signal_bin - SIGNAL_HALF_WIDTH, signal_bin + SIGNAL_HALF_WIDTH + 1)
    band_bins = np.arange(first_bin, last_bin + 1)
    noise = np.setdiff1d(band_bins, tone)
    if len(noise) < 2:
        raise SpectrumError("fewer than two noise bins in band")
    tone_power = power[tone[tone >= 0]].sum()
    sndr = 10 * np.log10(tone_power / power[noise].sum())
    sfdr = 10 * np.log10(power[signal_bin] / power[noise].max())
    return sndr, sfdr


# --------------------------------------------------------------------------
# Worsts and peaks
# --------------------------------------------------------------------------

def worst(values, higher_is_better=True):
    """The worst of several figures."""
    values = [float(v) for v in values]
    if not values or not all(np.isfinite(values)):
        raise SpectrumError("no finite values to judge")
    return min(values) if higher_is_better else max(values)


def peak_share_pct(waveform, reference):
    """Largest excursion of a differential waveform, either polarity, in % of the reference."""
    waveform = np.asarray(waveform, dtype=float)
    if waveform.size == 0 or not np.all(np.isfinite(waveform)):
        raise SpectrumError("empty or non-finite waveform")
    return 100.0 * worst([waveform.max(), -waveform.min()], higher_is_better=False) / reference
