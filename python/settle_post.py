# ==========================================================================
# settle_post.py  first integrator settling against its held final value
# ==========================================================================
import sys

import numpy as np

import codes
import rawfile

PERIOD     = 781.25e-9
DAC_EDGE   = 407.5e-9   # into the cycle, P2DAC halfway up
WINDOW_END = 771e-9     # into the cycle, just before P2 falls
STEPS      = (4, 5, 6, 7)
ACCURACY   = 1e-3
QUIET      = 1e-6       # s at the end of a held run that must stay in a quarter band


class SettleError(ValueError):
    pass


def settling_time(time, wave, start, final, band):
    """Time from start until wave enters band about final for good."""
    keep = time >= start
    time, wave = time[keep], wave[keep]
    if len(time) < 2:
        raise SettleError("no samples after the step")
    outside = np.nonzero(np.abs(wave - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise SettleError("the wave is outside the band at the end of the run")

    # band entry between the last sample outside and the next one
    edge = final + band * np.sign(wave[last] - final)
    fraction = (wave[last] - edge) / (wave[last] - wave[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last]) - start


def step_figures(held, normal, cycle):
    """Settling time, step and end-of-window error of one step.

    held is the run whose P2 of this cycle lasts long; normal is the
    clocked run, read at the end of the P2 window.
    """
    time = held["time"]
    wave = held["v(outp)"] - held["v(outn)"]
    start = cycle * PERIOD + DAC_EDGE
    if time[-1] < start + PERIOD:
        raise SettleError(f"held run of cycle {cycle} ends at {time[-1]:.3e} s, too short")
    before = float(np.interp(start, time, wave))
    final = float(wave[-1])
    step = abs(final - before)
    if step == 0:
        raise SettleError(f"no step in cycle {cycle}")
    band = ACCURACY * step

    # A step still moving at the end of the held run has no final value to
    # settle to, so it reads the whole held run, far beyond any limit.
    quiet = time >= time[-1] - QUIET
    if np.max(np.abs(wave[quiet] - final)) > band / 4:
        print(f"step {cycle}: x1 still moves at the end of the held run")
        settle = time[-1] - start
    else:
        settle = settling_time(time, wave, start, final, band)
    end = float(np.interp(cycle * PERIOD + WINDOW_END, normal["time"], normal["v(outp)"] - normal["v(outn)"]))
    return settle, step, abs(end - final) / step


def main():
    normal = codes.load("settle.raw")
    settle, steps, errors = [], [], []
    try:
        for cycle in STEPS:
            held = codes.load(f"settle_held{cycle}.raw")
            time, step, error = step_figures(held, normal, cycle)
            print(f"step {cycle}: {1e3 * step:.2f} mV, settled after {1e9 * time:.2f} ns, "
                  f"window end {100 * error:.4f} % off")
            settle.append(time)
            steps.append(step)
            errors.append(error)
    except (SettleError, rawfile.RawFileError) as error:
        sys.exit(f"settle: {error}")

    codes.report({
        "settle_ns": 1e9 * max(settle),
        "step_min_mv": 1e3 * min(steps),
        "window_error_pct": 100 * max(errors),
    })


if __name__ == "__main__":
    main()
