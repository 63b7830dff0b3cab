# ==========================================================================
# loop.py  behavioural feed-forward delta-sigma loop
# ==========================================================================
import numpy as np

THRESHOLDS = np.array([-0.75, -0.25, 0.25, 0.75])


def coefficients(a1, a2, k1, k2):
    """Feed-forward gains that give NTF = (1 - z^-1)^2 / (1 + a1 z^-1 + a2 z^-2)."""
    c1 = (2.0 + a1) / k1
    c2 = (1.0 + a1 + a2) / (k1 * k2)
    return c1, c2


def simulate(u, k1, k2, c1, c2, reference=0.6, comparator_offsets=(0.0, 0.0, 0.0, 0.0),
             input_offset=0.0, x1_start=0.0, x2_start=0.0, order=2):
    """Run the loop on the input u (differential volts).

    x1[n+1] = x1[n] + k1 (u[n] + input_offset - v[n])
    x2[n+1] = x2[n] + k2 x1[n]
    y[n]    = u[n] + c1 x1[n] + c2 x2[n]

    Comparator offsets are referred to y, in volts. order=1 drops the
    second integrator. Returns levels (0 to 4), v, x1 and x2.
    """
    u = np.asarray(u, dtype=float)
    thresholds = THRESHOLDS * reference + np.asarray(comparator_offsets, dtype=float)
    count = len(u)
    levels = np.zeros(count, dtype=int)
    v = np.zeros(count)
    x1 = np.zeros(count)
    x2 = np.zeros(count)
    state1, state2 = x1_start, x2_start

    for n in range(count):
        x1[n], x2[n] = state1, state2
        y = u[n] + c1 * state1 + (c2 * state2 if order == 2 else 0.0)
        level = int(np.count_nonzero(y > thresholds))
        levels[n] = level
        v[n] = (level - 2) * reference / 2
        next1 = state1 + k1 * (u[n] + input_offset - v[n])
        if order == 2:
            state2 = state2 + k2 * state1
        state1 = next1

    return levels, v, x1, x2


def sine(count, cycles, amplitude, phase=0.0, offset=0.0):
    """A coherent sine of cycles periods over count samples."""
    n = np.arange(count)
    return offset + amplitude * np.sin(2 * np.pi * cycles * n / count + phase)


def dc_error_pct(levels, reference=0.6, expected=0.3):
    """Mean of the output levels against the expected DC input, in % of full scale."""
    v = (np.asarray(levels) - 2) * reference / 2
    return 100.0 * (np.mean(v) - expected) / reference
