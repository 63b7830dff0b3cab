# ==========================================================================
# plot_spectrum.py  output spectrum of a whole-modulator sine run
# ==========================================================================
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from scipy.signal import get_window

import codes
import loop
import plot_sim
import rawfile
import spectrum

FS = 1.28e6
WARMUP = 16
RECORD = 512


def density_db(levels):
    record = np.asarray(levels, dtype=float) - np.mean(levels)
    window = get_window("hann", len(record), fftbins=True)
    power = np.abs(np.fft.rfft(record * window)) ** 2
    return 10 * np.log10(power / power.max() + 1e-30)


def main():
    folder, output = sys.argv[1], sys.argv[2]
    if not any(pathlib.Path(folder).rglob("sine.raw")):
        sys.exit(f"no sine.raw under {folder}: run make sim first")
    waves = rawfile.read(plot_sim.find_raw(folder))
    rises = codes.clock_rises(waves)
    if len(rises) < WARMUP + RECORD:
        sys.exit(f"only {len(rises)} clock rises")
    levels = codes.levels_at(waves, rises[WARMUP:WARMUP + RECORD])
    sndr = spectrum.short_sndr_db(levels.astype(float))

    # behavioural loop with the sized coefficients, same record
    u = loop.sine(WARMUP + RECORD, (WARMUP + RECORD) / RECORD, 0.6 * 10 ** (-3 / 20))
    c1, c2 = loop.coefficients(0.0, 0.0, 4 / 7, 1.0)
    ideal, _, _, _ = loop.simulate(u, 4 / 7, 1.0, c1, c2)

    frequency = np.arange(RECORD // 2 + 1) * FS / RECORD
    figure, axis = plt.subplots(figsize=(7, 4))
    axis.semilogx(frequency[1:], density_db(ideal[WARMUP:])[1:], lw=0.8, label="behavioural loop")
    axis.semilogx(frequency[1:], density_db(levels)[1:], lw=0.8, label=f"transistors, {sndr:.1f} dB estimate")
    axis.axvline(10e3, color="grey", ls=":")
    axis.set_xlabel("Hz")
    axis.set_ylabel("dB relative to the tone")
    axis.set_title("Output spectrum, 512 codes, -3 dBFS at fs/512, periodic Hann")
    axis.set_ylim(-140, 5)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
