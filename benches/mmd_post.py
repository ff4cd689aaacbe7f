#!/usr/bin/env python3
"""Counts clock edges in every divided period of the MMD bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from model import measure  # noqa: E402
from mmd_stimulus import read_sequence  # noqa: E402

SEQUENCE = "tests/cases/mmd_sequence.txt"
WAVES = "mmd_waves.txt"

# Divided edges in the first 5 ns are the start-up of the bench, not the MMD.
SETTLE = 5e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    ratios = read_sequence(SEQUENCE)
    waves = measure.read_wrdata(os.path.join(folder, WAVES))
    for name in ("time", "v(ck)", "v(div)", "v(restart)", "vsupply"):
        if name not in waves:
            raise ValueError(f"{WAVES} has no column {name}")

    t = waves["time"]
    half = 0.5 * float(np.median(waves["vsupply"]))
    releases = measure.crossings(t, waves["v(restart)"], half, "fall")
    if releases.size != 1:
        raise ValueError(f"restart falls {releases.size} times, expected once")
    release = releases[0]

    # Any divided edge while restart is held counts as an error.
    div_rises = measure.crossings(t, waves["v(div)"], half, "rise")
    early = int(np.count_nonzero((div_rises > SETTLE) & (div_rises < release)))

    after = t >= release
    counts = measure.edges_per_period(t[after], waves["v(ck)"][after], waves["v(div)"][after],
                                      half, half)
    checked = min(counts.size, len(ratios))
    expected = np.array(ratios[:checked])
    wrong = int(np.count_nonzero(counts[:checked] != expected))
    missing = len(ratios) - checked

    for index in np.flatnonzero(counts[:checked] != expected):
        print(f"# period {index}: {counts[index]} clock edges, expected {expected[index]}")
    print(f"count_errors = {wrong + missing + early}")
    print(f"periods_checked = {checked}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"mmd_post: {error}", file=sys.stderr)
        sys.exit(1)
