# ==========================================================================
# dc_post.py  mean code error of the half-scale DC bench
# ==========================================================================
import numpy as np

import codes

WARMUP = 16
RECORD = 128


def main():
    waves = codes.load("dc.raw")
    read, levels, start, stop, reference = codes.record(waves, WARMUP, RECORD)
    source = np.mean(codes.differential(waves, "v(inp_pin)", "v(inn_pin)", start, stop))
    x1 = codes.differential(waves, "v(xdut.x1p)", "v(xdut.x1n)", start, stop)

    # output level k stands for (k - 2) D / 2
    output = (np.mean(levels) - 2) / 2
    error = 100 * (output - source / reference)
    codes.report({
        "error_pct": abs(error),
        "signed_error_pct": error,
        "input_v": source,
        "x1_end_mv": 1e3 * x1[-1],
    })


if __name__ == "__main__":
    main()
