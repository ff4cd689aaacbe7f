#!/usr/bin/env python3
"""Writes the MMD bench's ratio and restart waveforms as PWL vectors in an ASCII rawfile."""

import sys

NAMES = ("p3", "p2", "p1", "p0", "bypass", "restart")
EDGE = 50e-12


def ratio_bits(ratio):
    if 16 <= ratio <= 31:
        bypass, code = 0, ratio - 16
    elif 8 <= ratio <= 15:
        bypass, code = 1, ratio - 8
    else:
        raise ValueError(f"ratio {ratio} is outside 8 to 31")
    return [(code >> 3) & 1, (code >> 2) & 1, (code >> 1) & 1, code & 1, bypass]


def read_sequence(path):
    ratios = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            try:
                ratios.append(int(text))
            except ValueError:
                raise ValueError(f"{path}:{number}: not a ratio: {text!r}") from None
            ratio_bits(ratios[-1])
    if not ratios:
        raise ValueError(f"{path}: no ratios")
    return ratios


def changes(ratios, period, release_cycles):
    release = release_cycles * period

    # The gated clock opens on the third rising edge after the release, and
    # the first divided edge follows it. A ratio is loaded near the end of
    # the period before its own, so we present it two clock periods into
    # that earlier period.
    start = (int(release_cycles) + 3) * period
    steps = [(0.0, ratio_bits(ratios[0]) + [1]), (release, ratio_bits(ratios[0]) + [0])]
    for current, following in zip(ratios, ratios[1:]):
        steps.append((start + 2 * period, ratio_bits(following) + [0]))
        start += current * period
    return steps


def pwl_vectors(steps):
    vectors = {name: [] for name in NAMES}
    previous = None
    for time, levels in steps:
        points = [(time, levels)] if previous is None else [(time, previous), (time + EDGE, levels)]
        for when, values in points:
            for name, value in zip(NAMES, values):
                vectors[name] += [when, float(value)]
        previous = levels
    return vectors


def write_rawfile(path, vectors):
    names = ["index"] + [f"pwl_{name}" for name in NAMES]
    length = len(vectors[NAMES[0]])
    columns = [list(range(length))] + [vectors[name] for name in NAMES]
    with open(path, "w") as handle:
        handle.write("Title: mmd stimulus\nDate: none\nPlotname: stimulus\nFlags: real\n")
        handle.write(f"No. Variables: {len(names)}\nNo. Points: {length}\nVariables:\n")
        for index, name in enumerate(names):
            handle.write(f"\t{index}\t{name}\tvoltage\n")
        handle.write("Values:\n")
        for row in range(length):
            handle.write(f" {row}")
            for column in columns:
                handle.write(f"\t{column[row]:.9e}\n")


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: mmd_stimulus.py SEQUENCE RAWFILE PERIOD RELEASE_CYCLES")
    try:
        ratios = read_sequence(sys.argv[1])
        steps = changes(ratios, float(sys.argv[3]), float(sys.argv[4]))
        write_rawfile(sys.argv[2], pwl_vectors(steps))
    except (OSError, ValueError) as error:
        sys.exit(f"mmd_stimulus: {error}")


if __name__ == "__main__":
    main()
