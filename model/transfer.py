"""Small-signal transfers of the charge-pump loop, with the VCO's phase at 3.2 GHz as the output."""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class LoopValues:
    kvco_hz_per_v: float
    icp_a: float
    r1: float = 8.2e3
    c1: float = 80e-12
    c2: float = 5e-12
    r3: float = 8e3
    c3: float = 1.2e-12
    reference_hz: float = 100e6
    ratio: int = 32

    def __post_init__(self):
        for name in ("kvco_hz_per_v", "icp_a", "c1", "reference_hz", "ratio"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be positive, got {value!r}")
        for name in ("r1", "c2", "r3", "c3"):
            value = getattr(self, name)
            if not np.isfinite(value) or value < 0:
                raise ValueError(f"{name} must not be negative, got {value!r}")


PLAN = LoopValues(kvco_hz_per_v=100e6, icp_a=280e-6)


def _s(f):
    return 2j * np.pi * np.asarray(f, dtype=float)


# filter

def branch_admittances(values, f):
    s = _s(f)
    zero = 1 / (values.r1 + 1 / (s * values.c1))
    shunt = s * values.c2
    output = s * values.c3 / (1 + s * values.r3 * values.c3)
    return zero, shunt, output


def output_divider(values, f):
    """vctrl over vcp, the R3 and C3 section."""
    return 1 / (1 + _s(f) * values.r3 * values.c3)


def transimpedance(values, f):
    """vctrl over the pump current into vcp (ohm)."""
    zero, shunt, output = branch_admittances(values, f)
    return output_divider(values, f) / (zero + shunt + output)


def vctrl_impedance(values, f):
    """Impedance that the VCO's input sees at vctrl with the pump as an open circuit."""
    s = _s(f)
    zero, shunt, _ = branch_admittances(values, f)
    return 1 / (s * values.c3 + 1 / (values.r3 + 1 / (zero + shunt)))


def r1_to_vctrl(values, f):
    """vctrl over a noise voltage in series with R1."""
    zero, shunt, output = branch_admittances(values, f)
    return zero / (zero + shunt + output) * output_divider(values, f)


def r3_to_vctrl(values, f):
    """vctrl over a noise voltage in series with R3."""
    s = _s(f)
    zero, shunt, _ = branch_admittances(values, f)
    return 1 / (s * values.c3) / (1 / (zero + shunt) + values.r3 + 1 / (s * values.c3))


# loop

def open_loop(values, f):
    return values.icp_a * transimpedance(values, f) * values.kvco_hz_per_v / (
        _s(f) * values.ratio)


def crossover_hz(values, low=1e3, high=1e10):
    if not abs(open_loop(values, low)) > 1 > abs(open_loop(values, high)):
        raise ValueError("the open-loop gain does not cross unity between 1 kHz and 10 GHz")
    low, high = np.log(low), np.log(high)
    for _ in range(200):
        middle = 0.5 * (low + high)
        if abs(open_loop(values, np.exp(middle))) > 1:
            low = middle
        else:
            high = middle
    return float(np.exp(0.5 * (low + high)))


def phase_margin_deg(values):
    return float(180 + np.degrees(np.angle(open_loop(values, crossover_hz(values)))))


# closed loop, output phase of the VCO in rad

def from_reference(values, f):
    g = open_loop(values, f)
    return values.ratio * g / (1 + g)


def from_vco(values, f):
    return 1 / (1 + open_loop(values, f))


def from_pump_current(values, f):
    """rad per A of noise current into vcp."""
    g = open_loop(values, f)
    return 2 * np.pi * values.ratio / values.icp_a * g / (1 + g)


def from_vctrl(values, f):
    """rad per V of noise in series with the VCO's input."""
    f = np.asarray(f, dtype=float)
    return values.kvco_hz_per_v / (1j * f) / (1 + open_loop(values, f))


def from_r1(values, f):
    return r1_to_vctrl(values, f) * from_vctrl(values, f)


def from_r3(values, f):
    return r3_to_vctrl(values, f) * from_vctrl(values, f)
