"""The `loop` bench: the VCO measured at the corner, then the transistor runs of the loop."""

import sys

from model.blocks import pump_trim, tune
from model.corner import VCO_TARGET_HZ, BenchError, Corner
from model.transistor import settling_run, ten_cycles


def main(argv):
    if len(argv) != 2 or argv[1] != "loop":
        print("usage: python3 -m model.loop loop", file=sys.stderr)
        return 2
    try:
        corner = Corner.from_environment()
        tuning = tune(corner, VCO_TARGET_HZ)
        vlock = tuning.voltage_for(VCO_TARGET_HZ)
        print(f"band_code = {tuning.code}")
        print(f"kvco_mhz_per_v = {tuning.gain(vlock) / 1e6:.2f}")
        print(f"vlock_fit_v = {vlock:.4f}")
        print(f"trim_code = {pump_trim(tuning)}")

        settle = settling_run(corner, tuning)
        print(f"lock_error_ppm = {settle['lock_error_ppm']:.3f}")
        print(f"settle_vctrl_v = {settle['settle_vctrl_v']:.4f}")

        cycles = ten_cycles(corner, tuning)
        for name in ("count_errors", "count_errors_integer", "count_errors_mash", "correction_sign"):
            print(f"{name} = {cycles[name]}")
        for name in ("planted_lag_ps", "vctrl_step_mv", "vcp_drift_mv", "lock_vctrl_v", "free_run_vco_ghz",
                     "transistor_cpu_s_per_us"):
            print(f"{name} = {cycles[name]:.4g}")
        for name in ("counts_integer", "counts_mash", "ratios_mash"):
            print(f"{name}: " + " ".join(str(int(value)) for value in cycles[name]), file=sys.stderr)
        for name, seconds in corner.cpu.items():
            print(f"cpu {name}: {seconds:.1f} s", file=sys.stderr)
    except (BenchError, ValueError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
