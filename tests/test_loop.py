import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import blocks, corner, loop, transistor


def tuning_line(f_mid=3.2e9, gain=100e6, code=8):
    voltages = np.array(corner.VCTRL_FIT_POINTS)
    return blocks.Tuning(code, voltages, f_mid + gain * (voltages - 0.85))


# MMD control decode

def encode(ratio):
    if ratio < 16:
        p = ratio - 8
        return [0, p >> 2 & 1, p >> 1 & 1, p & 1, 1]
    p = ratio - 16
    return [p >> 3 & 1, p >> 2 & 1, p >> 1 & 1, p & 1, 0]


@pytest.mark.parametrize("ratio", range(8, 32))
def test_mmd_ratio_decodes_every_ratio(ratio):
    levels = [1.8 * bit for bit in encode(ratio)]
    assert transistor.mmd_ratio(levels, 1.8) == ratio


def test_mmd_ratio_bypass_ignores_p3():
    assert transistor.mmd_ratio([1.8, 0, 0, 0, 1.8], 1.8) == 8
    assert transistor.mmd_ratio([1.8, 0, 0, 0, 0], 1.8) == 24


# Trim from the counted gain

def test_trim_at_reference_gain_is_zero():
    assert blocks.pump_trim(tuning_line(gain=140e6)) == 0


def test_trim_follows_gain():
    # 15 * (140 / 118 - 1) = 2.8
    assert blocks.pump_trim(tuning_line(gain=118e6)) == 3
    # 15 * (140 / 100 - 1) = 6
    assert blocks.pump_trim(tuning_line(gain=100e6)) == 6


def test_trim_clips_both_ends():
    assert blocks.pump_trim(tuning_line(gain=40e6)) == 15
    assert blocks.pump_trim(tuning_line(gain=200e6)) == 0


def test_trim_refuses_a_dead_band():
    with pytest.raises(corner.BenchError):
        blocks.pump_trim(tuning_line(gain=0.0))


# Tuning fit

def test_voltage_for_inverts_the_fit():
    tuning = tuning_line(f_mid=3.19e9, gain=110e6)
    v = tuning.voltage_for(3.2e9)
    assert v == pytest.approx(0.85 + 10e6 / 110e6, abs=1e-6)
    assert tuning.frequency(v) == pytest.approx(3.2e9, rel=1e-9)
    assert tuning.gain(v) == pytest.approx(110e6, rel=1e-6)


def test_voltage_for_out_of_band_raises():
    with pytest.raises(corner.BenchError):
        tuning_line(f_mid=3.0e9, gain=100e6).voltage_for(3.2e9)


def test_band_and_trim_codes_out_of_range():
    with pytest.raises(ValueError):
        corner.band_sources(17, 1.8)
    with pytest.raises(ValueError):
        corner.band_sources(-1, 1.8)
    with pytest.raises(ValueError):
        corner.trim_sources(16, 1.8)


def test_band_sources_are_thermometer():
    lines = corner.band_sources(3, 1.8).splitlines()
    assert lines[0] == "vband0 band0 0 1.8"
    assert lines[2] == "vband2 band2 0 1.8"
    assert lines[3] == "vband3 band3 0 0"


def test_trim_sources_are_binary():
    lines = corner.trim_sources(6, 1.8).splitlines()
    assert [line.split()[-1] for line in lines] == ["0", "1.8", "1.8", "0"]


# Correction over the ten cycles

def correction_waves(step, drift_per_s):
    t = np.linspace(0, 130e-9, 13001)
    references = 20e-9 + 10e-9 * np.arange(11)
    vcp = 0.9 + drift_per_s * t
    vctrl = vcp.copy()
    vctrl[t > references[0]] += step * np.clip((t[t > references[0]] - references[0]) / 50e-9, 0, 1)
    return {"time": t, "v(vctrl)": vctrl, "v(vcp)": vcp}, references


def test_correction_measures_the_step():
    waves, references = correction_waves(0.02, 0.0)
    step, drift = transistor.correction(None, waves, references)
    assert step == pytest.approx(0.02, rel=0.02)
    assert drift == pytest.approx(0.0, abs=1e-6)


def test_correction_separates_drift_of_either_sign():
    for rate in (1e5, -1e5):
        waves, references = correction_waves(0.0, rate)
        step, drift = transistor.correction(None, waves, references)
        assert drift == pytest.approx(step, rel=0.05)
        assert np.sign(drift) == np.sign(rate)


def test_correction_refuses_missing_columns():
    waves, references = correction_waves(0.01, 0.0)
    del waves["v(vcp)"]
    with pytest.raises(corner.BenchError):
        transistor.correction(None, waves, references)


def test_bench_refuses_to_run_outside_sign_off(monkeypatch):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(corner.BenchError):
        corner.Corner.from_environment()
    assert loop.main(["loop", "loop"]) == 1
    assert loop.main(["loop", "model"]) == 2


def test_preset_check_catches_a_dropped_initial_condition():
    transistor.check_preset({"v(vctrl)": np.array([0.9101, 0.92])}, 0.91, "run")
    with pytest.raises(corner.BenchError):
        transistor.check_preset({"v(vctrl)": np.array([0.28, 0.3])}, 0.91, "run")
    with pytest.raises(corner.BenchError):
        transistor.check_preset({"v(vctrl)": np.array([0.93, 0.93])}, 0.91, "run")


# Settling deck

def test_settling_deck_resolves_the_divided_edge(tmp_path):
    place = corner.Corner("tt", 1.8, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, tmp_path)
    deck = transistor.settling_deck(place, tuning_line(gain=113e6), 300e-9, 5.3e-6)
    options = [line for line in deck.splitlines() if line.startswith(".option")]
    assert ".option chgtol=1e-16" in options
    assert "pre_osdi divided_vco.osdi" in deck
    assert "tran 50p 5.3e-06 0 1e-09" in deck


OSCILLATOR_DECK = """* divided oscillator alone
vcontrol vctrl 0 0.85
nvco vctrl ox oy div divider
.model divider divided_vco a=0 b=0 c={c} ratio=32 fcarrier=100e6 phase={phase} level=1.8
rox ox 0 1g
roy oy 0 1g
rload div 0 1meg
.ic v(ox)=1 v(oy)=0
.control
pre_osdi divided_vco.osdi
tran 50p 1.0e-6 0 1n
wrdata out.txt v(div)
.endc
.end
"""


def divided_oscillator(tmp_path, c, phase):
    source = Path(__file__).resolve().parents[1] / "model" / "divided_vco.va"
    built = subprocess.run(["openvaf", str(source), "-o", str(tmp_path / "divided_vco.osdi")],
                           capture_output=True, text=True, timeout=60)
    assert built.returncode == 0, built.stdout + built.stderr
    (tmp_path / "osc.sp").write_text(OSCILLATOR_DECK.format(c=c, phase=phase))
    done = subprocess.run(["ngspice", "-b", "osc.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    data = np.loadtxt(tmp_path / "out.txt", skiprows=1)
    return data[:, 0], data[:, 1]


def test_divided_oscillator_keeps_its_frequency_with_long_steps(tmp_path):
    # 100 ppm above the carrier: the old quadrature pair at 50 ps ran 82 ppm slow
    t, level = divided_oscillator(tmp_path, 3.2e9 * (1 + 100e-6), 0.0)
    rises = transistor.measure.crossings(t, level, 0.9, "rise")
    frequency = (rises.size - 1) / (rises[-1] - rises[0])
    assert abs(frequency / (100e6 * (1 + 100e-6)) - 1) < 0.05e-6
    # fine steps only across the edges: 11418 points here, against 20000 on a 50 ps grid
    assert t.size < 12000


def test_divided_oscillator_puts_its_edges_on_time(tmp_path):
    # a quarter turn ahead: the first rising edge falls three quarters of a period in
    t, level = divided_oscillator(tmp_path, 3.2e9, np.pi / 2)
    rises = transistor.measure.crossings(t, level, 0.9, "rise")
    expected = 7.5e-9 + 10e-9 * np.arange(rises.size)
    assert np.max(np.abs(rises - expected)) < 0.1e-12


# Whole-loop deck

def test_transistor_deck_clocks_the_mmd_from_the_ck0_tap(tmp_path):
    place = corner.Corner("tt", 1.8, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, tmp_path)
    deck = transistor.transistor_deck(place, tuning_line(), 0.85, 6, (20e-9, 24e-9, None, 24e-9), "free_run")
    lines = [line.split() for line in deck.splitlines() if line.strip()]
    buffers = {fields[0]: fields[1:-1] for fields in lines if fields[-1] == "qbuf"}
    assert sorted(buffers) == ["xphase0", "xphase180", "xphase270", "xphase90"]
    mmd = next(fields for fields in lines if fields[0] == "xmmd")
    assert mmd[1] == buffers["xphase0"][3]
    # the other taps drive nothing
    for name in ("xphase90", "xphase180", "xphase270"):
        tap = buffers[name][3]
        assert sum(tap in fields[1:] for fields in lines) == 1


# Runs side by side

BUSY = "import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end:\n    pass\n"


def quiet_corner(tmp_path):
    return corner.Corner("tt", 1.8, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, tmp_path)


def busy(place, name, seconds):
    script = place.folder / f"{name}.py"
    script.write_text(BUSY.format(seconds=seconds))
    return place.execute(name, ["python3", script.name], place.folder / f"{name}.log", place.folder)


def test_each_run_counts_only_its_own_cpu(tmp_path):
    from concurrent.futures import ThreadPoolExecutor

    place = quiet_corner(tmp_path)
    with ThreadPoolExecutor(max_workers=2) as pool:
        codes = list(pool.map(lambda name: busy(place.for_part("both"), name, 0.4), ("first", "second")))
    assert codes == [0, 0]
    for name in ("first", "second"):
        assert 0.35 < place.cpu[name] < 0.7
    assert place.parts["both"] == pytest.approx(place.cpu["first"] + place.cpu["second"])


def test_runs_wait_for_a_free_slot(tmp_path):
    from concurrent.futures import ThreadPoolExecutor

    place = quiet_corner(tmp_path)
    place.slots = __import__("threading").Semaphore(1)
    script = tmp_path / "nap.py"
    script.write_text("import time\nprint(time.time())\ntime.sleep(0.3)\nprint(time.time())\n")
    with ThreadPoolExecutor(max_workers=3) as pool:
        list(pool.map(lambda name: place.execute(name, ["python3", script.name], tmp_path / f"{name}.log", tmp_path),
                      ("a", "b", "c")))
    spans = sorted(tuple(map(float, (tmp_path / f"{name}.log").read_text().split())) for name in ("a", "b", "c"))
    assert all(later[0] >= earlier[1] for earlier, later in zip(spans, spans[1:]))


def test_each_run_reports_its_start_and_end(tmp_path, capsys):
    place = quiet_corner(tmp_path)
    busy(place, "short", 0.05)
    lines = capsys.readouterr().err.splitlines()
    assert lines[0] == "[tt] short started"
    assert lines[1].startswith("[tt] short ended, ") and lines[1].endswith(" s of CPU")


def test_a_part_shares_the_corner_records(tmp_path):
    place = quiet_corner(tmp_path)
    view = place.for_part("settling")
    assert view.cpu is place.cpu and view.parts is place.parts and view.slots is place.slots
    assert place.part is None


def test_integer_run_stops_after_its_last_divided_edge(tmp_path, monkeypatch):
    decks = {}

    def fake_run(self, name, text):
        decks[name] = text
        raise corner.BenchError("stop here")

    monkeypatch.setattr(corner.Corner, "run", fake_run)
    place = quiet_corner(tmp_path)
    with pytest.raises(corner.BenchError):
        transistor.cycle_run(place, tuning_line(), 0.85, 6, 22e-9, 100e-12, "ten_cycles")
    stop = float(next(line.split()[2] for line in decks["ten_cycles"].splitlines() if line.startswith("tran ")))
    assert stop == pytest.approx(22e-9 - 100e-12 + 100e-9 + 100e-12 + transistor.INTEGER_TAIL_S)


def test_threads_and_streams_print_whole_lines():
    import io
    import threading

    from model.corner import WholeLines

    log = io.StringIO()
    out, err = WholeLines(log), WholeLines(log)

    def talk(stream, name):
        for index in range(200):
            print(f"{name} line {index}", file=stream)

    threads = [threading.Thread(target=talk, args=(stream, f"{label}{k}")) for k in range(3)
               for stream, label in ((out, "out"), (err, "err"))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    lines = log.getvalue().splitlines()
    assert len(lines) == 1200
    assert all(len(line.split()) == 3 and line.split()[1] == "line" for line in lines)
