"""The `margin` bench: the loop's crossover and phase margin from its own block measurements at the corner."""

import math
import sys

import numpy as np

from model import transfer
from model.blocks import Tuning, pump_trim, search_band, vco_frequencies
from model.corner import LOOP_RATIO, PRESET_V, REFERENCE_HZ, VCO_TARGET_HZ, in_parallel, report_parts, run_bench
from model.fit import measure_filter
from model.spur import charge_run

WORKERS = 2
# parts whose CPU the bench prints
PARTS = ("vco", "filter", "charge")

# The calibration counts the VCO at 0.55 and 1.15 V, and the band search has already read the
# preset, so the band's quadratic goes through those three points alone.
COUNT_VOLTAGES = (0.55, 1.15)

# div behind ref in the charge runs; the static offset is a few ps, well inside them
LAGS_S = (-40e-12, 0.0, 40e-12)
# largest departure of a run from the fitted line, as a share of the charge across the lags
LINEARITY = 0.05

FILTER_UNITS = {"r1": (1e-3, "kohm"), "c1": (1e12, "pf"), "c2": (1e12, "pf"), "r3": (1e-3, "kohm"),
                "c3": (1e12, "pf")}


# arithmetic

def pump_current(lags, charges, linearity=LINEARITY):
    """Pump current (A) as the slope of the net charge a cycle against div's lag behind ref,
    and the lag (s) at which the line crosses zero.

    The zero must lie between the outer lags, so that the slope is read about the static
    offset, and every run must sit on the line within `linearity` of the charge across them.
    """
    try:
        lags = np.asarray(lags, dtype=float)
        charges = np.asarray(charges, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("lags and charges must be numbers") from None
    if lags.ndim != 1 or charges.shape != lags.shape:
        raise ValueError(f"lags and charges need one matching row each, got shapes {lags.shape} and {charges.shape}")
    if not (np.all(np.isfinite(lags)) and np.all(np.isfinite(charges))):
        raise ValueError("NaN or infinity among the lags or charges")
    if np.unique(lags).size < 2:
        raise ValueError("the slope needs runs at two different lags at least")

    slope, intercept = np.polyfit(lags, charges, 1)
    if not slope > 0:
        raise ValueError(f"the net charge does not rise as div falls behind ref ({slope * 1e6:.2f} uA)")
    zero = -intercept / slope
    if not lags.min() <= zero <= lags.max():
        raise ValueError(f"the charge crosses zero at {zero * 1e12:.2f} ps, outside the lags "
                         f"{lags.min() * 1e12:.1f} to {lags.max() * 1e12:.1f} ps")
    departure = float(np.max(np.abs(np.polyval([slope, intercept], lags) - charges)))
    span = slope * (lags.max() - lags.min())
    if departure > linearity * span:
        raise ValueError(f"the charge departs {departure * 1e15:.3f} fC from a line over "
                         f"{span * 1e15:.3f} fC across the lags")
    return float(slope), float(zero)


def loop_margin(values):
    """Crossover (Hz) and phase margin (deg) of the open loop."""
    crossover = transfer.crossover_hz(values)
    margin = transfer.phase_margin_deg(values)
    if not (math.isfinite(crossover) and math.isfinite(margin)):
        raise ValueError(f"the loop gives crossover {crossover} Hz and phase margin {margin} deg")
    return crossover, margin


# runs

def lock_tuning(corner):
    code, at_preset = search_band(corner, VCO_TARGET_HZ)
    low, high = vco_frequencies(corner, code, COUNT_VOLTAGES)
    voltages = np.array([COUNT_VOLTAGES[0], PRESET_V, COUNT_VOLTAGES[1]])
    return Tuning(code, voltages, np.array([low, at_preset[code], high]))


def charges_at(corner, trim, vlock):
    jobs = [lambda lag=lag, run=run: charge_run(corner, trim, vlock, lag, run)
            for run, lag in enumerate(LAGS_S, start=1)]
    return in_parallel(jobs, workers=WORKERS)


def bench(corner):
    tuning, filter_values = in_parallel([lambda: lock_tuning(corner.for_part("vco")),
                                         lambda: measure_filter(corner.for_part("filter"))], workers=WORKERS)

    # VCO at the lock point
    vlock = tuning.voltage_for(VCO_TARGET_HZ)
    kvco = tuning.gain(vlock)
    trim = pump_trim(tuning)
    print(f"band_code = {tuning.code}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"trim_code = {trim}")
    for name, value in filter_values.items():
        scale, unit = FILTER_UNITS[name]
        print(f"filter_{name}_{unit} = {value * scale:.4g}")

    # pump through the PFD
    charges = charges_at(corner.for_part("charge"), trim, vlock)
    for lag, charge in zip(LAGS_S, charges):
        print(f"charge at {lag * 1e12:+.0f} ps: {charge * 1e15:+.3f} fC", file=sys.stderr)
    icp, offset = pump_current(LAGS_S, charges)
    print(f"icp_ua = {icp * 1e6:.2f}")
    print(f"static_offset_ps = {offset * 1e12:.2f}")

    # loop
    values = transfer.LoopValues(kvco_hz_per_v=kvco, icp_a=icp, r1=filter_values["r1"], c1=filter_values["c1"],
                                 c2=filter_values["c2"], r3=filter_values["r3"], c3=filter_values["c3"],
                                 reference_hz=REFERENCE_HZ, ratio=LOOP_RATIO)
    crossover, margin = loop_margin(values)
    print(f"crossover_mhz = {crossover / 1e6:.4f}")
    print(f"phase_margin_deg = {margin:.2f}")


def main(argv):
    return run_bench(argv, "margin", "model.margin", bench, lambda corner: report_parts(corner, PARTS),
                     workers=WORKERS)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
