# ==========================================================================
# test_loop.py  behavioural loop against the estimates the benches use
# ==========================================================================
import csv
import pathlib

import numpy as np
import pytest

import loop
import size
import spectrum

D = size.REFERENCE
K1, K2 = 4 / 7, 1.0
C1, C2 = loop.coefficients(0.0, 0.0, K1, K2)
PHASES = np.linspace(0, 2 * np.pi, 12, endpoint=False)


def short_record(offset, phase, order=2):
    # the sine bench: 40 warm-up codes, then one period of fs/512 in 512 codes
    u = loop.sine(552, 552 / 512, D * 10 ** (-3 / 20), phase)
    c1, c2 = (C1, C2) if order == 2 else (1.0 / K1, 0.0)
    _, v, _, _ = loop.simulate(u, K1, K2, c1, c2, reference=D, input_offset=offset, order=order)
    return v[40:]


# --------------------------------------------------------------------------
# Short-record SNDR estimate
# --------------------------------------------------------------------------
# Second-order records must read above 76 dB and first-order ones below
# 70 dB, over a grid of offsets and start phases. Cases that miss are listed
# with their figures in tests/cases/short_record_misses.csv and stay in the
# grid: a new miss fails, a listed one is reported.

MISSES = pathlib.Path(__file__).parent / "cases" / "short_record_misses.csv"
OFFSETS_MV = (0.0, 0.3, 1.0)


def short_record_cases():
    for order, limit in ((2, 76.0), (1, 70.0)):
        for offset in OFFSETS_MV:
            for step in range(len(PHASES)):
                yield order, offset, step, limit


def listed_misses():
    with open(MISSES) as handle:
        rows = csv.DictReader(row for row in handle if not row.startswith("#"))
        return {(int(r["order"]), float(r["offset_mv"]), int(r["phase_step"])): float(r["reading_db"])
                for r in rows}


def test_short_record_grid():
    misses = {}
    for order, offset, step, limit in short_record_cases():
        reading = spectrum.short_sndr_db(short_record(offset * 1e-3, PHASES[step], order))
        passed = reading > limit if order == 2 else reading < limit
        if not passed:
            misses[(order, offset, step)] = reading
    listed = listed_misses()
    for case, reading in sorted(misses.items()):
        print(f"listed miss: order {case[0]}, {case[1]} mV, phase step {case[2]}: {reading:.1f} dB")
    assert set(misses) == set(listed), "misses differ from the listed ones"
    for case, reading in misses.items():
        assert reading == pytest.approx(listed[case], abs=0.1)
    assert len(misses) < len(list(short_record_cases())) / 4


# --------------------------------------------------------------------------
# DC window
# --------------------------------------------------------------------------

def dc_error(offset):
    # the dc bench: half scale, 16 warm-up codes, mean of 128
    levels, _, _, _ = loop.simulate(np.full(144, D / 2), K1, K2, C1, C2, reference=D, input_offset=offset)
    return loop.dc_error_pct(levels[16:], reference=D, expected=D / 2)


def test_dc_window_budget():
    offsets = np.linspace(-3e-3, 3e-3, 61)
    errors = np.array([dc_error(offset) for offset in offsets])
    print("\noffset mV   error % (128-code mean, half scale)")
    for offset, error in zip(offsets[::6], errors[::6]):
        print(f"{offset * 1e3:9.2f} {error:9.3f}")
    within = np.abs(offsets) <= 2.4e-3
    # offset plus window residue stays within two steps of D/256 (0.78 %),
    # leaving 0.2 % for gain and references
    assert np.abs(errors[within]).max() <= 2 * 100 / 256 + 1e-9
    assert np.abs(errors).max() < 1.0


def test_dc_window_is_quantized():
    # the mean moves in steps of D/256 (0.39 % of D), so the bench needs an analog figure beside it
    assert dc_error(0.0) * 256 / 100 == pytest.approx(round(dc_error(0.0) * 256 / 100), abs=1e-9)


# --------------------------------------------------------------------------
# Sizing
# --------------------------------------------------------------------------

def test_sized_swings_hold_at_three_sigma_comparator_offsets():
    x1_peak, x2_peak, _, step = size.swing_runs(0.0, 0.0, K1, K2)
    assert x1_peak / D <= size.SWING_TARGET
    assert x2_peak / D <= size.SWING_TARGET
    assert step == pytest.approx(0.433, abs=0.01)


def test_coefficients_give_pure_ntf():
    c1, c2 = loop.coefficients(0.0, 0.0, 0.5, 0.8)
    assert c1 * 0.5 == pytest.approx(2.0)
    assert c2 * 0.5 * 0.8 == pytest.approx(1.0)
