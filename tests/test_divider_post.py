import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "divider_post.py"

spec = importlib.util.spec_from_file_location("divider_post", SCRIPT)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def clock(t, period, duty=0.5, delay=0.0, edge=20e-12):
    # trapezoid between 0 and 1.8 V with its 0.9 V crossings at delay + k * period
    # (rise) and delay + (k + duty) * period (fall)
    phase = np.mod(t - delay, period)
    high = duty * period
    corners = [0.0, edge / 2, high - edge / 2, high + edge / 2, period - edge / 2, period]
    levels = [0.5, 1.0, 1.0, 0.0, 0.0, 0.5]
    return 1.8 * np.interp(phase, corners, levels)


def table(tank_hz=3.2e9, skew_deg=(0, 0, 0, 0), duty=(0.5, 0.5, 0.5, 0.5), node=None, length=5e-9, step_at=None):
    t = np.arange(0, length, 1e-12)
    period = 2 / tank_hz
    columns = {"time": t, "vsupply": np.full(t.size, 1.8), "tank": np.sin(2 * np.pi * tank_hz * t + 0.3)}
    for k, name in enumerate(post.PHASES):
        delay = period * (k * 90 + skew_deg[k]) / 360 + period / 8
        columns[name] = clock(t, period, duty[k], delay)
    columns["v(ibias_cml)"] = np.full(t.size, 0.84) if node is None else node(t)
    columns[post.CONTROL] = np.where(t < step_at, 0.80, 0.77) if step_at is not None else np.full(t.size, 0.77)
    return columns


def write(folder, point, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(folder / f"phases_{point}.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return done.returncode, values, done.stderr


# one point

def test_point_known_answer():
    figures = post.point_figures(table(skew_deg=(0, 2.0, 0, -0.5), duty=(0.5, 0.5, 0.51, 0.5)), 3.2e9)
    assert figures["phase_error_deg"] == pytest.approx(2.0, abs=0.01)
    assert figures["duty_error_pct"] == pytest.approx(1.0, abs=0.01)
    assert figures["tank_ghz"] == pytest.approx(3.2, abs=1e-5)
    assert figures["phase_drift_deg"] == pytest.approx(0.0, abs=0.01)
    assert figures["settle_mv"] == pytest.approx(0.0, abs=1e-6)


def test_point_lagging_and_leading_give_the_same_size():
    late = post.point_figures(table(skew_deg=(0, 0, 0, 1.5)), 3.2e9)
    early = post.point_figures(table(skew_deg=(0, 0, 0, -1.5)), 3.2e9)
    assert late["phase_error_deg"] == pytest.approx(1.5, abs=0.01)
    assert early["phase_error_deg"] == pytest.approx(1.5, abs=0.01)


def test_point_settle_is_the_change_of_the_cycle_mean():
    # a ramp of 1 mV/ns moves the mean by 1.25 mV from one pair of 1.6 GHz cycles to the next
    figures = post.point_figures(table(node=lambda t: 0.84 + 1e6 * t), 3.2e9)
    assert figures["settle_mv"] == pytest.approx(1.25, rel=1e-3)


def test_point_phase_drift_between_the_windows():
    columns = table(skew_deg=(0, 1.0, 0, 0))
    t = columns["time"]
    period = 1 / 1.6e9
    # ck90 moves by 1 degree while low, between the two windows
    early = t < 5.0 * period
    late_trace = clock(t, period, 0.5, period * 92.0 / 360 + period / 8)
    columns["v(ck90)"] = np.where(early, columns["v(ck90)"], late_trace)
    figures = post.point_figures(columns, 3.2e9)
    assert figures["phase_error_deg"] == pytest.approx(2.0, abs=0.01)
    assert figures["phase_drift_deg"] == pytest.approx(1.0, abs=0.02)


def test_point_tank_off_frequency_fails():
    with pytest.raises(ValueError, match="0.1 %"):
        post.point_figures(table(tank_hz=3.21e9), 3.2e9)


def test_point_short_record_fails():
    with pytest.raises(ValueError, match="rising edges"):
        post.point_figures(table(length=2.5e-9), 3.2e9)


def test_point_missing_column_fails():
    columns = table()
    del columns["tank"]
    with pytest.raises(ValueError, match="tank"):
        post.point_figures(columns, 3.2e9)


def test_point_missing_control_voltage_fails():
    columns = table()
    del columns[post.CONTROL]
    with pytest.raises(ValueError, match="vctrl"):
        post.point_figures(columns, 3.2e9)


def test_point_control_step_before_the_windows_passes():
    # the windows are the last four 1.6 GHz cycles, from about 2.3 ns on
    figures = post.point_figures(table(step_at=1.5e-9), 3.2e9)
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=0.01)


def test_point_control_step_inside_the_windows_fails():
    with pytest.raises(ValueError, match="vctrl moved by 30.000 mV"):
        post.point_figures(table(step_at=3.0e-9), 3.2e9)


def test_point_without_settle_nodes_fails():
    columns = table()
    del columns["v(ibias_cml)"]
    with pytest.raises(ValueError, match="settling"):
        post.point_figures(columns, 3.2e9)


def test_mean_over_a_window_between_samples():
    t = np.linspace(0, 1e-9, 11)
    assert post.mean(t, 2 * t / 1e-9, (0.15e-9, 0.65e-9)) == pytest.approx(0.8)


# whole script

@pytest.mark.parametrize("worse", [3200, 3184])
def test_script_takes_the_worse_point(tmp_path, worse):
    other = 3184 if worse == 3200 else 3200
    write(tmp_path, worse, table(tank_hz=worse * 1e6, skew_deg=(0, 2.5, 0, 0), duty=(0.5, 0.5, 0.5, 0.508)))
    write(tmp_path, other, table(tank_hz=other * 1e6, skew_deg=(0, 1.0, 0, 0), duty=(0.5, 0.503, 0.5, 0.5)))
    code, values, _ = run(tmp_path)
    assert code == 0
    assert values["phase_error_deg"] == pytest.approx(2.5, abs=0.01)
    assert values["duty_error_pct"] == pytest.approx(0.8, abs=0.01)
    assert values[f"phase_error_{other}_deg"] == pytest.approx(1.0, abs=0.01)
    assert values[f"tank_{worse}_ghz"] == pytest.approx(worse / 1000, abs=1e-5)


@pytest.mark.parametrize("worse", [3200, 3184])
def test_script_prints_the_signed_departures_of_the_worse_point(tmp_path, worse):
    other = 3184 if worse == 3200 else 3200
    write(tmp_path, worse, table(tank_hz=worse * 1e6, skew_deg=(0, -2.5, 1.0, 0.5)))
    write(tmp_path, other, table(tank_hz=other * 1e6, skew_deg=(0, 0.8, -1.2, 0.3)))
    code, values, _ = run(tmp_path)
    assert code == 0
    assert values["phase_error_deg"] == pytest.approx(2.5, abs=0.01)
    assert values["departure_ck90_deg"] == pytest.approx(-2.5, abs=0.01)
    assert values["departure_ck180_deg"] == pytest.approx(1.0, abs=0.01)
    assert values["departure_ck270_deg"] == pytest.approx(0.5, abs=0.01)
    assert values[f"departure_ck180_{other}_deg"] == pytest.approx(-1.2, abs=0.01)


def test_script_missing_point_fails(tmp_path):
    write(tmp_path, 3200, table())
    code, values, error = run(tmp_path)
    assert code != 0
    assert "phases_3184.txt is missing" in error
    assert "phase_error_deg" not in values


def test_script_garbled_file_fails(tmp_path):
    write(tmp_path, 3200, table())
    write(tmp_path, 3184, table(tank_hz=3.184e9))
    path = tmp_path / "phases_3184.txt"
    lines = path.read_text().splitlines()
    lines[400] = lines[400].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, values, error = run(tmp_path)
    assert code != 0
    assert "non-numeric" in error
    assert not values


def test_script_wrong_frequency_prints_nothing(tmp_path):
    write(tmp_path, 3200, table())
    write(tmp_path, 3184, table(tank_hz=3.2e9))
    code, values, error = run(tmp_path)
    assert code != 0
    assert "0.1 %" in error
    assert not values
