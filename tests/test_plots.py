import numpy as np
import pytest

from model import model_bench, plots


def triangle_phase(t, deviation_hz, rate_hz):
    # excess phase of a triangle frequency modulation
    period = 1 / rate_hz
    position = (t % period) / period
    frequency = deviation_hz * (1 - 2 * np.abs(2 * position - 1))
    return 2 * np.pi * np.cumsum(frequency) * (t[1] - t[0])


def test_carrier_trace_peaks_at_zero_db():
    t = np.arange(20000) * 1e-10
    centres, trace = plots.analyser_trace(t, np.zeros_like(t))
    assert trace.max() == pytest.approx(0.0, abs=0.01)
    assert abs(centres[np.argmax(trace)]) < 0.1e6


def test_trace_peak_is_the_bench_reading():
    t = np.arange(32000) * 1e-10
    phase = triangle_phase(t, -16e6, 31.25e3 * 100)
    averaged, _ = model_bench.analyser_reading(t, phase)
    _, trace = plots.analyser_trace(t, phase)
    assert trace.max() == pytest.approx(averaged, abs=0.01)
    assert averaged < -3


def test_offset_tone_appears_at_its_offset():
    t = np.arange(20000) * 1e-10
    _, trace_zero = plots.analyser_trace(t, np.zeros_like(t))
    centres, trace = plots.analyser_trace(t, 2 * np.pi * -5e6 * t)
    assert centres[np.argmax(trace)] == pytest.approx(-5e6, abs=0.1e6)
    assert centres[np.argmax(trace_zero)] != pytest.approx(-5e6, abs=0.1e6)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(Exception):
        plots.plot_spectrum(tmp_path, tmp_path, "nothing")
