"""Block measurements at the corner: the VCO's bands and tuning, the pump trim."""

from dataclasses import dataclass

import numpy as np

from model import measure
from model.corner import (BAND_BITS, PRESET_V, TRIM_REFERENCE_HZ_PER_V, VCO_STEP_S, VCTRL_FIT_POINTS, BenchError,
                          band_ports, band_sources, bias_foot, switch_nodesets, column, tank_route)


# VCO at the corner

def vco_deck(corner, code, voltages, stop_s=16e-9):
    vdd = corner.vdd
    sweep = " ".join(f"{v:.3f}" for v in voltages)
    return (corner.preamble(f"VCO tuning at band {code}")
            + f"venable en 0 {vdd}\n"
            f"vsel1 sel1 0 0\nvsel0 sel0 0 {vdd}\n"
            "xbias en ibias_vco ibias_cml ibias_cp vpre sel1 sel0 vdd 0 bias\n"
            + bias_foot()
            + "* pump bias input as the load of ibias_cp\n"
            "xcpload ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
            "xcoil tp tn vdd coil\n"
            f"xvco tp tn vctrl {band_ports()} ibias_vco vdd 0 vco\n"
            "xdiv tp tn ip in qp qn ibias_cml vdd 0 div2\n"
            + tank_route()
            + band_sources(code, vdd)
            + switch_nodesets(code, vdd)
            + "vcontrol vctrl 0 0.85\n"
            "ikick tp 0 pulse(0 2m 10p 10p 10p 100p 1)\n"
            ".option klu\n"
            ".control\n"
            f"foreach vc {sweep}\n"
            "  alter vcontrol dc=$vc\n"
            f"  tran {VCO_STEP_S:.0e} {stop_s:.4e} 0 {VCO_STEP_S:.0e}\n"
            "  wrdata vco_$vc v(tp) v(tn)\n"
            "  destroy all\n"
            "end\n"
            ".endc\n.end\n")


def vco_frequencies(corner, code, voltages):
    name = f"vco_band{code:02d}"
    corner.run(name, vco_deck(corner, code, voltages))
    result = []
    for v in voltages:
        waves = corner.waves(f"vco_{v:.3f}")
        t = waves["time"]
        keep = t > 6e-9
        difference = column(waves, "tp")[keep] - column(waves, "tn")[keep]
        result.append(measure.frequency(t[keep], difference, 0.0))
    return np.array(result)


def search_band(corner, target_hz):
    """Binary search for the band nearest the target at the preset voltage, as the sequencer does."""
    low, high = 0, BAND_BITS
    measured = {}

    def at_preset(code):
        if code not in measured:
            measured[code] = vco_frequencies(corner, code, [PRESET_V])[0]
        return measured[code]

    # a larger code adds capacitance, so frequency falls with the code
    while low < high:
        middle = (low + high) // 2
        if at_preset(middle) > target_hz:
            low = middle + 1
        else:
            high = middle
    candidates = [code for code in (low - 1, low) if 0 <= code <= BAND_BITS]
    best = min(candidates, key=lambda code: abs(at_preset(code) - target_hz))
    return best, measured


@dataclass
class Tuning:
    code: int
    voltages: np.ndarray
    frequencies: np.ndarray

    def coefficients(self):
        return np.polyfit(self.voltages, self.frequencies, 2)

    def frequency(self, v):
        return float(np.polyval(self.coefficients(), v))

    def gain(self, v):
        return float(np.polyval(np.polyder(self.coefficients()), v))

    def voltage_for(self, f):
        a, b, c = self.coefficients()
        roots = np.roots([a, b, c - f])
        real = [r.real for r in roots if abs(r.imag) < 1e-9 and 0.2 < r.real < 1.6]
        if not real:
            raise BenchError(f"band {self.code} cannot reach {f / 1e9:.4f} GHz")
        return min(real, key=lambda r: abs(r - PRESET_V))


def tune(corner, target_hz):
    code, _ = search_band(corner, target_hz)
    voltages = np.array(VCTRL_FIT_POINTS)
    return Tuning(code, voltages, vco_frequencies(corner, code, voltages))


def pump_trim(tuning):
    """Trim code as the calibration computes it from the gain counted between 0.55 and 1.15 V."""
    measured = (tuning.frequency(1.15) - tuning.frequency(0.55)) / 0.6
    if measured <= 0:
        raise BenchError(f"band {tuning.code} has no positive gain between 0.55 and 1.15 V")
    return int(min(15, max(0, round(15 * (TRIM_REFERENCE_HZ_PER_V / measured - 1)))))

