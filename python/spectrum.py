# ==========================================================================
# spectrum.py  SNDR and SFDR of modulator output records
# ==========================================================================
import numpy as np
from scipy.signal import get_window


class SpectrumError(ValueError):
    pass


def _power(record, window):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < 16 or not np.all(np.isfinite(record)):
        raise SpectrumError("record must be a finite 1-D sequence of 16 or more values")
    record = record - np.mean(record)
    w = get_window(window, len(record), fftbins=True)
    return np.abs(np.fft.rfft(record * w)) ** 2


# --------------------------------------------------------------------------
# Short record (one tone period, 512 codes)
# --------------------------------------------------------------------------

def short_sndr_db(record, signal_bin=1, band_bin=4):
    """SNDR of a coherent record with a periodic Hann window.

    The tone takes bins signal_bin - 1 to signal_bin + 1. Noise and
    distortion are the remaining bins up to band_bin, DC excluded.
    """
    power = _power(record, "hann")
    if band_bin >= len(power):
        raise SpectrumError("band edge beyond the spectrum")
    peak = 1 + int(np.argmax(power[1:band_bin + 1]))
    if peak != signal_bin:
        raise SpectrumError(f"largest band bin {peak} is not the signal bin {signal_bin}")
    tone = list(range(max(signal_bin - 1, 0), signal_bin + 2))
    noise = [k for k in range(1, band_bin + 1) if k not in tone]
    if len(noise) < 2:
        raise SpectrumError(f"only {len(noise)} noise bins remain in band")
    noise_power = power[noise].sum()
    if noise_power <= 0:
        raise SpectrumError("no noise in band")
    return 10 * np.log10(power[tone].sum() / noise_power)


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
