"""One lock run of the model on the Verilated control logic and again on its Icarus image.

The model bench runs sscg_ctrl as a Verilator library. This script repeats its lock run with the
target above the preset frequency in the folder of a finished model bench corner, on the blocks
that bench measured, once with each image of the same sources, and fails unless the band code,
the trim code and the lock time read the same.

    python3 -m model.lock_compare build/signoff/sscg.sim.model/spec/model/tt
"""

import pickle
import sys
from pathlib import Path

from model.corner import SPICEINIT, VCO_TARGET_HZ, BenchError, Corner, whole_lines
from model.model_bench import lock_runs, search_band

SIDE = "above"
# the lock time ends a window of whole reference cycles, so two readings differ by 10 ns or not at all
TIME_TOLERANCE_US = 0.001


def corner_in(folder):
    saved = folder / "blocks.pickle"
    if not saved.is_file():
        raise BenchError(f"{saved} is missing: run the model bench at this corner first")
    with open(saved, "rb") as stream:
        kept = pickle.load(stream)
    for name in ("header.spice", "cells.spice", "model_ctrl.so", "model_ctrl.vvp", "model_logic.so",
                 "vco_model.osdi"):
        if not (folder / name).is_file():
            raise BenchError(f"{folder / name} is missing: run the model bench at this corner first")
    corner = Corner(name=kept["corner"], vdd=kept["vdd"], header=folder / "header.spice",
                    netlist=folder / "cells.spice", folder=folder, root=Path.cwd())
    (folder / ".spiceinit").write_text(SPICEINIT)
    return corner, kept["blocks"]


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    whole_lines()
    try:
        corner, blocks = corner_in(Path(argv[1]))
        band = search_band(blocks.bands, VCO_TARGET_HZ)
        readings = {}
        for simulator in ("verilator", "icarus"):
            times, details = lock_runs(corner, blocks, band, simulator=simulator, sides=(SIDE,),
                                       prefix=f"compare_{simulator}")
            if times[SIDE] is None:
                raise BenchError(f"the {simulator} run gave no lock time")
            readings[simulator] = (details[SIDE]["band_code_end"], details[SIDE]["trim_code_end"],
                                   times[SIDE] * 1e6)
            print(f"{simulator}: band code {readings[simulator][0]}, trim code {readings[simulator][1]}, "
                  f"lock time {readings[simulator][2]:.3f} us, CPU "
                  f"{corner.cpu[f'compare_{simulator}_{SIDE}']:.1f} s")
    except (BenchError, ValueError, OSError) as error:
        print(f"lock_compare failed: {error}", file=sys.stderr)
        return 1
    verilator, icarus = readings["verilator"], readings["icarus"]
    same = (verilator[:2] == icarus[:2]) and abs(verilator[2] - icarus[2]) <= TIME_TOLERANCE_US
    print("the two images agree" if same else "the two images disagree")
    return 0 if same else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
