"""The `loop` bench: the VCO measured at the corner, the transistor runs of the loop, and the model against them."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import compare, measure
from model.blocks import pump_trim, tune
from model.corner import MMD_RELEASE_S, REFERENCE_HZ, VCO_TARGET_HZ, BenchError, column, run_bench
from model.transistor import (SETTLE_CLOSE_S, SETTLE_STOP_S, integer_cycles, lock_start, mash_cycles, merge_cycles,
                              settling_run)

PARTS = ("vco", "settling", "model_build", "model_measurements", "model_settle_runs", "model_ten_cycles_runs")
RUNS = ("free_run", "ten_cycles", "mash_cycles", "vco_lag", "model_settle", "model_ten_cycles")

BUILD = ("import sys; from pathlib import Path; from model import deck; from model.corner import Corner; "
         "deck.build(Corner(sys.argv[1], 0.0, None, None, Path(sys.argv[2]), Path(sys.argv[3])))")


def build_model(corner):
    """Compile the model in a child process, so that its CPU is its own."""
    log = corner.folder / "model_build.log"
    code = corner.execute("model_build", [sys.executable, "-c", BUILD, corner.name, str(corner.folder),
                                          str(corner.root)], log, corner.root)
    if code != 0:
        raise BenchError(f"the model build failed (exit {code}); see {log}")


def model_settle(corner, blocks, tuning, settle):
    """The model's run identical to the settling run, read the same way."""
    from model import deck

    # the model's MMD restarts at the close, so its first reference edge falls after the reset's release
    waves = deck.fixed_band_run(
        corner, blocks, tuning.code, pump_trim(tuning), settling_preset(settle), SETTLE_CLOSE_S - 0.95e-9,
        settling_lag(corner, settle), SETTLE_STOP_S + 20e-9, restart_s=SETTLE_CLOSE_S, label="model_settle")
    response = model_response(corner, deck, waves, "model_settle", settle["references"].size, fit_drift=False)
    return response, waves["planted_lag_s"]


def model_ten_cycles(corner, blocks, tuning, cycles):
    """The model's run identical to the integer ten cycles, read the same way."""
    from model import deck

    references = cycles["references"]
    waves = deck.fixed_band_run(
        corner, blocks, tuning.code, pump_trim(tuning), cycles["lock_vctrl_v"], references[0] - 3e-9,
        cycles["planted_lag_s"], references[-1] + 20e-9, restart_s=MMD_RELEASE_S, label="model_ten_cycles")
    response = model_response(corner, deck, waves, "model_ten_cycles", references.size, fit_drift=True)

    # The placed lag can still miss the transistors' by a fraction of a picosecond. The loop
    # is linear in the step, so the rest is scaled out.
    scale = cycles["planted_lag_s"] / waves["planted_lag_s"]
    return {form: values * scale for form, values in response.items()}, waves["planted_lag_s"]


def settling_preset(settle):
    """vctrl held by the transistors' preset before the close.

    The preset taps follow the supply, so away from 1.8 V the filter does not start at
    the nominal 0.85 V, and the model must start where the transistors do.
    """
    waves = settle["waves"]
    t = waves["time"]
    held = (t > SETTLE_CLOSE_S - 50e-9) & (t < SETTLE_CLOSE_S - 2e-9)
    if not np.any(held):
        raise BenchError("the settling run holds no samples before its close")
    return float(np.mean(column(waves, "vctrl")[held]))


def settling_lag(corner, settle):
    """The transistors' first divided edge after the close less the first reference edge."""
    waves = settle["waves"]
    dividers = measure.crossings(waves["time"], column(waves, "div"), corner.vdd / 2)
    first = settle["references"][0]
    return float(dividers[dividers > first - 0.5 / REFERENCE_HZ][0] - first)


def model_response(corner, deck, waves, label, count, fit_drift):
    """The model's correction, its phase taken from the oscillator's quadrature pair, not its divided edges."""
    references = waves["reference_edges"][:count]
    if references.size < count:
        raise BenchError(f"the model run gave {references.size} reference edges of {count}")
    pair = deck.read_waves(corner, f"{label}.txt")
    t = pair["time"]
    cycles = VCO_TARGET_HZ * t + np.unwrap(np.arctan2(column(pair, "y"), column(pair, "x"))) / (2 * np.pi)
    return compare.responses(waves["time"], waves["vctrl"], waves["vcp"], references, t, cycles, VCO_TARGET_HZ,
                             fit_drift=fit_drift)


def print_settling(settle):
    print(f"lock_error_ppm = {settle['lock_error_ppm']:.3f}")
    print(f"settle_vctrl_v = {settle['settle_vctrl_v']:.4f}")
    print(f"static_phase_ps = {settle['static_phase_s'] * 1e12:.2f}")
    print(f"static_phase_spread_ps = {settle['static_phase_spread_s'] * 1e12:.2f}")
    print(f"static_phase_error_ps = {abs(settle['static_phase_s']) * 1e12:.2f}")


def print_cycles(cycles):
    for name in ("count_errors", "count_errors_integer", "count_errors_mash", "correction_sign"):
        print(f"{name} = {cycles[name]}")
    for name in ("planted_lag_ps", "vctrl_step_mv", "vcp_drift_mv", "lock_vctrl_v", "free_run_vco_ghz",
                 "transistor_cpu_s_per_us"):
        print(f"{name} = {cycles[name]:.4g}")
    for name in ("counts_integer", "counts_mash", "ratios_mash"):
        print(f"{name}: " + " ".join(str(int(value)) for value in cycles[name]), file=sys.stderr)


def bench(corner, pool):
    """The runs side by side as far as they allow; the corner's slots keep three ngspice processes at most."""
    from model import fit

    tuning = tune(corner.for_part("vco"), VCO_TARGET_HZ)
    vlock = tuning.voltage_for(VCO_TARGET_HZ)
    print(f"band_code = {tuning.code}")
    print(f"kvco_mhz_per_v = {tuning.gain(vlock) / 1e6:.2f}")
    print(f"vlock_fit_v = {vlock:.4f}")
    print(f"trim_code = {pump_trim(tuning)}")

    # the longest runs first, so that they hold the slots
    building = pool.submit(build_model, corner)
    settling = pool.submit(settling_run, corner.for_part("settling"), tuning)
    start = pool.submit(lock_start, corner, tuning)
    measuring = pool.submit(fit.measure_blocks, corner.for_part("model_measurements"), band=tuning.code,
                            trim=pump_trim(tuning))
    integer = pool.submit(lambda: integer_cycles(corner, tuning, start.result()))
    mash = pool.submit(lambda: mash_cycles(corner, tuning, start.result()))

    settle = settling.result()
    print_settling(settle)
    building.result()
    blocks = measuring.result()
    settle_model = pool.submit(model_settle, corner.for_part("model_settle_runs"), blocks, tuning, settle)
    integer = integer.result()
    cycles_model = pool.submit(model_ten_cycles, corner.for_part("model_ten_cycles_runs"), blocks, tuning, integer)
    cycles = merge_cycles(integer, mash.result())
    print_cycles(cycles)

    settle_response, settle_lag = settle_model.result()
    cycles_response, cycles_lag = cycles_model.result()
    print(f"model_planted_lag_ps = {cycles_lag * 1e12:.2f}")
    print(f"model_settle_lag_ps = {settle_lag * 1e12:.2f}")
    print(f"vco_lag_share = {blocks.lag.share:.4f}")
    print(f"vco_lag_tau_ns = {blocks.lag.tau_s * 1e9:.2f}")
    worst = 0.0
    for run, model, transistors in (("ten_cycles", cycles_response, cycles["response"]),
                                    ("settling", settle_response, settle["response"])):
        figures = compare.step_mismatch(model, transistors)
        for form in ("vctrl", "phase"):
            print(f"step_mismatch_{run}_{form}_pct = {figures[form]:.2f}")
        worst = max(worst, figures["worst"])
    print(f"step_mismatch_pct = {worst:.2f}")


def run(corner):
    # a failed run cancels the runs not yet started; those under way finish before the bench ends
    with ThreadPoolExecutor(max_workers=6) as pool:
        try:
            bench(corner, pool)
        finally:
            pool.shutdown(wait=True, cancel_futures=True)


def report(corner):
    spent = dict(corner.parts)
    spent.update((name, corner.cpu[name]) for name in ("model_build",) + RUNS if name in corner.cpu)
    for name in PARTS + RUNS:
        if name in spent:
            print(f"cpu_{name}_s = {spent[name]:.1f}")


def main(argv):
    return run_bench(argv, "loop", "model.loop", run, report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
