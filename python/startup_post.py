# ==========================================================================
# startup_post.py  cycles until both output common modes settle
# ==========================================================================
import sys

import numpy as np

import codes
import rawfile

PERIOD = 781.25e-9
BAND = 5e-3     # V, about the common mode at the end of the run


def settled_from(values, band):
    """Index from which every value stays within band of the last ones."""
    final = np.mean(values[-4:])
    outside = np.nonzero(np.abs(values - final) > band)[0]
    return 0 if len(outside) == 0 else outside[-1] + 1


def main():
    waves = codes.load("startup.raw")
    rises = codes.clock_rises(waves)
    if len(rises) < 40:
        sys.exit(f"only {len(rises)} clock rises")

    # common modes at the end of each p2, just before p1
    cm1 = (rawfile.sample(waves, "v(xdut.x1p)", rises) + rawfile.sample(waves, "v(xdut.x1n)", rises)) / 2
    cm2 = (rawfile.sample(waves, "v(xdut.x2p)", rises) + rawfile.sample(waves, "v(xdut.x2n)", rises)) / 2
    index = max(settled_from(cm1, BAND), settled_from(cm2, BAND))
    if index >= len(rises) - 4:
        sys.exit("the common modes have not settled by the end of the run")

    # ota1 input common mode in the middle of the first p2 after reset
    release = codes.crossings(waves, "v(rst_n)", 0.5 * np.max(waves["v(vdd_pin)"]))
    if len(release) == 0:
        sys.exit("RST_N never rises")
    p2_rises = codes.crossings(waves, "v(xdut.p2)", 0.5 * np.max(waves["v(vdd_pin)"]))
    p2_after = p2_rises[p2_rises > release[0]]
    if len(p2_after) == 0:
        sys.exit("no p2 after reset")
    middle = p2_after[0] + PERIOD / 4
    vg = (rawfile.sample(waves, "v(xdut.xint1.vgp)", [middle]) + rawfile.sample(waves, "v(xdut.xint1.vgn)", [middle])) / 2
    vcmi = rawfile.sample(waves, "v(vcmi_pin)", [middle])

    codes.report({
        "cycles": float(np.ceil(rises[index] / PERIOD)),
        "x1_cm_v": float(np.mean(cm1[-4:])),
        "x2_cm_v": float(np.mean(cm2[-4:])),
        "ota1_input_cm_v": float(vg[0]),
        "ota1_input_cm_error_mv": float(1e3 * abs(vg[0] - vcmi[0])),
    })


if __name__ == "__main__":
    main()
