"""Figures of the flow bench: python3 flow/figures.py WORK_FOLDER WALL_SECONDS"""

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
TIMING_NAMES = ("setup_slack_ns", "hold_slack_ns", "cell_count", "core_area_um2", "utilization_pct")
# OpenSTA reports a slack of 1e30 when no path is timed
LARGEST_SLACK_NS = 1e3
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


class FigureError(Exception):
    pass


def route_violations(report, log):
    """Violations left by the detailed router: its report, checked against the count in its log."""
    count = 0
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip() or line[0] in " \t":
            continue
        if not line.startswith("violation type:"):
            raise FigureError(f"route report line {number} is not a violation: {line!r}")
        count += 1

    done = log.rfind(ROUTE_DONE)
    if done < 0:
        raise FigureError("the router's log has no end of detailed routing")
    counts = re.findall(r"Number of violations = (\d+)\.", log[:done])
    if not counts:
        raise FigureError("the router's log gives no violation count")
    if int(counts[-1]) != count:
        raise FigureError(f"the route report holds {count} violations and the router's log {counts[-1]}")
    return count


def corner_figures(text, corner):
    """The name = value lines that timing.tcl writes for one corner."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise FigureError(f"{corner}: line {number} is not a figure: {line!r}")
        values[match.group(1)] = match.group(2)

    if values.get("corner") != corner:
        raise FigureError(f"{corner}: the figures are of corner {values.get('corner')!r}")
    figures = {}
    for name in TIMING_NAMES:
        if name not in values:
            raise FigureError(f"{corner}: no {name}")
        try:
            figures[name] = float(values[name])
        except ValueError:
            raise FigureError(f"{corner}: {name} = {values[name]!r} is not a number") from None
        if not math.isfinite(figures[name]):
            raise FigureError(f"{corner}: {name} is not finite")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figures[name]) >= LARGEST_SLACK_NS:
            raise FigureError(f"{corner}: {name} = {figures[name]} means that no path was timed")
    return figures


def worst_slacks(by_corner):
    """Worst setup and hold slack over the corners, and the corner of each."""
    setup = min(by_corner, key=lambda corner: by_corner[corner]["setup_slack_ns"])
    hold = min(by_corner, key=lambda corner: by_corner[corner]["hold_slack_ns"])
    return (by_corner[setup]["setup_slack_ns"], setup), (by_corner[hold]["hold_slack_ns"], hold)


def children_cpu(times):
    """User plus system seconds of the children from the two lines of bash's `times`."""
    lines = [line for line in times.splitlines() if line.strip()]
    if len(lines) != 2:
        raise FigureError(f"`times` gave {len(lines)} lines, not 2")
    fields = re.fullmatch(r"(\d+)m([\d.]+)s (\d+)m([\d.]+)s", lines[1].strip())
    if not fields:
        raise FigureError(f"cannot read the children's times: {lines[1]!r}")
    user_min, user_s, system_min, system_s = fields.groups()
    return 60 * int(user_min) + float(user_s) + 60 * int(system_min) + float(system_s)


def read(path):
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    return path.read_text()


def figures(work, wall):
    design = Path("sky130hd") / "sscg_ctrl" / "base"
    violations = route_violations(
        read(work / "reports" / design / "5_route_drc.rpt"), read(work / "logs" / design / "5_2_route.log")
    )

    by_corner = {}
    for corner in CORNERS:
        check = read(work / "timing" / f"check_{corner}.txt")
        if check.strip():
            raise FigureError(f"{corner}: check_setup finds the constraints incomplete:\n{check.strip()}")
        by_corner[corner] = corner_figures(read(work / "timing" / f"figures_{corner}.txt"), corner)
    (setup, setup_corner), (hold, hold_corner) = worst_slacks(by_corner)

    lines = [f"route_violations = {violations}", f"setup_slack_ns = {setup:.3f}", f"hold_slack_ns = {hold:.3f}"]
    for corner in CORNERS:
        lines.append(f"setup_slack_{corner}_ns = {by_corner[corner]['setup_slack_ns']:.3f}")
        lines.append(f"hold_slack_{corner}_ns = {by_corner[corner]['hold_slack_ns']:.3f}")
    slow = by_corner["slow"]
    lines += [
        f"cell_count = {slow['cell_count']:.0f}",
        f"core_area_um2 = {slow['core_area_um2']:.1f}",
        f"utilization_pct = {slow['utilization_pct']:.1f}",
        f"cpu_s = {children_cpu(read(work / 'times.txt')):.1f}",
        f"wall_s = {float(wall):.0f}",
    ]
    notes = [f"worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner"]
    return lines, notes


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK_FOLDER WALL_SECONDS", file=sys.stderr)
        return 2
    try:
        lines, notes = figures(Path(argv[0]), argv[1])
    except (FigureError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note, file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
