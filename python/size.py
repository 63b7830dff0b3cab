# ==========================================================================
# size.py  NTF, loop coefficients and capacitor sizes
# ==========================================================================
import argparse
import itertools
import json
import math

import numpy as np
from scipy.optimize import brentq
from scipy.signal import butter

import loop
import spectrum

BOLTZMANN = 1.380649e-23

# design targets
REFERENCE = 0.6            # V, differential full scale D
FS = 1.28e6                # Hz
OSR = 64
BAND = FS / (2 * OSR)      # 10 kHz
INPUT_DBFS = -3.0
SWING_TARGET = 0.40        # share of D at 3 sigma comparator offsets
OFFSET_SIGMA = REFERENCE / 32   # comparator sigma referred to y (a D / 32 at the comparator)
MEASURED_OFFSET_RATIO = 1.29    # comparator sigma in a D / 32, comparator bench, 10 samples at tt
X2_LIMIT = 0.50                 # int2_swing
HOT_KELVIN = 273.15 + 85
BCS_FACTOR = 0.9           # cap_cmim bcs against typical
OTA_NOISE_FACTOR = 1.5
FLICKER_RMS = 7e-6         # V, ota1 1/f budget, 60 Hz to 10 kHz
STRETCH_SNDR = 82.0
STRETCH_MARGIN = 1.0
UNIT_PEAK_LIMIT = 0.7       # larger of x1, x2 peaks at k1 = k2 = 1, share of D

# drawn units
MIM_DENSITY = 1.5e-15      # F/um^2, cap_cmim typical
CS1_UNITS = 4              # DAC units per side
CS2 = 0.25e-12             # F per side, set by matching
CS2_UNITS = 2
ADDER_UNIT = 50e-15        # F, about C_fu
COMPARATOR_INPUT = 10e-15  # F per side, estimate of the comparator gate and wiring load

# published design (0.18 um, 1.8 V, 17 levels), Table I and Table II
PUBLISHED = {
    "levels": 17, "supply_v": 1.8, "osr": 64, "fs_mhz": 1.28,
    "cs1_pf": 2.08, "ci1_pf": 0.32, "cs2_pf": 0.32, "ci2_pf": 0.32 * 5 / 9,
    "cf_unit_ff": 36.5, "cf_units": (2, 7, 15), "power_uw": 210, "snr_db": 95,
}


# --------------------------------------------------------------------------
# NTF
# --------------------------------------------------------------------------

def ntf_denominator(h_inf):
    """Second-order NTF denominator [1, a1, a2] with zeros at DC and |NTF| peak h_inf.

    h_inf = 4 is the pure (1 - z^-1)^2. Below that the poles are those of a
    Butterworth high-pass whose corner is moved until the peak gain is h_inf.
    """
    if h_inf >= 4.0:
        return np.array([1.0, 0.0, 0.0])

    def peak(corner):
        _, poles, _ = butter(2, corner, "high", output="zpk")
        return ntf_peak(np.real(np.poly(poles))) - h_inf

    corner = brentq(peak, 1e-3, 0.999)
    _, poles, _ = butter(2, corner, "high", output="zpk")
    return np.real(np.poly(poles))


def ntf_peak(denominator, points=4096):
    w = np.linspace(0, np.pi, points)
    z = np.exp(1j * w)
    numerator = (1 - 1 / z) ** 2
    den = denominator[0] + denominator[1] / z + denominator[2] / z ** 2
    return float(np.max(np.abs(numerator / den)))


# --------------------------------------------------------------------------
# Behavioural runs
# --------------------------------------------------------------------------

def amplitude():
    return REFERENCE * 10 ** (INPUT_DBFS / 20)


def sqnr_db(a1, a2, count=16384):
    signal_bin = 13   # about 1 kHz, odd
    u = loop.sine(count, signal_bin, amplitude(), phase=0.3)
    c1, c2 = loop.coefficients(a1, a2, 1.0, 1.0)
    levels, v, _, _ = loop.simulate(u, 1.0, 1.0, c1, c2, reference=REFERENCE)
    sndr, _ = spectrum.sndr_sfdr_db(v, FS, BAND, signal_bin)
    return sndr


def offset_patterns(sigma=OFFSET_SIGMA):
    """Every sign pattern of four comparator offsets at 3 sigma."""
    return [np.array(signs) * 3 * sigma for signs in itertools.product((-1, 1), repeat=4)]


def swing_runs(a1, a2, k1=1.0, k2=1.0, count=2048, seed=5, sigma=OFFSET_SIGMA):
    """Peak |x1|, |x2|, |y| and largest x1 step over offset patterns and input phases."""
    rng = np.random.default_rng(seed)
    c1, c2 = loop.coefficients(a1, a2, k1, k2)
    x1_peak = x2_peak = y_peak = step = 0.0
    for offsets in offset_patterns(sigma):
        for cycles in (count / 512, count / 128):
            u = loop.sine(count, cycles, amplitude(), phase=rng.uniform(0, 2 * np.pi))
            _, v, x1, x2 = loop.simulate(u, k1, k2, c1, c2, reference=REFERENCE,
                                         comparator_offsets=offsets)
            x1_peak = max(x1_peak, np.abs(x1).max())
            x2_peak = max(x2_peak, np.abs(x2).max())
            y_peak = max(y_peak, np.abs(u + c1 * x1 + c2 * x2).max())
            step = max(step, np.abs(np.diff(x1)).max())
    return x1_peak, x2_peak, y_peak, step


# --------------------------------------------------------------------------
# Capacitors
# --------------------------------------------------------------------------

def thermal_cs1(sqnr):
    """Cs1 per side at bcs so that quantization, thermal and 1/f noise leave
    the stretch SNDR plus margin at 85 C.

    Published equation (1) gives the in-band thermal noise of one sampling
    capacitor as 2kT/(OSR Cs). Fully differential, with noise sampled in both
    phases, the first integrator gives 4kT/(OSR Cs) with Cs per side, and the
    OTA adds a factor of 1.5.
    """
    signal = (amplitude() ** 2) / 2
    target = 10 ** (-(STRETCH_SNDR + STRETCH_MARGIN) / 10)
    allowed = target - 10 ** (-sqnr / 10) - FLICKER_RMS ** 2 / signal
    thermal_snr_needed = -10 * math.log10(allowed)
    kt = BOLTZMANN * HOT_KELVIN
    cs = OTA_NOISE_FACTOR * 4 * kt / (OSR * signal * allowed)
    return cs, thermal_snr_needed


def published_dr_cs(dr_db, vin_max):
    """Published equation (1) solved for Cs: DR = Vin,max^2 OSR Cs / (2 kT)."""
    return 10 ** (dr_db / 10) * 2 * BOLTZMANN * 300 / (vin_max ** 2 * OSR)


def realise(a1, a2, k1_max, k1k2_max, cs1):
    """Round the gains to whole unit capacitors, never above the swing bounds."""
    ci1_units = math.ceil(CS1_UNITS / k1_max)
    k1 = CS1_UNITS / ci1_units
    k2_max = k1k2_max / k1
    ci2_units = math.ceil(CS2_UNITS / k2_max)
    k2 = CS2_UNITS / ci2_units
    c1, c2 = loop.coefficients(a1, a2, k1, k2)

    # adder: Cf0 as few units as keeps c1 and c2 within 3 % after rounding
    for cf0 in range(1, 9):
        cf1, cf2 = round(c1 * cf0), round(c2 * cf0)
        if abs(cf1 / cf0 / c1 - 1) < 0.03 and abs(cf2 / cf0 / c2 - 1) < 0.03:
            break
    c1, c2 = cf1 / cf0, cf2 / cf0
    cs1_unit = cs1 / CS1_UNITS
    cs2_unit = CS2 / CS2_UNITS
    total = (cf0 + cf1 + cf2) * ADDER_UNIT + COMPARATOR_INPUT
    return {
        "k1": k1, "k2": k2, "c1": c1, "c2": c2,
        "cs1_units": CS1_UNITS, "cs1_unit_f": cs1_unit, "ci1_units": ci1_units,
        "cs1_f": cs1, "ci1_f": ci1_units * cs1_unit,
        "cs2_units": CS2_UNITS, "cs2_unit_f": cs2_unit, "ci2_units": ci2_units,
        "cs2_f": CS2, "ci2_f": ci2_units * cs2_unit,
        "cf_units": [cf0, cf1, cf2], "cf_unit_f": ADDER_UNIT,
        "adder_attenuation": cf0 * ADDER_UNIT / total,
        "mim_side_um": math.sqrt(cs1_unit / MIM_DENSITY),
    }


# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--json", help="write the sizes here")
    parser.add_argument("--offset-ratio", type=float, default=MEASURED_OFFSET_RATIO,
                        help="measured comparator offset sigma, in units of a D / 32")
    args = parser.parse_args()

    # NTF choice
    print("NTF candidates at -3 dBFS, comparators at 3 sigma")
    print(f"  {'H_inf':>6} {'a1':>8} {'a2':>8} {'SQNR dB':>8} {'|y| peak/D':>10} {'x peak/D':>10}")
    candidates = []
    for h_inf in (2.0, 2.5, 3.0, 3.5, 4.0):
        den = ntf_denominator(h_inf)
        a1, a2 = den[1], den[2]
        sqnr = sqnr_db(a1, a2)
        x1_unit, x2_unit, y_peak, _ = swing_runs(a1, a2)
        unit_peak = max(x1_unit, x2_unit) / REFERENCE
        candidates.append((sqnr, h_inf, a1, a2, unit_peak))
        print(f"  {h_inf:6.1f} {a1:8.4f} {a2:8.4f} {sqnr:8.1f} {y_peak / REFERENCE:10.3f} {unit_peak:10.3f}")

    # Large unit-gain peaks force small k1 and k2, so large Ci and adder ratios.
    sqnr, h_inf, a1, a2, _ = max(c for c in candidates if c[4] <= UNIT_PEAK_LIMIT)
    print(f"chosen: H_inf = {h_inf}, a1 = {a1:.4f}, a2 = {a2:.4f}, SQNR {sqnr:.1f} dB "
          f"(best SQNR with unit-gain peaks within {UNIT_PEAK_LIMIT} D)")

    # gains from the swing bound
    x1_unit, x2_unit, _, _ = swing_runs(a1, a2)
    k1_max = SWING_TARGET * REFERENCE / x1_unit
    k1k2_max = SWING_TARGET * REFERENCE / x2_unit

    # sampling capacitor
    cs_bcs, thermal_needed = thermal_cs1(sqnr)
    cs1_drawn = cs_bcs / BCS_FACTOR
    sizes = realise(a1, a2, k1_max, k1k2_max, cs1_drawn)

    # check with the realised coefficients
    k1, k2, c1, c2 = sizes["k1"], sizes["k2"], sizes["c1"], sizes["c2"]
    realised_a1 = c1 * k1 - 2
    realised_a2 = c2 * k1 * k2 - 1 - realised_a1
    x1_peak, x2_peak, y_peak, step = swing_runs(realised_a1, realised_a2, k1, k2)
    final_sqnr = sqnr_db(realised_a1, realised_a2)
    sizes.update({
        "ntf_h_inf": h_inf, "a1": a1, "a2": a2,
        "x1_peak_pct": 100 * x1_peak / REFERENCE, "x2_peak_pct": 100 * x2_peak / REFERENCE,
        "y_peak_pct": 100 * y_peak / REFERENCE, "x1_step_v": step,
        "sqnr_db": final_sqnr, "thermal_snr_needed_db": thermal_needed, "cs1_bcs_f": cs_bcs,
    })

    print("\nLoop (realised in whole unit capacitors)")
    print(f"  k1 = {k1:.4f} ({CS1_UNITS}/{sizes['ci1_units']})  k2 = {k2:.4f} "
          f"({CS2_UNITS}/{sizes['ci2_units']})  c1 = {c1:.4f}  c2 = {c2:.4f}")
    print(f"  x1 peak {sizes['x1_peak_pct']:.1f} %  x2 peak {sizes['x2_peak_pct']:.1f} %  "
          f"(target {100 * SWING_TARGET:.0f} %, comparators at 3 sigma = {3 * OFFSET_SIGMA * 1e3:.1f} mV at y)")
    print(f"  largest one-cycle x1 change {step * 1e3:.1f} mV differential (settle bench step)")

    # recheck at the measured comparator offset
    measured_sigma = args.offset_ratio * OFFSET_SIGMA
    _, x2_measured, _, _ = swing_runs(realised_a1, realised_a2, k1, k2, sigma=measured_sigma)
    sizes.update({"offset_ratio": args.offset_ratio, "x2_peak_measured_pct": 100 * x2_measured / REFERENCE})
    verdict = "within" if x2_measured <= X2_LIMIT * REFERENCE else "over"
    print(f"  at the measured offset, {args.offset_ratio:.2f} a D / 32 at 3 sigma: x2 peak "
          f"{sizes['x2_peak_measured_pct']:.1f} %, {verdict} the {100 * X2_LIMIT:.0f} % of int2_swing")
    print(f"  SQNR {final_sqnr:.1f} dB at -3 dBFS")

    print("\nSampling capacitor")
    print(f"  thermal SNR needed at 85 C: {thermal_needed:.1f} dB, bcs Cs1 {cs_bcs * 1e12:.3f} pF per side")
    print(f"  drawn Cs1 {cs1_drawn * 1e12:.3f} pF per side, {CS1_UNITS} units of "
          f"{sizes['cs1_unit_f'] * 1e15:.0f} fF ({sizes['mim_side_um']:.1f} um square cap_cmim)")
    print(f"  Ci1 {sizes['ci1_f'] * 1e12:.3f} pF, Cs2 {CS2 * 1e12:.3f} pF, Ci2 {sizes['ci2_f'] * 1e12:.3f} pF")
    cf = sizes["cf_units"]
    print(f"  adder Cf0:Cf1:Cf2 = {cf[0]}:{cf[1]}:{cf[2]} units of {ADDER_UNIT * 1e15:.0f} fF, "
          f"attenuation a = {sizes['adder_attenuation']:.4f} (estimated comparator load)")

    print("\nPublished design beside this one")
    print(f"  {'':24} {'published':>12} {'vinca-sigma':>12}")
    rows = [
        ("levels", PUBLISHED["levels"], 5),
        ("supply V", PUBLISHED["supply_v"], 1.2),
        ("OSR", PUBLISHED["osr"], OSR),
        ("fs MHz", PUBLISHED["fs_mhz"], FS / 1e6),
        ("Cs1 pF", PUBLISHED["cs1_pf"], round(sizes["cs1_f"] * 1e12, 3)),
        ("Ci1 pF", PUBLISHED["ci1_pf"], round(sizes["ci1_f"] * 1e12, 3)),
        ("Cs2 pF", PUBLISHED["cs2_pf"], round(CS2 * 1e12, 3)),
        ("Ci2 pF", round(PUBLISHED["ci2_pf"], 3), round(sizes["ci2_f"] * 1e12, 3)),
        ("Cf unit fF", PUBLISHED["cf_unit_ff"], ADDER_UNIT * 1e15),
        ("Cf0:Cf1:Cf2", ":".join(map(str, PUBLISHED["cf_units"])), ":".join(map(str, cf))),
        ("power uW", PUBLISHED["power_uw"], "<= 400"),
    ]
    for name, theirs, ours in rows:
        print(f"  {name:24} {theirs!s:>12} {ours!s:>12}")
    print(f"  published equation (1) at DR {final_sqnr:.0f} dB with Vin,max = {amplitude():.3f} V: "
          f"Cs = {published_dr_cs(final_sqnr, amplitude()) * 1e12:.3f} pF (single-ended, 300 K, no OTA factor)")

    if args.json:
        with open(args.json, "w") as handle:
            json.dump(sizes, handle, indent=2)


if __name__ == "__main__":
    main()
