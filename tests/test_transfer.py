from dataclasses import replace

import numpy as np
import pytest

from model import transfer

PLAN = transfer.PLAN
SECOND_ORDER = replace(PLAN, c2=0, r3=0, c3=0)
F = np.geomspace(1e3, 1e9, 301)


def natural(values):
    wn = np.sqrt(values.icp_a * values.kvco_hz_per_v / (values.ratio * values.c1))
    return wn, values.r1 * values.c1 * wn / 2


# second-order loop against its closed forms

def test_second_order_closed_loop():
    wn, zeta = natural(SECOND_ORDER)
    s = 2j * np.pi * F
    expected = (2 * zeta * wn * s + wn ** 2) / (s ** 2 + 2 * zeta * wn * s + wn ** 2)
    assert np.allclose(transfer.from_reference(SECOND_ORDER, F) / SECOND_ORDER.ratio, expected, rtol=1e-9)
    assert np.allclose(transfer.from_vco(SECOND_ORDER, F), 1 - expected, rtol=1e-9, atol=1e-12)


def test_second_order_crossover_and_margin():
    wn, zeta = natural(SECOND_ORDER)
    u = 2 * zeta ** 2 + np.sqrt(4 * zeta ** 4 + 1)
    assert transfer.crossover_hz(SECOND_ORDER) == pytest.approx(wn * np.sqrt(u) / (2 * np.pi), rel=1e-6)
    assert transfer.phase_margin_deg(SECOND_ORDER) == pytest.approx(np.degrees(np.arctan(2 * zeta * np.sqrt(u))),
                                                                   abs=1e-4)


def test_plan_natural_frequency_and_damping():
    wn, zeta = natural(PLAN)
    assert wn / (2 * np.pi) == pytest.approx(526e3, rel=0.01)
    assert zeta == pytest.approx(1.085, rel=0.01)


# third-order loop of the plan

def test_plan_crossover_margin_and_ripple_impedance():
    assert transfer.crossover_hz(PLAN) == pytest.approx(1.04e6, rel=0.01)
    assert transfer.phase_margin_deg(PLAN) == pytest.approx(56.3, abs=0.3)
    assert abs(transfer.transimpedance(PLAN, 100e6)) == pytest.approx(52, abs=1)


def test_open_loop_is_unity_at_crossover():
    assert abs(transfer.open_loop(PLAN, transfer.crossover_hz(PLAN))) == pytest.approx(1, rel=1e-9)


def test_transimpedance_by_nodal_analysis():
    f = np.array([1e4, 1e6, 3e7])
    s = 2j * np.pi * f
    p = PLAN
    for index in range(f.size):
        y = np.array([[1 / p.r1 + 1 / p.r3 + s[index] * p.c2, -1 / p.r1, -1 / p.r3],
                      [-1 / p.r1, 1 / p.r1 + s[index] * p.c1, 0],
                      [-1 / p.r3, 0, 1 / p.r3 + s[index] * p.c3]])
        voltages = np.linalg.solve(y, np.array([1, 0, 0]))
        assert transfer.transimpedance(p, f[index]) == pytest.approx(voltages[2], rel=1e-9)


def test_resistor_noise_transfers_by_nodal_analysis():
    f, p = 2e5, PLAN
    s = 2j * np.pi * f
    y = np.array([[1 / p.r1 + 1 / p.r3 + s * p.c2, -1 / p.r1, -1 / p.r3],
                  [-1 / p.r1, 1 / p.r1 + s * p.c1, 0],
                  [-1 / p.r3, 0, 1 / p.r3 + s * p.c3]])
    # a series source of 1 V in a resistor is a pair of currents 1/R into its two ends
    r1 = np.linalg.solve(y, np.array([-1 / p.r1, 1 / p.r1, 0]))
    r3 = np.linalg.solve(y, np.array([-1 / p.r3, 0, 1 / p.r3]))
    assert abs(transfer.r1_to_vctrl(p, f)) == pytest.approx(abs(r1[2]), rel=1e-9)
    assert abs(transfer.r3_to_vctrl(p, f)) == pytest.approx(abs(r3[2]), rel=1e-9)


def test_shaping_limits():
    # in band the reference is multiplied by N and the VCO suppressed; far out the reverse
    assert abs(transfer.from_reference(PLAN, 1e3)) == pytest.approx(PLAN.ratio, rel=1e-3)
    assert abs(transfer.from_vco(PLAN, 1e3)) < 1e-3
    assert abs(transfer.from_vco(PLAN, 1e9)) == pytest.approx(1, rel=1e-3)
    assert abs(transfer.from_pump_current(PLAN, 1e3)) == pytest.approx(2 * np.pi * PLAN.ratio / PLAN.icp_a, rel=1e-3)


def test_vctrl_noise_in_band_is_held_by_the_pump():
    # a slow voltage in series with the VCO input is cancelled through C1 by the loop
    low = abs(transfer.from_vctrl(PLAN, 1e3))
    assert low < 0.02 * abs(transfer.from_vctrl(PLAN, 1e6))


def test_bad_values_are_refused():
    with pytest.raises(ValueError):
        transfer.LoopValues(kvco_hz_per_v=-1, icp_a=280e-6)
    with pytest.raises(ValueError):
        transfer.LoopValues(kvco_hz_per_v=100e6, icp_a=float("nan"))
    with pytest.raises(ValueError):
        replace(PLAN, r1=-5)
