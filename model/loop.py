"""The `loop` bench: the VCO measured at the corner, the transistor runs of the loop, and the model against them."""

import os
import sys

import numpy as np

from model import compare, measure
from model.blocks import pump_trim, tune
from model.corner import MMD_RELEASE_S, REFERENCE_HZ, VCO_TARGET_HZ, BenchError, Corner, column
from model.transistor import SETTLE_CLOSE_S, SETTLE_STOP_S, settling_run, ten_cycles

CYCLE_RUNS = ("free_run", "ten_cycles", "mash_cycles")
MODEL_RUNS = ("model_settle", "model_ten_cycles", "vco_lag")


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def timed(cpu, name, function, *args):
    began = children_cpu()
    try:
        return function(*args)
    finally:
        cpu[name] = children_cpu() - began


def model_runs(corner, tuning, settle, cycles, cpu):
    """The model's runs identical to the two transistor runs, read the same way."""
    from model import deck, fit

    timed(cpu, "model_build", deck.build, corner)
    blocks = timed(cpu, "model_measurements", fit.measure_blocks, corner)
    band, trim = tuning.code, pump_trim(tuning)
    runs = {}

    references = settle["references"]
    # the model's MMD restarts at the close, so its first reference edge falls after the reset's release
    waves = timed(cpu, "model_settle_runs", lambda: deck.fixed_band_run(
        corner, blocks, band, trim, settling_preset(settle), SETTLE_CLOSE_S - 0.95e-9, settling_lag(corner, settle),
        SETTLE_STOP_S + 20e-9, restart_s=SETTLE_CLOSE_S, label="model_settle"))
    runs["settling"] = model_response(corner, deck, waves, "model_settle", references.size, fit_drift=False)
    runs["model_settle_lag_s"] = waves["planted_lag_s"]

    references = cycles["references"]
    waves = timed(cpu, "model_ten_cycles_runs", lambda: deck.fixed_band_run(
        corner, blocks, band, trim, cycles["lock_vctrl_v"], references[0] - 3e-9, cycles["planted_lag_s"],
        references[-1] + 20e-9, restart_s=MMD_RELEASE_S, label="model_ten_cycles"))
    response = model_response(corner, deck, waves, "model_ten_cycles", references.size, fit_drift=True)

    # The placed lag can still miss the transistors' by a fraction of a picosecond. The loop
    # is linear in the step, so the rest is scaled out.
    scale = cycles["planted_lag_s"] / waves["planted_lag_s"]
    runs["ten_cycles"] = {form: values * scale for form, values in response.items()}
    runs["model_planted_lag_s"] = waves["planted_lag_s"]
    runs["lag"] = blocks.lag
    return runs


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


def main(argv):
    if len(argv) != 2 or argv[1] != "loop":
        print("usage: python3 -m model.loop loop", file=sys.stderr)
        return 2
    cpu, corner = {}, None
    try:
        corner = Corner.from_environment()
        tuning = timed(cpu, "vco", tune, corner, VCO_TARGET_HZ)
        vlock = tuning.voltage_for(VCO_TARGET_HZ)
        print(f"band_code = {tuning.code}")
        print(f"kvco_mhz_per_v = {tuning.gain(vlock) / 1e6:.2f}")
        print(f"vlock_fit_v = {vlock:.4f}")
        print(f"trim_code = {pump_trim(tuning)}")

        settle = timed(cpu, "settling", settling_run, corner, tuning)
        print(f"lock_error_ppm = {settle['lock_error_ppm']:.3f}")
        print(f"settle_vctrl_v = {settle['settle_vctrl_v']:.4f}")
        print(f"static_phase_ps = {settle['static_phase_s'] * 1e12:.2f}")
        print(f"static_phase_spread_ps = {settle['static_phase_spread_s'] * 1e12:.2f}")
        print(f"static_phase_error_ps = {abs(settle['static_phase_s']) * 1e12:.2f}")

        cycles = ten_cycles(corner, tuning)
        for name in ("count_errors", "count_errors_integer", "count_errors_mash", "correction_sign"):
            print(f"{name} = {cycles[name]}")
        for name in ("planted_lag_ps", "vctrl_step_mv", "vcp_drift_mv", "lock_vctrl_v", "free_run_vco_ghz",
                     "transistor_cpu_s_per_us"):
            print(f"{name} = {cycles[name]:.4g}")
        for name in ("counts_integer", "counts_mash", "ratios_mash"):
            print(f"{name}: " + " ".join(str(int(value)) for value in cycles[name]), file=sys.stderr)

        model = model_runs(corner, tuning, settle, cycles, cpu)
        print(f"model_planted_lag_ps = {model['model_planted_lag_s'] * 1e12:.2f}")
        print(f"model_settle_lag_ps = {model['model_settle_lag_s'] * 1e12:.2f}")
        lag = model["lag"]
        print(f"vco_lag_share = {lag.share:.4f}")
        print(f"vco_lag_tau_ns = {lag.tau_s * 1e9:.2f}")
        worst = 0.0
        for run, transistors in (("ten_cycles", cycles["response"]), ("settling", settle["response"])):
            figures = compare.step_mismatch(model[run], transistors)
            for form in ("vctrl", "phase"):
                print(f"step_mismatch_{run}_{form}_pct = {figures[form]:.2f}")
            worst = max(worst, figures["worst"])
        print(f"step_mismatch_pct = {worst:.2f}")
    except (BenchError, ValueError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        if corner is not None:
            cpu.update((name, seconds) for name, seconds in corner.cpu.items()
                       if name in CYCLE_RUNS + MODEL_RUNS)
        for name, seconds in cpu.items():
            print(f"cpu_{name}_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
