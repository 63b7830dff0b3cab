# ==========================================================================
# booster_post.py  phase margins of the cascode booster loops
# ==========================================================================
import sys

import codes
import loop_post
import rawfile


def main():
    figures = {}
    try:
        ac = codes.load("booster_ac.raw")
        frequency = loop_post.vector(ac, "frequency")
        for ota in (1, 2):
            loop = loop_post.tian_loop_gain(*(loop_post.vector(ac, f"{name}{ota}")
                                              for name in ("vfirst", "ifirst", "vsecond", "isecond")))
            unity, margin = loop_post.phase_margin(frequency, loop)
            figures[f"ota{ota}_booster_pm_deg"] = margin
            figures[f"ota{ota}_booster_ugf_mhz"] = unity / 1e6
    except (loop_post.LoopError, rawfile.RawFileError) as error:
        sys.exit(f"booster: {error}")
    codes.report(figures)


if __name__ == "__main__":
    main()
