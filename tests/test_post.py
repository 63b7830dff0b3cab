# ==========================================================================
# test_post.py  known answers of the dc, sine, startup and probe scripts
# ==========================================================================
import numpy as np
import pytest

import loop
import postrun
import rawfile
import spectrum

PERIOD = 781.25e-9


def test_written_raw_file_reads_back(tmp_path):
    waves = {"time": np.linspace(0, 1e-6, 11), "v(a)": np.arange(11.0), "i(vb)": -np.arange(11.0)}
    postrun.write(tmp_path, "w.raw", waves)
    back = rawfile.read(tmp_path / "w.raw")
    assert list(back) == list(waves)
    for name in waves:
        assert np.array_equal(back[name], waves[name])


# --------------------------------------------------------------------------
# dc
# --------------------------------------------------------------------------

def dc_run(folder, source, vrefp=0.9, vrefn=0.3):
    # 16 warm-up codes at 0, then 2 and 4 in turn: mean 3, output D / 2
    levels = [0] * 16 + [2, 4] * 64 + [0]
    waves = postrun.clocked_run(levels, PERIOD)
    waves["v(vrefp_pin)"] = postrun.constant(waves, vrefp)
    waves["v(vrefn_pin)"] = postrun.constant(waves, vrefn)
    waves["v(inp_pin)"] = postrun.constant(waves, 0.6 + source / 2)
    waves["v(inn_pin)"] = postrun.constant(waves, 0.6 - source / 2)
    waves["v(xdut.x1p)"] = postrun.constant(waves, 0.602)
    waves["v(xdut.x1n)"] = postrun.constant(waves, 0.6)
    postrun.write(folder, "dc.raw", waves)
    return postrun.figures(postrun.run_post("dc_post.py", folder))


@pytest.mark.parametrize("source, signed", [(0.27, 5.0), (0.33, -5.0)])
def test_dc_error_known_answer_and_sign(tmp_path, source, signed):
    # output D / 2 against an input of 0.45 D reads +5 %, against 0.55 D -5 %
    found = dc_run(tmp_path, source)
    assert found["signed_error_pct"] == pytest.approx(signed, abs=1e-9)
    assert found["error_pct"] == pytest.approx(5.0, abs=1e-9)
    assert found["input_v"] == pytest.approx(source)
    assert found["x1_end_mv"] == pytest.approx(2.0)


def test_dc_error_doubled_reference(tmp_path):
    # a reference of 1.2 V halves the input share: 0.5 - 0.225 reads 27.5 %
    found = dc_run(tmp_path, 0.27, vrefp=1.2, vrefn=0.0)
    assert found["signed_error_pct"] == pytest.approx(27.5, abs=1e-9)


# --------------------------------------------------------------------------
# sine
# --------------------------------------------------------------------------

def triangle(time, high, low, period=PERIOD * 64):
    """A wave between low and high, one sweep up and one down each period."""
    phase = (time % period) / period
    return low + (high - low) * (1 - np.abs(2 * phase - 1))


def sine_run(folder, vdd_current=-100e-6, x1_sign=1):
    u = loop.sine(553, 553 / 512, 0.6 * 10 ** (-3 / 20), 0.7)
    c1, c2 = loop.coefficients(0.0, 0.0, 4 / 7, 1.0)
    levels, _, _, _ = loop.simulate(u, 4 / 7, 1.0, c1, c2)
    waves = postrun.clocked_run(levels, PERIOD)
    time = waves["time"]
    for pin, value in (("vrefp", 0.9), ("vrefn", 0.3), ("vcm", 0.6), ("vcmi", 0.3), ("ibias", 0.65)):
        waves[f"v({pin}_pin)"] = postrun.constant(waves, value)
    waves["i(vvdd)"] = postrun.constant(waves, vdd_current)
    waves["i(vvrefp)"] = postrun.constant(waves, -10e-6)
    waves["i(vvrefn)"] = postrun.constant(waves, 10e-6)
    waves["i(vvcm)"] = postrun.constant(waves, 0.0)
    waves["i(vvcmi)"] = postrun.constant(waves, 0.0)

    # x1 peaks on the positive side, x2 on the negative one
    waves["v(xdut.x1p)"] = 0.6 + x1_sign * triangle(time, 0.18, -0.12) / 2
    waves["v(xdut.x1n)"] = 0.6 - x1_sign * triangle(time, 0.18, -0.12) / 2
    waves["v(xdut.x2p)"] = 0.6 + triangle(time, 0.06, -0.24) / 2
    waves["v(xdut.x2n)"] = 0.6 - triangle(time, 0.06, -0.24) / 2
    postrun.write(folder, "sine.raw", waves)
    return levels, postrun.figures(postrun.run_post("sine_post.py", folder))


@pytest.fixture(scope="module")
def sine_figures(tmp_path_factory):
    return sine_run(tmp_path_factory.mktemp("sine"))


def test_sine_power_known_answer(sine_figures):
    # 1.2 V x 100 uA + 0.9 V x 10 uA - 0.3 V x 10 uA + 0.65 V x (5 uA - 65 nA)
    _, found = sine_figures
    assert found["power_uw"] == pytest.approx(120 + 9 - 3 + 0.65 * (5 - 0.065), rel=1e-5)


def test_sine_power_doubled_supply_current(tmp_path):
    _, found = sine_run(tmp_path, vdd_current=-200e-6)
    assert found["power_uw"] == pytest.approx(240 + 9 - 3 + 0.65 * (5 - 0.065), rel=1e-5)


def test_sine_swings_take_either_polarity(sine_figures):
    # 0.18 V and -0.24 V peaks against a 0.6 V reference
    _, found = sine_figures
    assert found["int1_swing_pct"] == pytest.approx(30.0, rel=1e-3)
    assert found["int2_swing_pct"] == pytest.approx(40.0, rel=1e-3)
    assert found["reference_v"] == pytest.approx(0.6)


def test_sine_state_read_at_the_clock_rises(sine_figures):
    # The triangle peaks at 32 periods. The clock crosses mid-supply between
    # its samples at 19 and 20 fortieths, so the nearest read is 0.4875 of a
    # period after the peak.
    _, found = sine_figures
    assert found["int1_state_pct"] == pytest.approx(100 * (0.18 - 0.6 * 0.4875 / 64) / 0.6, rel=1e-4)


def test_sine_state_of_either_sign(tmp_path):
    _, found = sine_run(tmp_path, x1_sign=-1)
    assert found["int1_state_pct"] == pytest.approx(100 * (0.18 - 0.6 * 0.4875 / 64) / 0.6, rel=1e-4)
    assert found["int1_swing_pct"] == pytest.approx(30.0, rel=1e-3)


def test_sine_reads_the_record_after_warm_up(sine_figures):
    levels, found = sine_figures
    assert found["sndr_db"] == pytest.approx(spectrum.short_sndr_db(levels[16:528].astype(float)), abs=1e-4)
    assert found["level_mean"] == pytest.approx(np.mean(levels[16:528]), abs=1e-5)


def test_sine_output_timing_half_a_period(sine_figures):
    # T changes at each cycle start and is read half a period later
    _, found = sine_figures
    assert found["t_setup_ns"] == pytest.approx(1e9 * PERIOD / 2, rel=1e-4)
    assert found["t_hold_ns"] == pytest.approx(1e9 * PERIOD / 2, rel=1e-4)


# --------------------------------------------------------------------------
# startup
# --------------------------------------------------------------------------

def startup_run(folder, cm1, cm2, input_cm=0.31, cycles=48):
    waves = postrun.clocked_run([2] * cycles, PERIOD)
    time = waves["time"]
    cycle = np.minimum(np.arange(len(time)) // 40, cycles - 1)
    for name, values in (("x1", cm1), ("x2", cm2)):
        values = np.concatenate([values, np.full(cycles - len(values), values[-1])])
        waves[f"v(xdut.{name}p)"] = values[cycle] + 0.01
        waves[f"v(xdut.{name}n)"] = values[cycle] - 0.01

    # reset released at two periods, P2 high in the second half of each cycle
    waves["v(rst_n)"] = np.where(np.arange(len(time)) >= 80, 1.2, 0.0)
    waves["v(xdut.p2)"] = np.where(np.arange(len(time)) % 40 >= 21, 1.2, 0.0)
    waves["v(xdut.xint1.vgp)"] = postrun.constant(waves, input_cm)
    waves["v(xdut.xint1.vgn)"] = postrun.constant(waves, input_cm)
    waves["v(vcmi_pin)"] = postrun.constant(waves, 0.3)
    postrun.write(folder, "startup.raw", waves)
    return postrun.run_post("startup_post.py", folder)


def test_startup_counts_to_the_last_unsettled_cycle(tmp_path):
    # x1 leaves the band again in cycles 7 to 9 and is read at 10.5 periods
    cm1 = [0.62] * 4 + [0.6] * 3 + [0.62] * 3 + [0.6]
    cm2 = [0.63] * 6 + [0.6]
    found = postrun.figures(startup_run(tmp_path, cm1, cm2))
    assert found["cycles"] == 11
    assert found["x1_cm_v"] == pytest.approx(0.6)


def test_startup_takes_the_later_output(tmp_path):
    cm1 = [0.62] * 4 + [0.6]
    cm2 = [0.58] * 13 + [0.6]
    found = postrun.figures(startup_run(tmp_path, cm1, cm2))
    assert found["cycles"] == 14


@pytest.mark.parametrize("input_cm", [0.31, 0.29])
def test_startup_input_common_mode_either_side(tmp_path, input_cm):
    found = postrun.figures(startup_run(tmp_path, [0.6], [0.6], input_cm))
    assert found["ota1_input_cm_v"] == pytest.approx(input_cm)
    assert found["ota1_input_cm_error_mv"] == pytest.approx(10.0)


def test_startup_unsettled_run_fails(tmp_path):
    cm1 = [0.62] * 46 + [0.6]
    assert startup_run(tmp_path, cm1, [0.6]).returncode != 0


# --------------------------------------------------------------------------
# probe
# --------------------------------------------------------------------------

def probe(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return postrun.run_post("probe_post.py", tmp_path)


@pytest.mark.parametrize("seconds, per_cycle", [(50, 2.5), (100, 5.0)])
def test_probe_cpu_a_cycle(tmp_path, seconds, per_cycle):
    found = postrun.figures(probe(tmp_path, f"Total analysis time (seconds) = 3\n"
                                            f"Total analysis time (seconds) = {seconds}\n"))
    assert found["cpu_s_per_cycle"] == pytest.approx(per_cycle)
    assert found["cpu_s"] == pytest.approx(seconds)


def test_probe_negative_time_fails(tmp_path):
    assert probe(tmp_path, "Total analysis time (seconds) = -50\n").returncode != 0


def test_probe_without_time_fails(tmp_path):
    assert probe(tmp_path, "Total elapsed time (seconds) = 50\n").returncode != 0
