import numpy as np
import pytest

from model import deck, fit
from model.blocks import vco_deck
from model.corner import BenchError, Corner
from model.model_bench import (COUNT_HZ, SPREAD_BOTTOM_HZ, SPREAD_TOP_HZ, analyser_reading, frequency_errors,
                               lock_time, search_band, trim_for, worst_alignments)


def triangle_phase(t, deviation_hz, period_s):
    position = (t % period_s) / period_s
    frequency = -deviation_hz * (1 - np.abs(2 * position - 1))
    return 2 * np.pi * np.cumsum(frequency) * (t[1] - t[0])


def synthetic_bands(step_hz=30e6, gain_hz_per_v=100e6):
    codes = np.arange(17)[:, None]
    v = np.array(fit.BAND_VOLTAGES)[None, :]
    return fit.BandTable(3.44e9 - codes * step_hz + gain_hz_per_v * (v - 0.85) - 20e6 * (v - 0.85) ** 2)


# spectrum reading

def test_tone_reads_zero_reduction():
    t = np.arange(0, 8e-6, 2e-9)
    average, peak = analyser_reading(t, np.zeros_like(t))
    assert average == pytest.approx(0, abs=0.01)
    assert peak == pytest.approx(0, abs=0.01)


def test_offset_tone_reads_zero_reduction():
    t = np.arange(0, 8e-6, 2e-9)
    average, _ = analyser_reading(t, 2 * np.pi * 5e6 * t)
    assert average == pytest.approx(0, abs=0.01)


def test_ideal_triangle_reads_its_closed_form():
    # a flat spectrum 16 MHz wide through a Gaussian filter of 1 MHz: 10 log10(1.0645 / 16)
    period = 32e-6
    t = np.arange(0, 2 * period, 4e-9)
    average, peak = analyser_reading(t, triangle_phase(t, 16e6, period))
    closed_form = 10 * np.log10(0.5 * np.sqrt(np.pi / np.log(2)) / 16)
    assert average == pytest.approx(closed_form, abs=0.3)
    assert -average == pytest.approx(11.8, abs=0.3)
    # the peak detector sees the slow sweep dwell in the filter, so it reads a smaller reduction
    assert peak > average


def test_reading_refuses_a_garbled_record():
    t = np.arange(0, 1e-6, 1e-9)
    phase = np.zeros_like(t)
    phase[10] = np.nan
    with pytest.raises(ValueError):
        analyser_reading(t, phase)
    uneven = t.copy()
    uneven[5] += 0.3e-9
    with pytest.raises(ValueError):
        analyser_reading(uneven, np.zeros_like(t))
    with pytest.raises(ValueError):
        analyser_reading(t, np.zeros(t.size - 1))


# lock reading

def settling_phase(t, start_s, offset_ppm, tau_s):
    after = np.clip(t - start_s, 0, None)
    frequency = offset_ppm * 1e-6 * 3.2e9 * np.exp(-after / tau_s)
    return 2 * np.pi * np.cumsum(frequency) * (t[1] - t[0])


def test_lock_time_of_an_exponential_settle():
    t = np.arange(0, 12e-6, 1e-9)
    start, offset, tau = 0.3e-6, 5000.0, 0.5e-6
    ends, errors = frequency_errors(t, settling_phase(t, start, offset, tau), 5e-9, start)
    measured = lock_time(ends, errors, start)
    # the window of 20 cycles averages the decay, so its end lands a little after the instant
    crossing = tau * np.log(offset / 20)
    assert crossing < measured < crossing + 0.25e-6


def test_no_lock_is_none():
    t = np.arange(0, 6e-6, 1e-9)
    ends, errors = frequency_errors(t, 2 * np.pi * 100e-6 * 3.2e9 * t, 5e-9, 0.3e-6)
    assert lock_time(ends, errors, 0.3e-6) is None


def test_lock_too_late_to_hold_is_none():
    t = np.arange(0, 4e-6, 1e-9)
    start = 0.3e-6
    ends, errors = frequency_errors(t, settling_phase(t, start, 5000.0, 0.5e-6), 5e-9, start)
    assert lock_time(ends, errors, start, hold_s=3e-6) is None


def test_lock_reading_refuses_garbled_input():
    with pytest.raises(ValueError):
        lock_time([1e-6, 2e-6], [0.0, np.nan], 0)
    with pytest.raises(ValueError):
        frequency_errors([0, 1e-9], [0.0], 0, 0)


# fits and the calibration's choices

def test_band_table_fit_passes_through_the_points():
    bands = synthetic_bands()
    for code in (0, 8, 16):
        for v, f in zip(fit.BAND_VOLTAGES, bands.frequencies[code]):
            assert bands.frequency(code, v) == pytest.approx(f, rel=1e-12)
    assert bands.gain(8, 0.85) == pytest.approx(100e6, rel=1e-6)
    assert bands.step(8) == pytest.approx(30e6, rel=1e-9)
    v = bands.voltage_for(8, 3.2e9)
    assert bands.frequency(8, v) == pytest.approx(3.2e9, rel=1e-12)
    assert bands.shifted(5e6).frequency(8, 0.85) == pytest.approx(bands.frequency(8, 0.85) + 5e6)


def test_band_table_refuses_garbled_input():
    with pytest.raises(BenchError):
        fit.BandTable(np.ones((16, 3)) * 3.2e9)
    table = np.ones((17, 3)) * 3.2e9
    table[3, 1] = np.nan
    with pytest.raises(BenchError):
        fit.BandTable(table)


def test_single_band_table_serves_its_band_alone():
    row = synthetic_bands().frequencies[8]
    bands = fit.BandTable.single(8, row)
    assert bands.measured == (8,)
    assert np.all(bands.frequencies == row)
    assert bands.frequency(8, 0.85) == pytest.approx(row[1], rel=1e-12)
    assert bands.shifted(5e6).frequency(8, 0.85) == pytest.approx(row[1] + 5e6)
    for asked in (lambda: bands.frequency(7, 0.85), lambda: bands.step(8), lambda: bands.shifted(1e6).gain(9, 0.85)):
        with pytest.raises(BenchError, match="not measured"):
            asked()
    with pytest.raises(BenchError):
        fit.BandTable.single(17, row)


def test_nearest_measured_band_carries_the_lag():
    bands = synthetic_bands()
    assert fit.lag_band(bands) == 8
    assert fit.lag_band(fit.BandTable.single(11, bands.frequencies[11])) == 11


def test_pump_table_of_one_trim_refuses_the_others():
    up = np.full((16, 3), np.nan)
    up[5] = 250e-6
    pump = fit.PumpTable(-up, up, np.zeros_like(up), measured=(5,))
    assert pump.at(5) == pytest.approx((-250e-6, 250e-6))
    with pytest.raises(BenchError, match="not measured"):
        pump.at(4)
    assert "v(upa)*(-2.5" in deck.pump_expression(fit.Blocks(synthetic_bands(), pump, 0, 0, 0), 5)


def corner_in(folder):
    return Corner(name="tt", vdd=1.8, header=folder / "h", netlist=folder / "n", folder=folder, root=folder)


def test_pump_deck_holds_the_given_trims(tmp_path):
    text = fit.pump_deck(corner_in(tmp_path), (5,))
    assert "wrdata pump_up_05 " in text and "wrdata pump_down_05 " in text and "wrdata pump_idle " in text
    assert "pump_up_04" not in text
    assert fit.pump_deck(corner_in(tmp_path)).count("wrdata pump_up_") == 16


def test_band_runs_stop_at_their_record(tmp_path):
    text = vco_deck(corner_in(tmp_path), 8, fit.BAND_VOLTAGES, fit.BAND_STOP_S)
    assert f"tran 6e-12 {fit.BAND_STOP_S:.4e} 0 6e-12" in text
    assert fit.BAND_SETTLE_S < fit.BAND_STOP_S


def test_blocks_refuse_a_band_outside_the_table(tmp_path):
    with pytest.raises(BenchError):
        fit.measure_blocks(corner_in(tmp_path), band=17)
    with pytest.raises(BenchError):
        fit.measure_pump(corner_in(tmp_path), (16,))


def test_search_and_trim():
    bands = synthetic_bands()
    code = search_band(bands, 3.2e9)
    assert code == 8
    assert abs(bands.frequency(code, 0.85) - 3.2e9) <= 15e6
    # counted gain 100 MHz/V against 140 MHz/V gives round(15 * 0.4) = 6
    assert trim_for(bands, code) == 6


def test_worst_alignments_just_pass_the_band_check():
    bands = synthetic_bands()
    shifts = worst_alignments(bands, 8)
    low = bands.shifted(shifts["low"])
    high = bands.shifted(shifts["high"])
    assert low.frequency(8, 0.55) == pytest.approx(SPREAD_BOTTOM_HZ - 2 * COUNT_HZ)
    assert high.frequency(8, 1.15) == pytest.approx(SPREAD_TOP_HZ + 2 * COUNT_HZ)


def test_swapped_pump_reads_reversed():
    up = np.full((16, 3), 250e-6)
    pump = fit.PumpTable(-up, up, np.zeros_like(up))
    charge, discharge = pump.at(4)
    assert charge < 0 < discharge
    expression = deck.pump_expression(fit.Blocks(synthetic_bands(), pump, 0, 0, 0), 4)
    assert expression.startswith("v(upa)*(-2.5")


# filter elements from the netlist

FILTER_CELL = """
.subckt lf vcp vzero vctrl vpre pre_en vdd vss
xr1 vcp vzero vss sky130_fd_pr__res_high_po_0p35 l=6.87
xc1 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=44
xc2 vcp vss sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6 m=3
xr3 vcp vctrl vss sky130_fd_pr__res_high_po_0p35 l=6.69
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7
xmc1 vctrl pre_en vpre vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
cw_vctrl vctrl vss 15f
.ends lf
"""


def test_filter_elements_found_by_their_nodes():
    roles = [role for role, _, _ in fit.filter_elements(FILTER_CELL)]
    assert sorted(roles) == ["c1", "c2", "c3", "c3", "r1", "r3"]


def test_filter_without_r3_fails():
    text = "\n".join(line for line in FILTER_CELL.splitlines() if not line.startswith("xr3"))
    with pytest.raises(BenchError):
        fit.filter_elements(text)
    with pytest.raises(BenchError):
        fit.filter_elements("* no cell here\n")


def test_garbled_waveform_file_fails(tmp_path):
    class Folder:
        folder = tmp_path

    (tmp_path / "bad.txt").write_text("time v(x)\n0 1\n1e-9 oops\n")
    with pytest.raises(BenchError):
        deck.read_waves(Folder, "bad.txt")
    with pytest.raises(BenchError):
        deck.read_waves(Folder, "missing.txt")


def test_filter_takes_c3_beside_the_varactors():
    vco_cell = (".subckt vco tp tn vctrl ibias vdd vss\n"
                "xcvctrl vctrl vss sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35\n"
                "xct tail vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25\n"
                ".ends\n")
    found = fit.filter_elements(FILTER_CELL + vco_cell)
    assert [line.split()[0] for role, line, _ in found if role == "c3"][-1] == "xcvctrl"
    assert not any(line.startswith("xct ") for _, line, _ in found)


# tuning lag

def lag_response(seconds, gain, share, tau):
    return gain * (seconds - share * tau * (1 - np.exp(-seconds / tau)))


def test_lag_fit_recovers_a_first_order_lag():
    seconds = np.linspace(0.3e-9, 28e-9, 90)
    lag = fit.fit_lag(seconds, lag_response(seconds, 2.4e6, 0.3, 7e-9))
    assert lag.share == pytest.approx(0.3, abs=0.01)
    assert lag.tau_s == pytest.approx(7e-9, rel=0.05)
    assert lag.residual < 1e-3


def test_lag_fit_of_an_instant_response_reads_no_share():
    seconds = np.linspace(0.3e-9, 28e-9, 90)
    lag = fit.fit_lag(seconds, lag_response(seconds, 2.4e6, 0.0, 7e-9))
    assert abs(lag.share) < 0.01


def test_lag_fit_refuses_a_reversed_step():
    seconds = np.linspace(0.3e-9, 28e-9, 90)
    with pytest.raises(BenchError):
        fit.fit_lag(seconds, -lag_response(seconds, 2.4e6, 0.3, 7e-9))
