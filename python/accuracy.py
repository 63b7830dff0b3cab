# ==========================================================================
# accuracy.py  harness time-step control against a tight reference
# ==========================================================================
import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import codes
import rawfile

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "accuracy.sp"
RESET_CYCLES = 2
CYCLES = 40
X1_LIMIT_MV = 1.0

# The reference tightens the harness's setting. Its own control block comes
# after the harness's, so it also puts trtol back to the 1 that ngspice
# forces in decks with XSPICE devices.
REFERENCE = """.option reltol=1e-4 abstol=1e-12
.control
set xtrtol=1
.endc
"""

CPU = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")
FAILED = re.compile(r"Timestep too small|simulation\(s\) aborted|^\s*Error\b|error:", re.M)


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

def corners():
    """Corner settings of the locked specification, by name."""
    with open(ROOT / "signoff" / "modulator.limits.toml", "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def header(corner):
    """Model sections, options, temperature and supply, as signoff writes them."""
    with open(ROOT / "signoff" / "modulator.toml", "rb") as handle:
        options = tomllib.load(handle).get("spice", {}).get("options", "")
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    sections = [
        ("cornerMOSlv.lib", f"mos_{process}"),
        ("cornerMOShv.lib", f"mos_{process}"),
        ("cornerRES.lib", f"res_{corner.get('res', 'typ')}"),
        ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}"),
        ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}"),
        ("cornerDIO.lib", f"dio_{process}"),
    ]
    lines = [f".lib {models / name} {section}" for name, section in sections]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}", f".option seed=1 {options}",
              f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def cells():
    """The leaf cells listed for sign-off, one file each."""
    with open(ROOT / "signoff" / "modulator.toml", "rb") as handle:
        library = tomllib.load(handle)["library"]
    text = ""
    for cell in library["cells"]:
        text += (ROOT / library["schematic"].format(cell=cell)).read_text()
    return re.sub(r"(?im)^\.end\s*$", "", text)


def flatten(path, reference):
    """A deck with its includes written out, and the reference lines after the harness."""
    text = ""
    for line in path.read_text().splitlines():
        found = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if found:
            child = (path.parent / found[1]).resolve()
            text += flatten(child, reference)
            if child.name == "harness.sp" and reference:
                text += REFERENCE
        else:
            text += line.replace("$ROOT", str(ROOT)) + "\n"
    return text


def spiceinit(folder):
    osdi = sorted((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def simulate(folder, corner, reference):
    """Runs the deck in folder. Returns (raw waves, CPU seconds)."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / "run.sp"
    deck.write_text(f"* accuracy at {corner['name']}\n{header(corner)}{cells()}{flatten(DECK, reference)}")
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    text = (folder / "run.log").read_text(errors="replace")
    failed = FAILED.search(text)
    if failed:
        raise RuntimeError(f"{folder}: {failed[0].strip()}")
    seconds = CPU.findall(text)
    if not seconds:
        raise RuntimeError(f"{folder}: no analysis time in the log")
    return rawfile.read(folder / "accuracy.raw"), float(seconds[-1])


def states(waves):
    """Levels and differential x1 at the CLK rises of the compared cycles."""
    rises = codes.clock_rises(waves)
    if len(rises) < RESET_CYCLES + CYCLES:
        raise RuntimeError(f"only {len(rises)} clock rises")
    reads = rises[RESET_CYCLES:RESET_CYCLES + CYCLES]
    x1 = rawfile.sample(waves, "v(xdut.x1p)", reads) - rawfile.sample(waves, "v(xdut.x1n)", reads)
    return codes.levels_at(waves, reads), x1


def compare(runs):
    """Figures of each corner from its harness run and its reference run."""
    results = {}
    for name in dict.fromkeys(name for name, _ in runs):
        (waves, seconds), (waves_ref, seconds_ref) = runs[(name, False)], runs[(name, True)]
        levels, x1 = states(waves)
        levels_ref, x1_ref = states(waves_ref)
        cycles = RESET_CYCLES + CYCLES
        results[name] = {
            "codes_differing": int(np.count_nonzero(levels != levels_ref)),
            "x1_worst_mv": float(1e3 * np.max(np.abs(x1 - x1_ref))),
            "cpu_s_per_cycle": seconds / cycles,
            "reference_cpu_s_per_cycle": seconds_ref / cycles,
        }
    return results


def main():
    parser = argparse.ArgumentParser(description="harness time-step control against reltol 1e-4")
    parser.add_argument("--out", default=str(ROOT / "build" / "accuracy"))
    parser.add_argument("--corners", default="tt,ss_cold")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    arguments = parser.parse_args()

    known = corners()
    out = Path(arguments.out)
    keys = [(name, reference) for reference in (True, False) for name in arguments.corners.split(",")]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        done = pool.map(lambda key: simulate(out / key[0] / ("reference" if key[1] else "harness"),
                                             known[key[0]], key[1]), keys)
        results = compare(dict(zip(keys, done)))

    good = True
    for name, figures in results.items():
        for key, value in figures.items():
            print(f"{name}.{key} = {value:.6g}")
        good &= figures["codes_differing"] == 0 and figures["x1_worst_mv"] <= X1_LIMIT_MV
    print("accuracy " + ("holds" if good else "fails") + f": codes identical and x1 within {X1_LIMIT_MV} mV over {CYCLES} cycles")
    sys.exit(0 if good else 1)


if __name__ == "__main__":
    main()
