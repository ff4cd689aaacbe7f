"""The model against the transistors: their corrections to the same reference phase step."""

import numpy as np

from model.measure import _increasing, _vector


def _series(values, name, minimum=2):
    return _vector(values, name, minimum)


def period_means(t, v, edges):
    """Mean of v over each interval between consecutive edges, by the trapezoid rule."""
    t = _increasing(t, "t")
    v = _series(v, "v")
    if v.size != t.size:
        raise ValueError(f"v has {v.size} points but t has {t.size}")
    edges = _increasing(edges, "edges")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError("the edges reach outside the waveform")

    # integral of v up to every edge, with the edge itself put on the grid
    area = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    index = np.clip(np.searchsorted(t, edges, side="right") - 1, 0, t.size - 2)
    v_edge = np.interp(edges, t, v)
    up_to_edge = area[index] + 0.5 * (v[index] + v_edge) * (edges - t[index])
    return np.diff(up_to_edge) / np.diff(edges)


def paired_lags(references, dividers):
    """Time from each reference edge to the divided edge nearest it."""
    references = _increasing(references, "reference edges", 1)
    dividers = _increasing(dividers, "divided edges", 1)
    after = np.clip(np.searchsorted(dividers, references), 0, dividers.size - 1)
    before = np.clip(after - 1, 0, dividers.size - 1)
    nearest = np.where(np.abs(dividers[before] - references) < np.abs(dividers[after] - references),
                       dividers[before], dividers[after])
    lags = nearest - references
    spacing = np.min(np.diff(references)) if references.size > 1 else np.inf
    if np.any(np.abs(lags) > 0.5 * spacing):
        raise ValueError("a reference edge has no divided edge within half a reference period")
    return lags


def static_phase(references, dividers, after_s):
    """Mean and spread of the divided edge's lag behind the reference edges after after_s."""
    references = _increasing(references, "reference edges", 1)
    settled = references[references > after_s]
    if settled.size < 10:
        raise ValueError(f"only {settled.size} reference edges after {after_s:.3e} s")
    lags = paired_lags(settled, dividers)
    return float(np.mean(lags)), float(np.std(lags))


def before_step(t, vctrl, vcp, step_s, window_s=5e-9):
    """vctrl over the window before the step, and the drift of vcp fitted over it."""
    t = _increasing(t, "t")
    vctrl = _series(vctrl, "vctrl")
    vcp = _series(vcp, "vcp")
    if not vctrl.size == vcp.size == t.size:
        raise ValueError("vctrl, vcp and t differ in length")
    quiet = (t > step_s - window_s - 0.5e-9) & (t < step_s - 0.5e-9)
    if np.count_nonzero(quiet) < 10:
        raise ValueError(f"only {np.count_nonzero(quiet)} points before the step")
    level = float(np.mean(vctrl[(t > step_s - window_s) & (t < step_s)]))
    slope = np.polyfit(t[quiet] - step_s, vcp[quiet], 1)[0]
    return level, float(slope)


# We judge the correction once a reference cycle. Averaging vctrl over the period removes the
# 6.4 GHz ripple that no oscillator model carries, and taking the lag less the planted one removes
# the step that both runs share. A wrong pump gain shows in vctrl and a wrong VCO gain in the lag.

def vctrl_response(t, vctrl, references, before_v, drift_v_per_s):
    """vctrl averaged over each reference period, less its value and fitted drift before the step."""
    means = period_means(t, vctrl, references)
    middles = 0.5 * (references[1:] + references[:-1])
    return means - before_v - drift_v_per_s * (middles - references[0])


def phase_response(references, times, cycles, target_hz, fit_drift=True, window_s=5e-9):
    """The divided edge's lag in each reference cycle less the planted lag, from the VCO's cycle count.

    cycles counts the VCO's cycles at times (one a crossing, 32 a divided edge, or the phase over
    2 pi). Cycles gained move the divided edge earlier. With fit_drift, the cycles that the VCO
    would have gained at its frequency before the step are taken out.
    """
    references = _increasing(references, "reference edges")
    times = _increasing(times, "VCO times")
    cycles = _series(cycles, "VCO cycles")
    if cycles.size != times.size:
        raise ValueError(f"{cycles.size} VCO cycle counts for {times.size} times")
    if references[0] < times[0] or references[-1] > times[-1]:
        raise ValueError("the reference edges reach outside the VCO's record")
    count = np.interp(references, times, cycles)
    frequency = target_hz
    if fit_drift:
        quiet = (times > references[0] - window_s - 0.5e-9) & (times < references[0] - 0.5e-9)
        if np.count_nonzero(quiet) < 3:
            raise ValueError(f"only {np.count_nonzero(quiet)} VCO points before the step")
        frequency = np.polyfit(times[quiet] - references[0], cycles[quiet], 1)[0]
    return -((count - count[0]) - frequency * (references - references[0])) / target_hz


def responses(t, vctrl, vcp, references, vco_times, vco_cycles, target_hz, fit_drift=True):
    """Both forms of the correction, from the first reference edge on."""
    references = _increasing(references, "reference edges")
    before, drift = before_step(t, vctrl, vcp, references[0])
    if not fit_drift:
        drift = 0.0
    return {"vctrl": vctrl_response(t, vctrl, references, before, drift),
            "phase": phase_response(references[:-1], vco_times, vco_cycles, target_hz, fit_drift)}


def mismatch_pct(model, transistors):
    """Largest difference of the two responses, in percent of the transistors' peak response."""
    model = _series(model, "model response", 1)
    transistors = _series(transistors, "transistor response", 1)
    if model.size != transistors.size:
        raise ValueError(f"the model gives {model.size} cycles and the transistors {transistors.size}")
    peak = np.max(np.abs(transistors))
    if peak == 0:
        raise ValueError("the transistor response is zero, so there is nothing to compare")
    return float(100 * np.max(np.abs(model - transistors)) / peak)


def step_mismatch(model, transistors):
    """Per form of the response, and the worst of the two; each argument maps 'vctrl' and 'phase' to a response."""
    if not isinstance(model, dict) or not isinstance(transistors, dict):
        raise ValueError("both runs must give their responses by name")
    figures = {}
    for name in ("vctrl", "phase"):
        if name not in model or name not in transistors:
            raise ValueError(f"the {name} response is missing")
        figures[name] = mismatch_pct(model[name], transistors[name])
    figures["worst"] = max(figures["vctrl"], figures["phase"])
    return figures
