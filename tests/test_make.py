# ==========================================================================
# test_make.py  refusals of make sim, spectrum and datasheet
# ==========================================================================
import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Variables of an outer make would reach the inner one through MAKEFLAGS.
OUTER = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "CORNER", "VDD", "TEMP", "ALLOW_OUTSIDE")


def make(folder, *arguments):
    environment = {name: value for name, value in os.environ.items() if name not in OUTER}
    return subprocess.run(["make", "-C", str(folder), "--no-print-directory", *arguments], env=environment,
                          capture_output=True, text=True, timeout=30)


@pytest.fixture
def bare(tmp_path):
    """The Makefile and the corner list alone, with no build folder and nothing to simulate."""
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "Makefile", tmp_path)
    shutil.copy(ROOT / "signoff" / "modulator.limits.toml", tmp_path / "signoff")
    return tmp_path


# --------------------------------------------------------------------------
# Refusals
# --------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, says", [
    (["sim", "CORNER=nokit"], "CORNER=nokit is not a corner"),
    (["sim", "VDD=abc"], "VDD=abc is not a number"),
    (["sim", "VDD=2.5"], "VDD=2.5 is outside the specified 1.08 to 1.32 V"),
    (["sim", "VDD=1.0"], "VDD=1.0 is outside the specified 1.08 to 1.32 V"),
    (["sim", "TEMP=100"], "TEMP=100 is outside the specified -40 to 85 C"),
    (["sim", "TEMP=-41"], "TEMP=-41 is outside the specified -40 to 85 C"),
    (["sim", "TEMP=cold", "ALLOW_OUTSIDE=1"], "TEMP=cold is not a number"),
    (["spectrum"], "no sine.raw under build/sim: run make sim first"),
    (["datasheet"], "no build/signoff/modulator/spec/values.csv: run make signoff first"),
])
def test_refusal_is_one_line(bare, arguments, says):
    done = make(bare, *arguments)
    lines = (done.stdout + done.stderr).splitlines()
    assert done.returncode != 0
    assert len(lines) == 1 and says in lines[0], lines
    assert "Traceback" not in done.stderr
    assert not (bare / "build").exists()


# --------------------------------------------------------------------------
# Accepted arguments
# --------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, corner", [
    (["CORNER=ss", "VDD=1.08", "TEMP=-40"], "--corner ss_cold --at vdd=1.08 --at temp=-40"),
    (["CORNER=ff_hot", "VDD=1.32", "TEMP=85"], "--corner ff_hot --at vdd=1.32 --at temp=85"),
    (["CORNER=ss_hot"], "--corner ss_hot"),
    (["VDD=1.5", "TEMP=125", "ALLOW_OUTSIDE=1"], "--corner tt --at vdd=1.5 --at temp=125"),
])
def test_sim_passes_arguments_on(arguments, corner):
    # -n prints the recipes and runs none of them
    done = make(ROOT, "-n", "sim", *arguments)
    assert done.returncode == 0, done.stdout + done.stderr
    assert f"signoff sim signoff/modulator.toml sine {corner} --out build/sim" in " ".join(done.stdout.split())


def test_sim_builds_what_it_runs():
    done = make(ROOT, "-n", "-B", "sim")
    assert done.returncode == 0, done.stdout + done.stderr
    for step in ("-m venv build/venv", "-r requirements.txt", "-o build/dwa", "layout/integrator1.py"):
        assert step in done.stdout, step
