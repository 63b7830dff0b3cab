# ==========================================================================
# postrun.py  synthetic runs and post-script calls for the tests
# ==========================================================================
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

import codes
import rawfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_post(script, folder):
    """Run python/SCRIPT with SIGNOFF_DIR on folder, as the bench does."""
    return subprocess.run([sys.executable, str(ROOT / "python" / script)],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True, cwd=ROOT)


def figures(result):
    """The name = number lines of a post script that succeeded."""
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def clocked_run(levels, period, steps=40, supply=1.2):
    """Clock rising at (n + 0.5) period, T bits changing at n period, to the end of the last cycle."""
    count = len(levels)
    sample = np.arange(count * steps + 1)
    time = sample * (period / steps)
    cycle = np.minimum(sample // steps, count - 1)
    high = (sample % steps >= steps // 2) & (sample < count * steps)
    waves = {"time": time,
             "v(clk)": np.where(high, supply, 0.0),
             "v(vdd_pin)": np.full(len(time), supply)}
    for index, bit in enumerate(reversed(codes.BITS)):
        waves[f"v({bit})"] = np.where(np.asarray(levels)[cycle] > index, supply, 0.0)
    return waves


def constant(waves, value):
    return np.full(len(waves["time"]), float(value))


def write(folder, name, waves):
    rawfile.write(pathlib.Path(folder) / name, waves)
