# ==========================================================================
# test_rawfile.py  raw file reader and code extraction
# ==========================================================================
import shutil
import subprocess

import numpy as np
import pytest

import codes
import rawfile

DECK = """rc probe
v1 in 0 pulse(0 1 1u 10n 10n 4u 10u)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
set filetype={kind}
tran 10n 20u
write {path} v(in) v(out)
.endc
.end
"""


@pytest.fixture(scope="module", params=["binary", "ascii"])
def raw(request, tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp(request.param)
    path = folder / "rc.raw"
    (folder / "rc.sp").write_text(DECK.format(kind=request.param, path=path))
    subprocess.run(["ngspice", "-b", str(folder / "rc.sp")], check=True, capture_output=True)
    return path


def test_reads_ngspice_run(raw):
    waves = rawfile.read(raw)
    assert set(waves) == {"time", "v(in)", "v(out)"}
    time, out = waves["time"], waves["v(out)"]
    # one RC time constant after the step the output has reached 1 - 1/e
    value = np.interp(2e-6, time, out)
    assert value == pytest.approx(1 - np.exp(-1), abs=0.01)


def test_truncated_file_fails(raw, tmp_path):
    content = raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(content[: len(content) - 100])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(cut)


def test_file_without_header_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(b"Title: nothing\nBinary:\n" + bytes(64))
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        rawfile.read(tmp_path / "none.raw")


def test_sampling_outside_the_run_fails(raw):
    waves = rawfile.read(raw)
    with pytest.raises(rawfile.RawFileError):
        rawfile.sample(waves, "v(out)", [30e-6])


# --------------------------------------------------------------------------
# Codes
# --------------------------------------------------------------------------

def synthetic_run(levels, period=1e-6, supply=1.2):
    """A clock that rises at (n + 0.5) period and T bits that change at n period."""
    time = np.arange(0, len(levels) * period, period / 100)
    cycle = np.minimum((time // period).astype(int), len(levels) - 1)
    phase = (time % period) / period
    waves = {"time": time, "v(clk)": np.where(phase >= 0.5, supply, 0.0), "v(vdd_pin)": np.full(len(time), supply)}
    for index, bit in enumerate(reversed(codes.BITS)):
        waves[f"v({bit})"] = np.where(np.asarray(levels)[cycle] > index, supply, 0.0)
    return waves


def test_codes_read_on_clock_rise():
    levels = [0, 4, 2, 1, 3, 3, 0]
    waves = synthetic_run(levels)
    rises = codes.clock_rises(waves)
    assert len(rises) == len(levels)
    assert list(codes.levels_at(waves, rises)) == levels


def test_code_between_levels_fails():
    waves = synthetic_run([1, 2, 3])
    waves["v(t2)"] = np.full(len(waves["time"]), 0.6)
    with pytest.raises(rawfile.RawFileError):
        codes.levels_at(waves, codes.clock_rises(waves))


def test_still_clock_fails():
    waves = synthetic_run([1, 2])
    waves["v(clk)"] = np.zeros(len(waves["time"]))
    with pytest.raises(rawfile.RawFileError):
        codes.clock_rises(waves)


def test_output_timing_around_reads():
    # T changes at n period, reads at (n + 0.5) period: half a period each side
    waves = synthetic_run([0, 4, 1, 3, 2, 4, 0])
    setup, hold = codes.output_timing(waves, codes.clock_rises(waves)[1:-1])
    assert setup == pytest.approx(0.5e-6, rel=0.02)
    assert hold == pytest.approx(0.5e-6, rel=0.02)


def test_output_timing_sees_late_change():
    # a change moved to just after a read shows as a short hold
    waves = synthetic_run([0, 4, 1, 3, 2, 4, 0])
    late = (waves["time"] > 2.5e-6) & (waves["time"] < 2.6e-6)
    waves["v(t3)"] = np.where(late, 1.2, waves["v(t3)"])
    setup, hold = codes.output_timing(waves, codes.clock_rises(waves)[1:-1])
    assert hold < 0.11e-6


def test_time_average_weights_by_time():
    # uneven steps: a plain mean of the points would read 2/3
    waves = {"time": np.array([0.0, 0.1, 1.0])}
    values = np.array([0.0, 1.0, 1.0])
    assert codes.time_average(waves, values, 0.0, 1.0) == pytest.approx(0.95)


def test_record_skips_warm_up_and_reads_reference():
    levels = [0, 0, 1, 2, 3, 4, 2]
    waves = synthetic_run(levels)
    waves["v(vrefp_pin)"] = np.full(len(waves["time"]), 0.9)
    waves["v(vrefn_pin)"] = np.full(len(waves["time"]), 0.3)
    read, got, start, stop, reference = codes.record(waves, 2, 4)
    assert list(got) == [1, 2, 3, 4]
    assert start == pytest.approx(2.5e-6, rel=0.02)
    assert stop == pytest.approx(6.5e-6, rel=0.02)
    assert reference == pytest.approx(0.6)


def test_record_longer_than_run_fails():
    waves = synthetic_run([1, 2, 3])
    with pytest.raises(SystemExit):
        codes.record(waves, 2, 4)


# --------------------------------------------------------------------------
# Complex plots
# --------------------------------------------------------------------------

AC_DECK = """rc ac
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
set filetype={kind}
ac dec 10 1k 10meg
write {path} v(out)
.endc
.end
"""


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_reads_complex_ac_run(tmp_path, kind):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    path = tmp_path / "ac.raw"
    (tmp_path / "ac.sp").write_text(AC_DECK.format(kind=kind, path=path))
    subprocess.run(["ngspice", "-b", str(tmp_path / "ac.sp")], check=True, capture_output=True)
    waves = rawfile.read(path)
    frequency = np.real(waves["frequency"])
    expected = 1 / (1 + 2j * np.pi * frequency * 1e-6)
    assert np.allclose(waves["v(out)"], expected, rtol=1e-5)
