import math
from dataclasses import replace

import numpy as np
import pytest

from model import margin, transfer

LAGS = (-40e-12, 0.0, 40e-12)


def charges(current, offset=0.0, lags=LAGS):
    return [current * (lag - offset) for lag in lags]


# pump current from the charge slope

@pytest.mark.parametrize("current", [200e-6, 263.6e-6, 400e-6])
def test_slope_of_a_straight_line_is_the_current(current):
    icp, zero = margin.pump_current(LAGS, charges(current, offset=-2.9e-12))
    assert icp == pytest.approx(current, rel=1e-9)
    assert zero == pytest.approx(-2.9e-12, abs=1e-18)


def test_two_lags_are_enough():
    icp, zero = margin.pump_current((-40e-12, 40e-12), charges(250e-6, lags=(-40e-12, 40e-12)))
    assert icp == pytest.approx(250e-6)
    assert zero == pytest.approx(0.0, abs=1e-18)


def test_the_slope_averages_unequal_up_and_down_currents():
    # 260 uA for a leading ref, 268 uA for a leading div
    icp, _ = margin.pump_current(LAGS, [-268e-6 * 40e-12, 0.0, 260e-6 * 40e-12], linearity=0.05)
    assert icp == pytest.approx(264e-6)


def test_a_falling_charge_is_refused():
    with pytest.raises(ValueError, match="does not rise"):
        margin.pump_current(LAGS, charges(-250e-6))


def test_a_flat_charge_is_refused():
    with pytest.raises(ValueError):
        margin.pump_current(LAGS, [1e-15, 1e-15, 1e-15])


def test_a_zero_outside_the_lags_is_refused():
    with pytest.raises(ValueError, match="outside the lags"):
        margin.pump_current(LAGS, charges(250e-6, offset=60e-12))


def test_a_bent_charge_is_refused():
    bent = charges(250e-6)
    bent[1] += 2e-15
    with pytest.raises(ValueError, match="departs"):
        margin.pump_current(LAGS, bent)


@pytest.mark.parametrize("lags, values", [
    ((0.0,), (1e-15,)),
    ((10e-12, 10e-12), (-1e-15, 1e-15)),
    (LAGS, (-1e-14, 0.0)),
    (LAGS, (-1e-14, math.nan, 1e-14)),
    (LAGS, (-1e-14, "x", 1e-14)),
])
def test_runs_that_give_no_slope_are_refused(lags, values):
    with pytest.raises(ValueError):
        margin.pump_current(lags, values)


# crossover and phase margin

def test_margin_is_the_transfer_module_s():
    values = transfer.LoopValues(kvco_hz_per_v=116.47e6, icp_a=263.57e-6, r1=7.799e3, c1=80.05e-12,
                                 c2=4.43e-12, r3=4.764e3, c3=2.22e-12)
    crossover, phase = margin.loop_margin(values)
    assert crossover == pytest.approx(transfer.crossover_hz(values))
    assert phase == pytest.approx(transfer.phase_margin_deg(values))
    assert 0.5e6 < crossover < 2e6
    assert 45 < phase < 65


def test_a_short_r1_takes_the_margin_away():
    values = transfer.LoopValues(kvco_hz_per_v=116.47e6, icp_a=263.57e-6, r1=7.799e3, c1=80.05e-12,
                                 c2=4.43e-12, r3=4.764e3, c3=2.22e-12)
    _, nominal = margin.loop_margin(values)
    _, short = margin.loop_margin(replace(values, r1=1.647e3))
    assert short < 45 < nominal


def test_a_loop_that_never_crosses_unity_fails():
    values = replace(transfer.PLAN, icp_a=1e-30)
    with pytest.raises(ValueError):
        margin.loop_margin(values)


def test_the_bench_lags_bracket_a_few_ps_of_offset():
    lags = np.asarray(margin.LAGS_S)
    assert lags.min() < -10e-12 and lags.max() > 10e-12
