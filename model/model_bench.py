"""The `model` bench: block figures measured at the corner, then lock and spread runs of the loop model."""

import importlib
import os
import pickle
import sys

import numpy as np

from model import deck, fit
from model.corner import (BAND_BITS, PRESET_V, REFERENCE_HZ, TRIM_REFERENCE_HZ_PER_V, VCO_TARGET_HZ, BenchError, Corner,
                          in_parallel, whole_lines)

LOCK_PPM = 20
LOCK_WINDOW_CYCLES = 20
LOCK_HOLD_S = 2e-6
# A lock detector window counts 256 reference cycles; with the counter's stop cycles, the
# handshakes through the synchronizers and the verdict's steps it takes about 276. A run
# stopped at the lock flag goes on for two whole windows after it, so that a loss of lock
# in either of them shows.
DETECTOR_WINDOW_CYCLES = 280
FLAG_HOLD_S = 2 * DETECTOR_WINDOW_CYCLES / REFERENCE_HZ
# a lock run whose band still sits at its first probe this long after the start has no search
LOCK_PROBE_S = 5e-6
TARGET_OFFSET_STEPS = 0.6
# the lock runs' targets, above and below the nominal band's preset frequency
SIDES = {"above": 1, "below": -1}
RBW_HZ = 1e6
SPAN_HZ = 30e6

# counter of the band search and Kvco counts: 1.6 GHz counted over 256 reference cycles
COUNT_WINDOW_S = 256 / REFERENCE_HZ
COUNT_HZ = 2 / COUNT_WINDOW_S
BAND_CHECK_SPARE = 2
SPREAD_BOTTOM_HZ = 3.184e9
SPREAD_TOP_HZ = 3.200e9
SPREAD_CENTRE_HZ = VCO_TARGET_HZ * 2043 / 2048

# run plan
RESET_RELEASE_S = 20e-9
LOCK_RUN_S = 42.5e-6
CLOSE_S = 300e-9
SPREAD_ON_S = 4.5e-6
REFERENCE_WINDOW_S = (3.0e-6, 4.5e-6)
TRIANGLE_S = 3200 / REFERENCE_HZ
SPREAD_START_S = 8.5e-6
# One whole triangle period: the worse side at tt read 11.70 dB over two periods (single-bench
# run of 48acfd6) and 11.706 dB over one.
SPREAD_PERIODS = 1


# readings

def analyser_reading(t, phase, rbw_hz=RBW_HZ, span_hz=SPAN_HZ):
    """Peak reading of a swept analyser on exp(j*phase), against the total power, in dB.

    phase is the excess phase (rad) on a uniform time grid covering whole periods of the
    modulation. The filter is Gaussian with its power response 3 dB down at +-rbw/2. The
    averaged reading is the power through the filter averaged over the record; the peak
    detector takes the highest instantaneous power. Returns (averaged, peak detector).
    """
    t = np.asarray(t, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if t.ndim != 1 or t.size != phase.size or t.size < 16:
        raise ValueError("time and phase must be equal one-dimensional records of at least 16 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(phase))):
        raise ValueError("time or phase holds NaN or infinity")
    step = np.diff(t)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise ValueError("the time grid is not uniform")
    dt = float(step.mean())
    count = t.size
    spectrum = np.fft.fft(np.exp(1j * phase)) / count
    frequency = np.fft.fftfreq(count, dt)
    order = np.argsort(frequency)
    spectrum, frequency = spectrum[order], frequency[order]
    power = np.abs(spectrum) ** 2
    total = float(power.sum())

    def response(offset):
        return 2.0 ** (-(2 * offset / rbw_hz) ** 2)

    reach = 4 * rbw_hz
    resolution = min(rbw_hz / 20, 1 / (t[-1] - t[0] + dt))
    centres = np.arange(-span_hz, span_hz + resolution / 2, resolution)
    averaged = np.empty(centres.size)
    for index, centre in enumerate(centres):
        low, high = np.searchsorted(frequency, [centre - reach, centre + reach])
        averaged[index] = np.sum(power[low:high] * response(frequency[low:high] - centre))
    best = float(averaged.max())

    # peak detector on a coarser grid, then refined around its best centre
    def peak_at(centre):
        low, high = np.searchsorted(frequency, [centre - reach, centre + reach])
        shaped = np.zeros(count, dtype=complex)
        shaped[low:high] = spectrum[low:high] * np.sqrt(response(frequency[low:high] - centre))
        return float(np.max(np.abs(np.fft.ifft(np.fft.ifftshift(shaped)) * count) ** 2))

    coarse = centres[::max(1, int(round(rbw_hz / 10 / resolution)))]
    peaks = np.array([peak_at(centre) for centre in coarse])
    around = coarse[int(np.argmax(peaks))]
    fine = [peak_at(centre) for centre in np.arange(around - rbw_hz / 10, around + rbw_hz / 10, resolution)]
    peak = max(float(peaks.max()), max(fine))
    return 10 * np.log10(best / total), 10 * np.log10(peak / total)


def frequency_errors(t, phase, first_reference_s, start_s, window_cycles=LOCK_WINDOW_CYCLES):
    """Frequency error in ppm of VCO_TARGET_HZ over windows of whole reference cycles.

    The phase is the VCO's excess phase over the carrier. It is read 0.5 ns before each
    reference edge from start_s on, so every window holds the same part of the pump's kicks.
    Returns the window ends and their errors.
    """
    t = np.asarray(t, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if t.size != phase.size or t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("time must increase and match the phase")
    period = 1 / REFERENCE_HZ
    first = int(np.ceil((start_s - first_reference_s) / period))
    last = int(np.floor((t[-1] - first_reference_s) / period))
    instants = first_reference_s + np.arange(first, last + 1) * period - 0.5e-9
    if instants.size <= window_cycles:
        raise ValueError("the record holds too few reference cycles for one window")
    sampled = np.interp(instants, t, phase)
    span = window_cycles * period
    error = (sampled[window_cycles:] - sampled[:-window_cycles]) / (2 * np.pi * span) / VCO_TARGET_HZ * 1e6
    return instants[window_cycles:], error


def lock_time(ends, errors, start_s, hold_s=LOCK_HOLD_S, tolerance_ppm=LOCK_PPM):
    """Time from start_s to the end of the first window after which every window stays within
    the tolerance, or None when that does not happen at least hold_s before the record ends."""
    ends = np.asarray(ends, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if ends.size == 0 or ends.size != errors.size or not np.all(np.isfinite(errors)):
        raise ValueError("lock reading needs matching, finite window ends and errors")
    outside = np.flatnonzero(np.abs(errors) >= tolerance_ppm)
    if outside.size == 0:
        locked_at = ends[0]
    elif outside[-1] + 1 < ends.size:
        locked_at = ends[outside[-1] + 1]
    else:
        return None
    if ends[-1] - locked_at < hold_s:
        return None
    return float(locked_at - start_s)


# the calibration's choices, from the measured table

def search_band(bands, target_hz):
    """Binary search over codes 0 to 16 at 0.85 V, as the band search does, then the nearer neighbour."""
    low, high = 0, BAND_BITS
    while low < high:
        middle = (low + high) // 2
        if bands.frequency(middle, PRESET_V) > target_hz:
            low = middle + 1
        else:
            high = middle
    candidates = [code for code in (low - 1, low) if 0 <= code <= BAND_BITS]
    return min(candidates, key=lambda code: abs(bands.frequency(code, PRESET_V) - target_hz))


def trim_for(bands, code):
    gain = (bands.frequency(code, 1.15) - bands.frequency(code, 0.55)) / 0.6
    if gain <= 0:
        raise BenchError(f"band {code} has no positive gain between 0.55 and 1.15 V")
    return int(min(15, max(0, round(15 * (TRIM_REFERENCE_HZ_PER_V / gain - 1)))))


def worst_alignments(bands, code):
    """Shifts of the band table that put the band's ends where the band check just passes."""
    spare = BAND_CHECK_SPARE * COUNT_HZ
    low_end = float(bands.frequency(code, 0.55))
    high_end = float(bands.frequency(code, 1.15))
    return {"low": SPREAD_BOTTOM_HZ - spare - low_end, "high": SPREAD_TOP_HZ + spare - high_end}


# runs

def close_setup(blocks, band, trim, preset_v, stop_s, shift_hz, spread_on_s=None):
    first = 5e-9
    close = first + round((CLOSE_S - first) * REFERENCE_HZ) / REFERENCE_HZ
    return deck.Setup(band=band, trim=trim, preset_v=preset_v, restart_s=close, pfd_release_s=close + 1e-9,
                      preset_release_s=close - 2e-9, first_reference_s=first, stop_s=stop_s,
                      spread_on_s=spread_on_s, shift_hz=shift_hz)


def lock_runs(corner, blocks, band, simulator="verilator", stop_at_lock=True, sides=("above", "below"), prefix="lock"):
    """Lock from reset through sscg_ctrl, with the band table shifted so that the target lies
    0.6 of a band step above or below the preset frequency of the nominal band.

    simulator picks the control logic's Verilator library or its Icarus image. With
    stop_at_lock a run ends two detector windows after sscg_ctrl flags lock, or goes on to
    LOCK_RUN_S if the flag falls; one whose lock time cannot be read from the shorter record
    runs again for the whole LOCK_RUN_S. Each run is named prefix_side.
    """
    step = blocks.bands.step(band)
    preset_hz = float(blocks.bands.frequency(band, PRESET_V))
    jobs, setups = [], {}
    for side in sides:
        shift = VCO_TARGET_HZ - SIDES[side] * TARGET_OFFSET_STEPS * step - preset_hz
        setup = deck.Setup(band=band, trim=0, preset_v=PRESET_V, restart_s=RESET_RELEASE_S,
                           pfd_release_s=0, preset_release_s=0, first_reference_s=5e-9, stop_s=LOCK_RUN_S,
                           shift_hz=shift, control=True, control_simulator=simulator, stop_at_lock=stop_at_lock,
                           lock_hold_s=FLAG_HOLD_S)
        setups[side] = setup
        jobs.append(lambda setup=setup, side=side: lock_run(corner, blocks, setup, f"{prefix}_{side}"))
    results = dict(zip(setups, in_parallel(jobs)))
    times, details = {}, {}
    for side, run in results.items():
        setup = setups[side]
        times[side] = run["lock_time_s"]
        # the band that the logic settled on, from where vctrl ended
        shifted = blocks.bands.shifted(setup.shift_hz)
        end_v = float(run["vctrl"][-1])
        chosen = min(range(BAND_BITS + 1), key=lambda code: abs(shifted.frequency(code, end_v) - VCO_TARGET_HZ))
        offset = (VCO_TARGET_HZ - float(shifted.frequency(chosen, PRESET_V))) / step
        fell = run.get("fell_at_s")
        details[side] = {"shift_hz": setup.shift_hz, "lock_flag_us": first_high(run, "lock"),
                         "lock_fell_us": None if fell is None else fell * 1e6,
                         "band": chosen, "offset_steps": offset,
                         "cal_fail": bool(np.any(run.get("calfail", np.zeros(1)) > 0.5)),
                         "vctrl_end": float(run["vctrl"][-1]), "railed_at_s": run.get("railed_at_s"),
                         "band_code_end": int(round(float(run["bandcode"][-1]))),
                         "trim_code_end": int(round(float(run["trimcode"][-1])))}
        ended = ("at a rail" if run.get("railed_at_s") is not None else
                 f"at its full length, the lock flag having fallen at {fell * 1e6:.3f} us" if fell is not None else
                 f"two detector windows after the lock flag at {run['flagged_at_s'] * 1e6:.3f} us"
                 if short_record(run, setup) else "at its full length")
        print(f"lock {side}: {simulator} logic, band code {details[side]['band_code_end']} and trim code "
              f"{details[side]['trim_code_end']} at the end, "
              f"run ended {ended} at {run['time'][-1] * 1e6:.3f} us", file=sys.stderr)
    return times, details


def lock_run(corner, blocks, setup, label):
    """One lock run, with its lock time (None when vctrl reached a rail or the loop never held
    lock) as lock_time_s. A run that ended after a held lock flag before the lock time can be
    read goes again in full."""
    run = deck.run(corner, blocks, setup, label)
    if not left_first_probe(run["time"], run["bandcode"], setup.restart_s):
        raise BenchError(f"the {label} run's band stayed at its first probe, code "
                         f"{probe_code(run['time'], run['bandcode'], setup.restart_s)}, for "
                         f"{LOCK_PROBE_S * 1e6:.1f} us: the control logic did not search")
    reading = run_lock_time(run, setup)
    if reading is None and short_record(run, setup):
        print(f"{label}: no lock time in the record that ended {setup.lock_hold_s * 1e6:.1f} us after the lock flag at "
              f"{run['flagged_at_s'] * 1e6:.3f} us, run again to {setup.stop_s * 1e6:.1f} us", file=sys.stderr)
        run = deck.run(corner, blocks, deck.Setup(**{**vars(setup), "stop_at_lock": False}), label)
        reading = run_lock_time(run, setup)
    run["lock_time_s"] = reading
    return run


def short_record(run, setup):
    """A record that ended at the hold after the lock flag, before the run's whole length."""
    return run.get("flagged_at_s") is not None and run["time"][-1] < setup.stop_s * 0.999


def run_lock_time(run, setup):
    """Lock time of a run through the control logic: reached within LOCK_PPM, held to the end of
    the record, and the lock flag high at that end. A shorter record whose flag fell gives none."""
    if run.get("railed_at_s") is not None:
        return None
    flag = np.asarray(run["lock"]) > 0.5
    if not flag[-1]:
        return None
    if short_record(run, setup) and not np.all(flag[np.argmax(flag):]):
        return None
    ends, errors = frequency_errors(run["time"], run["phase"], setup.first_reference_s, setup.restart_s)
    return lock_time(ends, errors, setup.restart_s)


def probe_code(t, code, start_s):
    """The band code half a microsecond after the reset release, before any count ends."""
    return int(round(float(np.interp(start_s + 0.5e-6, t, code))))


def left_first_probe(t, code, start_s):
    within = (t > start_s + 0.5e-6) & (t <= LOCK_PROBE_S)
    return bool(np.any(np.abs(code[within] - probe_code(t, code, start_s)) > 0.5))


def first_high(run, name):
    values = run.get(name)
    if values is None or not np.any(values > 0.5):
        return None
    return float(run["time"][np.argmax(values > 0.5)] * 1e6)


def spread_runs(corner, blocks, band, trim):
    stop = SPREAD_START_S + SPREAD_PERIODS * TRIANGLE_S + 50e-9
    jobs, setups = [], {}
    for side, shift in worst_alignments(blocks.bands, band).items():
        shifted = blocks.bands.shifted(shift)
        preset = shifted.voltage_for(band, VCO_TARGET_HZ)
        setup = close_setup(blocks, band, trim, preset, stop, shift, spread_on_s=SPREAD_ON_S)
        setups[side] = setup
        jobs.append(lambda setup=setup, side=side: deck.run(corner, blocks, setup, f"spread_{side}"))
    results = dict(zip(setups, in_parallel(jobs)))
    readings = {}
    for side, run in results.items():
        setup = setups[side]
        t, phase = run["time"], run["phase"]
        ends, errors = frequency_errors(t, phase, setup.first_reference_s, REFERENCE_WINDOW_S[0])
        before = (ends <= REFERENCE_WINDOW_S[1])
        if not np.all(np.abs(errors[before]) < LOCK_PPM):
            raise BenchError(f"the {side} spread run was not within {LOCK_PPM} ppm before spread on "
                             f"(worst {np.max(np.abs(errors[before])):.1f} ppm)")
        off = (t >= REFERENCE_WINDOW_S[0]) & (t < REFERENCE_WINDOW_S[1])
        on = (t >= SPREAD_START_S) & (t < SPREAD_START_S + SPREAD_PERIODS * TRIANGLE_S - deck.SAMPLE_S / 2)
        off_average, off_peak = analyser_reading(t[off], phase[off])
        on_average, on_peak = analyser_reading(t[on], phase[on])
        half_off, _ = analyser_reading(t[off], phase[off] / 2)
        half_on, _ = analyser_reading(t[on], phase[on] / 2)
        depth = -(phase[on][-1] - phase[on][0]) / (2 * np.pi * (t[on][-1] - t[on][0])) / VCO_TARGET_HZ * 1e6
        readings[side] = {"reduction": off_average - on_average, "peak_detector": off_peak - on_peak,
                          "phases": half_off - half_on, "mean_offset_ppm": depth,
                          "vctrl_range": (float(run["vctrl"][on].min()), float(run["vctrl"][on].max()))}
    return readings


def optional(module_name):
    try:
        return importlib.import_module(module_name)
    except ImportError as error:
        print(f"{module_name} not available: {error}", file=sys.stderr)
        return None


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def main(argv):
    if len(argv) != 2 or argv[1] != "model":
        print("usage: python3 -m model.model_bench model", file=sys.stderr)
        return 2
    whole_lines()
    cpu = {}
    status = 0
    try:
        corner = Corner.from_environment()

        began = children_cpu()
        deck.build(corner)
        cpu["build"] = children_cpu() - began

        began = children_cpu()
        blocks = fit.measure_blocks(corner)
        cpu["measurements"] = children_cpu() - began
        # kept for a later lock run on the same blocks (model.lock_compare)
        with open(corner.folder / "blocks.pickle", "wb") as stream:
            pickle.dump({"corner": corner.name, "vdd": corner.vdd, "blocks": blocks}, stream)
        bands = blocks.bands
        band = search_band(bands, VCO_TARGET_HZ)
        trim = trim_for(bands, band)
        up, down = blocks.pump.at(trim)
        print(f"band_code = {band}")
        print(f"trim_code = {trim}")
        print(f"band_step_mhz = {bands.step(band) / 1e6:.3f}")
        print(f"kvco_count_mhz_per_v = {(bands.frequency(band, 1.15) - bands.frequency(band, 0.55)) / 0.6 / 1e6:.2f}")
        print(f"pump_up_ua = {up * 1e6:.2f}")
        print(f"pump_down_ua = {down * 1e6:.2f}")
        print(f"pfd_reset_ps = {blocks.pfd_reset_s * 1e12:.1f}")
        print(f"mmd_delay_ps = {blocks.mmd_delay_s * 1e12:.1f}")
        print(f"vco lag: share {blocks.lag.share:.4f}, tau {blocks.lag.tau_s * 1e9:.2f} ns", file=sys.stderr)
        for name, value in blocks.filter.items():
            scale, unit = (1e-3, "kohm") if name.startswith("r") else (1e12, "pf")
            print(f"filter_{name}_{unit} = {value * scale:.4g}")
        for code in range(BAND_BITS + 1):
            row = " ".join(f"{f / 1e9:.4f}" for f in bands.frequencies[code])
            print(f"band {code:2d} at 0.55/0.85/1.15 V: {row} GHz", file=sys.stderr)

        # lock first: a model that does not lock ends the bench here
        began = children_cpu()
        times, details = lock_runs(corner, blocks, band)
        cpu["lock runs"] = children_cpu() - began
        for side, detail in details.items():
            flag = "never" if detail["lock_flag_us"] is None else f"{detail['lock_flag_us']:.3f} us"
            if detail["lock_fell_us"] is not None:
                flag += f" and fell at {detail['lock_fell_us']:.3f} us"
            print(f"lock {side}: table shifted {detail['shift_hz'] / 1e6:+.2f} MHz, band {detail['band']} "
                  f"with the target {detail['offset_steps']:+.2f} steps from its preset, lock flag {flag}, "
                  f"calibration failure {detail['cal_fail']}, "
                  f"vctrl at the end {detail['vctrl_end']:.3f} V", file=sys.stderr)
            if detail["railed_at_s"] is not None:
                print(f"lock {side}: vctrl reached a rail at {detail['railed_at_s'] * 1e6:.3f} us, run stopped",
                      file=sys.stderr)
        if any(value is None for value in times.values()):
            failed = [side for side, value in times.items() if value is None]
            # the simulations ran, so the bench ends normally and the printed run length fails the row
            print(f"no lock within the run (target {', '.join(failed)} the preset frequency)", file=sys.stderr)
            print(f"lock_time_us = {LOCK_RUN_S * 1e6:.2f}")
            return 0
        for side, value in times.items():
            print(f"lock_time_{side}_us = {value * 1e6:.3f}")
        print(f"lock_time_us = {max(times.values()) * 1e6:.3f}")

        # loop values at the lock point of the nominal band
        vlock = bands.voltage_for(band, VCO_TARGET_HZ)
        up, down = blocks.pump.at(trim, vlock)
        pump_current = 0.5 * (up - down)
        if pump_current <= 0:
            raise BenchError(f"the pump drives {up * 1e6:.1f} uA on up and {down * 1e6:.1f} uA on down")
        values = None
        transfer = optional("model.transfer")
        if transfer is not None:
            filter_values = blocks.filter
            values = transfer.LoopValues(kvco_hz_per_v=float(bands.gain(band, vlock)), icp_a=pump_current,
                                         r1=filter_values["r1"], c1=filter_values["c1"], c2=filter_values["c2"],
                                         r3=filter_values["r3"], c3=filter_values["c3"],
                                         reference_hz=REFERENCE_HZ, ratio=32)
            print(f"kvco_lock_mhz_per_v = {values.kvco_hz_per_v / 1e6:.2f}")
            print(f"icp_ua = {pump_current * 1e6:.2f}")
            print(f"crossover_mhz = {transfer.crossover_hz(values) / 1e6:.4f}")
            print(f"phase_margin_deg = {transfer.phase_margin_deg(values):.2f}")

        began = children_cpu()
        readings = spread_runs(corner, blocks, band, trim)
        cpu["spread runs"] = children_cpu() - began
        for side, reading in readings.items():
            print(f"spread_reduction_{side}_db = {reading['reduction']:.3f}")
            print(f"spread_peak_detector_{side}_db = {reading['peak_detector']:.3f}")
            print(f"spread_phases_{side}_db = {reading['phases']:.3f}")
            print(f"spread_mean_offset_{side}_ppm = {reading['mean_offset_ppm']:.1f}")
            low, high = reading["vctrl_range"]
            print(f"spread {side}: vctrl {low:.3f} to {high:.3f} V", file=sys.stderr)
        print(f"spread_reduction_db = {min(reading['reduction'] for reading in readings.values()):.3f}")

        # without the noise budget jitter_ps stays unprinted, which fails its row
        noise = optional("model.noise") if values is not None else None
        if noise is not None:
            began = children_cpu()
            budget = noise.jitter_budget(corner, values, vlock, band, trim=trim)
            cpu["noise budget"] = children_cpu() - began
            noise.save_budget(budget, corner.folder / "noise_budget.npz")
            print(f"jitter_ps = {budget['jitter_ps']:.4f}")
            for name, value in budget["sources_ps"].items():
                print(f"jitter_source_{name}_ps = {value:.4f}", file=sys.stderr)

            # supply sensitivities at the lock point, and the supply noise that the jitter row allows
            pushing = blocks.supply_pushing_hz_per_v
            delay = budget["supply_delay_s_per_v"]
            print(f"vco_supply_pushing_mhz_per_v = {pushing / 1e6:.2f}")
            print(f"phase_supply_delay_ps_per_mv = {delay * 1e9:.4f}")
            for name, value in budget["buffer_delays_s_per_v"].items():
                print(f"phase supply delay {name}: {value * 1e9:+.4f} ps/mV", file=sys.stderr)
            limit = noise.supply_noise_limit(budget["total"], values, pushing, delay, noise.jitter_limit_s(corner.root))
            print(f"supply_noise_limit_nv_rthz = {limit * 1e9:.0f}")
    except (BenchError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        status = 1
    finally:
        for name, seconds in cpu.items():
            print(f"cpu {name}: {seconds:.1f} s", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
