import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

DESIGN = Path("sky130hd") / "sscg_ctrl" / "base"


def case(name):
    return (CASES / name).read_text()


def work_folder(tmp_path):
    for folder in ("reports", "logs"):
        (tmp_path / folder / DESIGN).mkdir(parents=True)
    (tmp_path / "timing").mkdir()
    shutil.copy(CASES / "route_drc_two.rpt", tmp_path / "reports" / DESIGN / "5_route_drc.rpt")
    shutil.copy(CASES / "route_two.log", tmp_path / "logs" / DESIGN / "5_2_route.log")
    for corner in ("slow", "fast"):
        shutil.copy(CASES / f"figures_{corner}.txt", tmp_path / "timing")
        (tmp_path / "timing" / f"check_{corner}.txt").write_text("")
    shutil.copy(CASES / "times.txt", tmp_path)
    return tmp_path


# Route violations

def test_route_violations_counts_the_report():
    assert figures.route_violations(case("route_drc_two.rpt"), case("route_two.log")) == 2


def test_route_violations_clean_route():
    log = case("route_two.log").replace("Number of violations = 2.", "Number of violations = 0.")
    assert figures.route_violations("", log) == 0


def test_route_violations_report_and_log_disagree():
    log = case("route_two.log").replace("Number of violations = 2.", "Number of violations = 0.")
    with pytest.raises(figures.FigureError, match="holds 2 violations"):
        figures.route_violations(case("route_drc_two.rpt"), log)


def test_route_violations_unfinished_route():
    log = case("route_two.log").replace(figures.ROUTE_DONE, "")
    with pytest.raises(figures.FigureError, match="no end of detailed routing"):
        figures.route_violations(case("route_drc_two.rpt"), log)


def test_route_violations_garbled_report():
    report = case("route_drc_two.rpt").replace("violation type: Short", "violation Short")
    with pytest.raises(figures.FigureError, match="not a violation"):
        figures.route_violations(report, case("route_two.log"))


# Timing at one corner

def test_corner_figures_known_answer():
    slow = figures.corner_figures(case("figures_slow.txt"), "slow")
    assert slow["setup_slack_ns"] == pytest.approx(-3.2028)
    assert slow["hold_slack_ns"] == pytest.approx(0.2091)
    assert slow["cell_count"] == 5472


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("corner = slow", "corner = fast", "of corner 'fast'"),
        ("hold_slack_ns = 0.2091\n", "", "no hold_slack_ns"),
        ("setup_slack_ns = -3.2028", "setup_slack_ns = -3.2O28", "not a number"),
        ("setup_slack_ns = -3.2028", "setup_slack_ns = INF", "not finite"),
        ("setup_slack_ns = -3.2028", "setup_slack_ns = 1e+30", "no path was timed"),
        ("cell_count = 5472", "cell_count 5472", "not a figure"),
    ],
)
def test_corner_figures_garbled(old, new, message):
    text = case("figures_slow.txt").replace(old, new)
    with pytest.raises(figures.FigureError, match=message):
        figures.corner_figures(text, "slow")


def test_worst_slacks_in_both_orders():
    slow = {"setup_slack_ns": -3.2, "hold_slack_ns": 0.21}
    fast = {"setup_slack_ns": 2.2, "hold_slack_ns": 0.06}
    assert figures.worst_slacks({"slow": slow, "fast": fast}) == ((-3.2, "slow"), (0.06, "fast"))
    assert figures.worst_slacks({"slow": fast, "fast": slow}) == ((-3.2, "fast"), (0.06, "slow"))
    assert figures.worst_slacks({"fast": slow, "slow": fast}) == ((-3.2, "fast"), (0.06, "slow"))


# CPU

def test_children_cpu_known_answer():
    assert figures.children_cpu(case("times.txt")) == pytest.approx(1158.739 + 79.947)


@pytest.mark.parametrize("text", ["0m0.003s 0m0.000s\n", "0m0.003s 0m0.000s\n19m18.7s\n", ""])
def test_children_cpu_garbled(text):
    with pytest.raises(figures.FigureError):
        figures.children_cpu(text)


# The bench's lines

def test_figures_of_a_work_folder(tmp_path):
    lines, notes = figures.figures(work_folder(tmp_path), "669")
    assert lines[:3] == ["route_violations = 2", "setup_slack_ns = -3.203", "hold_slack_ns = 0.059"]
    assert "cpu_s = 1238.7" in lines
    assert "wall_s = 669" in lines
    assert notes == ["worst setup at the slow corner, worst hold at the fast corner"]


def test_figures_incomplete_constraints(tmp_path):
    work = work_folder(tmp_path)
    (work / "timing" / "check_fast.txt").write_text("Warning: There are 1 input ports missing set_input_delay.\n")
    with pytest.raises(figures.FigureError, match="incomplete"):
        figures.figures(work, "669")


@pytest.mark.parametrize("missing", ["timing/figures_fast.txt", "timing/check_slow.txt", "times.txt"])
def test_figures_missing_file(tmp_path, missing):
    work = work_folder(tmp_path)
    (work / missing).unlink()
    with pytest.raises(figures.FigureError, match="is missing"):
        figures.figures(work, "669")


def test_figures_missing_route_report(tmp_path):
    work = work_folder(tmp_path)
    (work / "reports" / DESIGN / "5_route_drc.rpt").unlink()
    with pytest.raises(figures.FigureError, match="is missing"):
        figures.figures(work, "669")
    assert figures.main([str(work), "669"]) == 1
