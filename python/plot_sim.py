# ==========================================================================
# plot_sim.py  waveforms of a whole-modulator sine run
# ==========================================================================
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import codes
import rawfile

PERIOD = 781.25e-9


def find_raw(folder):
    found = sorted(pathlib.Path(folder).rglob("sine.raw"))
    if not found:
        sys.exit(f"no sine.raw under {folder}")
    return found[-1]


def main():
    folder, output = sys.argv[1], sys.argv[2]
    waves = rawfile.read(find_raw(folder))
    time = waves["time"]
    rises = codes.clock_rises(waves)
    levels = codes.levels_at(waves, rises[1:])

    figure, axes = plt.subplots(4, 1, figsize=(9, 11))

    # phases over two cycles late in the run
    start = rises[-4]
    keep = (time >= start) & (time <= start + 2 * PERIOD)
    for offset, name in enumerate(("p1", "p1d", "p2", "p2dac", "latch")):
        axes[0].plot(1e9 * (time[keep] - start), waves[f"v(xdut.{name})"][keep] + 1.5 * offset, label=name)
    axes[0].plot(1e9 * (time[keep] - start), waves["v(clk)"][keep] - 1.5, label="CLK")
    axes[0].set_xlabel("ns")
    axes[0].set_title("Clock phases (offset for clarity)")
    axes[0].legend(loc="right", fontsize=7)

    # common modes
    for name in ("x1", "x2", "sum"):
        positive = waves[f"v(xdut.{name}p)"]
        negative = waves[f"v(xdut.{name}n)"]
        axes[1].plot(1e6 * time, (positive + negative) / 2, label=f"{name} common mode")
    axes[1].set_ylim(0.4, 0.8)
    axes[1].set_xlabel("us")
    axes[1].set_title("Common modes")
    axes[1].legend(fontsize=7)

    # integrator outputs
    for name in ("x1", "x2"):
        axes[2].plot(1e6 * time, waves[f"v(xdut.{name}p)"] - waves[f"v(xdut.{name}n)"], label=name, lw=0.6)
    axes[2].plot(1e6 * time, waves["v(inp_pin)"] - waves["v(inn_pin)"], label="input", lw=0.6)
    axes[2].set_xlabel("us")
    axes[2].set_title("Integrator outputs, differential (V)")
    axes[2].legend(fontsize=7)

    # codes
    axes[3].step(np.arange(len(levels)), levels, where="post", lw=0.5)
    axes[3].set_xlabel("cycle")
    axes[3].set_ylabel("level")
    axes[3].set_title("Output level (ones in T), read on CLK rise")

    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
