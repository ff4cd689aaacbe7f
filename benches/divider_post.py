"""Phase and duty errors of the four 1.6 GHz phases at the two tank frequencies of the divider bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from model import measure  # noqa: E402

PHASES = ("v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)")

# phases whose departures from ck0 are printed
DEPARTING = ("ck90", "ck180", "ck270")

# The deck steps vctrl in one transient, so both windows must lie after its last step.
CONTROL = "v(vctrl)"

# tank frequency of each point, MHz
POINTS = (3200, 3184)

# whole ck0 cycles in the window that is read, and in the one before it
CYCLES = 2

# The deck searches to 100 ppm and must land within 0.1 %.
TOLERANCE = 1e-3


def windows(t, ck0, level, cycles=CYCLES):
    """The last `cycles` whole cycles of ck0, and the same number before them, as (start, end) pairs."""
    rises = measure.crossings(t, ck0, level, "rise")
    if rises.size < 2 * cycles + 1:
        raise ValueError(f"ck0 has {rises.size} rising edges, needs {2 * cycles + 1} for two windows")
    return (rises[-2 * cycles - 1], rises[-cycles - 1]), (rises[-cycles - 1], rises[-1])


def cut(t, window):
    """Indices that cover the window, with one sample beyond each end so that its edges are kept."""
    first = max(int(np.searchsorted(t, window[0], side="right")) - 1, 0)
    last = min(int(np.searchsorted(t, window[1], side="left")) + 1, t.size)
    return slice(first, last)


def mean(t, v, window):
    """Mean of the piecewise-linear trace over exactly the window."""
    start, end = window
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(end, t, v)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (end - start))


def point_figures(table, target_hz):
    """Figures of one point: phase and duty errors, tank frequency, and drifts against the window before."""
    missing = [name for name in ("time", "vsupply", "tank", CONTROL) + PHASES if name not in table]
    if missing:
        raise ValueError(f"no column {', '.join(missing)}")
    t = table["time"]

    # CMOS phases, so judge them at half the supply
    level = 0.5 * float(table["vsupply"].mean())
    before, read = windows(t, table[PHASES[0]], level)

    span = cut(t, (before[0], read[1]))
    moved = float(np.ptp(table[CONTROL][span]))
    if moved > 1e-6:
        raise ValueError(f"vctrl moved by {1000 * moved:.3f} mV inside the windows that are read")

    errors = {}
    for name, window in (("before", before), ("read", read)):
        span = cut(t, window)
        errors[name] = measure.quadrature_error(t[span], [table[phase][span] for phase in PHASES], level)

    # signed departures of ck90, ck180 and ck270, for the yield estimate
    span = cut(t, read)
    departures = measure.phase_departures(t[span], [table[phase][span] for phase in PHASES], level)

    tank_hz = measure.frequency(t[span], table["tank"][span], 0.0)
    if abs(tank_hz / target_hz - 1) > TOLERANCE:
        raise ValueError(f"the tank ran at {tank_hz / 1e9:.5f} GHz, "
                         f"more than {100 * TOLERANCE:g} % from {target_hz / 1e9:g} GHz")

    # bias and coupling nodes, cycle means against the window before
    nodes = [name for name in table if name not in ("time", "vsupply", "tank", CONTROL) + PHASES]
    if not nodes:
        raise ValueError("no bias or coupling node to check for settling")
    settle = max(abs(mean(t, table[name], read) - mean(t, table[name], before)) for name in nodes)

    return {
        "phase_error_deg": errors["read"][0],
        "duty_error_pct": errors["read"][1],
        "tank_ghz": tank_hz / 1e9,
        "phase_drift_deg": abs(errors["read"][0] - errors["before"][0]),
        "duty_drift_pct": abs(errors["read"][1] - errors["before"][1]),
        "settle_mv": 1000 * settle,
        **{f"departure_{name}_deg": float(value) for name, value in zip(DEPARTING, departures[1:])},
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")

    figures = {}
    for point in POINTS:
        path = os.path.join(folder, f"phases_{point}.txt")
        if not os.path.isfile(path):
            sys.exit(f"divider_post: {path} is missing")
        try:
            figures[point] = point_figures(measure.read_wrdata(path), point * 1e6)
        except ValueError as error:
            sys.exit(f"divider_post: {path}: {error}")

    for point, values in figures.items():
        for name, value in values.items():
            stem, unit = name.rsplit("_", 1)
            print(f"{stem}_{point}_{unit} = {value:.6f}" if unit == "ghz" else f"{stem}_{point}_{unit} = {value:.4f}")

    worse = max(figures.values(), key=lambda values: values["phase_error_deg"])
    print(f"phase_error_deg = {worse['phase_error_deg']:.4f}")
    print(f"duty_error_pct = {max(values['duty_error_pct'] for values in figures.values()):.4f}")
    for name in DEPARTING:
        print(f"departure_{name}_deg = {worse[f'departure_{name}_deg']:.4f}")


if __name__ == "__main__":
    main()
