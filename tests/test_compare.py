import numpy as np
import pytest

from model import compare

REFERENCE_S = 10e-9


def loop_response(cycles, pump_a=200e-6, kvco_hz_per_v=120e6, lag_s=100e-12, preset_error_hz=0.0):
    """A charge-pump loop sampled once a reference cycle: vctrl averaged over each cycle and the lag.

    vctrl is counted from its preset, where the VCO is preset_error_hz off its target.
    """
    c1, r1, ratio = 86e-12, 5e3, 32
    integral, lag = 0.0, lag_s
    vctrl, lags = [], [lag]
    for _ in range(cycles):
        charge = pump_a * lag
        integral += charge / c1
        average = integral + charge * r1 / REFERENCE_S
        vctrl.append(average)
        lag -= (kvco_hz_per_v * average + preset_error_hz) / ratio * REFERENCE_S ** 2
        lags.append(lag)
    return {"vctrl": np.array(vctrl), "phase": np.array(lags[:-1]) - lag_s}


# Known answers

def test_mismatch_of_a_known_pair():
    transistors = np.array([0.0, 2.0, 4.0, 5.0])
    model = np.array([0.0, 2.5, 4.0, 4.0])
    assert compare.mismatch_pct(model, transistors) == pytest.approx(20.0)


def test_identical_responses_agree():
    response = loop_response(10)
    figures = compare.step_mismatch(response, response)
    assert figures == {"vctrl": 0.0, "phase": 0.0, "worst": 0.0}


def test_unequal_values_in_both_orders():
    transistors = np.array([1.0, 3.0, 10.0, 6.0])
    above = transistors + np.array([0, 0, 0, 1.5])
    below = transistors - np.array([0, 0, 0, 1.5])
    assert compare.mismatch_pct(above, transistors) == pytest.approx(15.0)
    assert compare.mismatch_pct(below, transistors) == pytest.approx(15.0)

    # the transistors' peak is the scale, so swapping the runs changes the figure
    assert compare.mismatch_pct(transistors, 2 * transistors) == pytest.approx(50.0)
    assert compare.mismatch_pct(2 * transistors, transistors) == pytest.approx(100.0)


def test_worst_form_is_reported():
    transistors = {"vctrl": np.array([1.0, 2.0]), "phase": np.array([-1.0, -4.0])}
    model = {"vctrl": np.array([1.1, 2.0]), "phase": np.array([-1.0, -3.0])}
    figures = compare.step_mismatch(model, transistors)
    assert figures["vctrl"] == pytest.approx(5.0)
    assert figures["phase"] == pytest.approx(25.0)
    assert figures["worst"] == pytest.approx(25.0)


# Gain errors that must fail the 20 % row

# the ten cycles start in lock, the settling run 8 MHz slow (67 mV below lock at 120 MHz/V)
RUNS = {"ten_cycles": (10, 0.0), "settling": (500, -8.04e6)}


@pytest.mark.parametrize("run", RUNS)
@pytest.mark.parametrize("factor", [0.6, 1.4])
@pytest.mark.parametrize("gain", ["pump_a", "kvco_hz_per_v"])
def test_forty_percent_gain_error_fails(run, factor, gain):
    cycles, preset_error_hz = RUNS[run]
    nominal = {"pump_a": 200e-6, "kvco_hz_per_v": 120e6}
    transistors = loop_response(cycles, preset_error_hz=preset_error_hz)
    model = loop_response(cycles, preset_error_hz=preset_error_hz, **{gain: nominal[gain] * factor})
    assert compare.step_mismatch(model, transistors)["worst"] > 20


@pytest.mark.parametrize("run", RUNS)
def test_factor_of_two_fails(run):
    cycles, preset_error_hz = RUNS[run]
    transistors = loop_response(cycles, preset_error_hz=preset_error_hz)
    for pump_a in (100e-6, 400e-6):
        assert compare.step_mismatch(loop_response(cycles, pump_a, preset_error_hz=preset_error_hz), transistors)["worst"] > 20


def test_swapped_sign_fails():
    transistors = loop_response(10)
    model = {name: -values for name, values in transistors.items()}
    figures = compare.step_mismatch(model, transistors)
    assert figures["vctrl"] == pytest.approx(200.0)
    assert figures["worst"] > 20


def test_small_gain_error_passes():
    transistors = loop_response(10)
    assert compare.step_mismatch(loop_response(10, pump_a=210e-6), transistors)["worst"] < 20


# From waveforms

def ripple_waves(step_v, drift_v_per_s, cycles=10):
    t = np.arange(0, (cycles + 2) * REFERENCE_S, 2e-12)
    references = REFERENCE_S * (1 + np.arange(cycles + 1))
    vctrl = 0.9 + drift_v_per_s * t + 0.02 * np.sin(2 * np.pi * 6.4e9 * t)
    vctrl += step_v * np.clip((t - references[0]) / (cycles * REFERENCE_S), 0, 1)
    return t, vctrl, references


def test_period_means_remove_the_ripple():
    t, vctrl, references = ripple_waves(0.0, 0.0)
    means = compare.period_means(t, vctrl, references)
    assert means.size == 10
    assert np.max(np.abs(means - 0.9)) < 1e-4


def test_vctrl_response_removes_level_and_drift():
    t, vctrl, references = ripple_waves(0.016, 2e5)
    response = compare.vctrl_response(t, vctrl, references, 0.9 + 2e5 * references[0], 2e5)
    expected = 0.016 * (np.arange(10) + 0.5) / 10
    assert np.max(np.abs(response - expected)) < 1e-4


def vco_record(gained_cycles, offset_hz=0.0):
    """Crossings of a 3.2 GHz VCO that gains gained_cycles(t) after 10 ns and runs offset_hz off throughout."""
    t = np.linspace(0, 130e-9, 200001)
    phase = (3.2e9 + offset_hz) * t + gained_cycles(np.clip(t - 10e-9, 0, None))
    crossings = np.interp(np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1), phase, t)
    return crossings, np.arange(crossings.size) + np.ceil(phase[0])


def test_phase_response_turns_gained_cycles_into_lag():
    references = 10e-9 + REFERENCE_S * np.arange(11)
    times, cycles = vco_record(lambda t: 1e15 * t ** 2)
    response = compare.phase_response(references, times, cycles, 3.2e9, fit_drift=False)
    gained = 1e15 * (references - references[0]) ** 2
    assert response[0] == 0
    assert response == pytest.approx(-gained / 3.2e9, abs=2e-14)


def test_phase_response_takes_out_the_drift_before_the_step():
    references = 10e-9 + REFERENCE_S * np.arange(11)
    times, cycles = vco_record(lambda t: 1e15 * t ** 2, offset_hz=1.3e6)
    fitted = compare.phase_response(references, times, cycles, 3.2e9)
    assert fitted == pytest.approx(-1e15 * (references - references[0]) ** 2 / 3.2e9, abs=1e-14)
    raw = compare.phase_response(references, times, cycles, 3.2e9, fit_drift=False)
    assert raw[-1] - fitted[-1] == pytest.approx(-1.3e6 * 100e-9 / 3.2e9, rel=1e-3)


def test_phase_response_reads_divided_edges_as_32_cycles():
    references = REFERENCE_S * np.arange(1, 11)
    lags = 100e-12 - 3e-12 * np.arange(12) ** 1.5
    dividers = REFERENCE_S * np.arange(12) + lags
    response = compare.phase_response(references, dividers, 32 * np.arange(12), 3.2e9, fit_drift=False)
    assert response == pytest.approx(lags[1:11] - lags[1], abs=0.05e-12)


def test_phase_pairs_edges_either_side():
    references = REFERENCE_S * np.arange(1, 5)
    dividers = references + np.array([100e-12, 20e-12, -30e-12, -40e-12])
    dividers = np.concatenate(([0.2e-9], dividers, [60e-9]))
    assert compare.paired_lags(references, dividers) == pytest.approx([100e-12, 20e-12, -30e-12, -40e-12])


# Missing or garbled input

def test_missing_response_fails():
    transistors = loop_response(10)
    with pytest.raises(ValueError):
        compare.step_mismatch({"vctrl": transistors["vctrl"]}, transistors)
    with pytest.raises(ValueError):
        compare.step_mismatch(None, transistors)
    with pytest.raises(ValueError):
        compare.mismatch_pct(None, transistors["vctrl"])


@pytest.mark.parametrize("garbled", [
    np.array([0.1, np.nan, 0.3]),
    np.array([0.1, 0.2]),
    np.array([[0.1, 0.2, 0.3]]),
    np.array([]),
    ["0.1", "x", "0.3"],
])
def test_garbled_response_fails(garbled):
    with pytest.raises(ValueError):
        compare.mismatch_pct(garbled, np.array([0.1, 0.2, 0.3]))


def test_zero_transistor_response_fails():
    with pytest.raises(ValueError):
        compare.mismatch_pct(np.zeros(5), np.zeros(5))


def test_waveform_faults_fail():
    t, vctrl, references = ripple_waves(0.01, 0.0)
    with pytest.raises(ValueError):
        compare.period_means(t[::-1], vctrl, references)
    with pytest.raises(ValueError):
        compare.period_means(t, vctrl[:-1], references)
    with pytest.raises(ValueError):
        compare.period_means(t, vctrl, references + 10 * REFERENCE_S)
    with pytest.raises(ValueError):
        compare.paired_lags(references, references[:2] + 4e-9)
    with pytest.raises(ValueError):
        compare.phase_response(references, references[2:], np.arange(references.size - 2), 3.2e9)
    with pytest.raises(ValueError):
        compare.phase_response(references, t, np.arange(t.size - 1), 3.2e9)


# Static phase

def test_static_phase_reads_the_settled_edges():
    references = REFERENCE_S * np.arange(1, 101)
    lags = np.where(references > 0.5e-6, -4.8e-12, 150e-12)
    lags = lags + np.where(np.arange(100) % 2, 0.1e-12, -0.1e-12)
    mean, spread = compare.static_phase(references, references + lags, 0.5e-6)
    assert mean == pytest.approx(-4.8e-12, abs=1e-15)
    assert spread == pytest.approx(0.1e-12, rel=1e-6)


def test_static_phase_needs_settled_edges():
    references = REFERENCE_S * np.arange(1, 101)
    with pytest.raises(ValueError):
        compare.static_phase(references, references, 0.95e-6)
    with pytest.raises(ValueError):
        compare.static_phase(references, references[:3], 0.5e-6)
