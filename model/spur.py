"""The `spur` bench: the reference spur from the vctrl ripple of the PFD, pump and filter in lock."""

import itertools
import math
import sys

import numpy as np

from model.blocks import pump_trim, tune
from model.corner import (REFERENCE_HZ, VCO_TARGET_HZ, BenchError, band_ports, band_sources, bias_foot, column,
                          in_parallel, report_parts, run_bench, switch_nodesets, trim_sources)

TRIMS = (0, 15)
WORKERS = 2
# parts whose CPU the bench prints
PARTS = ("vco", "static", "ripple")
PERIOD_S = 1 / REFERENCE_HZ
FIRST_EDGE_S = 5e-9
EDGE_S = 40e-12
SOURCE_OHM = 50
STEP_S = 20e-12
PUMP_BASE_A = 200e-6

# static offset: the net charge is read over the third reference cycle, from 2 ns before its edge
CHARGE_START_S = FIRST_EDGE_S + 2 * PERIOD_S - 2e-9
CHARGE_TOLERANCE_C = 0.05e-15
LAG_TOLERANCE_S = 0.5e-12
OFFSET_RUNS = 6
OFFSET_LIMIT_S = 1e-9

# ripple run: the preset opens between two reference edges, and four periods are read after two more
RELEASE_S = FIRST_EDGE_S + PERIOD_S - 2.5e-9
RIPPLE_START_S = RELEASE_S + 2 * PERIOD_S
RIPPLE_PERIODS = 4
HARMONICS = (1, 2)

# the divide-by-2 halves the frequency deviation at the phases
PHASES_DB = 20 * math.log10(2)


# measurements

def _trace(t, v):
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the waveform is not numeric") from None
    if t.ndim != 1 or v.shape != t.shape or t.size < 2:
        raise ValueError(f"the waveform needs two matching vectors, got shapes {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the waveform holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not (math.isfinite(number) and number > 0):
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return number


def _window(t, start, stop):
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise ValueError(f"the window {start:.4e} to {stop:.4e} s is empty")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"the window {start:.4e} to {stop:.4e} s reaches outside the record "
                         f"({t[0]:.4e} to {t[-1]:.4e} s)")


def integral(t, v, start, stop):
    """Integral of v from start to stop, the trapezoid rule with both ends put on the grid."""
    t, v = _trace(t, v)
    _window(t, start, stop)
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, t, v), grid))


def charge_per_cycle(t, current, start, period=PERIOD_S):
    """Net charge that `current` carries over one whole reference period from start."""
    return integral(t, current, start, start + period)


def fourier_component(t, v, frequency, start, periods, period=PERIOD_S):
    """Peak amplitude of v at `frequency` over whole periods from start, the slow drift taken out.

    The drift is the line through the mean of each period. A periodic ripple does not move
    those means, while a line fitted to v itself would take part of the ripple with it.
    """
    t, v = _trace(t, v)
    if periods < 2 or int(periods) != periods:
        raise ValueError(f"the drift needs at least two whole periods, got {periods}")
    frequency = _positive(frequency, "frequency")
    if abs(frequency * period - round(frequency * period)) > 1e-6:
        raise ValueError(f"{frequency:.4e} Hz is not a harmonic of the {1 / period:.4e} Hz period")
    stop = start + periods * period
    _window(t, start, stop)

    edges = start + period * np.arange(periods + 1)
    means = np.array([integral(t, v, a, b) for a, b in zip(edges[:-1], edges[1:])]) / period
    slope, intercept = np.polyfit(edges[:-1] + period / 2, means, 1)

    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    ripple = np.interp(grid, t, v) - (slope * grid + intercept)
    coefficient = 2 / (stop - start) * np.trapezoid(ripple * np.exp(-2j * np.pi * frequency * grid), grid)
    return float(abs(coefficient))


def spur_dbc(kvco_hz_per_v, amplitude_v, offset_hz):
    """Sideband of narrowband FM against the carrier: the ripple's peak deviation over twice its frequency."""
    deviation = _positive(kvco_hz_per_v, "Kvco") * _positive(amplitude_v, "the ripple amplitude")
    return 20 * math.log10(deviation / (2 * _positive(offset_hz, "the offset")))


def worst_spur(spurs):
    """The trim whose spur is highest, and that spur (dBc)."""
    try:
        items = [(int(trim), float(value)) for trim, value in dict(spurs).items()]
    except (TypeError, ValueError):
        raise ValueError("spurs must map trim codes to numbers") from None
    if not items:
        raise ValueError("no spur to pick a worst from")
    if not all(math.isfinite(value) for _, value in items):
        raise ValueError("NaN or infinity among the spurs")
    return max(items, key=lambda item: item[1])


def bracket(points):
    """The run of largest lag whose charge is negative and the run of smallest lag whose charge is positive."""
    below = [point for point in points if point[1] < 0]
    above = [point for point in points if point[1] > 0]
    if not below or not above:
        return None
    return max(below), min(above)


def static_offset(charge_at, slope_guess, charge_tolerance=CHARGE_TOLERANCE_C, lag_tolerance=LAG_TOLERANCE_S,
                  runs=OFFSET_RUNS, limit=OFFSET_LIMIT_S):
    """Div lag behind ref (s) at which the pump's net charge a cycle is zero, and every run made.

    Secant steps from zero lag, the first with the slope guessed from the pump current, until two
    runs bracket the zero, then false position inside it. The search ends at a run whose
    charge is within charge_tolerance, or at a bracket narrower than lag_tolerance, inside which
    the zero is interpolated. The charge must rise as div falls behind, or the loop would push
    the lag away instead of correcting it.
    """
    if not slope_guess > 0:
        raise ValueError(f"the guessed slope must be positive, got {slope_guess}")
    points = []
    lag = 0.0
    while True:
        if len(points) == runs:
            raise BenchError(f"no zero of the net charge within {charge_tolerance * 1e15:.3f} fC or "
                             f"{lag_tolerance * 1e12:.2f} ps after {runs} runs; the last read "
                             f"{points[-1][1] * 1e15:.3f} fC at {points[-1][0] * 1e12:.3f} ps")
        if abs(lag) > limit:
            raise BenchError(f"the search left the range of +-{limit * 1e12:.0f} ps at {lag * 1e12:.1f} ps")
        charge = float(charge_at(lag))
        if not math.isfinite(charge):
            raise BenchError(f"the net charge at {lag * 1e12:.3f} ps is not a number")
        points.append((lag, charge))
        if abs(charge) <= charge_tolerance:
            return lag, points

        ends = bracket(points)
        if ends is None:
            slope = slope_guess
            if len(points) > 1:
                (x0, q0), (x1, q1) = points[-2:]
                slope = (q1 - q0) / (x1 - x0)
                if slope <= 0:
                    raise BenchError(f"the net charge falls from {q0 * 1e15:.3f} to {q1 * 1e15:.3f} fC as div "
                                     f"moves from {x0 * 1e12:.3f} to {x1 * 1e12:.3f} ps behind ref")
            lag = lag - charge / slope
            continue

        (low, charge_low), (high, charge_high) = ends
        width = high - low
        zero = low - charge_low * width / (charge_high - charge_low)
        if width <= lag_tolerance:
            return zero, points
        # half the tolerance from either end at least, so that the bracket keeps closing
        lag = min(max(zero, low + lag_tolerance / 2), high - lag_tolerance / 2)


# decks

def clocks_and_pump(corner, trim, offset_s):
    """Bias, ref and div from 50 ohm with 40 ps edges, the PFD and the pump at the trim."""
    vdd = corner.vdd
    width = PERIOD_S / 2 - EDGE_S
    return (f"venable en 0 {vdd}\n"
            f"vsel1 sel1 0 0\nvsel0 sel0 0 {vdd}\n"
            "xbias en ibias_vco ibias_cml ibias_cp vpre sel1 sel0 vdd 0 bias\n"
            + bias_foot()
            + "* VCO bias input as the load of ibias_vco\n"
            "xvcoload ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
            f"vreference refsource 0 pulse(0 {vdd} {FIRST_EDGE_S:.6e} {EDGE_S} {EDGE_S} {width:.6e} {PERIOD_S:.6e})\n"
            f"rreference refsource ref {SOURCE_OHM}\n"
            f"vdivider divsource 0 pulse(0 {vdd} {FIRST_EDGE_S + offset_s:.9e} {EDGE_S} {EDGE_S} {width:.6e} "
            f"{PERIOD_S:.6e})\n"
            f"rdivider divsource div {SOURCE_OHM}\n"
            "vreset reset 0 0\n"
            + trim_sources(trim, vdd)
            + "xpfd ref div reset up upb dn dnb vdd 0 pfd\n"
            "xpump up upb dn dnb trim3 trim2 trim1 trim0 ibias_cp vcp en vdd 0 pump\n")


CHARGE_OPTION = ("* The pump's net charge is a fraction of a fC, under the default chgtol of 10 fC, so the step\n"
                 "* control would not follow it.\n"
                 ".option chgtol=1e-16\n"
                 "* KLU takes about a twelfth off these runs (same vctrl to 1 nV in the ripple run at tt)\n"
                 ".option klu\n")


def static_deck(corner, trim, vlock, offset_s, stop_s):
    return (corner.preamble(f"pump charge a cycle at trim {trim}, div {offset_s * 1e12:.3f} ps behind ref")
            + CHARGE_OPTION
            + clocks_and_pump(corner, trim, offset_s)
            + "* vcp held at the lock voltage, its current is the pump's\n"
            f"vhold vcp 0 {vlock:.6f}\n"
            ".control\n"
            f"tran {STEP_S} {stop_s:.6e} 0 {STEP_S}\n"
            "wrdata static.txt i(vhold)\n"
            ".endc\n.end\n")


def ripple_deck(corner, code, trim, vlock, offset_s, stop_s):
    vdd = corner.vdd
    return (corner.preamble(f"vctrl ripple in lock at trim {trim}, div {offset_s * 1e12:.3f} ps behind ref")
            + CHARGE_OPTION
            + clocks_and_pump(corner, trim, offset_s)
            + "* The preset switches hold vcp, vzero and vctrl at the lock voltage until the release. The PFD\n"
            "* and pump run through the preset, so that the filter is released into a settled pump.\n"
            f"vpresetlevel presetlevel 0 {vlock:.6f}\n"
            f"vpreset pre_en 0 pwl(0 {vdd} {RELEASE_S:.6e} {vdd} {RELEASE_S + EDGE_S:.6e} 0)\n"
            "xfilter vcp vzero vctrl presetlevel pre_en vdd 0 lf\n"
            "* The VCO is the load on vctrl, with its tail off so that it does not oscillate: the\n"
            "* varactors and the capacitor beside them stay, and the run needs no 3.2 GHz time step.\n"
            "xcoil tp tn vdd coil\n"
            f"xvco tp tn vctrl {band_ports()} 0 vdd 0 vco\n"
            + band_sources(code, vdd)
            + switch_nodesets(code, vdd)
            + ".control\n"
            f"tran {STEP_S} {stop_s:.6e} 0 {STEP_S}\n"
            "wrdata ripple.txt v(vctrl) v(vcp)\n"
            ".endc\n.end\n")


# runs

def reached(waves, stop_s, label):
    end = float(waves["time"][-1])
    if end < stop_s - STEP_S:
        raise BenchError(f"{label} stopped at {end * 1e9:.3f} ns of {stop_s * 1e9:.3f} ns")


def charge_run(corner, trim, vlock, offset_s, run):
    stop = CHARGE_START_S + PERIOD_S + 0.5e-9
    label = f"static_t{trim:02d}_{run}"
    deck = static_deck(corner, trim, vlock, offset_s, stop).replace("static.txt", f"{label}.txt")
    corner.run(label, deck)
    waves = corner.waves(f"{label}.txt")
    reached(waves, stop, label)
    charge = charge_per_cycle(waves["time"], column(waves, "i(vhold)"), CHARGE_START_S)
    corner.progress(f"{label}: {charge * 1e15:+.3f} fC with div {offset_s * 1e12:.3f} ps behind ref")
    return charge


def find_offset(corner, trim, vlock):
    runs = itertools.count(1)
    return static_offset(lambda offset: charge_run(corner, trim, vlock, offset, next(runs)),
                         PUMP_BASE_A * (1 + trim / 15))


def ripple_run(corner, code, trim, vlock, offset_s):
    stop = RIPPLE_START_S + RIPPLE_PERIODS * PERIOD_S + 0.5e-9
    label = f"ripple_t{trim:02d}"
    deck = ripple_deck(corner, code, trim, vlock, offset_s, stop).replace("ripple.txt", f"{label}.txt")
    corner.run(label, deck)
    waves = corner.waves(f"{label}.txt")
    reached(waves, stop, label)
    return ripple_amplitudes(waves)


def ripple_amplitudes(waves):
    """Peak vctrl ripple at each harmonic of the reference, over the read periods."""
    t = column(waves, "time")
    vctrl = column(waves, "vctrl")
    return {harmonic: fourier_component(t, vctrl, harmonic * REFERENCE_HZ, RIPPLE_START_S, RIPPLE_PERIODS)
            for harmonic in HARMONICS}


def trim_figures(corner, code, trim, vlock):
    offset, points = find_offset(corner.for_part("static"), trim, vlock)
    amplitudes = ripple_run(corner.for_part("ripple"), code, trim, vlock, offset)
    return {"offset_s": offset, "runs": len(points), "amplitudes": amplitudes}


def bench(corner):
    tuning = tune(corner.for_part("vco"), VCO_TARGET_HZ)
    vlock = tuning.voltage_for(VCO_TARGET_HZ)
    kvco = tuning.gain(vlock)
    print(f"band_code = {tuning.code}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"trim_code = {pump_trim(tuning)}")
    if not kvco > 0:
        raise BenchError(f"band {tuning.code} has no positive gain at {vlock:.3f} V")

    results = in_parallel([lambda trim=trim: trim_figures(corner, tuning.code, trim, vlock) for trim in TRIMS],
                          workers=WORKERS)
    spurs = {}
    spurs_200mhz = {}
    for trim, figures in zip(TRIMS, results):
        amplitudes = figures["amplitudes"]
        spurs[trim] = spur_dbc(kvco, amplitudes[1], REFERENCE_HZ)
        spurs_200mhz[trim] = spur_dbc(kvco, amplitudes[2], 2 * REFERENCE_HZ)
        print(f"static_offset_t{trim:02d}_ps = {figures['offset_s'] * 1e12:.3f}")
        print(f"static_runs_t{trim:02d} = {figures['runs']}")
        print(f"ripple_100mhz_t{trim:02d}_mv = {amplitudes[1] * 1e3:.4g}")
        print(f"ripple_200mhz_t{trim:02d}_mv = {amplitudes[2] * 1e3:.4g}")
        print(f"spur_t{trim:02d}_dbc = {spurs[trim]:.2f}")
        print(f"spur_200mhz_t{trim:02d}_dbc = {spurs_200mhz[trim]:.2f}")

    trim, worst = worst_spur(spurs)
    print(f"ref_spur_trim = {trim}")
    print(f"ref_spur_dbc = {worst:.2f}")
    print(f"ref_spur_200mhz_dbc = {worst_spur(spurs_200mhz)[1]:.2f}")
    print(f"ref_spur_phases_dbc = {worst - PHASES_DB:.2f}")


def main(argv):
    return run_bench(argv, "spur", "model.spur", bench, lambda corner: report_parts(corner, PARTS),
                     workers=WORKERS)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
