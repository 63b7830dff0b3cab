# ==========================================================================
# sine_post.py  function figure, swings and power of the sine bench
# ==========================================================================
import numpy as np

import codes
import rawfile
import spectrum

WARMUP = 16
RECORD = 512
BIAS_CURRENT = 5e-6
BIAS_SHUNT = 10e6


def main():
    waves = codes.load("sine.raw")
    read, levels, start, stop, reference = codes.record(waves, WARMUP, RECORD)
    x1 = codes.differential(waves, "v(xdut.x1p)", "v(xdut.x1n)", start, stop)
    x2 = codes.differential(waves, "v(xdut.x2p)", "v(xdut.x2n)", start, stop)

    # power into the IP from every supply, reference and the bias pin
    power = 0.0
    for pin, source in (("vdd", "vvdd"), ("vrefp", "vvrefp"), ("vrefn", "vvrefn"),
                        ("vcm", "vvcm"), ("vcmi", "vvcmi")):
        power += codes.time_average(waves, -waves[f"v({pin}_pin)"] * waves[f"i({source})"], start, stop)
    pin = waves["v(ibias_pin)"]
    power += codes.time_average(waves, pin * (BIAS_CURRENT - pin / BIAS_SHUNT), start, stop)

    setup, hold = codes.output_timing(waves, read)

    # x1 as the next cycle takes it, beside the continuous peak
    state = (rawfile.sample(waves, "v(xdut.x1p)", read) - rawfile.sample(waves, "v(xdut.x1n)", read))

    codes.report({
        "sndr_db": spectrum.short_sndr_db(levels.astype(float)),
        "int1_swing_pct": spectrum.peak_share_pct(x1, reference),
        "int1_state_pct": spectrum.peak_share_pct(state, reference),
        "int2_swing_pct": spectrum.peak_share_pct(x2, reference),
        "reference_v": reference,
        "power_uw": 1e6 * power,
        "t_setup_ns": 1e9 * setup,
        "t_hold_ns": 1e9 * hold,
        "level_mean": float(np.mean(levels)),
    })


if __name__ == "__main__":
    main()
