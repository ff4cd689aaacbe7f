"""Phase departures with the Q buffers' supply 10 mV above the I buffers', from a quad run."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from benches.quad_sensitivity import SensitivityError, arguments, read_run, simulate  # noqa: E402

Q_BUFFERS = ("xck90", "xck270")
SPLIT_V = 0.010


def split_supply(body, split_v=SPLIT_V):
    """The bench with the Q buffers on their own source, split_v above the I buffers' supply."""
    lines, moved = [], []
    for line in body:
        fields = line.split()
        if fields and fields[0] in Q_BUFFERS:
            if fields[-1] != "qbuf" or "vdd_buf" not in fields:
                raise SensitivityError(f"{fields[0]} is not a qbuf on vdd_buf")
            fields[fields.index("vdd_buf")] = "vdd_bufq"
            line = " ".join(fields)
            moved.append(fields[0])
        elif fields and fields[0].lower() == "vbuf":
            lines.append(line)
            line = f"vbufq vdd_bufq 0 {{vdd + {split_v}}}"
        lines.append(line)
    missing = set(Q_BUFFERS) - set(moved)
    if missing or not any(line.startswith("vbufq ") for line in lines):
        raise SensitivityError(f"the bench has no {', '.join(sorted(missing)) or 'vbuf source'}")
    return lines


def main():
    run, work = arguments("quad_supply.py")
    try:
        header, body, cells = read_run(run)
        include = [f".include {work / 'cells.spice'}"]
        (work / "cells.spice").write_text("\n".join(cells) + "\n")
        same = simulate(work / "same", "\n".join(header + include + body) + "\n")
        split = simulate(work / "split", "\n".join(header + include + split_supply(body)) + "\n")
    except (OSError, SensitivityError, ValueError) as error:
        sys.exit(f"quad_supply: {error}")

    names = ("ck0", "ck90", "ck180", "ck270")
    print(f"| phase | one supply (deg) | Q buffers {SPLIT_V * 1e3:.0f} mV above I (deg) | moved (deg) |")
    print("|---|---|---|---|")
    for name, before, after in zip(names, same, split):
        print(f"| {name} | {before:+.3f} | {after:+.3f} | {after - before:+.3f} |")
    print(f"largest departure: {np.max(np.abs(same)):.3f} deg on one supply, {np.max(np.abs(split)):.3f} deg split")


if __name__ == "__main__":
    main()
