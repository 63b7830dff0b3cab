# ==========================================================================
# codes.py  output codes and integrator states from a modulator run
# ==========================================================================
import os
import sys

import numpy as np

import rawfile

BITS = ("t3", "t2", "t1", "t0")


def clock_rises(waves, name="v(clk)"):
    """Times at which the clock pin crosses half its swing upwards."""
    clock = waves[name]
    time = waves["time"]
    middle = 0.5 * (clock.max() + clock.min())
    if clock.max() - clock.min() < 0.5:
        raise rawfile.RawFileError(f"{name} does not toggle")
    above = clock > middle
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (middle - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def levels_at(waves, times, prefix="v(", suffix=")"):
    """Number of ones in T at each time (the output level, 0 to 4).

    Each bit must sit clear of mid-supply, so a code read during a change fails.
    """
    supply = rawfile.sample(waves, "v(vdd_pin)", times)
    count = np.zeros(len(times), dtype=int)
    for bit in BITS:
        value = rawfile.sample(waves, f"{prefix}{bit}{suffix}", times)
        share = value / supply
        if np.any((share > 0.2) & (share < 0.8)):
            raise rawfile.RawFileError(f"{bit} is between levels when read")
        count += share > 0.5
    return count


def window(waves, start, stop, name):
    """Samples of a wave from start to stop."""
    time = waves["time"]
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise rawfile.RawFileError(f"no samples of {name} in the window")
    return waves[name][keep]


def time_average(waves, values, start, stop):
    """Time-weighted mean of values (one per time point) from start to stop."""
    time = waves["time"]
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise rawfile.RawFileError("no samples in the averaging window")
    return np.trapezoid(values[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def crossings(waves, name, level):
    """Times at which a wave crosses level, either way."""
    wave = waves[name] - level
    time = waves["time"]
    index = np.nonzero(np.sign(wave[:-1]) * np.sign(wave[1:]) < 0)[0]
    fraction = wave[index] / (wave[index] - wave[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def output_timing(waves, reads):
    """Least time from a T change to the next read, and from a read to the next change."""
    level = 0.5 * float(np.mean(waves["v(vdd_pin)"][-10:]))
    changes = np.sort(np.concatenate([crossings(waves, f"v({bit})", level) for bit in BITS]))
    setup, hold = [], []
    for read in reads:
        before = changes[changes < read]
        after = changes[changes > read]
        if len(before):
            setup.append(read - before[-1])
        if len(after):
            hold.append(after[0] - read)
    if not setup or not hold:
        raise rawfile.RawFileError("T never changes around the reads")
    return min(setup), min(hold)


def record(waves, warmup, length):
    """Read times, levels, span and mean reference of a record of codes.

    T is read on each CLK rise after the warm-up, where it has been stable
    since the last p1 fall. The span runs from the first read to the rise
    after the last one.
    """
    rises = clock_rises(waves)
    if len(rises) < warmup + length + 1:
        sys.exit(f"only {len(rises)} clock rises, {warmup + length + 1} needed")
    read = rises[warmup:warmup + length]
    start, stop = read[0], rises[warmup + length]
    reference = np.mean(differential(waves, "v(vrefp_pin)", "v(vrefn_pin)", start, stop))
    return read, levels_at(waves, read), start, stop, reference


def differential(waves, positive, negative, start, stop):
    return window(waves, start, stop, positive) - window(waves, start, stop, negative)


def load(filename):
    """The run's raw file, from $SIGNOFF_DIR or the current folder."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return rawfile.read(os.path.join(folder, filename))


def report(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            sys.exit(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
