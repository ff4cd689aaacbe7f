"""Jitter budget of the loop at one corner, spread off."""

import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np

from model import measure, transfer
from model.blocks import pump_trim, tune
from model.corner import (VCO_TARGET_HZ, BenchError, Corner, band_ports, band_sources, bias_foot, column, in_parallel,
                          switch_nodesets, tank_route)

BAND_HZ = (10e3, 50e6)
PHASE_HZ = VCO_TARGET_HZ / 2
OFFSETS_HZ = np.geomspace(BAND_HZ[0], BAND_HZ[1], 281)

# A typical 100 MHz crystal oscillator, assumed: (offset Hz, dBc/Hz)
REFERENCE_PROFILE = ((1e3, -130.0), (1e4, -145.0), (1e5, -152.0), (1e6, -155.0), (1e7, -155.0), (1e8, -155.0))

# Blocks not simulated here carry an assumed rms jitter on each edge.
ASSUMED_EDGE_JITTER_S = {"pfd": 0.2e-12, "mmd": 0.2e-12, "buffer": 0.1e-12}
ESTIMATED = ("reference", "pfd", "mmd", "buffer")
GROUPS = {
    "vco": ("vco_tank", "vco_pair", "vco_varactor", "vco_vctrl"),
    "tail": ("vco_tail", "vco_bias"),
    "pump": ("pfd", "pump", "filter"),
    "mmd": ("mmd",),
    "divider": ("divider", "buffer"),
    "reference": ("reference",),
}

KICK_CHARGE_C = 10e-15
KICK_HALF_WIDTH_S = 4e-12
# Steps read 1.5 ns after a kick came out 5 to 10 % low against 7 ns, from the slow varactor gate
# feeds; at 4 ns they are within 3 %.
KICK_SPACING_S = 4e-9
KICKS_TANK = 16
KICKS_TAIL = 12
FIRST_KICK_S = 5e-9
STEP_S = 1.5e-12
FROZEN_POINTS = 24
NOISE_SWEEP = "dec 10 1k 10g"
WHITE_HZ = 1e9
PUMP_WHITE_HZ = 30e6
# The divider rings back to its clock over about eight edges, and a 10 fC kick already moves an
# edge by 4 ps out of proportion, so its kicks are smaller and further apart.
DIVIDER_KICKS = 8
DIVIDER_SPACING_S = 2.6e-9
DIVIDER_KICK_C = 1e-15
DIVIDER_EDGES = 8
# The buffers' supply steps at the end of the divider's run without kicks, which goes on for the
# window that the phases' edges are read in. After a step the edges ring for about 1 ns, then
# creep back by about a sixth over 30 ns as the buffers' AC coupling settles. We read them 1 to
# 2.5 ns after the step, where the shift is largest and holds for the upper part of the band.
BUFFER_STEP_V = 0.01
BUFFER_SETTLE_S = 1e-9
BUFFER_WINDOW_S = 1.5e-9
PHASES = ("ck0", "ck90", "ck180", "ck270")
CML_UNIT_A = 50e-6
# output and tap loads, with the MMD's clock input on the ck0 tap
PHASE_BUFFERS = (("ck0", "ip", "in", "50f", "17f"), ("ck90", "qp", "qn", "50f", None),
                 ("ck180", "in", "ip", "50f", None), ("ck270", "qn", "qp", "50f", None))
VCO_BIAS_A = 100e-6
PUMP_UNIT_A = 200e-6
PULSE_STOP_S = 24e-9
# Steps of at most 4 ps take a third off the pulse run and move the pulse by 0.016 ps at tt
# (244.368 to 244.385 ps); 8 ps moved it by 0.2 ps.
PULSE_MAX_STEP_S = 4e-12


# closed forms
# Every spectrum is one-sided phase noise in rad^2/Hz, which is twice L(f).

def jitter_s(offsets, spectrum, carrier_hz):
    """rms jitter of a carrier from its one-sided phase noise, integrated over the given offsets."""
    offsets = np.asarray(offsets, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if offsets.ndim != 1 or offsets.shape != spectrum.shape or offsets.size < 2:
        raise ValueError("offsets and spectrum must be matching one-dimensional arrays")
    if not (np.all(np.isfinite(spectrum)) and np.all(np.isfinite(offsets))):
        raise ValueError("the spectrum holds NaN or infinity")
    if np.any(spectrum < 0) or np.any(np.diff(offsets) <= 0):
        raise ValueError("negative noise or offsets not increasing")
    return float(np.sqrt(np.trapezoid(spectrum, offsets)) / (2 * np.pi * carrier_hz))


def to_phases(spectrum):
    """The 1.6 GHz phases carry half the VCO's phase, 6 dB less noise."""
    return np.asarray(spectrum) / 4


def ssb_dbc(spectrum):
    return 10 * np.log10(np.maximum(np.asarray(spectrum) / 2, 1e-300))


def profile_spectrum(points, offsets):
    """Phase noise from (offset, dBc/Hz) points, interpolated on log frequency."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < 2 or np.any(np.diff(points[:, 0]) <= 0):
        raise ValueError("a profile needs at least two (offset, dBc/Hz) points in rising offset")
    level = np.interp(np.log10(offsets), np.log10(points[:, 0]), points[:, 1])
    return 2 * 10 ** (level / 10)


def edge_spectrum(sigma_s, edge_hz, carrier_hz):
    """White phase noise of a carrier whose edges, at edge_hz, each carry sigma_s of jitter."""
    return np.full_like(OFFSETS_HZ, (2 * np.pi * carrier_hz) ** 2 * 2 * sigma_s ** 2 / edge_hz)


def free_running(white, flicker, sensitivity, offsets):
    """Oscillator phase noise from cyclostationary device noise, after "A General Theory of Phase
    Noise in Electrical Oscillators" (Hajimiri and Lee, IEEE JSSC 1998).

    white[j] is the white current noise (A^2/Hz) at frozen point j, flicker[j, k] its excess at
    offset k, sensitivity[j] the impulse sensitivity (rad/C) at that point. White noise folds in
    from every harmonic, so its weight is the mean square; low-frequency noise only through the
    mean.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    folded = np.mean(sensitivity ** 2 * white)
    baseband = np.mean(sensitivity[:, None] * np.sqrt(np.maximum(flicker, 0)), axis=0) ** 2
    return (folded + baseband) / (2 * np.pi * np.asarray(offsets)) ** 2


def impulse_sensitivity(reference, kicked, kicks, charge, settle=2):
    """Phase (rad) and sensitivity (rad/C) of each kick from the crossing times of two runs.

    reference and kicked are the oscillator's zero crossings without and with the kicks, rising and
    falling in turn from a rising one. A kick's phase step is read over the last `settle` crossings
    before the next kick, once the amplitude has recovered.
    """
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if reference.size < 8 or reference.size != kicked.size:
        raise BenchError(f"crossings do not pair up: {reference.size} without kicks, {kicked.size} with")
    if kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise BenchError("kick times must rise")
    period = 2 * np.median(np.diff(reference))
    shift = -2 * np.pi * (kicked - reference) / period
    if np.max(np.abs(shift)) > 1:
        raise BenchError(f"the kicked run drifts {np.max(np.abs(shift)):.2f} rad away; the crossings do not pair up")
    bounds = np.append(kicks, reference[-1] + period)
    phases, steps = [], []
    for index, kick in enumerate(kicks):
        before = shift[reference < kick][-settle:]
        after = shift[reference < bounds[index + 1]][-settle:]
        if before.size < settle or reference[reference < bounds[index + 1]][-settle] < kick + period:
            raise BenchError(f"kick {index} at {kick * 1e9:.3f} ns has too few crossings around it")
        last = reference[::2][reference[::2] <= kick]
        if last.size == 0:
            raise BenchError(f"kick {index} comes before the first rising crossing")
        phases.append(2 * np.pi * ((kick - last[-1]) / period % 1))
        steps.append((np.mean(after) - np.mean(before)) / charge)
    return np.array(phases), np.array(steps)


def periodic(phases, values, points):
    order = np.argsort(phases)
    return np.interp(points, np.asarray(phases)[order], np.asarray(values)[order], period=2 * np.pi)


def split_white(frequencies, spectrum, white_hz):
    """White level at white_hz and the excess below it, per row."""
    spectrum = np.atleast_2d(spectrum)
    index = int(np.argmin(np.abs(np.log(frequencies / white_hz))))
    white = spectrum[:, index]
    return white, np.maximum(spectrum - white[:, None], 0)


def on_offsets(frequencies, spectrum):
    """Resample a .noise spectrum (per row) on the budget's offsets, log-log."""
    spectrum = np.atleast_2d(spectrum)
    if OFFSETS_HZ[0] < frequencies[0] or OFFSETS_HZ[-1] > frequencies[-1]:
        raise BenchError("the .noise sweep does not cover the integration band")
    floor = 1e-60
    return np.exp(np.array([np.interp(np.log(OFFSETS_HZ), np.log(frequencies), np.log(row + floor))
                            for row in spectrum]))


# decks

# CML gate line as in the bias cell
# For the transient decks: KLU takes 8 to 9 % off the kick runs at tt with the same sensitivities
# to four digits. The .noise decks go without it, which it breaks.
KLU = "* KLU, for speed\n.option klu\n"

_CML_LINE = (f"icml vdd ibias_cml {CML_UNIT_A}\n"
             "xcmldiode ibias_cml ibias_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58\n"
             "xcmldecoupling ibias_cml 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40\n")

def _vco_deck(corner, title, vctrl, band, kicks=""):
    vdd = corner.vdd
    return (corner.preamble(title)
            + KLU
            + "* bias and divider as in the vco bench\n"
            f"iref vdd ibias {VCO_BIAS_A}\n"
            "xcoil tp tn vdd coil\n"
            f"xvco tp tn vctrl {band_ports()} ibias vdd 0 vco\n"
            + _CML_LINE
            + "xdiv tp tn ip in qp qn ibias_cml vdd 0 div2\n"
            + tank_route()
            + band_sources(band, vdd)
            + switch_nodesets(band, vdd)
            + f"vcontrol vctrl 0 {vctrl:.4f}\n"
            "istart tp 0 pulse(0 2m 10p 10p 10p 100p 1)\n"
            + kicks)


def kick_times(count, offset_s, period=1 / VCO_TARGET_HZ, spacing=KICK_SPACING_S):
    """Kicks a whole number of cycles apart plus 1/count of a cycle, so they walk once round the cycle."""
    step = (round(spacing / period) + 1 / count) * period
    return offset_s + step * np.arange(count)


def _pulses(times, charge=KICK_CHARGE_C):
    height = charge / KICK_HALF_WIDTH_S
    points = ["0 0"]
    for t in times:
        points += [f"{t - KICK_HALF_WIDTH_S:.6e} 0", f"{t:.6e} {height:.6e}", f"{t + KICK_HALF_WIDTH_S:.6e} 0"]
    return " ".join(points)


def kick_runs(corner, vctrl, band):
    """The VCO without kicks, with kicks on the tank and with kicks on the tail.

    The tank and tail kicks start at the same time in runs of their own, so the run without
    kicks is only as long as the tank's.
    """
    tank = kick_times(KICKS_TANK, FIRST_KICK_S)
    tail = kick_times(KICKS_TAIL, FIRST_KICK_S)
    runs = {"noise_isf_reference": ("VCO without kicks", "", max(tank[-1], tail[-1])),
            "noise_isf_tank": ("VCO with charge kicks on the tank", f"ikicktank 0 tp pwl({_pulses(tank)})\n",
                               tank[-1]),
            "noise_isf_tail": ("VCO with charge kicks on the tail",
                               f"ikicktail 0 xvco.tail pwl({_pulses(tail)})\n", tail[-1])}

    def run(name):
        title, kicks, last = runs[name]
        stop = last + KICK_SPACING_S + 0.2e-9
        corner.run(name, _vco_deck(corner, title, vctrl, band, kicks)
                   + ".control\n"
                   f"tran {STEP_S} {stop:.4e} 0 {STEP_S}\n"
                   f"wrdata {name}.txt v(tp) v(tn) v(xvco.tail) v(xvco.tailg)\n"
                   ".endc\n.end\n")
        return corner.waves(f"{name}.txt")

    reference, tank_waves, tail_waves = in_parallel([lambda name=name: run(name) for name in runs])
    return reference, tank_waves, tail_waves, tank, tail


def _differential_crossings(waves):
    t = waves["time"]
    difference = column(waves, "tp") - column(waves, "tn")
    rises = measure.crossings(t, difference, 0.0, "rise")
    falls = measure.crossings(t, difference, 0.0, "fall")
    if rises.size < 8:
        raise BenchError(f"the VCO made only {rises.size} cycles")
    both = np.sort(np.concatenate([rises, falls]))
    return rises, both[np.searchsorted(both, rises[0]):]


def sensitivities(reference_waves, tank_waves, tail_waves, tank, tail):
    _, reference = _differential_crossings(reference_waves)
    result = []
    for waves, kicks in ((tank_waves, tank), (tail_waves, tail)):
        _, kicked = _differential_crossings(waves)
        count = min(reference.size, kicked.size)
        result.append(impulse_sensitivity(reference[:count], kicked[:count], kicks, KICK_CHARGE_C))
    return tuple(result)


def frozen_points(waves):
    """Node voltages at evenly spaced phases of the last whole cycle of the run without kicks."""
    rises, _ = _differential_crossings(waves)
    start, stop = rises[-3], rises[-2]
    phases = 2 * np.pi * np.arange(FROZEN_POINTS) / FROZEN_POINTS
    times = start + (stop - start) * phases / (2 * np.pi)
    t = waves["time"]
    nodes = {name: np.interp(times, t, column(waves, name)) for name in ("tp", "tn", "xvco.tail", "xvco.tailg")}
    return phases, nodes


def _subcircuit_source(netlist, subcircuit):
    """The corner's netlist, or for a cell drawn and extracted flat, the schematic that holds the subcircuit.

    An extracted cell keeps its devices' models and sizes but loses the schematic's inner subcircuits,
    and a device's own noise depends on nothing else.
    """
    heads = (f".subckt {subcircuit} ",)
    if any(line.lower().startswith(heads) for line in Path(netlist).read_text().splitlines()):
        return netlist
    for schematic in sorted(Path("cells").glob("*.spice")):
        if any(line.lower().startswith(heads) for line in schematic.read_text().splitlines()):
            return schematic
    raise BenchError(f"no subcircuit {subcircuit} in {netlist} or in cells/")


def device_line(netlist, subcircuit, instance):
    """Model and size of one device of a subcircuit in the corner's netlist."""
    netlist = _subcircuit_source(netlist, subcircuit)
    inside = False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1].lower() == subcircuit
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0].lower() == instance:
            models = [index for index, field in enumerate(fields) if "=" not in field and index > 2]
            for index in models:
                if "__" in fields[index]:
                    return fields[index], " ".join(fields[index + 1:])
            raise BenchError(f"no kit model on the line of {instance} in {subcircuit}")
    raise BenchError(f"no device {instance} in subcircuit {subcircuit} of {netlist}")


def device_deck(corner, title, devices, prefix, transconductance=False):
    """Each device alone with its terminals held at one frozen point; its current is the output.

    devices holds (subcircuit, instance, voltages), the voltages being drain, gate and source of
    a MOS device (body at 0) or the two ends of a resistor.
    """
    lines = [f"* {title}\n", f".include {corner.header}\n", f".include {corner.netlist}\n",
             "vinput input 0 0 ac 1\nrinput input 0 1\n"]
    control = [".control\n", "op\n"]
    for index, (subcircuit, instance, voltages) in enumerate(devices):
        model, size = device_line(corner.netlist, subcircuit, instance)
        held = [f"t{index}_{terminal}" for terminal in range(len(voltages))]
        lines += [f"vt{index}_{terminal} {node} 0 {voltage:.5f}\n"
                  for terminal, (node, voltage) in enumerate(zip(held, voltages))]
        lines.append(f"vsense{index} {held[0]} sensed{index} 0\nhout{index} out{index} 0 vsense{index} 1\n"
                     f"xdevice{index} sensed{index} {' '.join(held[1:])} 0 {model} {size}\n")
        if transconductance:
            control.append(f"print @m.xdevice{index}.m{model}[gm]\n")
    for index in range(len(devices)):
        control.append(f"noise v(out{index}) vinput {NOISE_SWEEP} 1\nsetplot noise1\n"
                       f"wrdata {prefix}{index}.txt onoise_spectrum\ndestroy all\n")
    control.append(".endc\n.end\n")
    return "".join(lines + control)


def device_noise(corner, nodes):
    tail, tailg = nodes["xvco.tail"], nodes["xvco.tailg"]
    devices = ([("vco", "xm1", (nodes["tp"][j], nodes["tn"][j], tail[j])) for j in range(FROZEN_POINTS)]
               + [("vco", "xtail", (tail[j], tailg[j], 0.0)) for j in range(FROZEN_POINTS)])
    log = corner.run("noise_devices", device_deck(corner, f"VCO devices at {FROZEN_POINTS} points of the cycle",
                                                  devices, "noise_device", transconductance=True))
    gm = _printed(log, "[gm]", len(devices))
    frequencies, _ = _spectrum(corner, "noise_device0.txt")
    spectra = np.array([_spectrum(corner, f"noise_device{index}.txt")[1] for index in range(len(devices))])
    return frequencies, spectra[:FROZEN_POINTS], spectra[FROZEN_POINTS:], gm[FROZEN_POINTS:]


def _printed(log, key, count):
    values = []
    for line in log.splitlines():
        if key in line and "=" in line:
            try:
                values.append(float(line.split("=")[1]))
            except ValueError:
                raise BenchError(f"unreadable line '{line.strip()}'") from None
    if len(values) != count:
        raise BenchError(f"expected {count} values of {key}, read {len(values)}")
    return np.array(values)


# the divider, driven at the VCO's swing

def drive_of(waves):
    """Common mode, amplitude and frequency of tp over the last 2 ns of the VCO run without kicks."""
    t = waves["time"]
    rises, _ = _differential_crossings(waves)
    late = t > t[-1] - 2e-9
    tp = column(waves, "tp")[late]
    frequency = (rises.size - 1) / (rises[-1] - rises[0])
    return float(np.mean(tp)), float((np.max(tp) - np.min(tp)) / 2), float(frequency)


def divider_deck(corner, title, drive, kicks="", supply_step=None):
    """The divider and the four phase buffers on an ideal drive; with supply_step (V, s), the buffers'
    own supply steps by V at s."""
    middle, amplitude, frequency = drive
    if supply_step is None:
        buffers = f"vbuffers vdd_buf 0 {corner.vdd}\n"
    else:
        step_v, at_s = supply_step
        buffers = (f"vbuffers vdd_buf 0 pwl(0 {corner.vdd} {at_s:.6e} {corner.vdd} {at_s + 20e-12:.6e} "
                   f"{corner.vdd + step_v:.6f})\n")
    return (corner.preamble(title)
            + KLU
            + "* The tank swing comes from an ideal source, so only the divider's own noise is seen.\n"
            f"vtp tp 0 sin({middle:.4f} {amplitude:.4f} {frequency:.6e} 0 0 0)\n"
            f"vtn tn 0 sin({middle:.4f} {amplitude:.4f} {frequency:.6e} 0 0 180)\n"
            + _CML_LINE
            + "xdiv tp tn ip in qp qn ibias_cml vdd 0 div2\n"
            + buffers
            + "".join(f"x{name} {positive} {negative} {name} {name}_tap ibias_cml vdd_buf 0 qbuf\n"
                      f"c{name} {name} 0 {load}\n" + (f"c{name}_tap {name}_tap 0 {tap_load}\n" if tap_load else "")
                      for name, positive, negative, load, tap_load in PHASE_BUFFERS)
            + "istart ip 0 pulse(0 200u 0 20p 20p 100p 1)\n"
            + kicks)


def edge_sensitivity(reference, kicked, kicks, charge, following):
    """Delay (s/C) of the `following` output edges after each kick, one row a kick."""
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    if reference.size < 8 or reference.size != kicked.size:
        raise BenchError(f"edges do not pair up: {reference.size} without kicks, {kicked.size} with")
    delays = (kicked - reference) / charge
    rows = []
    for kick in kicks:
        after = np.flatnonzero(reference > kick)[:following]
        if after.size < following:
            raise BenchError(f"the run ends before {following} edges follow the kick at {kick * 1e9:.3f} ns")
        rows.append(delays[after])
    return np.array(rows)


def latch_nodes(netlist):
    """Probe names of the latches' track and hold nodes, keyed latch.node.

    The schematic reaches them as xdiv.xmaster.track; the extracted divider is flat, with the
    inner names joined by an underscore (xdiv.xmaster_track).
    """
    text = Path(netlist).read_text()
    flat = "xmaster_track" in text
    return {f"{latch}.{node}": f"xdiv.{latch}{'_' if flat else '.'}{node}"
            for latch in ("xmaster", "xslave") for node in ("track", "hold")}


def supply_delays(waves, drive, at_s, step_v, vdd):
    """Shift (s/V) of each phase's rising edges against the drive after the buffers' supply steps.

    Each side of the step is read at half its own supply, the threshold of a gate on it.
    """
    period = 2 / drive[2]
    t = waves["time"]
    if t[-1] < at_s + BUFFER_SETTLE_S + BUFFER_WINDOW_S * 0.999:
        raise BenchError(f"the run with the buffers' supply step stopped at {t[-1] * 1e9:.2f} ns")
    shifts = []
    for name in PHASES:
        level = column(waves, name)
        before = measure.crossings(t, level, vdd / 2, "rise")
        before = before[(before > at_s - BUFFER_WINDOW_S) & (before < at_s)]
        after = measure.crossings(t, level, (vdd + step_v) / 2, "rise")
        after = after[after > at_s + BUFFER_SETTLE_S]
        if before.size < 2 or after.size < 2:
            raise BenchError(f"{name} has too few rising edges around the buffers' supply step")

        def on_grid(edges):
            return edges - period * np.round((edges - before[0]) / period)

        shifts.append((np.mean(on_grid(after)) - np.mean(on_grid(before))) / step_v)
    return np.array(shifts)


def divider_jitter_s(corner, drive):
    """rms jitter of the divider's rising I edges from its own device noise, and the shift (s/V)
    of the four phases' rising edges with the buffers' supply.

    Kicks on ip and qp give the delay of the rising and falling edges of ck0 that follow. By the
    divider's symmetry a falling edge's delay for a kick on ip is a rising edge's delay for the same
    kick on in (and qp for qn), so summing both kinds of edge counts all four latch outputs. The
    kicks on ip and on qp go at the same instants in runs of their own. The run without kicks goes
    on after the others stop, with the buffers' supply stepped.
    """
    period = 2 / drive[2]
    first = kick_times(DIVIDER_KICKS, 3e-9, period, DIVIDER_SPACING_S)
    second = first
    stop = first[-1] + DIVIDER_SPACING_S + 0.2e-9
    inner = latch_nodes(corner.netlist)
    probes = "v(ck0) v(ip) v(in) v(qp) v(qn) " + " ".join(f"v({node})" for node in inner.values())
    step = (BUFFER_STEP_V, stop)
    runs = {"noise_divider_reference": ("", step, stop + BUFFER_SETTLE_S + BUFFER_WINDOW_S),
            "noise_divider_ip": (f"ikickip 0 ip pwl({_pulses(first, DIVIDER_KICK_C)})\n", None, stop),
            "noise_divider_qp": (f"ikickqp 0 qp pwl({_pulses(second, DIVIDER_KICK_C)})\n", None, stop)}

    def run(name):
        kicks, supply_step, end = runs[name]
        saved = probes + (" v(ck90) v(ck180) v(ck270)" if supply_step else "")
        corner.run(name, divider_deck(corner, "divider " + name.split("_")[-1], drive, kicks, supply_step)
                   + f".control\ntran {STEP_S} {end:.4e} 0 {STEP_S}\nwrdata {name}.txt {saved}\n.endc\n.end\n")
        return corner.waves(f"{name}.txt")

    reference, kicked_ip, kicked_qp = in_parallel([lambda name=name: run(name) for name in runs])

    def edges(waves):
        t, level = waves["time"], column(waves, "ck0")
        both = np.sort(np.concatenate([measure.crossings(t, level, corner.vdd / 2, "rise"),
                                       measure.crossings(t, level, corner.vdd / 2, "fall")]))
        return both[both > 2e-9]

    reference_edges = edges(reference)
    rows = []
    for kicked, kicks in ((kicked_ip, first), (kicked_qp, second)):
        kicked_edges = edges(kicked)
        count = min(reference_edges.size, kicked_edges.size)
        rows.append(edge_sensitivity(reference_edges[:count], kicked_edges[:count], kicks, DIVIDER_KICK_C,
                                     DIVIDER_EDGES))
    delays = np.vstack(rows)

    # devices on each kicked node, held at the kick's instant
    t = reference["time"]
    at = {name: np.interp(np.concatenate([first, second]), t, column(reference, name))
          for name in ("ip", "in", "qp", "qn")}
    at.update({name: np.interp(np.concatenate([first, second]), t, column(reference, node))
               for name, node in inner.items()})
    vdd = corner.vdd
    devices, owners = [], []
    for index in range(2 * DIVIDER_KICKS):
        if index < DIVIDER_KICKS:
            node, gate, partner, latch = "ip", "qp", "in", "xmaster"
        else:
            node, gate, partner, latch = "qp", "in", "qn", "xslave"
        devices += [("div2_latch", "xrp", (vdd, at[node][index])),
                    ("div2_latch", "xm2", (at[node][index], at[gate][index], at[f"{latch}.track"][index])),
                    ("div2_latch", "xm4", (at[node][index], at[partner][index], at[f"{latch}.hold"][index]))]
        owners += [index] * 3
    corner.run("noise_divider_devices", device_deck(corner, "divider devices at the kicks", devices,
                                                    "noise_divider_device"))
    frequencies, _ = _spectrum(corner, "noise_divider_device0.txt")
    white, _ = split_white(frequencies, np.array([_spectrum(corner, f"noise_divider_device{index}.txt")[1]
                                                   for index in range(len(devices))]), WHITE_HZ)
    node_noise = np.bincount(owners, weights=white)
    variance = period / DIVIDER_KICKS / 2 * np.sum(node_noise * np.sum(delays ** 2, axis=1))
    return float(np.sqrt(variance)), supply_delays(reference, drive, stop, BUFFER_STEP_V, vdd)


def operating_point_deck(corner, vctrl, band):
    """The VCO at rest with its bias and the coil, vctrl held through a current sense."""
    vdd = corner.vdd
    return (corner.preamble("VCO bias, varactor gates and vctrl pin at rest")
            + f"venable en 0 {vdd}\nvsel1 sel1 0 0\nvsel0 sel0 0 {vdd}\n"
            "xbias en ibias_vco ibias_cml ibias_cp vpre sel1 sel0 vdd 0 bias\n"
            + bias_foot()
            + "xcpload ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
            "xcmlload ibias_cml ibias_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
            "xcoil tp tn vdd coil\n"
            f"xvco tp tn vpin {band_ports()} ibias_vco vdd 0 vco\n"
            + band_sources(band, vdd)
            + switch_nodesets(band, vdd)
            + f"vcontrol vctrl 0 {vctrl:.4f}\nvsense vctrl vpin 0\nhpin pin 0 vsense 1\n"
            "* mean of the four varactor gates, a probe only\n"
            "bgates gates 0 v = (v(xvco.gph) + v(xvco.gpl) + v(xvco.gnh) + v(xvco.gnl))/4\n"
            "vinput input 0 0 ac 1\nrinput input 0 1\n"
            ".control\n"
            + "".join(f"noise v({node}) vinput {NOISE_SWEEP} 1\nsetplot noise1\n"
                      f"wrdata noise_rest_{name}.txt onoise_spectrum\ndestroy all\n"
                      for name, node in (("tailg", "xvco.tailg"), ("gates", "gates"), ("pin", "pin")))
            + ".endc\n.end\n")


def coil_deck(corner):
    return (corner.preamble("coil loss noise into shorted ends")
            + "xcoil tp tn vdd coil\n"
            f"vp ptp 0 {corner.vdd}\nvsensep ptp tp 0\nhp out 0 vsensep 1\n"
            f"vn ptn 0 {corner.vdd}\nvsensen ptn tn 0\n"
            "vinput input 0 0 ac 1\nrinput input 0 1\n"
            ".control\n"
            f"noise v(out) vinput lin 1 {VCO_TARGET_HZ} {VCO_TARGET_HZ} 1\nsetplot noise1\n"
            "wrdata noise_coil.txt onoise_spectrum\n"
            ".endc\n.end\n")


def pump_deck(corner, vctrl, trim):
    vdd = corner.vdd
    trims = "".join(f"vtrim{bit} trim{bit} 0 {vdd if trim >> bit & 1 else 0}\n" for bit in range(4))
    return (corner.preamble("pump with both sources steered into vcp")
            + f"venable en 0 {vdd}\nvsel1 sel1 0 0\nvsel0 sel0 0 {vdd}\n"
            "xbias en ibias_vco ibias_cml ibias_cp vpre sel1 sel0 vdd 0 bias\n"
            + bias_foot()
            + "xvcoload ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
            f"vup up 0 {vdd}\nvupb upb 0 0\nvdn dn 0 {vdd}\nvdnb dnb 0 0\n"
            + trims
            + "xpump up upb dn dnb trim3 trim2 trim1 trim0 ibias_cp vcp en vdd 0 pump\n"
            f"vhold hold 0 {vctrl:.4f}\nvsense hold vcp 0\nhout out 0 vsense 1\n"
            "vinput input 0 0 ac 1\nrinput input 0 1\n"
            ".control\n"
            f"noise v(out) vinput {NOISE_SWEEP} 1\nsetplot noise1\n"
            "wrdata noise_pump.txt onoise_spectrum\n"
            ".endc\n.end\n")


def pulse_deck(corner, vctrl, trim):
    """PFD driving the pump, reference and divided edges in step."""
    vdd = corner.vdd
    trims = "".join(f"vtrim{bit} trim{bit} 0 {vdd if trim >> bit & 1 else 0}\n" for bit in range(4))
    return (corner.preamble("PFD reset pulse into the pump")
            + KLU
            + f"venable en 0 {vdd}\nvsel1 sel1 0 0\nvsel0 sel0 0 {vdd}\n"
            "xbias en ibias_vco ibias_cml ibias_cp vpre sel1 sel0 vdd 0 bias\n"
            + bias_foot()
            + "xvcoload ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
            f"vreference refsource 0 pulse(0 {vdd} 2n 40p 40p 4.96n 10n)\nrreference refsource ref 50\n"
            f"vdivided divsource 0 pulse(0 {vdd} 2n 40p 40p 4.96n 10n)\nrdivided divsource div 50\n"
            "vreset rst 0 0\n"
            "xpfd ref div rst up upb dn dnb vdd 0 pfd\n"
            + trims
            + "xpump up upb dn dnb trim3 trim2 trim1 trim0 ibias_cp vcp en vdd 0 pump\n"
            f"vhold vcp 0 {vctrl:.4f}\n"
            ".control\n"
            f"tran 2p {PULSE_STOP_S:.4e} 0 {PULSE_MAX_STEP_S:.0e}\n"
            "wrdata noise_pulse.txt v(up) v(dn)\n"
            ".endc\n.end\n")


def pump_pulse_s(corner, vctrl, trim):
    """Mean time that up and dn each stay high when the edges are in step."""
    corner.run("noise_pulse", pulse_deck(corner, vctrl, trim))
    waves = corner.waves("noise_pulse.txt")
    t = waves["time"]
    widths = []
    for name in ("up", "dn"):
        level = column(waves, name)
        rises = measure.crossings(t, level, corner.vdd / 2, "rise")
        falls = measure.crossings(t, level, corner.vdd / 2, "fall")
        rises = rises[rises > 11e-9]
        if rises.size < 2:
            raise BenchError(f"{name} made {rises.size} pulses after the first cycle")
        widths += [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    width = float(np.mean(widths))
    if not 10e-12 < width < 2e-9:
        raise BenchError(f"reset pulse of {width * 1e12:.1f} ps is not a PFD reset pulse")
    return width


def filter_deck(corner, vctrl):
    return (corner.preamble("filter noise at vctrl, pump open")
            + f"vpreset vpre 0 {vctrl:.4f}\nvpresetoff pre_en 0 0\n"
            "xfilter vcp vzero vctrl vpre pre_en vdd 0 lf\n"
            "* DC path for the floating filter nodes, far above every impedance in the band\n"
            "rdcvcp vcp vpre 1e12\n"
            "vinput input 0 0 ac 1\nrinput input 0 1\n"
            ".control\n"
            f"noise v(vctrl) vinput {NOISE_SWEEP} 1\nsetplot noise1\n"
            "wrdata noise_filter.txt onoise_spectrum\n"
            ".endc\n.end\n")


def _spectrum(corner, name):
    """Frequencies and noise power (unit^2/Hz) from a written .noise output density."""
    waves = corner.waves(name)
    if "frequency" not in waves or "onoise_spectrum" not in waves:
        raise BenchError(f"{name} holds no noise spectrum")
    density = waves["onoise_spectrum"]
    if np.any(density < 0):
        raise BenchError(f"{name} holds negative noise")
    return waves["frequency"], density ** 2


# budget

def trim_for(icp_a):
    """Nearest trim code of a pump current, Icp = 200 uA x (1 + trim/15)."""
    trim = int(np.clip(round(15 * (icp_a / PUMP_UNIT_A - 1)), 0, 15))
    if abs(PUMP_UNIT_A * (1 + trim / 15) - icp_a) > 0.25 * icp_a:
        raise ValueError(f"{icp_a * 1e6:.1f} uA is far outside the pump's trim range")
    return trim


def jitter_budget(corner, loop_values, vctrl, band, trim=None):
    """Integrated jitter of the 1.6 GHz phases, spread off, with each source's share.

    corner is a model.corner.Corner, loop_values a model.transfer.LoopValues at the corner, vctrl
    the lock voltage and band the VCO's band code. Without a trim code, the nearest to the pump
    current is taken.
    """
    if not isinstance(loop_values, transfer.LoopValues):
        raise TypeError("loop_values must be a model.transfer.LoopValues")
    if not 0.2 < vctrl < corner.vdd - 0.2:
        raise ValueError(f"vctrl {vctrl} V is outside the VCO's control range")
    if trim is None:
        trim = trim_for(loop_values.icp_a)
    elif not 0 <= trim <= 15:
        raise ValueError(f"trim code {trim} is outside 0 to 15")
    f = OFFSETS_HZ
    vco = {}

    # impulse sensitivities
    reference_waves, tank_waves, tail_waves, tank_kicks, tail_kicks = kick_runs(corner, vctrl, band)
    (tank_phase, tank_isf), (tail_phase, tail_isf) = sensitivities(reference_waves, tank_waves, tail_waves,
                                                                   tank_kicks, tail_kicks)
    phases, nodes = frozen_points(reference_waves)
    h_tank = periodic(tank_phase, tank_isf, phases)
    h_tail = periodic(tail_phase, tail_isf, phases)

    # devices at the frozen points
    frequencies, pair, tail, gm = device_noise(corner, nodes)
    pair_white, pair_flicker = split_white(frequencies, pair, WHITE_HZ)
    tail_white, tail_flicker = split_white(frequencies, tail, WHITE_HZ)
    # m2 sees the same noise half a cycle later, so the pair counts m1 twice
    vco["vco_pair"] = 2 * free_running(pair_white, on_offsets(frequencies, pair_flicker), h_tail - h_tank, f)
    vco["vco_tail"] = free_running(tail_white, on_offsets(frequencies, tail_flicker), -h_tail, f)

    # bias, varactor gates and vctrl pin at rest
    corner.run("noise_rest", operating_point_deck(corner, vctrl, band))
    rest = {name: _spectrum(corner, f"noise_rest_{name}.txt") for name in ("tailg", "gates", "pin")}
    gate_noise = on_offsets(*rest["tailg"])[0]
    vco["vco_bias"] = np.mean(-h_tail * gm) ** 2 * gate_noise / (2 * np.pi * f) ** 2
    vco["vco_varactor"] = loop_values.kvco_hz_per_v ** 2 * on_offsets(*rest["gates"])[0] / f ** 2

    # coil loss, white
    corner.run("noise_coil", coil_deck(corner))
    _, coil = _spectrum(corner, "noise_coil.txt")
    vco["vco_tank"] = 2 * np.mean(h_tank ** 2) * coil[0] / (2 * np.pi * f) ** 2

    free = dict(vco)
    sources = {name: spectrum * np.abs(transfer.from_vco(loop_values, f)) ** 2 for name, spectrum in vco.items()}
    pin = on_offsets(*rest["pin"])[0]
    sources["vco_vctrl"] = (pin * np.abs(transfer.vctrl_impedance(loop_values, f)) ** 2
                            * np.abs(transfer.from_vctrl(loop_values, f)) ** 2)

    # pump, gated by the reset pulse
    corner.run("noise_pump", pump_deck(corner, vctrl, trim))
    pump_frequencies, pump = _spectrum(corner, "noise_pump.txt")
    pump_white, pump_flicker = split_white(pump_frequencies, pump, PUMP_WHITE_HZ)
    pulse = pump_pulse_s(corner, vctrl, trim)
    duty = pulse * loop_values.reference_hz
    pump_current = duty * pump_white[0] + duty ** 2 * on_offsets(pump_frequencies, pump_flicker)[0]
    sources["pump"] = pump_current * np.abs(transfer.from_pump_current(loop_values, f)) ** 2

    corner.run("noise_filter", filter_deck(corner, vctrl))
    sources["filter"] = on_offsets(*_spectrum(corner, "noise_filter.txt"))[0] * np.abs(
        transfer.from_vctrl(loop_values, f)) ** 2

    # assumed sources
    to_output = np.abs(transfer.from_reference(loop_values, f)) ** 2
    sources["reference"] = profile_spectrum(REFERENCE_PROFILE, f) * to_output
    for name in ("pfd", "mmd"):
        sources[name] = edge_spectrum(ASSUMED_EDGE_JITTER_S[name], loop_values.reference_hz,
                                      loop_values.reference_hz) * to_output
    sources["buffer"] = 4 * edge_spectrum(ASSUMED_EDGE_JITTER_S["buffer"], PHASE_HZ, PHASE_HZ)

    # the ÷2 sits inside the loop, so the loop takes out its slow part; referred to the VCO
    divider_sigma, buffer_delays = divider_jitter_s(corner, drive_of(reference_waves))
    sources["divider"] = (4 * edge_spectrum(divider_sigma, PHASE_HZ, PHASE_HZ)
                          * np.abs(transfer.from_vco(loop_values, f)) ** 2)

    phases_spectra = {name: to_phases(spectrum) for name, spectrum in sources.items()}
    total = sum(phases_spectra.values())
    result = {
        "jitter_ps": jitter_s(f, total, PHASE_HZ) * 1e12,
        "sources_ps": {name: jitter_s(f, spectrum, PHASE_HZ) * 1e12 for name, spectrum in phases_spectra.items()},
        "offsets_hz": f,
        "spectra": phases_spectra,
        "free_running": free,
        "total": total,
        "estimated": ESTIMATED,
        "isf": {"tank": (tank_phase, tank_isf), "tail": (tail_phase, tail_isf)},
        "crossover_hz": transfer.crossover_hz(loop_values),
        "phase_margin_deg": transfer.phase_margin_deg(loop_values),
        "pump_pulse_s": pulse,
        "divider_edge_s": divider_sigma,
        "buffer_delays_s_per_v": dict(zip(PHASES, buffer_delays)),
        # the phase that moves most
        "supply_delay_s_per_v": float(buffer_delays[np.argmax(np.abs(buffer_delays))]),
        "cpu_s": sum(seconds for name, seconds in corner.cpu.items() if name.startswith("noise_")),
    }
    for group, names in GROUPS.items():
        share = sum(phases_spectra[name] for name in names)
        result[f"jitter_{group}_ps"] = jitter_s(f, share, PHASE_HZ) * 1e12
    return result


# supply noise

def supply_transfer(values, pushing_hz_per_v, delay_s_per_v, offsets, sign=1):
    """Phase of the 1.6 GHz phases (rad) per volt on the supply, at each offset.

    The VCO's pushing reaches them through the loop's high-pass, as the VCO's own noise does,
    and halved by the divider; the buffers' delay reaches them directly. sign sets the sign
    of the second path against the first.
    """
    offsets = np.asarray(offsets, dtype=float)
    vco = pushing_hz_per_v / (1j * offsets) * transfer.from_vco(values, offsets) / 2
    return vco + sign * 2 * np.pi * PHASE_HZ * delay_s_per_v


def supply_spectrum(values, pushing_hz_per_v, delay_s_per_v, density_v, offsets=OFFSETS_HZ):
    """Phase noise of the 1.6 GHz phases from a flat supply noise of density_v (V/sqrt(Hz)).

    Both paths carry the same supply noise, so they add as amplitudes, not as powers. Their
    signs come from step responses and may not hold across the band, so we take the sign
    between them that gives more jitter.
    """
    for name, value in (("pushing", pushing_hz_per_v), ("delay", delay_s_per_v), ("density", density_v)):
        if not np.isfinite(value):
            raise ValueError(f"the supply {name} is {value}, not a number")
    if density_v < 0:
        raise ValueError(f"a supply noise density of {density_v} V/sqrt(Hz) is negative")
    spectra = [np.abs(supply_transfer(values, pushing_hz_per_v, delay_s_per_v, offsets, sign)) ** 2 * density_v ** 2
               for sign in (1, -1)]
    return max(spectra, key=lambda spectrum: np.trapezoid(spectrum, offsets))


def supply_noise_limit(device, values, pushing_hz_per_v, delay_s_per_v, limit_s, offsets=OFFSETS_HZ):
    """Largest flat supply noise density (V/sqrt(Hz)) over the offsets that keeps the jitter of the
    device noise spectrum `device` plus the supply term within limit_s."""
    own = jitter_s(offsets, device, PHASE_HZ)
    if own >= limit_s:
        raise ValueError(f"device noise alone gives {own * 1e12:.3f} ps, so no supply noise fits within "
                         f"{limit_s * 1e12:.2f} ps")
    per_volt = jitter_s(offsets, supply_spectrum(values, pushing_hz_per_v, delay_s_per_v, 1.0, offsets), PHASE_HZ)
    if per_volt == 0:
        raise ValueError("neither the VCO's frequency nor the buffers' delay moves with the supply, "
                         "so no supply noise density bounds the jitter")
    return float(np.sqrt(limit_s ** 2 - own ** 2) / per_volt)


def jitter_limit_s(root, limits="signoff/sscg.limits.toml"):
    """Limit of the specification's jitter row, read from its limits file."""
    path = Path(root) / limits
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path} cannot be read: {error}") from None
    found = [row["max"] for row in rows
             if row.get("figure") == "model.jitter_ps" and "max" in row and not row.get("stretch")]
    if len(found) != 1:
        raise BenchError(f"{path} holds {len(found)} jitter rows with a limit, needs one")
    return float(found[0]) * 1e-12


def save_budget(budget, path):
    """Spectra of the 1.6 GHz phases by source, and the impulse sensitivities, for the plots."""
    np.savez(path, offsets_hz=budget["offsets_hz"], jitter_ps=budget["jitter_ps"],
             **{f"spectrum_{name}": value for name, value in budget["spectra"].items()},
             **{f"share_{name}": value for name, value in budget["sources_ps"].items()},
             tank_phase=budget["isf"]["tank"][0], tank_isf=budget["isf"]["tank"][1],
             tail_phase=budget["isf"]["tail"][0], tail_isf=budget["isf"]["tail"][1])


def main(argv):
    """Development driver under `signoff sim`: the VCO tuned at the corner, the plan's filter."""
    try:
        corner = Corner.from_environment()
        tuning = tune(corner, VCO_TARGET_HZ)
        vlock = tuning.voltage_for(VCO_TARGET_HZ)
        trim = pump_trim(tuning)
        values = replace(transfer.PLAN, kvco_hz_per_v=tuning.gain(vlock), icp_a=PUMP_UNIT_A * (1 + trim / 15))
        budget = jitter_budget(corner, values, vlock, tuning.code, trim)
    except (BenchError, ValueError, OSError) as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        return 1
    print(f"band_code = {tuning.code}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"kvco_mhz_per_v = {values.kvco_hz_per_v / 1e6:.2f}")
    print(f"trim_code = {trim}")
    print(f"crossover_mhz = {budget['crossover_hz'] / 1e6:.3f}")
    print(f"phase_margin_deg = {budget['phase_margin_deg']:.1f}")
    print(f"jitter_ps = {budget['jitter_ps']:.4f}")
    for group in GROUPS:
        print(f"jitter_{group}_ps = {budget[f'jitter_{group}_ps']:.4f}")
    for name, value in budget["sources_ps"].items():
        print(f"source_{name}_ps = {value:.4f}")
    print(f"pump_pulse_ps = {budget['pump_pulse_s'] * 1e12:.1f}")
    print(f"divider_edge_fs = {budget['divider_edge_s'] * 1e15:.1f}")
    print(f"noise_cpu_s = {budget['cpu_s']:.1f}")
    save_budget(budget, corner.folder / "noise_budget.npz")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
