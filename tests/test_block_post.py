# ==========================================================================
# test_block_post.py  known answers of the loop and settle scripts
# ==========================================================================
import shutil
import subprocess

import numpy as np
import pytest
from scipy.optimize import brentq

import loop_post
import postrun
import settle_post

# --------------------------------------------------------------------------
# Two-pole loop
# --------------------------------------------------------------------------
# A two-stage transconductor loop, gm R of 100 and 10, poles at 10 kHz and
# 10 MHz, probed as the loop benches probe the integrators.

DECK = """two-pole loop
G1 a 0 fb 0 1m
R1 a 0 100k
C1 a 0 {c1}
G2 {second} a 0 {gm2}
R2 out 0 10k
C2 out 0 {c2}
Vprobe out fb dc 0 ac 0
Iprobe 0 out dc 0 ac 0
.control
set num_threads=1
alter @vprobe[acmag] = 1
ac dec 40 100 1g
set first = $curplot
let vfirst = v(out)
let ifirst = i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100 1g
let vsecond = v(out)
let isecond = i(vprobe)
let vfirst = {{$first}}.vfirst
let ifirst = {{$first}}.ifirst
write {path} vfirst ifirst vsecond isecond
.endc
.end
"""

POLE1, POLE2 = 10e3, 10e6


def two_pole(frequency, gain, poles=(POLE1, POLE2)):
    value = gain * np.ones_like(frequency, dtype=complex)
    for pole in poles:
        value = value / (1 + 1j * frequency / pole)
    return value


def exact_margin(gain, poles=(POLE1, POLE2)):
    """Unity-gain frequency and phase margin of the two-pole formula."""
    unity = brentq(lambda f: abs(two_pole(np.array([f]), gain, poles)[0]) - 1, poles[0], 1e12)
    return unity, 180 - sum(np.degrees(np.arctan(unity / p)) for p in poles)


def run_two_pole(folder, template, name, gm2, second):
    """Runs a two-pole deck template in ngspice, writing NAME_ac.raw in folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = template.format(c1=1 / (2 * np.pi * 100e3 * POLE1), c2=1 / (2 * np.pi * 10e3 * POLE2),
                           gm2=gm2, second=second, path=folder / f"{name}_ac.raw")
    (folder / f"{name}.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", str(folder / f"{name}.sp")], check=True, capture_output=True)


def loop_run(folder, gm2="1m", inverted=False):
    run_two_pole(folder, DECK, "loop", gm2, "out 0" if inverted else "0 out")
    time = np.linspace(0, 1.6e-6, 3201)
    postrun.write(folder, "loop_cm.raw", {"time": time, "cm": step_response(time, 0.03, 0.1)})
    return postrun.run_post("loop_post.py", folder)


def step_response(time, size, overshoot):
    """A step of size at 100 ns that overshoots by the given share once and settles."""
    after = np.clip(time - 100e-9, 0, None)
    rise = 1 - np.exp(-after / 10e-9)
    bump = overshoot * np.exp(-((after - 100e-9) / 30e-9) ** 2)
    return 0.6 + size * (rise + bump * (time > 100e-9))


@pytest.mark.parametrize("gm2, gain", [("1m", 1000.0), ("2m", 2000.0)])
def test_phase_margin_of_two_pole_network(tmp_path, gm2, gain):
    unity, margin = exact_margin(gain)
    found = postrun.figures(loop_run(tmp_path, gm2))
    print(f"\ntwo poles, gain {gain:.0f}: pm {found['pm_deg']:.3f} deg, exact {margin:.3f} deg, "
          f"unity {found['ugf_mhz']:.4f} MHz, exact {unity / 1e6:.4f} MHz")
    assert found["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert found["ugf_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)


def test_positive_feedback_fails(tmp_path):
    result = loop_run(tmp_path, inverted=True)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


BOOSTER_DECK = """two two-pole loops
G11 a1 0 fb1 0 1m
R11 a1 0 100k
C11 a1 0 {c1}
G21 0 out1 a1 0 1m
R21 out1 0 10k
C21 out1 0 {c2}
Vprobe1 out1 fb1 dc 0 ac 0
Iprobe1 0 out1 dc 0 ac 0
G12 a2 0 fb2 0 1m
R12 a2 0 100k
C12 a2 0 {c1}
G22 {second} a2 0 {gm2}
R22 out2 0 10k
C22 out2 0 {c2}
Vprobe2 out2 fb2 dc 0 ac 0
Iprobe2 0 out2 dc 0 ac 0
.control
set num_threads=1
alter @vprobe1[acmag] = 1
alter @vprobe2[acmag] = 1
ac dec 40 100 1g
set first = $curplot
let vfirst1 = v(out1)
let ifirst1 = i(vprobe1)
let vfirst2 = v(out2)
let ifirst2 = i(vprobe2)
alter @vprobe1[acmag] = 0
alter @vprobe2[acmag] = 0
alter @iprobe1[acmag] = 1
alter @iprobe2[acmag] = 1
ac dec 40 100 1g
let vsecond1 = v(out1)
let isecond1 = i(vprobe1)
let vsecond2 = v(out2)
let isecond2 = i(vprobe2)
let vfirst1 = {{$first}}.vfirst1
let ifirst1 = {{$first}}.ifirst1
let vfirst2 = {{$first}}.vfirst2
let ifirst2 = {{$first}}.ifirst2
write {path} vfirst1 ifirst1 vsecond1 isecond1 vfirst2 ifirst2 vsecond2 isecond2
.endc
.end
"""


def booster_run(folder, gm2="2m", inverted=False):
    """Two two-pole loops as the booster bench writes them; the second is varied."""
    run_two_pole(folder, BOOSTER_DECK, "booster", gm2, "out2 0" if inverted else "0 out2")
    return postrun.run_post("booster_post.py", folder)


def test_booster_margins_known_answer(tmp_path):
    # the second loop has twice the gain, so less margin
    found = postrun.figures(booster_run(tmp_path))
    assert found["ota1_booster_pm_deg"] == pytest.approx(exact_margin(1000.0)[1], abs=0.2)
    assert found["ota2_booster_pm_deg"] == pytest.approx(exact_margin(2000.0)[1], abs=0.2)
    assert found["ota2_booster_ugf_mhz"] == pytest.approx(exact_margin(2000.0)[0] / 1e6, rel=2e-3)


def test_booster_positive_feedback_fails(tmp_path):
    result = booster_run(tmp_path, inverted=True)
    assert result.returncode != 0
    assert "ota2_booster_pm_deg" not in result.stdout


@pytest.mark.parametrize("poles, gain, exact", [
    # three poles put the phase at unity gain at -207 deg, which a margin
    # taken modulo 360 would read as 333 deg
    ((1e3, 5e5, 5e5), 3000.0, -27),
    # five poles: the principal phase at unity gain is near -60 deg, which
    # would read as a margin near 120 deg; unwrapped it is near -420 deg
    ((1e3, 1e5, 1e5, 1e5, 1e5), 2.6e6, -240),
])
def test_phase_past_minus_180_fails(poles, gain, exact):
    frequency = np.logspace(2, 9, 281)
    value = two_pole(frequency, gain, poles)
    unity, margin = exact_margin(gain, poles)
    assert margin == pytest.approx(exact, abs=5)
    with pytest.raises(loop_post.LoopError):
        loop_post.phase_margin(frequency, value)


def test_three_pole_margin_known_answer():
    poles = (1e3, 1e5, 1e5)
    frequency = np.logspace(2, 9, 281)
    value = two_pole(frequency, 100.0, poles)
    unity, margin = exact_margin(100.0, poles)
    assert 0 < margin < 180
    found_unity, found_margin = loop_post.phase_margin(frequency, value)
    assert found_margin == pytest.approx(margin, abs=0.2)
    assert found_unity == pytest.approx(unity, rel=2e-3)


def test_loop_without_gain_fails():
    frequency = np.logspace(2, 9, 281)
    with pytest.raises(loop_post.LoopError):
        loop_post.phase_margin(frequency, two_pole(frequency, 0.5))


@pytest.mark.parametrize("size, overshoot", [(0.03, 0.1), (-0.03, 0.1), (0.03, 0.2)])
def test_cm_overshoot_known_answer(size, overshoot):
    time = np.linspace(0, 1.6e-6, 16001)
    change, excess = loop_post.overshoot(time, step_response(time, size, overshoot))
    assert change == pytest.approx(size, rel=1e-6)
    assert excess == pytest.approx(100 * overshoot, rel=1e-3)


# --------------------------------------------------------------------------
# Settling of a two-pole step response
# --------------------------------------------------------------------------
# x1 steps 0, +S, 0, -S, 0 in cycles 4 to 7 as in the settle bench. Each
# step follows the two-pole response with time constants tau and tau / 3.

PERIOD = settle_post.PERIOD
START = settle_post.DAC_EDGE
STEP = 0.433


def response(after, tau):
    """Two real poles at 1 / tau and 3 / tau, unit step."""
    t2 = tau / 3
    after = np.clip(after, 0, None)
    return 1 - (tau * np.exp(-after / tau) - t2 * np.exp(-after / t2)) / (tau - t2)


def exact_settling(tau):
    return brentq(lambda t: 1 - response(np.array([t]), tau)[0] - 1e-3, tau / 10, 50 * tau)


def x1_wave(time, taus, last):
    """x1 over the steps of cycles 4 to last, the last one held."""
    levels = [0.0, STEP, 0.0, -STEP, 0.0]
    wave = np.zeros_like(time)
    for index, cycle in enumerate(range(4, last + 1)):
        start = cycle * PERIOD + START
        wave += (levels[index + 1] - levels[index]) * response(time - start, taus[index])
    return wave


def settle_run(folder, taus, hold=2.5e-6, step=0.1e-9):
    for cycle in settle_post.STEPS:
        end = cycle * PERIOD + 760e-9 + hold
        time = np.arange(0, end + step / 2, step)
        wave = x1_wave(time, taus, cycle)
        postrun.write(folder, f"settle_held{cycle}.raw",
                      {"time": time, "v(outp)": 0.6 + wave / 2, "v(outn)": 0.6 - wave / 2})
    time = np.arange(0, 8 * PERIOD, step)
    wave = x1_wave(time, taus, 7)
    postrun.write(folder, "settle.raw", {"time": time, "v(outp)": 0.6 + wave / 2, "v(outn)": 0.6 - wave / 2})
    return postrun.run_post("settle_post.py", folder)


@pytest.mark.parametrize("tau", [25e-9, 50e-9])
def test_settling_of_two_pole_steps(tmp_path, tau):
    # doubling both time constants doubles the settling time
    found = postrun.figures(settle_run(tmp_path, [tau] * 4))
    expected = exact_settling(tau)
    print(f"\ntau {1e9 * tau:.0f} ns: settle {found['settle_ns']:.3f} ns, exact {1e9 * expected:.3f} ns")
    assert found["settle_ns"] == pytest.approx(1e9 * expected, abs=0.05)
    assert found["step_min_mv"] == pytest.approx(1e3 * STEP, rel=1e-4)


def test_settling_takes_the_slowest_negative_step(tmp_path):
    found = postrun.figures(settle_run(tmp_path, [25e-9, 25e-9, 40e-9, 25e-9]))
    assert found["settle_ns"] == pytest.approx(1e9 * exact_settling(40e-9), abs=0.05)


def test_step_slower_than_the_window_reads_its_settling(tmp_path):
    # settles after about 1.3 us, well past P2, and the window end is far off
    tau = 150e-9
    found = postrun.figures(settle_run(tmp_path, [25e-9, tau, 25e-9, 25e-9]))
    assert found["settle_ns"] == pytest.approx(1e9 * exact_settling(tau), abs=0.2)
    assert found["settle_ns"] > 1000
    assert found["window_error_pct"] > 1


def test_held_run_still_moving_reads_its_length(tmp_path):
    found = postrun.figures(settle_run(tmp_path, [25e-9, 400e-9, 25e-9, 25e-9]))
    assert found["settle_ns"] == pytest.approx(1e9 * (760e-9 + 2.5e-6 - START), abs=0.2)


def test_ringing_step_reads_its_last_band_exit():
    time = np.arange(0, 2e-6, 0.1e-9)
    after = np.clip(time - 100e-9, 0, None)
    wave = 1 - np.exp(-after / 60e-9) * np.cos(2 * np.pi * after / 80e-9)
    settled = settle_post.settling_time(time, wave, 100e-9, 1.0, 1e-3)
    outside = time[np.abs(wave - 1) > 1e-3]
    assert settled == pytest.approx(outside[-1] - 100e-9, abs=0.2e-9)
    assert settled > 300e-9
