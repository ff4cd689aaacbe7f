from pathlib import Path

import numpy as np
import pytest

from model import power
from model.blocks import Tuning
from model.corner import VCTRL_FIT_POINTS, BenchError, Corner

CASES = Path(__file__).parent / "cases"


def irregular_grid(stop, count=400, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


# Energy and mean power over whole periods

def test_constant_power_gives_its_energy_per_period():
    t = irregular_grid(10e-9)
    energies = power.period_energies(t, np.full(t.size, 5e-3), [1e-9, 3e-9, 7e-9])
    assert energies == pytest.approx([10e-12, 20e-12], rel=1e-12)


def test_ramp_is_integrated_exactly_between_edges_off_the_grid():
    t = irregular_grid(10e-9)
    slope = 2e6
    edges = np.array([1.234e-9, 4.567e-9, 8.9e-9])
    expected = slope * np.diff(edges ** 2) / 2
    assert power.period_energies(t, slope * t, edges) == pytest.approx(expected, rel=1e-9)


def test_pulse_train_averages_to_half_its_peak_over_whole_periods():
    # 4 mW for the first half of every 10 ns period; a mean over the high half alone reads twice as much
    t = np.linspace(0, 40e-9, 40001)
    drawn = np.where((t % 10e-9) < 5e-9, 4e-3, 0.0)
    periods, mean = power.period_means(t, drawn, [0.0, 10e-9, 20e-9, 30e-9])
    assert mean == pytest.approx(2e-3, rel=1e-3)
    assert periods == pytest.approx([2e-3] * 3, rel=1e-3)


@pytest.mark.parametrize("levels", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_periods_keep_their_order(levels):
    t = np.linspace(0, 20e-9, 2001)
    drawn = np.where(t < 10e-9, levels[0], levels[1])
    periods, mean = power.period_means(t, drawn, [0.0, 10e-9, 20e-9])
    assert periods == pytest.approx(levels, rel=2e-3)
    assert mean == pytest.approx(np.mean(levels), rel=1e-3)


@pytest.mark.parametrize("edges", [[1e-9], [5e-9, 2e-9], [-1e-9, 5e-9], [1e-9, 11e-9], [1e-9, np.nan]])
def test_bad_edges_fail(edges):
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        power.period_energies(t, np.ones(t.size), edges)


def test_garbled_trace_fails():
    t = np.linspace(0, 10e-9, 101)
    drawn = np.ones(t.size)
    drawn[50] = np.nan
    with pytest.raises(ValueError):
        power.period_energies(t, drawn, [1e-9, 5e-9])
    with pytest.raises(ValueError):
        power.period_energies(t, np.ones(t.size - 1), [1e-9, 5e-9])
    with pytest.raises(ValueError):
        power.period_energies(t[::-1], np.ones(t.size), [1e-9, 5e-9])


# Sum of the shares

def test_shares_add_up():
    assert power.share_total({"vco": 7.5, "div2": 4.25, "logic": 2.0}) == pytest.approx(13.75, rel=1e-12)


@pytest.mark.parametrize("shares", [{}, {"vco": 7.5, "div2": float("nan")}, {"vco": "7.5 mW"}, {"vco": None}])
def test_bad_shares_fail(shares):
    with pytest.raises(ValueError):
        power.share_total(shares)


# OpenSTA's report_power

def report_text():
    return (CASES / "sta_power_report.txt").read_text()


def test_report_power_total_is_read():
    report = power.report_power_total(report_text())
    assert report["total"] == pytest.approx(2.938609e-03, rel=1e-9)
    assert report["internal"] == pytest.approx(2.647950e-03, rel=1e-9)
    assert report["switching"] == pytest.approx(2.906455e-04, rel=1e-9)
    assert report["leakage"] == pytest.approx(1.350577e-08, rel=1e-9)


def replace_total(text, new):
    lines = text.splitlines()
    index = [i for i, line in enumerate(lines) if line.startswith("Total ")][0]
    lines[index] = new
    return "\n".join(lines)


@pytest.mark.parametrize("line", [
    "Total                2.647950e-03 2.906455e-04 1.350577e-08 5.877218e-03 100.0%",
    "Total                1.323975e-03 2.906455e-04 1.350577e-08 2.938609e-03 100.0%",
    "Total                2.647950e-03 2.906455e-04 1.350577e-08",
    "Total                2.647950e-03 2.9064x5e-04 1.350577e-08 2.938609e-03 100.0%",
    "Total                nan nan nan nan 100.0%",
    "Totals               2.647950e-03 2.906455e-04 1.350577e-08 2.938609e-03 100.0%",
])
def test_garbled_total_fails(line):
    with pytest.raises(ValueError):
        power.report_power_total(replace_total(report_text(), line))


def test_missing_or_repeated_report_fails():
    with pytest.raises(ValueError):
        power.report_power_total("")
    text = report_text()
    with pytest.raises(ValueError):
        power.report_power_total("\n".join(line for line in text.splitlines() if "Internal" not in line))
    with pytest.raises(ValueError):
        power.report_power_total(text + "\n" + text)


def test_annotation_counts_are_read():
    assert power.annotation_counts(report_text()) == (11639, 0)
    assert power.annotation_counts("vcd         10\nunannotated     3\n") == (10, 3)


@pytest.mark.parametrize("text", ["", "vcd 10\n", "vcd 10\nunannotated 0\nvcd 12\n", "vcd ten\nunannotated 0\n"])
def test_bad_annotation_fails(text):
    with pytest.raises(ValueError):
        power.annotation_counts(text)


# The logic testbench's summary

SUMMARY = ("power_tb: lock at 26.820 us, window 28.820 to 34.120 us, 449 ratio changes, 0 losses of lock, "
           "0 unknown output samples, gate high 0.9340 of the window")


def test_logic_summary_is_read():
    summary = power.logic_summary("VCD info: dumpfile opened\n" + SUMMARY + "\n")
    assert summary["lock_us"] == pytest.approx(26.82)
    assert summary["window_us"] == pytest.approx(5.3)
    assert summary["ratio_changes"] == 449
    assert summary["gate_duty"] == pytest.approx(0.934)


@pytest.mark.parametrize("text", [
    "",
    SUMMARY.replace("449 ratio", "0 ratio"),
    SUMMARY.replace("0 losses", "1 losses"),
    SUMMARY.replace("0 unknown", "7 unknown"),
    SUMMARY.replace("0.9340", "1.9340"),
    SUMMARY + "\n" + SUMMARY,
    "ERROR: no lock within 40.0 us\n" + SUMMARY,
    SUMMARY.replace("window 28.820", "window 28.8x0"),
])
def test_bad_logic_summary_fails(text):
    with pytest.raises(ValueError):
        power.logic_summary(text)


def test_printed_values_must_appear_once():
    text = "reference_period_s = 9.9987e-09\nfirst_reference_s = 3.25e-08\n"
    values = power.printed_values(text, ("reference_period_s", "first_reference_s"))
    assert values["reference_period_s"] == pytest.approx(9.9987e-9)
    with pytest.raises(BenchError):
        power.printed_values(text + text, ("reference_period_s",))
    with pytest.raises(BenchError):
        power.printed_values(text, ("period_s",))


# The deck

def test_every_block_has_its_own_supply(tmp_path):
    corner = Corner("tt", 1.8, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, tmp_path)
    tuning = Tuning(8, np.array(VCTRL_FIT_POINTS), 3.2e9 + 100e6 * (np.array(VCTRL_FIT_POINTS) - 0.85))
    text = power.deck(corner, tuning, 0.85, 4)
    instances = [line.split() for line in text.splitlines() if line.startswith("x")]
    for block in power.BLOCKS:
        assert f"vvdd_{block} vdd_{block} 0 1.8" in text
        assert sum(f"vdd_{block}" in fields for fields in instances) == (2 if block == "vco" else 1)
    assert not any("vdd" in fields for fields in instances)
    assert "i(vvdd_qbuf270)" in text
