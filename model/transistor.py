"""Transistor runs of the loop: the settling run and the ten cycles on transistors.

The settling run keeps the PFD, pump, filter and bias on transistors and replaces the VCO and
dividers by a behavioural oscillator fitted to the VCO measurement. The ten-cycle runs put every
block on transistors, start in lock and check the count of VCO cycles in each reference cycle and
the sign of the first correction.
"""

import numpy as np

from model import compare, measure
from model.blocks import pump_trim
from model.corner import (COSIM_IMAGE, LOOP_RATIO, MMD_RATIO, MMD_RELEASE_S, PLANTED_LAG_S, PRESET_V,
                          REFERENCE_HZ, SPREAD_BOTTOM_FRACTION, VCO_INPUT_F, VCO_STEP_S, VCO_TARGET_HZ, BenchError,
                          band_ports, band_sources, bias_foot, switch_nodesets, column, tank_route, trim_sources)


# settling run: behavioural VCO and dividers, transistor PFD, pump, filter, bias

SETTLE_CLOSE_S = 300e-9
SETTLE_STOP_S = 5.3e-6
# The oscillator bounds the steps through its edges, and trap adds it no frequency error, so
# the steps elsewhere follow the pump and filter alone.
SETTLE_MAX_STEP_S = 1e-9


def settling_deck(corner, tuning, close_s, stop_s):
    vdd = corner.vdd
    a, b, c = tuning.coefficients()
    f_preset = tuning.frequency(PRESET_V) / LOOP_RATIO
    first_reference = close_s + 5e-9
    # start phase puts the first divided edge 100 ps after the first reference edge
    phase = -2 * np.pi * f_preset * (first_reference + PLANTED_LAG_S)
    return (corner.preamble("settling run, behavioural VCO and dividers")
            + "* The divided edge moves a few fC, under the default chgtol of 10 fC, so the step control\n"
            "* would ignore it; the oscillator bounds the steps across its edges as well.\n"
            ".option chgtol=1e-16\n"
            "* KLU takes about an eighth off this run (same vctrl to 15 uV at its end at tt)\n"
            ".option klu\n"
            f"venable en 0 {vdd}\n"
            f"vsel1 sel1 0 0\nvsel0 sel0 0 {vdd}\n"
            "xbias en ibias_vco ibias_cml ibias_cp vpre sel1 sel0 vdd 0 bias\n"
            + bias_foot()
            + "* VCO bias input as the load of ibias_vco\n"
            "xvcoload ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
            f"vreference refsource 0 pulse(0 {vdd} 5n 40p 40p 4.96n 10n)\n"
            "rreference refsource ref 50\n"
            f"vreset reset 0 pwl(0 {vdd} {close_s - 1e-9} {vdd} {close_s - 0.95e-9} 0)\n"
            f"vpreset pre_en 0 pwl(0 {vdd} {close_s - 1e-9} {vdd} {close_s - 0.95e-9} 0)\n"
            + trim_sources(pump_trim(tuning), vdd)
            + "xpfd ref div reset up upb dn dnb vdd 0 pfd\n"
            "xpump up upb dn dnb trim3 trim2 trim1 trim0 ibias_cp vcp en vdd 0 pump\n"
            "xfilter vcp vzero vctrl vpre pre_en vdd 0 lf\n"
            f"cvcoinput vctrl 0 {VCO_INPUT_F}\n"
            "* the VCO cell's own vctrl decoupling\n"
            "xvcodecoupling vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35\n"
            "* oscillator at the divided frequency (model/divided_vco.va)\n"
            f"nvco vctrl ox oy divsource divider\n"
            f".model divider divided_vco a={a:.9e} b={b:.9e} c={c:.9e} ratio={LOOP_RATIO} "
            f"fcarrier={f_preset:.9e} phase={phase:.9f} level={vdd}\n"
            "rox ox 0 1g\nroy oy 0 1g\n"
            "rdivider divsource div 100\n"
            f".ic v(ox)=1 v(oy)=0 v(vcp)={PRESET_V} v(vzero)={PRESET_V} v(vctrl)={PRESET_V}\n"
            ".control\n"
            "pre_osdi divided_vco.osdi\n"
            f"tran 50p {stop_s} 0 {SETTLE_MAX_STEP_S:.0e}\n"
            "wrdata settle.txt v(ref) v(div) v(vctrl) v(vcp)\n"
            ".endc\n.end\n")


def settling_run(corner, tuning, close_s=SETTLE_CLOSE_S, stop_s=SETTLE_STOP_S, window_s=1e-6):
    osdi = corner.folder / "divided_vco.osdi"
    osdi.unlink(missing_ok=True)
    log = corner.folder / "settle_build.log"
    code = corner.execute("settle_build", ["openvaf", str(corner.root / "model/divided_vco.va"), "-o", str(osdi)],
                          log, corner.folder)
    if code != 0 or not osdi.is_file() or osdi.stat().st_size == 0:
        raise BenchError(f"openvaf built no {osdi} (exit {code}); see {log}")
    corner.run("settle", settling_deck(corner, tuning, close_s, stop_s))
    waves = corner.waves("settle.txt")
    t = waves["time"]
    references = measure.crossings(t, column(waves, "ref"), corner.vdd / 2)
    references = references[references > close_s]
    dividers = measure.crossings(t, column(waves, "div"), corner.vdd / 2)
    last = dividers[dividers > stop_s - window_s]
    if last.size < 10:
        raise BenchError("the settling run gave too few divided edges in its last microsecond")
    f_divided = (last.size - 1) / (last[-1] - last[0])
    vctrl = column(waves, "vctrl")
    static, spread = compare.static_phase(references, dividers, stop_s - window_s)

    # the preset holds the filter until the close, so there is no drift to fit
    return {
        "lock_error_ppm": abs(measure.ppm_error(f_divided, REFERENCE_HZ)),
        "settle_vctrl_v": float(np.mean(vctrl[t > stop_s - window_s])),
        "static_phase_s": static,
        "static_phase_spread_s": spread,
        "references": references,
        "response": compare.responses(t, vctrl, column(waves, "vcp"), references, dividers,
                                      LOOP_RATIO * np.arange(dividers.size), VCO_TARGET_HZ, fit_drift=False),
        "waves": waves,
    }


# ten cycles with every block on transistors

def mmd_controls(corner, mash):
    """Fixed integer ratio, or the spread logic through d_cosim at the bottom of the spread."""
    vdd = corner.vdd
    if not mash:
        return "vp3 p3 0 0\nvp2 p2 0 0\nvp1 p1 0 0\nvp0 p0 0 0\nvbypass bypass 0 0\n"
    image = corner.root / COSIM_IMAGE
    if not image.is_file():
        raise BenchError(f"missing {image}: build it with make cosim")
    return ("* spread logic on the divided clock, fixed fraction at the bottom of the spread\n"
            f"vlogicreset logicreset 0 pwl(0 0 {{release}} 0 {{release_end}} {vdd})\n"
            f"vspread spreadon 0 0\nvfraction fractionon 0 {vdd}\n"
            "alogicin [div logicreset spreadon fractionon] [clockd resetd spreadd fractiond] logicin\n"
            f".model logicin adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p\n"
            "alogic [clockd resetd spreadd fractiond] [p3d p2d p1d p0d bypassd] spreadlogic\n"
            f".model spreadlogic d_cosim simulation=\"ivlng\" sim_args=[\"{image}\"] delay=20p\n"
            "alogicout [p3d p2d p1d p0d bypassd] [p3 p2 p1 p0 bypass] logicout\n"
            f".model logicout dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=40p t_fall=40p\n")


def transistor_deck(corner, tuning, vlock, trim, timing, label, mash=False):
    vdd = corner.vdd
    release, stop, reference_delay, reset_release = timing
    reference = "vreference refsource 0 0\n" if reference_delay is None else (
        f"vreference refsource 0 pulse(0 {vdd} {reference_delay} 40p 40p 4.96n 10n)\n")
    controls = mmd_controls(corner, mash).replace("{release}", f"{release + 1e-9}").replace(
        "{release_end}", f"{release + 1.04e-9}")
    return (corner.preamble(f"whole loop on transistors, {label}")
            + "* KLU takes about a tenth off these runs; the decks hold no .noise, which it breaks\n"
            ".option klu\n"
            f"venable en 0 {vdd}\n"
            f"vsel1 sel1 0 0\nvsel0 sel0 0 {vdd}\n"
            "xbias en ibias_vco ibias_cml ibias_cp vpre sel1 sel0 vdd 0 bias\n"
            + bias_foot()
            + "xcoil tp tn vdd coil\n"
            f"xvco tp tn vctrl {band_ports()} ibias_vco vdd 0 vco\n"
            + band_sources(tuning.code, vdd)
            + switch_nodesets(tuning.code, vdd)
            + "xdiv tp tn ip in qp qn ibias_cml vdd 0 div2\n"
            + tank_route()
            + "* phase buffers, the ck0 tap clocks the MMD\n"
            "xphase0 ip in ck0 tap0 ibias_cml vdd 0 qbuf\n"
            "xphase90 qp qn ck90 tap90 ibias_cml vdd 0 qbuf\n"
            "xphase180 in ip ck180 tap180 ibias_cml vdd 0 qbuf\n"
            "xphase270 qn qp ck270 tap270 ibias_cml vdd 0 qbuf\n"
            "* serializer inputs\n"
            "cload0 ck0 0 50f\ncload90 ck90 0 50f\ncload180 ck180 0 50f\ncload270 ck270 0 50f\n"
            + controls
            + f"vrestart restart 0 pwl(0 {vdd} {release} {vdd} {release + 40e-12} 0)\n"
            "xmmd tap0 p3 p2 p1 p0 bypass restart div vdd 0 mmd\n"
            "* route from the tap to the MMD, which brings its clock load to 17 fF\n"
            "cmmdroute tap0 0 7f\n"
            + reference
            + "rreference refsource ref 50\n"
            f"vreset reset 0 pwl(0 {vdd} {reset_release} {vdd} {reset_release + 40e-12} 0)\n"
            f"vpreset pre_en 0 pwl(0 {vdd} 20p {vdd} 60p 0)\n"
            + trim_sources(trim, vdd)
            + "xpfd ref div reset up upb dn dnb vdd 0 pfd\n"
            "xpump up upb dn dnb trim3 trim2 trim1 trim0 ibias_cp vcp en vdd 0 pump\n"
            "* the preset switches hold the filter at the lock voltage through the operating point\n"
            f"vpresetlevel presetlevel 0 {vlock:.6f}\n"
            "xfilter vcp vzero vctrl presetlevel pre_en vdd 0 lf\n"
            "* start-up kick into the tank\n"
            "ikick tp 0 pulse(0 2m 10p 10p 10p 100p 1)\n"
            ".control\n"
            f"tran {VCO_STEP_S:.0e} {stop} 0 {VCO_STEP_S:.0e}\n"
            f"wrdata {label}.txt v(tp) v(tn) v(div) v(ref) v(vctrl) v(vcp) v(p3) v(p2) v(p1) v(p0) v(bypass)\n"
            ".endc\n.end\n")


def check_preset(waves, vlock, label):
    """The run must start from the preset voltages, which a failed operating point drops."""
    start = float(column(waves, "vctrl")[0])
    if abs(start - vlock) > 5e-3:
        raise BenchError(f"{label} started with vctrl at {start:.3f} V instead of the preset {vlock:.3f} V "
                         "(the operating point did not converge, so the initial conditions were not applied)")


def divided_edges(corner, waves, after_s):
    t = waves["time"]
    edges = measure.crossings(t, column(waves, "div"), corner.vdd / 2)
    return edges[edges > after_s]


def free_run(corner, tuning, vlock, trim):
    """First pass: the whole loop with the PFD held in reset, up to the first divided edge.

    The run is deterministic, so the next runs put their reference edges against the
    divided edge found here.
    """
    stop = MMD_RELEASE_S + 4e-9
    corner.run("free_run", transistor_deck(corner, tuning, vlock, trim, (MMD_RELEASE_S, stop, None, stop), "free_run"))
    waves = corner.waves("free_run.txt")
    check_preset(waves, vlock, "the free run")
    edges = divided_edges(corner, waves, MMD_RELEASE_S)
    if edges.size < 1:
        raise BenchError("the MMD gave no divided edge within 4 ns of its release")
    t = waves["time"]
    keep = t > MMD_RELEASE_S - 8e-9
    vco = column(waves, "tp")[keep] - column(waves, "tn")[keep]
    return edges[0], measure.frequency(t[keep], vco, 0.0)


def mmd_ratio(levels, vdd):
    p3, p2, p1, p0, bypass = (level > vdd / 2 for level in levels)
    if bypass:
        return 8 + 4 * p2 + 2 * p1 + p0
    return 16 + 8 * p3 + 4 * p2 + 2 * p1 + p0


# Time kept after the eleventh reference edge. The integer run's last read edge is the divided
# one, a planted lag behind it; in the MASH run the ratios move that edge by nearly 2 ns (1.8 ns at tt).
INTEGER_TAIL_S = 0.5e-9
MASH_TAIL_S = 2e-9


def cycle_run(corner, tuning, vlock, trim, first_divided, lag, label, mash=False):
    """Ten reference cycles from lock, the first reference edge `lag` ahead of the divided edge."""
    first_reference = first_divided - lag
    stop = first_reference + 10 / REFERENCE_HZ + (MASH_TAIL_S if mash else max(lag, 0.0) + INTEGER_TAIL_S)
    timing = (MMD_RELEASE_S, stop, first_reference - 20e-12, first_reference - 3e-9)
    corner.run(label, transistor_deck(corner, tuning, vlock, trim, timing, label, mash))
    waves = corner.waves(f"{label}.txt")
    check_preset(waves, vlock, label)
    t = waves["time"]
    references = measure.crossings(t, column(waves, "ref"), corner.vdd / 2)
    references = references[references > first_reference - 1e-9][:11]
    dividers = divided_edges(corner, waves, MMD_RELEASE_S)[:11]
    if references.size < 11 or dividers.size < 11:
        raise BenchError(f"{label} gave {references.size} reference and {dividers.size} divided edges")

    # VCO cycles in each divided period, against the ratio loaded for it
    keep = t > dividers[0] - 1e-9
    vco = column(waves, "tp")[keep] - column(waves, "tn")[keep]
    counts = measure.edges_per_period(t[keep], vco, column(waves, "div")[keep], 0.0, corner.vdd / 2)[:10]
    if counts.size < 10:
        raise BenchError(f"only {counts.size} whole divided periods in {label}")
    ratios = []
    for edge in dividers[:10]:
        levels = [float(np.interp(edge - 0.3e-9, t, column(waves, name))) for name in ("p3", "p2", "p1", "p0", "bypass")]
        ratios.append(2 * mmd_ratio(levels, corner.vdd))
    return waves, references, dividers, counts, np.array(ratios)


def correction(corner, waves, references):
    """Change of vctrl over the ten cycles, less the drift of vcp seen before the first one."""
    t = waves["time"]
    vctrl, vcp = column(waves, "vctrl"), column(waves, "vcp")
    before = float(np.mean(vctrl[(t > references[0] - 5e-9) & (t < references[0])]))
    after = float(np.mean(vctrl[(t > references[9]) & (t < references[10])]))
    quiet = (t > references[0] - 8e-9) & (t < references[0] - 0.5e-9)
    slope, _ = measure.fit_line(t[quiet], vcp[quiet])
    drift = slope * (0.5 * (references[9] + references[10]) - (references[0] - 2.5e-9))
    return after - before, drift


def lock_start(corner, tuning):
    """The free run, and the preset corrected for the fit error it shows."""
    vlock = tuning.voltage_for(VCO_TARGET_HZ)
    trim = pump_trim(tuning)
    first_divided, f_free = free_run(corner, tuning, vlock, trim)
    return {"trim": trim, "first_divided_s": first_divided, "free_run_hz": f_free,
            "fit_error_hz": f_free - tuning.frequency(vlock)}


def integer_cycles(corner, tuning, start):
    trim, fit_error = start["trim"], start["fit_error_hz"]
    vlock = tuning.voltage_for(VCO_TARGET_HZ - fit_error)
    waves, references, dividers, counts, ratios = cycle_run(
        corner, tuning, vlock, trim, start["first_divided_s"], PLANTED_LAG_S, "ten_cycles")
    step, drift = correction(corner, waves, references)
    planted = float(dividers[0] - references[0])
    t = waves["time"]
    vco = measure.crossings(t, column(waves, "tp") - column(waves, "tn"), 0.0)
    response = compare.responses(t, column(waves, "vctrl"), column(waves, "vcp"), references, vco,
                                 np.arange(vco.size), VCO_TARGET_HZ)
    simulated_us = float(waves["time"][-1]) * 1e6
    return {
        "trim": trim,
        "count_errors_integer": int(np.count_nonzero(counts != ratios)),
        "correction_sign": measure.correction_sign(step - drift, planted),
        "planted_lag_ps": planted * 1e12,
        "vctrl_step_mv": step * 1e3,
        "vcp_drift_mv": drift * 1e3,
        "lock_vctrl_v": vlock,
        "free_run_vco_ghz": start["free_run_hz"] / 1e9,
        "transistor_cpu_s_per_us": corner.cpu["ten_cycles"] / simulated_us,
        "counts_integer": counts,
        "references": references,
        "planted_lag_s": planted,
        "response": response,
    }


def mash_cycles(corner, tuning, start):
    """MASH at the bottom of the spread, same band."""
    bottom = VCO_TARGET_HZ * (15 + SPREAD_BOTTOM_FRACTION / 32768) / MMD_RATIO
    vbottom = tuning.voltage_for(bottom - start["fit_error_hz"])
    if not 0.45 <= vbottom <= 1.25:
        raise BenchError(f"band {tuning.code} reaches the bottom of the spread only at {vbottom:.3f} V")
    _, _, _, counts, ratios = cycle_run(corner, tuning, vbottom, start["trim"], start["first_divided_s"], 0.0,
                                        "mash_cycles", mash=True)
    return {"count_errors_mash": int(np.count_nonzero(counts != ratios)), "counts_mash": counts,
            "ratios_mash": ratios}


def merge_cycles(integer, mash):
    result = dict(integer, **mash)
    result["count_errors"] = result["count_errors_integer"] + result["count_errors_mash"]
    return result
