import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import deck
from model.corner import BAND_BITS, SPICEINIT, BenchError

ROOT = Path(__file__).resolve().parent.parent
OUTPUTS = (["div", "pfdhold", "preen", "presel1", "presel0", "trim3", "trim2", "trim1", "trim0"]
           + [f"band{bit}" for bit in reversed(range(BAND_BITS))] + ["lock", "calfail", "noclock"])
RELEASE_S = 20e-9
RUN_S = 4e-6


def logic_deck(simulator):
    """The control logic alone, on a 1.6 GHz clock and the reference, from its reset."""
    setup = SimpleNamespace(control_simulator=simulator)
    levels = " ".join(f"v({name})" for name in OUTPUTS)
    return ("* control logic alone\n"
            "vck ck 0 pulse(0 1 0.1n 10p 10p 0.3025n 0.625n)\n"
            "vref ref 0 pulse(0 1 5n 20p 20p 4.98n 10n)\n"
            f"vreset reset 0 pwl(0 0 {RELEASE_S} 0 {RELEASE_S + 1e-11} 1)\n"
            "aclocks [ck ref reset] [ckd refd resetd] bridge\n"
            ".model bridge adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p\n"
            f"alogic [ckd refd resetd] [{' '.join(f'{name}d' for name in OUTPUTS)}] ctrlmodel\n"
            f".model ctrlmodel d_cosim {deck.control_image(setup)} delay=30p\n"
            f"alevels [{' '.join(f'{name}d' for name in OUTPUTS)}] [{' '.join(OUTPUTS)}] levels\n"
            ".model levels dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p\n"
            + "".join(f"r{name} {name} 0 1meg\n" for name in OUTPUTS)
            + ".control\n"
            f"tran 1n {RUN_S} 0 100p\n"
            f"wrdata {simulator}.txt {levels}\n"
            ".endc\n.end\n")


def edges(path):
    """Each output's level changes, as times rounded to 1 ps."""
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    t = table[:, 0]
    changes = {}
    for index, name in enumerate(OUTPUTS):
        high = table[:, index + 1] > 0.5
        changes[name] = np.round(t[1:][np.diff(high.astype(int)) != 0] * 1e12)
    return changes


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("control_logic")
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck.build_control(SimpleNamespace(folder=folder, root=ROOT))
    results = {}
    for simulator in ("verilator", "icarus"):
        (folder / f"{simulator}.sp").write_text(logic_deck(simulator))
        done = subprocess.run(["ngspice", "-b", f"{simulator}.sp"], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=120)
        assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
        results[simulator] = edges(folder / f"{simulator}.txt")
    return results


def test_both_simulators_drive_the_same_outputs(runs):
    for name in OUTPUTS:
        assert np.array_equal(runs["verilator"][name], runs["icarus"][name]), name


def test_verilated_logic_leaves_reset_and_searches(runs):
    verilator = runs["verilator"]
    # reset values: preset on, band 8, trim 4
    for name in ("preen", "band7", "trim2"):
        assert verilator[name].size and verilator[name][0] < RELEASE_S * 1e12, name
    # the first probe of the search gives way within the run
    moved = [name for name in OUTPUTS if name.startswith("band") and np.any(verilator[name] > RELEASE_S * 1e12)]
    assert moved


def test_control_image_names_each_simulator():
    assert deck.control_image(SimpleNamespace(control_simulator="verilator")) == 'simulation="./model_ctrl.so"'
    assert "model_ctrl.vvp" in deck.control_image(SimpleNamespace(control_simulator="icarus"))
    with pytest.raises(BenchError):
        deck.control_image(SimpleNamespace(control_simulator="nokit"))


def stuck_or_searching(moves_at_s):
    t = np.arange(0, 8e-6, 1e-9)
    code = np.where(t < moves_at_s, 8.0, 9.0)
    phase = np.zeros_like(t)
    return {"time": t, "phase": phase, "vctrl": np.full_like(t, 0.85), "vcp": np.full_like(t, 0.85),
            "bandcode": code, "lock": np.zeros_like(t), "calfail": np.zeros_like(t),
            "railed_at_s": None, "flagged_at_s": None}


def test_lock_run_fails_when_the_band_stays_at_its_first_probe(monkeypatch):
    from model import model_bench

    setup = deck.Setup(band=8, trim=0, preset_v=0.85, restart_s=20e-9, pfd_release_s=0, preset_release_s=0,
                       first_reference_s=5e-9, stop_s=8e-6, control=True)
    monkeypatch.setattr(deck, "run", lambda corner, blocks, setup, label: stuck_or_searching(6e-6))
    with pytest.raises(BenchError, match="first probe, code 8"):
        model_bench.lock_run(None, None, setup, "lock_above")
    monkeypatch.setattr(deck, "run", lambda corner, blocks, setup, label: stuck_or_searching(3.3e-6))
    assert model_bench.lock_run(None, None, setup, "lock_above")["bandcode"][-1] == 9


def test_lock_compare_needs_a_finished_model_corner(tmp_path, capsys):
    from model import lock_compare

    assert lock_compare.main(["lock_compare", str(tmp_path)]) == 1
    assert "blocks.pickle is missing" in capsys.readouterr().err
    assert lock_compare.main(["lock_compare"]) == 2


def test_lock_run_goes_on_for_the_hold_time_after_the_flag():
    setup = deck.Setup(band=8, trim=0, preset_v=0.85, restart_s=20e-9, pfd_release_s=0, preset_release_s=0,
                       first_reference_s=5e-9, stop_s=42.5e-6, control=True, stop_at_lock=True, lock_hold_s=5.6e-6)
    text = deck.lock_hold(setup, 1.8)
    hold = text[:text.index("let fell")]
    assert "+ 5.6000e-06" in hold and "resume" in hold and "stop when v(vctrl) <" in hold
    assert "stop when v(lock) < 0.5" in hold and "stop when v(lock) > 0.5" not in hold
    # a flag that falls within the hold sends the run on to its whole length
    assert "stop when time > 4.250000e-05" in text[text.index("if fell"):]
    stops = deck.rail_stops(setup, 1.8)
    assert "stop when v(lock) > 0.5" in stops and "stop when time > 4.250000e-05" in stops
    # a flag just before the end still gets its whole hold
    assert deck.run_length(setup) == pytest.approx(48.1e-6)
    plain = deck.Setup(**{**vars(setup), "stop_at_lock": False})
    assert deck.lock_hold(plain, 1.8) == ""
    assert deck.run_length(plain) == pytest.approx(42.5e-6)


def lock_record(stop_s, flag_from_s, flag_until_s=None):
    """A run at 20 ppm lock from 3 us whose flag rises at flag_from_s and may fall again."""
    t = np.arange(0, stop_s, 1e-9)
    flag = (t >= flag_from_s) & ((t < flag_until_s) if flag_until_s is not None else True)
    return {"time": t, "phase": np.zeros_like(t), "lock": flag.astype(float), "railed_at_s": None,
            "flagged_at_s": float(t[np.argmax(flag)]) if np.any(flag) else None}


def test_lock_held_through_the_windows_gives_a_lock_time():
    from model import model_bench

    setup = deck.Setup(band=8, trim=0, preset_v=0.85, restart_s=20e-9, pfd_release_s=0, preset_release_s=0,
                       first_reference_s=5e-9, stop_s=42.5e-6, control=True, stop_at_lock=True,
                       lock_hold_s=model_bench.FLAG_HOLD_S)
    held = lock_record(10e-6 + model_bench.FLAG_HOLD_S, 10e-6)
    assert model_bench.short_record(held, setup)
    assert model_bench.run_lock_time(held, setup) is not None


def test_flag_that_falls_gives_no_lock_time_from_the_short_record():
    from model import model_bench

    setup = deck.Setup(band=8, trim=0, preset_v=0.85, restart_s=20e-9, pfd_release_s=0, preset_release_s=0,
                       first_reference_s=5e-9, stop_s=42.5e-6, control=True, stop_at_lock=True,
                       lock_hold_s=model_bench.FLAG_HOLD_S)
    # the flag falls and rises again within the short record
    fell = lock_record(10e-6 + model_bench.FLAG_HOLD_S, 10e-6)
    fell["lock"][(fell["time"] > 12e-6) & (fell["time"] < 13e-6)] = 0.0
    assert model_bench.short_record(fell, setup)
    assert model_bench.run_lock_time(fell, setup) is None
    # a whole record whose flag fell and stayed low holds no lock
    lost = lock_record(42.5e-6, 10e-6, 20e-6)
    assert not model_bench.short_record(lost, setup)
    assert model_bench.run_lock_time(lost, setup) is None
    # a restart that locks again reads from the whole record
    again = lock_record(42.5e-6, 10e-6, 20e-6)
    again["lock"][again["time"] >= 30e-6] = 1.0
    assert model_bench.run_lock_time(again, setup) is not None


@pytest.mark.parametrize("flag, ends_s", [
    ("0 0 1u 0 1.001u 1", 6.6e-6),                  # held: two windows after the flag
    ("0 0 1u 0 1.001u 1 3u 1 3.001u 0", 10e-6),     # fell: on to the whole run
    ("0 0 9u 0 9.001u 1", 14.6e-6),                 # late flag: its whole hold past the run
    ("0 0", 10e-6),                                 # no flag
    ("0 0 9u 0 9.001u 1 11u 1 11.001u 0", 11e-6),   # fell after the run's length
])
def test_lock_hold_stops_in_ngspice(tmp_path, flag, ends_s):
    setup = deck.Setup(band=8, trim=0, preset_v=0.85, restart_s=20e-9, pfd_release_s=0, preset_release_s=0,
                       first_reference_s=5e-9, stop_s=10e-6, control=True, stop_at_lock=True, lock_hold_s=5.6e-6)
    text = ("* lock hold\n"
            f"vlock lock 0 pwl({flag})\nvctrl vctrl 0 0.85\nrlock lock 0 1k\nrctrl vctrl 0 1k\n"
            ".control\n"
            + deck.rail_stops(setup, 1.8)
            + f"tran 1n {deck.run_length(setup):.6e} 0 10n\n"
            + deck.lock_hold(setup, 1.8)
            + "wrdata hold.txt v(lock)\n.endc\n.end\n")
    (tmp_path / "hold.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "hold.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout[-1000:]
    ended = np.loadtxt(tmp_path / "hold.txt", ndmin=2)[-1, 0]
    assert ended == pytest.approx(ends_s, abs=5e-9)
