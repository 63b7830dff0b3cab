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


def short_record(offset, phase, order=2, second=0.0):
    # the sine bench: 16 warm-up codes, then one period of fs/512 in 512 codes
    amplitude = D * 10 ** (-3 / 20)
    u = loop.sine(528, 528 / 512, amplitude, phase)
    u = u + second * amplitude * np.cos(2 * (2 * np.pi * np.arange(528) / 512 + phase))
    c1, c2 = (C1, C2) if order == 2 else (1.0 / K1, 0.0)
    _, v, _, _ = loop.simulate(u, K1, K2, c1, c2, reference=D, input_offset=offset, order=order)
    return v[16:]


# --------------------------------------------------------------------------
# Short-record function figure
# --------------------------------------------------------------------------
# Second-order records must read above 76 dB and first-order ones below
# 70 dB, at 0, 0.3 and 1 mV of offset, over the twelve grid phases and 48
# seeded ones. With an HD2 of -60 dBc a second-order record must read
# below 61 dB. Cases that miss are listed with their figures in
# tests/cases/short_record_misses.csv and stay in the grid: a new miss
# fails, and so does a listed case that no longer misses.

MISSES = pathlib.Path(__file__).parent / "cases" / "short_record_misses.csv"
OFFSETS_MV = (0.0, 0.3, 1.0)
GRID_PHASES = np.concatenate([PHASES, np.random.default_rng(17).uniform(0, 2 * np.pi, 48)])
BARS = {"second": (76.0, True), "first": (70.0, False), "hd2": (61.0, False)}


def short_record_cases():
    for case in ("second", "first"):
        for offset in OFFSETS_MV:
            for index in range(len(GRID_PHASES)):
                yield case, offset, index
    for index in range(len(GRID_PHASES)):
        yield "hd2", 0.0, index


def reading(case, offset, index):
    order = 1 if case == "first" else 2
    second = 1e-3 if case == "hd2" else 0.0
    return spectrum.short_sndr_db(short_record(offset * 1e-3, GRID_PHASES[index], order, second))


def listed_misses():
    with open(MISSES) as handle:
        rows = csv.DictReader(row for row in handle if not row.startswith("#"))
        return {(r["case"], float(r["offset_mv"]), int(r["phase_index"])): float(r["reading_db"])
                for r in rows}


@pytest.fixture(scope="module")
def grid():
    return {case: reading(*case) for case in short_record_cases()}


def test_short_record_spread(grid):
    print("\nshort-record figure, dB over", len(GRID_PHASES), "phases")
    for case in ("second", "first"):
        for offset in OFFSETS_MV:
            values = np.array([value for (kind, mv, _), value in grid.items() if kind == case and mv == offset])
            print(f"{case:6s} {offset:3.1f} mV  mean {values.mean():5.1f}  sd {values.std():4.1f}  "
                  f"min {values.min():5.1f}  max {values.max():5.1f}  at or above 70: {np.mean(values >= 70):.0%}")
    values = np.array([value for (kind, _, _), value in grid.items() if kind == "hd2"])
    print(f"hd2 -60 dBc  mean {values.mean():5.1f}  sd {values.std():4.1f}  max {values.max():5.1f}")

    # the spread over phases and offsets on a second-order loop
    second = np.array([value for (kind, _, _), value in grid.items() if kind == "second"])
    assert second.std() < 4.0
    assert 82 < np.mean(second) < 90


def test_short_record_bars(grid):
    misses = {}
    for case, value in grid.items():
        bar, above = BARS[case[0]]
        if (value > bar) != above:
            misses[case] = value
    listed = listed_misses()
    for case, value in sorted(misses.items()):
        print(f"listed miss: {case[0]}, {case[1]} mV, phase {case[2]}: {value:.1f} dB")
    assert set(misses) == set(listed), "misses differ from the listed ones"
    for case, value in misses.items():
        assert value == pytest.approx(listed[case], abs=0.1)
    assert len(misses) < len(grid) / 10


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
