from pathlib import Path

import numpy as np
import pytest

from model import fit, noise, transfer
from model.corner import BenchError, Corner

F = noise.OFFSETS_HZ
LOW, HIGH = noise.BAND_HZ


# integration to rms jitter

def test_flat_profile():
    level = 1e-14
    expected = np.sqrt(level * (HIGH - LOW)) / (2 * np.pi * 1.6e9)
    assert noise.jitter_s(F, np.full_like(F, level), 1.6e9) == pytest.approx(expected, rel=1e-9)


def test_inverse_square_profile():
    b = 1e-3
    expected = np.sqrt(b * (1 / LOW - 1 / HIGH)) / (2 * np.pi * 3.2e9)
    assert noise.jitter_s(F, b / F ** 2, 3.2e9) == pytest.approx(expected, rel=1e-3)


def test_dbc_profile_reads_back():
    spectrum = noise.profile_spectrum(((1e3, -100), (1e8, -150)), np.array([1e3, 1e5, 1e8]))
    assert noise.ssb_dbc(spectrum) == pytest.approx([-100, -120, -150])


def test_phases_carry_the_same_time_jitter_6_db_lower():
    spectrum = 1e-3 / F ** 2 + 1e-15
    phases = noise.to_phases(spectrum)
    assert noise.ssb_dbc(phases) - noise.ssb_dbc(spectrum) == pytest.approx(np.full(F.size, -6.0206), abs=1e-3)
    assert noise.jitter_s(F, phases, 1.6e9) == pytest.approx(noise.jitter_s(F, spectrum, 3.2e9), rel=1e-12)


def test_white_edge_jitter_in_the_band():
    sigma, rate = 0.3e-12, 1.6e9
    spectrum = noise.edge_spectrum(sigma, rate, rate)
    assert noise.jitter_s(F, spectrum, rate) == pytest.approx(sigma * np.sqrt(2 * (HIGH - LOW) / rate), rel=1e-9)


# loop shaping

def test_white_pump_current_in_band():
    values = transfer.PLAN
    current = 1e-23
    at = np.array([1e4])
    shaped = current * abs(transfer.from_pump_current(values, at)) ** 2
    assert shaped[0] == pytest.approx(current * (2 * np.pi * values.ratio / values.icp_a) ** 2, rel=1e-3)


# impulse sensitivity

def synthetic_run(sensitivity, charge=10e-15, period=312.5e-12, cycles=400):
    reference = np.arange(2 * cycles) * period / 2 + 1e-9
    kicks = 2e-9 + np.arange(36) * (8.04 * period)
    phases = 2 * np.pi * ((kicks - 1e-9) / period % 1)
    steps = sensitivity(phases) * charge
    shift = np.zeros_like(reference)
    for kick, step in zip(kicks, steps):
        shift[reference > kick] += step
    return reference, reference - shift * period / (2 * np.pi), kicks, phases


def test_isf_from_synthetic_kicks():
    def known(x):
        return 4e11 * np.sin(x) + 3e10 * np.cos(2 * x) + 1e10

    reference, kicked, kicks, phases = synthetic_run(known)
    measured_phases, measured = noise.impulse_sensitivity(reference, kicked, kicks, 10e-15)
    assert measured_phases == pytest.approx(phases, abs=1e-9)
    assert measured == pytest.approx(known(phases), rel=1e-6, abs=1e3)


def test_cyclostationary_weighting():
    x = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    flicker = np.ones((24, F.size)) * 1e-20
    # a zero-mean sensitivity folds white noise but does not convert flicker
    folded = noise.free_running(np.full(24, 1e-22), flicker, 5e11 * np.sin(x), F)
    assert folded == pytest.approx(0.5 * (5e11) ** 2 * 1e-22 / (2 * np.pi * F) ** 2, rel=1e-9)
    steady = noise.free_running(np.zeros(24), flicker, np.full(24, 2e10), F)
    assert steady == pytest.approx((2e10) ** 2 * 1e-20 / (2 * np.pi * F) ** 2, rel=1e-9)


# divider deck

def test_divider_deck_loads_the_ck0_tap_alone(tmp_path):
    place = Corner("tt", 1.8, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, tmp_path)
    lines = [line.split() for line in noise.divider_deck(place, "divider", (1.8, 0.44, 3.2e9)).splitlines()]
    buffers = [fields for fields in lines if fields and fields[-1] == "qbuf"]
    assert [fields[3] for fields in buffers] == ["ck0", "ck90", "ck180", "ck270"]
    taps = [fields[4] for fields in buffers]
    loads = {fields[1]: fields[3] for fields in lines if fields and fields[0].startswith("c") and fields[1] in taps}
    assert loads == {"ck0_tap": "17f"}


# inputs that must fail

def test_garbled_spectrum_fails():
    with pytest.raises(ValueError):
        noise.jitter_s(F, np.full_like(F, np.nan), 1.6e9)
    with pytest.raises(ValueError):
        noise.jitter_s(F, np.full(F.size - 1, 1e-15), 1.6e9)
    with pytest.raises(ValueError):
        noise.profile_spectrum(((1e6, -150), (1e3, -120)), F)


def test_unpaired_crossings_fail():
    reference, kicked, kicks, _ = synthetic_run(lambda x: 1e11 * np.sin(x))
    with pytest.raises(BenchError):
        noise.impulse_sensitivity(reference, kicked[:-3], kicks, 10e-15)


def corner_in(folder):
    return Corner(name="tt", vdd=1.8, header=Path(folder) / "h", netlist=Path(folder) / "n",
                  folder=Path(folder), root=Path(folder))


def test_missing_or_garbled_noise_file_fails(tmp_path):
    corner = corner_in(tmp_path)
    with pytest.raises(BenchError):
        noise._spectrum(corner, "absent.txt")
    (tmp_path / "garbled.txt").write_text("frequency onoise_spectrum\n1e3 nan?\n")
    with pytest.raises(ValueError):
        noise._spectrum(corner, "garbled.txt")
    (tmp_path / "negative.txt").write_text("frequency onoise_spectrum\n1e3 1e-9\n1e4 -1e-9\n")
    with pytest.raises(BenchError):
        noise._spectrum(corner, "negative.txt")


def test_missing_device_fails(tmp_path):
    netlist = tmp_path / "n"
    netlist.write_text(".subckt vco a b\nxm2 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    with pytest.raises(BenchError):
        noise.device_line(netlist, "vco", "xm1")
    assert noise.device_line(netlist, "vco", "xm2") == ("sky130_fd_pr__nfet_01v8", "w=1 l=0.15")


def test_budget_refuses_bad_inputs(tmp_path):
    corner = corner_in(tmp_path)
    with pytest.raises(TypeError):
        noise.jitter_budget(corner, {"kvco_hz_per_v": 1e8}, 0.85, 8)
    with pytest.raises(ValueError):
        noise.jitter_budget(corner, transfer.PLAN, 1.75, 8)
    with pytest.raises(ValueError):
        noise.jitter_budget(corner, transfer.PLAN, 0.9, 8, trim=16)


def test_trim_from_pump_current():
    assert noise.trim_for(200e-6 * (1 + 4 / 15)) == 4
    assert noise.trim_for(200e-6) == 0
    assert noise.trim_for(251e-6) == 4
    assert noise.trim_for(190e-6) == 0
    with pytest.raises(ValueError):
        noise.trim_for(100e-6)


def test_kicks_walk_once_round_the_cycle():
    period = 1 / 3.2e9
    times = noise.kick_times(20, 5e-9)
    phases = np.sort((times - 5e-9) / period % 1)
    assert np.diff(phases) == pytest.approx(np.full(19, 1 / 20), abs=1e-6)
    assert np.all(np.diff(times) >= noise.KICK_SPACING_S - period)


def test_edge_delays_from_synthetic_kicks():
    period = 625e-12
    reference = 1e-9 + np.arange(200) * period / 2
    kicks = np.array([5.1e-9, 20.3e-9])
    response = np.array([3e14, -1e14, 5e13])
    kicked = reference.copy()
    for kick in kicks:
        following = np.flatnonzero(reference > kick)[:3]
        kicked[following] += response * 1e-15
    delays = noise.edge_sensitivity(reference, kicked, kicks, 1e-15, 4)
    assert delays == pytest.approx(np.tile(np.append(response, 0), (2, 1)), rel=1e-6, abs=1e6)
    with pytest.raises(BenchError):
        noise.edge_sensitivity(reference, kicked, np.array([reference[-2]]), 1e-15, 4)


# kick runs

def tran_stop(deck_text):
    line = next(line for line in deck_text.splitlines() if line.startswith("tran "))
    return float(line.split()[2])


def test_tank_and_tail_kicks_run_apart(tmp_path, monkeypatch):
    corner = corner_in(tmp_path)
    decks = {}
    monkeypatch.setattr(corner, "run", lambda name, text: decks.setdefault(name, text) and "")
    monkeypatch.setattr(corner, "waves", lambda name: {"time": np.zeros(1), "name": name})
    reference, tank_waves, tail_waves, tank, tail = noise.kick_runs(corner, 0.85, 8)
    assert [waves["name"] for waves in (reference, tank_waves, tail_waves)] == [
        "noise_isf_reference.txt", "noise_isf_tank.txt", "noise_isf_tail.txt"]
    assert "ikick" not in decks["noise_isf_reference"]
    assert "ikicktank" in decks["noise_isf_tank"] and "ikicktail" not in decks["noise_isf_tank"]
    assert "ikicktail" in decks["noise_isf_tail"] and "ikicktank" not in decks["noise_isf_tail"]
    assert tank[0] == tail[0] == noise.FIRST_KICK_S
    assert tran_stop(decks["noise_isf_reference"]) == tran_stop(decks["noise_isf_tank"])
    assert tran_stop(decks["noise_isf_tank"]) == pytest.approx(tank[-1] + noise.KICK_SPACING_S + 0.2e-9, rel=1e-4)
    assert tran_stop(decks["noise_isf_tail"]) < tran_stop(decks["noise_isf_tank"])


def test_pulse_run_holds_two_whole_cycles_after_the_first(tmp_path):
    text = noise.pulse_deck(corner_in(tmp_path), 0.85, 3)
    # reference and divided edges at 2, 12 and 22 ns; the pulses at 12 and 22 ns are read
    assert 22.5e-9 < tran_stop(text) < 32e-9


# supply term

PUSHING_HZ_PER_V = 40e6
DELAY_S_PER_V = -2e-10


def device_spectrum():
    return noise.to_phases(1e-2 / F ** 2 + 2e-15)


def test_buffer_delay_alone_moves_every_edge():
    density = 1e-6
    spectrum = noise.supply_spectrum(transfer.PLAN, 0.0, DELAY_S_PER_V, density)
    expected = abs(DELAY_S_PER_V) * density * np.sqrt(HIGH - LOW)
    assert noise.jitter_s(F, spectrum, noise.PHASE_HZ) == pytest.approx(expected, rel=1e-9)


def test_pushing_alone_is_shaped_as_the_vco_noise():
    density = 1e-6
    spectrum = noise.supply_spectrum(transfer.PLAN, PUSHING_HZ_PER_V, 0.0, density)
    vco = PUSHING_HZ_PER_V ** 2 * density ** 2 / F ** 2 * np.abs(transfer.from_vco(transfer.PLAN, F)) ** 2
    assert spectrum == pytest.approx(noise.to_phases(vco), rel=1e-9)


def test_paths_add_coherently_with_the_worse_sign():
    density = 1e-6

    def jitter(pushing, delay):
        return noise.jitter_s(F, noise.supply_spectrum(transfer.PLAN, pushing, delay, density), noise.PHASE_HZ)

    both = jitter(PUSHING_HZ_PER_V, DELAY_S_PER_V)
    assert both == pytest.approx(jitter(PUSHING_HZ_PER_V, -DELAY_S_PER_V), rel=1e-12)
    assert both ** 2 > jitter(PUSHING_HZ_PER_V, 0.0) ** 2 + jitter(0.0, DELAY_S_PER_V) ** 2


def test_noise_at_the_limit_density_gives_the_jitter_limit():
    device = device_spectrum()
    limit = noise.supply_noise_limit(device, transfer.PLAN, PUSHING_HZ_PER_V, DELAY_S_PER_V, 2.5e-12)
    supply = noise.supply_spectrum(transfer.PLAN, PUSHING_HZ_PER_V, DELAY_S_PER_V, limit)
    assert noise.jitter_s(F, device + supply, noise.PHASE_HZ) == pytest.approx(2.5e-12, rel=1e-9)
    own = noise.jitter_s(F, device, noise.PHASE_HZ)
    alone = noise.supply_noise_limit(device, transfer.PLAN, 0.0, DELAY_S_PER_V, 2.5e-12)
    assert alone == pytest.approx(np.sqrt(2.5e-12 ** 2 - own ** 2) / abs(DELAY_S_PER_V) / np.sqrt(HIGH - LOW),
                                  rel=1e-9)
    assert limit < alone


def test_no_supply_sensitivity_has_no_limit():
    with pytest.raises(ValueError, match="no supply noise density bounds"):
        noise.supply_noise_limit(device_spectrum(), transfer.PLAN, 0.0, 0.0, 2.5e-12)


def test_unmeasured_or_excess_inputs_fail():
    with pytest.raises(ValueError, match="not a number"):
        noise.supply_noise_limit(device_spectrum(), transfer.PLAN, float("nan"), DELAY_S_PER_V, 2.5e-12)
    with pytest.raises(ValueError, match="device noise alone"):
        noise.supply_noise_limit(device_spectrum(), transfer.PLAN, PUSHING_HZ_PER_V, DELAY_S_PER_V, 1e-15)
    with pytest.raises(ValueError, match="negative"):
        noise.supply_spectrum(transfer.PLAN, PUSHING_HZ_PER_V, DELAY_S_PER_V, -1e-6)


def test_jitter_limit_from_the_limits_file(tmp_path):
    assert noise.jitter_limit_s(Path(__file__).resolve().parents[1]) == pytest.approx(2.5e-12)
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "jitter_stretch"\nfigure = "model.jitter_ps"\n'
                                          'max = 2.0\nstretch = true\n')
    with pytest.raises(BenchError):
        noise.jitter_limit_s(tmp_path, "limits.toml")


def test_phase_shift_with_the_buffers_supply():
    vdd, step, at = 1.8, 0.01, 20e-9
    drive = (1.6, 0.4, 3.2e9)
    period = 2 / drive[2]
    t = np.arange(0, at + noise.BUFFER_SETTLE_S + noise.BUFFER_WINDOW_S + 0.1e-9, 1e-12)
    shifts = np.array([1.0, 1.5, 2.0, 2.5]) * -2e-12
    waves = {"time": t}
    for index, name in enumerate(noise.PHASES):
        late = t > at + 1e-9
        delay = 100e-12 + np.where(late, shifts[index], 0.0)
        swing = np.where(late, vdd + step, vdd)
        waves[name] = swing / 2 * (1 + np.sin(2 * np.pi * (t - delay) / period - index * np.pi / 2))
    measured = noise.supply_delays(waves, drive, at, step, vdd)
    assert measured == pytest.approx(shifts / step, rel=1e-3)
    with pytest.raises(BenchError):
        noise.supply_delays(waves, drive, at + 1e-9, step, vdd)


def test_divider_deck_steps_the_buffers_supply_alone(tmp_path):
    place = Corner("tt", 1.8, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, tmp_path)
    still = noise.divider_deck(place, "divider", (1.8, 0.44, 3.2e9))
    stepped = noise.divider_deck(place, "divider", (1.8, 0.44, 3.2e9), supply_step=(0.01, 24e-9))
    for text in (still, stepped):
        lines = [line.split() for line in text.splitlines()]
        assert all(fields[6] == "vdd_buf" for fields in lines if fields and fields[-1] == "qbuf")
        assert next(fields for fields in lines if fields and fields[-1] == "div2")[8] == "vdd"
    assert "vbuffers vdd_buf 0 1.8\n" in still
    assert "vbuffers vdd_buf 0 pwl(0 1.8 2.400000e-08 1.8 2.402000e-08 1.810000)" in stepped


def test_pushing_from_two_copies(tmp_path, monkeypatch):
    corner = corner_in(tmp_path)
    decks = {}
    step_at, shift_hz = fit.SUPPLY_STEP_AT_S, -1.7e6
    t = np.arange(0, fit.SUPPLY_STOP_S, 2e-12)
    carrier = 2 * np.pi * 3.2e9 * t
    pushed = carrier + 2 * np.pi * shift_hz * np.maximum(t - step_at, 0)
    waves = {"time": t, "v(tp_a)": np.sin(carrier) / 2, "v(tn_a)": -np.sin(carrier) / 2,
             "v(tp_b)": np.sin(pushed) / 2, "v(tn_b)": -np.sin(pushed) / 2}
    monkeypatch.setattr(corner, "run", lambda name, text: decks.setdefault(name, text) and "")
    monkeypatch.setattr(corner, "waves", lambda name: waves)
    bands = fit.BandTable.single(8, (3.15e9, 3.2e9, 3.25e9))
    pushing = fit.measure_pushing(corner, bands)
    assert pushing == pytest.approx(shift_hz / fit.SUPPLY_STEP_V, rel=1e-3)

    # the second copy's bias block, coil, VCO and divider move with its supply, the first's do not
    lines = [line.split() for line in decks["vco_pushing"].splitlines()]
    for suffix, supply in (("_a", "vdd"), ("_b", "vdd_b")):
        copy = [fields for fields in lines if fields and fields[0].endswith(suffix)
                and fields[0].startswith(("xbias", "xcoil", "xvco", "xdiv"))]
        assert len(copy) == 4 and all(fields[-3 if fields[-1] != "coil" else -2] == supply for fields in copy)
    assert "vdd_b" not in fit.lag_deck(corner, 8, 0.85)
