# ==========================================================================
# loop_post.py  phase margin and common-mode step of a loop bench
# ==========================================================================
import sys

import numpy as np

import codes
import rawfile

STEP_TIME = 100e-9
BEFORE    = 95e-9


class LoopError(ValueError):
    pass


def tian_loop_gain(vfirst, ifirst, vsecond, isecond):
    """Loop gain from the voltage run and the current run of a Tian probe."""
    return -1 / (1 - 1 / (2 * (ifirst * vsecond - vfirst * isecond) + vfirst + isecond))


def phase_margin(frequency, loop):
    """Unity-gain frequency and phase margin of a loop gain.

    The phase is unwrapped from the lowest frequency, whose principal value
    starts it, and the margin is 180 deg plus the phase where the gain first
    falls through unity. A margin outside 0 to 180 deg raises LoopError.
    """
    frequency = np.real(np.asarray(frequency))
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 2 or not np.all(np.diff(frequency) > 0):
        raise LoopError("frequencies must rise")
    gain_db = 20 * np.log10(np.abs(loop))
    if gain_db[0] <= 0:
        raise LoopError(f"loop gain {gain_db[0]:.1f} dB at the lowest frequency")
    falls = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if len(falls) == 0:
        raise LoopError("loop gain never falls through unity")
    k = falls[0]

    # crossing in log frequency, phase taken at the same point
    fraction = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    log_f = np.log10(frequency[k]) + fraction * (np.log10(frequency[k + 1]) - np.log10(frequency[k]))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase_at_unity = phase[k] + fraction * (phase[k + 1] - phase[k])
    margin = 180 + phase_at_unity
    if not 0 <= margin <= 180:
        raise LoopError(f"phase margin {margin:.1f} deg is outside 0 to 180 deg "
                        f"(phase {phase_at_unity:.1f} deg at unity gain)")
    return 10 ** log_f, margin


def overshoot(time, wave):
    """Step size and overshoot in % of a step applied at STEP_TIME."""
    before = float(np.interp(BEFORE, time, wave))
    change = float(wave[-1] - before)
    if change == 0:
        raise LoopError("the common mode does not move")
    excess = (wave - wave[-1]) * np.sign(change) * (time > STEP_TIME)
    return change, 100 * max(float(np.max(excess)), 0.0) / abs(change)


def vector(waves, name):
    """A written vector, by its name or, when ngspice kept its type, as v(name) or i(name)."""
    for key in (name, f"v({name})", f"i({name})"):
        if key in waves:
            return waves[key]
    raise LoopError(f"no vector {name} in the run")


def main():
    try:
        ac = codes.load("loop_ac.raw")
        loop = tian_loop_gain(*(vector(ac, name) for name in ("vfirst", "ifirst", "vsecond", "isecond")))
        unity, margin = phase_margin(vector(ac, "frequency"), loop)
        cm = codes.load("loop_cm.raw")
        change, excess = overshoot(vector(cm, "time"), vector(cm, "cm"))
    except (LoopError, rawfile.RawFileError) as error:
        sys.exit(f"loop: {error}")

    codes.report({
        "pm_deg": margin,
        "ugf_mhz": unity / 1e6,
        "cm_overshoot_pct": excess,
        "cm_step_mv": 1e3 * change,
    })


if __name__ == "__main__":
    main()
