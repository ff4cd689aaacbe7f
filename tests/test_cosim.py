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
                       first_reference_s=5e-9, stop_s=42.5e-6, control=True, stop_at_lock=True, lock_hold_s=2.05e-6)
    text = deck.lock_hold(setup, 1.8)
    assert "stop when v(lock)" not in text
    assert "+ 2.0500e-06" in text and "resume" in text and "stop when v(vctrl) <" in text
    assert "stop when v(lock) > 0.5" in deck.rail_stops(setup, 1.8)
    assert deck.lock_hold(deck.Setup(**{**vars(setup), "stop_at_lock": False}), 1.8) == ""
