import math

import numpy as np
import pytest

from model import spur
from model.corner import BenchError

PERIOD = 10e-9


def uneven_grid(stop, points=4000, seed=3):
    """A strictly increasing time grid with uneven steps, as a transient writes it."""
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, points)
    return np.concatenate(([0.0], np.cumsum(steps) * stop / np.sum(steps)))


# Fourier component over whole periods

@pytest.mark.parametrize("phase", [0.0, 0.7, math.pi / 2, 2.5])
def test_sine_on_a_ramp_gives_its_amplitude(phase):
    t = uneven_grid(100e-9, 20000)
    ramp = 0.8 + 2e4 * t
    v = ramp + 2e-3 * np.sin(2 * np.pi * 100e6 * t + phase)
    amplitude = spur.fourier_component(t, v, 100e6, 20e-9, 4, PERIOD)
    assert amplitude == pytest.approx(2e-3, rel=0.01)


def test_each_harmonic_is_read_alone():
    t = uneven_grid(100e-9, 20000)
    v = 0.85 - 1e4 * t + 3e-3 * np.sin(2 * np.pi * 100e6 * t) + 1e-3 * np.cos(2 * np.pi * 200e6 * t + 0.3)
    assert spur.fourier_component(t, v, 100e6, 30e-9, 5, PERIOD) == pytest.approx(3e-3, rel=0.01)
    assert spur.fourier_component(t, v, 200e6, 30e-9, 5, PERIOD) == pytest.approx(1e-3, rel=0.01)


def test_ramp_alone_gives_no_ripple():
    t = uneven_grid(100e-9)
    v = 0.7 + 5e4 * t
    assert spur.fourier_component(t, v, 100e6, 10e-9, 4, PERIOD) < 1e-7


def test_fourier_refuses_a_window_past_the_record():
    t = uneven_grid(50e-9)
    with pytest.raises(ValueError):
        spur.fourier_component(t, np.zeros_like(t), 100e6, 20e-9, 4, PERIOD)


def test_fourier_refuses_one_period_and_a_frequency_off_the_harmonics():
    t = uneven_grid(100e-9)
    v = np.sin(2 * np.pi * 100e6 * t)
    with pytest.raises(ValueError):
        spur.fourier_component(t, v, 100e6, 10e-9, 1, PERIOD)
    with pytest.raises(ValueError):
        spur.fourier_component(t, v, 150e6, 10e-9, 4, PERIOD)


def test_fourier_refuses_garbled_waveforms():
    t = uneven_grid(100e-9)
    v = np.sin(2 * np.pi * 100e6 * t)
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        spur.fourier_component(t, broken, 100e6, 10e-9, 4, PERIOD)
    with pytest.raises(ValueError):
        spur.fourier_component(t[::-1], v, 100e6, 10e-9, 4, PERIOD)
    with pytest.raises(ValueError):
        spur.fourier_component(t, v[:-1], 100e6, 10e-9, 4, PERIOD)
    with pytest.raises(ValueError):
        spur.fourier_component(t, ["a"] * t.size, 100e6, 10e-9, 4, PERIOD)


def test_ripple_amplitudes_need_vctrl():
    t = np.linspace(0, 100e-9, 5001)
    with pytest.raises(BenchError):
        spur.ripple_amplitudes({"time": t, "v(vcp)": np.zeros_like(t)})


def test_ripple_amplitudes_read_both_harmonics():
    t = uneven_grid(spur.RIPPLE_START_S + spur.RIPPLE_PERIODS * PERIOD + 1e-9, 20000)
    vctrl = 0.8 + 4e-6 * np.sin(2 * np.pi * 100e6 * t) + 2e-6 * np.sin(2 * np.pi * 200e6 * t)
    amplitudes = spur.ripple_amplitudes({"time": t, "v(vctrl)": vctrl})
    assert amplitudes[1] == pytest.approx(4e-6, rel=0.01)
    assert amplitudes[2] == pytest.approx(2e-6, rel=0.01)


# spur from the ripple

def test_spur_of_the_plan():
    # 8 mV at 100 MHz/V: a 0.8 MHz deviation, beta 8e-3, sidebands at beta / 2
    assert spur.spur_dbc(100e6, 8e-3, 100e6) == pytest.approx(20 * math.log10(4e-3), abs=1e-9)
    assert spur.spur_dbc(100e6, 8e-3, 100e6) == pytest.approx(-47.96, abs=0.01)


def test_twice_the_gain_is_six_db_more():
    low = spur.spur_dbc(55e6, 3e-6, 100e6)
    assert spur.spur_dbc(110e6, 3e-6, 100e6) - low == pytest.approx(6.02, abs=0.01)
    assert spur.spur_dbc(55e6, 6e-6, 100e6) - low == pytest.approx(6.02, abs=0.01)


def test_twice_the_offset_is_six_db_less():
    assert spur.spur_dbc(100e6, 1e-3, 100e6) - spur.spur_dbc(100e6, 1e-3, 200e6) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("kvco, amplitude, offset", [
    (0.0, 1e-3, 100e6), (-100e6, 1e-3, 100e6), (100e6, 0.0, 100e6), (100e6, float("nan"), 100e6),
    (100e6, 1e-3, 0.0), (None, 1e-3, 100e6), ("fast", 1e-3, 100e6)])
def test_spur_refuses_bad_inputs(kvco, amplitude, offset):
    with pytest.raises(ValueError):
        spur.spur_dbc(kvco, amplitude, offset)


# charge a cycle

def pulses(t, start, width, current):
    phase = np.mod(t - start, PERIOD)
    return np.where(phase < width, current, 0.0)


def test_charge_of_up_longer_than_down():
    t = np.linspace(0, 60e-9, 60001)
    # up 300 uA for 250 ps, dn 300 uA for 240 ps: 3 fC into vcp
    current = pulses(t, 5e-9, 250e-12, 300e-6) - pulses(t, 5e-9, 240e-12, 300e-6)
    assert spur.charge_per_cycle(t, current, 23e-9, PERIOD) == pytest.approx(3e-15, rel=0.01)
    assert spur.charge_per_cycle(t, -current, 23e-9, PERIOD) == pytest.approx(-3e-15, rel=0.01)


def test_charge_takes_exactly_one_period():
    t = uneven_grid(60e-9, 8000)
    current = np.full_like(t, 1e-6)
    assert spur.charge_per_cycle(t, current, 21.3e-9, PERIOD) == pytest.approx(1e-14, rel=1e-9)
    assert spur.charge_per_cycle(t, current, 21.3e-9, 2 * PERIOD) == pytest.approx(2e-14, rel=1e-9)


def test_charge_refuses_a_short_record():
    t = np.linspace(0, 30e-9, 3001)
    with pytest.raises(ValueError):
        spur.charge_per_cycle(t, np.zeros_like(t), 23e-9, PERIOD)
    with pytest.raises(ValueError):
        spur.charge_per_cycle(t, np.zeros(10), 5e-9, PERIOD)


# the worse trim

def test_worst_spur_in_both_orders():
    assert spur.worst_spur({0: -112.9, 15: -105.0}) == (15, -105.0)
    assert spur.worst_spur({15: -105.0, 0: -112.9}) == (15, -105.0)
    assert spur.worst_spur({0: -60.0, 15: -75.5}) == (0, -60.0)
    assert spur.worst_spur({15: -75.5, 0: -60.0}) == (0, -60.0)


def test_worst_spur_refuses_empty_and_garbled():
    with pytest.raises(ValueError):
        spur.worst_spur({})
    with pytest.raises(ValueError):
        spur.worst_spur({0: float("nan"), 15: -80.0})
    with pytest.raises(ValueError):
        spur.worst_spur({0: "low"})
    with pytest.raises(ValueError):
        spur.worst_spur([1, 2])


# static offset search

def test_offset_of_a_linear_charge():
    calls = []

    def charge(lag):
        calls.append(lag)
        return 0.25e-15 / 1e-12 * (lag + 3.3e-12)

    offset, points = spur.static_offset(charge, 200e-6)
    assert offset == pytest.approx(-3.3e-12, abs=0.2e-12)
    assert len(calls) == len(points) <= 3
    assert calls[0] == 0.0


def test_offset_of_a_bent_charge():
    def charge(lag):
        return 0.2e-15 / 1e-12 * (lag - 4e-12) + 0.01e-15 / 1e-24 * (lag - 4e-12) ** 2

    offset, _ = spur.static_offset(charge, 300e-6)
    assert offset == pytest.approx(4e-12, abs=0.3e-12)
    assert abs(charge(offset)) <= spur.CHARGE_TOLERANCE_C


def test_offset_of_a_stepped_charge_ends_on_its_bracket():
    # the charge moves in 0.125 fC steps and never comes within 0.05 fC of zero
    def charge(lag):
        return 0.25e-15 / 1e-12 * (0.5e-12 * math.floor(lag / 0.5e-12) + 0.25e-12 + 3.5e-12)

    offset, points = spur.static_offset(charge, 200e-6)
    assert offset == pytest.approx(-3.5e-12, abs=0.5e-12)
    assert all(abs(value) > spur.CHARGE_TOLERANCE_C for _, value in points)
    below, above = spur.bracket(points)
    assert above[0] - below[0] <= spur.LAG_TOLERANCE_S


def test_bracket_picks_the_nearest_runs_on_each_side():
    points = [(0.0, 2.0), (-5.0, -1.0), (-3.0, -0.2), (-1.0, 0.9)]
    assert spur.bracket(points) == ((-3.0, -0.2), (-1.0, 0.9))
    assert spur.bracket(points[::-1]) == ((-3.0, -0.2), (-1.0, 0.9))
    assert spur.bracket([(0.0, 1.0), (-1.0, 0.5)]) is None


def test_offset_refuses_a_charge_that_falls_with_lag():
    with pytest.raises(BenchError):
        spur.static_offset(lambda lag: -0.2e-15 / 1e-12 * (lag - 2e-12), 200e-6)


def test_offset_stops_after_its_runs():
    calls = []

    def charge(lag):
        calls.append(lag)
        return 1e-15 * math.exp(lag / 100e-12)

    with pytest.raises(BenchError):
        spur.static_offset(charge, 200e-6, runs=3)
    assert len(calls) == 3


def test_offset_refuses_a_lag_out_of_range():
    with pytest.raises(BenchError):
        spur.static_offset(lambda lag: 5e-12 + 0 * lag, 200e-6)


def test_offset_refuses_a_failed_reading():
    with pytest.raises(BenchError):
        spur.static_offset(lambda lag: float("nan"), 200e-6)
