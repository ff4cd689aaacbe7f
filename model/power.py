"""The `power` bench: the whole IP on transistors in lock, a supply for each block, and the logic's own synthesis."""

import math
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import measure
from model.blocks import pump_trim, tune
from model.corner import (MMD_RELEASE_S, VCO_TARGET_HZ, BenchError, band_ports, band_sources, column,
                          run_bench, tank_route, trim_sources)

# child processes at once: ngspice runs, and the logic's tools beside them
CHILD_PROCESSES = 2

# one supply source a block, in the order printed
BLOCKS = ("vco", "div2", "qbuf0", "qbuf90", "qbuf180", "qbuf270", "mmd", "fcount", "pfd", "pump", "lf", "bias")
PHASES = ("0", "90", "180", "270")

# The free run ends just after the MMD's first divided edge. The reference is then placed
# on the second one and runs at 32 tank periods of the free-running VCO.
FREE_RUN_END_S = MMD_RELEASE_S + 4e-9
TANK_TIMING_FROM_S = MMD_RELEASE_S - 10e-9
PFD_RELEASE_AHEAD_S = 3e-9
# Two periods from about 32 ns. The VCO's tail gate filter is still settling there: this deck
# run for 17 periods at tt (extracted, vctrl 0.763 V) read the VCO 7.39 mW in the first period and
# 7.29 mW in the last, still falling by 0.004 mW a period, while the other blocks had settled
# within 0.01 mW, so the total errs high.
AVERAGED_PERIODS = 2
RUN_TAIL_S = 0.2e-9
STEP_S = 6e-12

TANK_CYCLES_PER_PERIOD = 32
COUNTER_CLOCKS_PER_PERIOD = 16

CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = f"{CELL_LIBRARY}/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = (f"{CELL_LIBRARY}/verilog/primitives.v", f"{CELL_LIBRARY}/verilog/sky130_fd_sc_hd.v")
DONT_USE = ("*probe*", "*lpflow*")
REFERENCE_PERIOD_NS = 10.0
SCK_PERIOD_NS = 100.0
INPUT_TRANSITION_NS = 0.05
# the analog inputs that the logic drives: a transmission gate or an inverter and its route
OUTPUT_LOAD_PF = 0.005


# measurements

def period_energies(t, power, edges):
    """Energy drawn in each whole period between consecutive edges, by the trapezoid rule."""
    t, power = measure._trace(t, power, "power")
    edges = measure._increasing(edges, "edges")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError(f"edges from {edges[0]:.4e} to {edges[-1]:.4e} s leave the record "
                         f"from {t[0]:.4e} to {t[-1]:.4e} s")
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (power[1:] + power[:-1]) * np.diff(t))))

    # exact trapezoid up to each edge, inside the sample interval that holds it
    index = np.clip(np.searchsorted(t, edges, side="right") - 1, 0, t.size - 2)
    at_edge = np.interp(edges, t, power)
    upto = cumulative[index] + 0.5 * (power[index] + at_edge) * (edges - t[index])
    return np.diff(upto)


def period_means(t, values, edges):
    """Mean of a trace over each whole period, and over all of them (power from a supply's draw)."""
    energies = period_energies(t, values, edges)
    edges = np.asarray(edges, dtype=float)
    return energies / np.diff(edges), float(energies.sum() / (edges[-1] - edges[0]))


def share_total(shares):
    """Sum of the blocks' shares; every share must be a finite number."""
    if not shares:
        raise ValueError("no shares to add")
    total = 0.0
    for name, value in shares.items():
        total += measure._finite_number(value, f"share {name}")
    return total


REPORT_HEADER = re.compile(r"^\s*Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$")
REPORT_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)%\s*$")


def report_power_total(text):
    """Internal, switching, leakage and total power (W) of OpenSTA's report_power.

    The three parts must add up to the total within the printed digits, which catches a
    garbled or cut line.
    """
    lines = text.splitlines()
    headers = [index for index, line in enumerate(lines) if REPORT_HEADER.match(line)]
    if len(headers) != 1:
        raise ValueError(f"expected one report_power table, found {len(headers)}")
    totals = [REPORT_TOTAL.match(line) for line in lines[headers[0]:]]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise ValueError(f"expected one Total line in the report_power table, found {len(totals)}")
    try:
        internal, switching, leakage, total, percent = (float(value) for value in totals[0].groups())
    except ValueError:
        raise ValueError(f"unreadable Total line: {totals[0].group(0)!r}") from None
    parts = (internal, switching, leakage, total)
    if not all(math.isfinite(value) and value >= 0 for value in parts) or percent != 100.0:
        raise ValueError(f"implausible Total line: {totals[0].group(0)!r}")
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise ValueError(f"the parts of the Total line do not add up: {totals[0].group(0)!r}")
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


ANNOTATION = re.compile(r"^\s*(vcd|unannotated)\s+(\d+)\s*$")


def annotation_counts(text):
    """Pins annotated from the VCD and pins left without, from report_activity_annotation."""
    counts = {}
    for line in text.splitlines():
        match = ANNOTATION.match(line)
        if match:
            if match.group(1) in counts:
                raise ValueError(f"report_activity_annotation lists '{match.group(1)}' twice")
            counts[match.group(1)] = int(match.group(2))
    if set(counts) != {"vcd", "unannotated"}:
        raise ValueError("no report_activity_annotation counts of vcd and unannotated pins")
    return counts["vcd"], counts["unannotated"]


LOGIC_SUMMARY = re.compile(
    r"^power_tb: lock at (\S+) us, window (\S+) to (\S+) us, (\d+) ratio changes, (\d+) losses of lock, "
    r"(\d+) unknown output samples, gate high (\S+) of the window$")


def logic_summary(text):
    """The logic testbench's summary line, which must show lock held with spread on."""
    errors = [line for line in text.splitlines() if line.startswith("ERROR")]
    if errors:
        raise ValueError(errors[0])
    matches = [LOGIC_SUMMARY.match(line) for line in text.splitlines()]
    matches = [match for match in matches if match]
    if len(matches) != 1:
        raise ValueError(f"expected one power_tb summary line, found {len(matches)}")
    lock, start, stop, changes, losses, unknown, gate = matches[0].groups()
    summary = {"lock_us": float(lock), "window_us": float(stop) - float(start), "ratio_changes": int(changes),
               "lock_losses": int(losses), "unknown_samples": int(unknown), "gate_duty": float(gate)}
    if summary["ratio_changes"] == 0:
        raise ValueError("the MMD ratio never changed in the window, so spread was off")
    if summary["lock_losses"] or summary["unknown_samples"]:
        raise ValueError(f"lock lost {summary['lock_losses']} times and {summary['unknown_samples']} unknown "
                         "output samples in the window")
    if not 0.0 < summary["gate_duty"] <= 1.0 or summary["window_us"] <= 0:
        raise ValueError(f"implausible window in the summary line: {matches[0].group(0)!r}")
    return summary


def printed_values(text, names):
    """Values that a deck printed as `name = number`, each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the deck printed {name} {len(found)} times")
        values[name] = measure._finite_number(found[0], name)
    return values


# transistors

def supply(block):
    return f"vdd_{block}"


def deck(corner, tuning, vlock, trim):
    vdd = corner.vdd
    half = vdd / 2
    saved = " ".join(f"i(v{supply(block)})" for block in BLOCKS)
    saved += " v(ref) v(div) v(tp) v(tn) v(tap90) v(q0) v(vctrl) v(ibias_vco) v(ibias_cml) v(ibias_cp)"
    tran_stop = FREE_RUN_END_S + (AVERAGED_PERIODS + 2) * 1.2 / (VCO_TARGET_HZ / TANK_CYCLES_PER_PERIOD)
    return (f"* whole IP on transistors in lock, a supply for each block\n"
            f".include {corner.header}\n"
            f".include {corner.netlist}\n"
            ".option method=trap\n"
            "* KLU takes about a tenth off the whole-IP deck; it holds no .noise, which KLU breaks\n"
            ".option klu\n"
            + "".join(f"v{supply(block)} {supply(block)} 0 {vdd}\n" for block in BLOCKS)
            + "* static outputs of the logic in lock, integer 16 with spread off\n"
            f"venable en 0 {vdd}\n"
            f"vsel1 sel1 0 0\nvsel0 sel0 0 {vdd}\n"
            + band_sources(tuning.code, vdd)
            + trim_sources(trim, vdd)
            + "vp3 p3 0 0\nvp2 p2 0 0\nvp1 p1 0 0\nvp0 p0 0 0\nvbypass bypass 0 0\n"
            f"xbias en ibias_vco ibias_cml ibias_cp vpre sel1 sel0 {supply('bias')} 0 bias\n"
            f"xcoil tp tn {supply('vco')} coil\n"
            f"xvco tp tn vctrl {band_ports()} ibias_vco {supply('vco')} 0 vco\n"
            f"xdiv tp tn ip in qp qn ibias_cml {supply('div2')} 0 div2\n"
            + tank_route()
            + "* phase buffers: ck0's tap clocks the MMD and ck90's the counter\n"
            f"xphase0 ip in ck0 tap0 ibias_cml {supply('qbuf0')} 0 qbuf\n"
            f"xphase90 qp qn ck90 tap90 ibias_cml {supply('qbuf90')} 0 qbuf\n"
            f"xphase180 in ip ck180 tap180 ibias_cml {supply('qbuf180')} 0 qbuf\n"
            f"xphase270 qn qp ck270 tap270 ibias_cml {supply('qbuf270')} 0 qbuf\n"
            "* serializer inputs\n"
            "cload0 ck0 0 50f\ncload90 ck90 0 50f\ncload180 ck180 0 50f\ncload270 ck270 0 50f\n"
            f"vrestart restart 0 pwl(0 {vdd} {MMD_RELEASE_S} {vdd} {MMD_RELEASE_S + 40e-12} 0)\n"
            f"xmmd tap0 p3 p2 p1 p0 bypass restart div {supply('mmd')} 0 mmd\n"
            "* route from the tap to the MMD, which brings its clock load to 17 fF\n"
            "cmmdroute tap0 0 7f\n"
            "* the logic's clock input: the MMD bench's 20 fF for it and the PFD, kept whole beside the PFD\n"
            "clogicclock div 0 20f\n"
            "* counter, cleared and then counting, as for 256 of each window's reference cycles in lock\n"
            f"vclear clear 0 pulse(0 {vdd} 1n 100p 100p 8n 1)\n"
            f"vgate gatesource 0 pulse(0 {vdd} 12n 50p 50p 1 2)\n"
            "rgate gatesource gate 200\n"
            f"xcount tap90 gate clear {' '.join(f'q{bit}' for bit in reversed(range(14)))} {supply('fcount')} 0 fcount\n"
            "* route from the tap to the counter, as long as the MMD's\n"
            "ccountroute tap90 0 7f\n"
            "* logic inputs on the count\n"
            + "".join(f"cq{bit} q{bit} 0 2f\n" for bit in range(14))
            + "* The reference and the PFD reset wait for the free run, which times the divider.\n"
            f"vreference refsource 0 pulse(0 {vdd} 1 40p 40p 1 2)\n"
            "rreference refsource ref 50\n"
            f"vreset reset 0 pulse({vdd} 0 1 40p 40p 1 2)\n"
            "vpreset pre_en 0 0\n"
            f"xpfd ref div reset up upb dn dnb {supply('pfd')} 0 pfd\n"
            f"xpump up upb dn dnb trim3 trim2 trim1 trim0 ibias_cp vcp en {supply('pump')} 0 pump\n"
            f"xfilter vcp vzero vctrl vpre pre_en {supply('lf')} 0 lf\n"
            "* the filter starts at the lock voltage, with the bias block's preset buffer on its vpre pin\n"
            f".ic v(vcp)={vlock:.6f} v(vzero)={vlock:.6f} v(vctrl)={vlock:.6f}\n"
            "* start-up kick into the tank\n"
            "ikick tp 0 pulse(0 2m 10p 10p 10p 100p 1)\n"
            ".control\n"
            f"save {saved}\n"
            f"stop when time = {FREE_RUN_END_S:.6e}\n"
            f"tran {STEP_S:.3e} {tran_stop:.6e} 0 {STEP_S:.3e}\n"
            f"let reached = time[length(time) - 1] ge {FREE_RUN_END_S * (1 - 1e-9):.9e}\n"
            "if not reached\n"
            "  echo \"Error: the free run stopped short of its end\"\n"
            "  quit 1\n"
            "end\n"
            "let vd = v(tp) - v(tn)\n"
            "let div_first = 0\nlet tank_first = 0\nlet tank_last = 0\n"
            f"meas tran div_first when v(div)={half:.6f} rise=1 td={MMD_RELEASE_S:.6e}\n"
            f"meas tran tank_first when vd=0 rise=1 td={TANK_TIMING_FROM_S:.6e}\n"
            f"meas tran tank_last when vd=0 rise={TANK_CYCLES_PER_PERIOD + 1} td={TANK_TIMING_FROM_S:.6e}\n"
            f"let ran = (div_first gt {MMD_RELEASE_S:.6e}) and (tank_first gt {TANK_TIMING_FROM_S:.6e}) "
            "and (tank_last gt tank_first)\n"
            "if not ran\n"
            "  echo \"Error: no divided edge or no 32 tank periods in the free run\"\n"
            "  quit 1\n"
            "end\n"
            "* reference on the second divided edge, at the free-running divided period\n"
            "let period = tank_last - tank_first\n"
            "let first_reference = div_first + period\n"
            "let delay = first_reference - 20p\n"
            "let width = period / 2 - 40p\n"
            f"alter @vreference[pulse] = [ 0 {vdd} $&delay 40p 40p $&width $&period ]\n"
            f"let release = first_reference - {PFD_RELEASE_AHEAD_S:.3e}\n"
            f"alter @vreset[pulse] = [ {vdd} 0 $&release 40p 40p 1 2 ]\n"
            f"let run_end = first_reference + {AVERAGED_PERIODS} * period + {RUN_TAIL_S:.3e}\n"
            "set run_end = \"$&run_end\"\n"
            "delete all\n"
            "stop when time = $run_end\n"
            "resume\n"
            "let reached = time[length(time) - 1] ge $run_end * (1 - 1e-9)\n"
            "if not reached\n"
            "  echo \"Error: the run stopped short of $run_end s\"\n"
            "  quit 1\n"
            "end\n"
            "echo \"reference_period_s = $&period\"\n"
            "echo \"first_reference_s = $&first_reference\"\n"
            f"wrdata power.txt {saved}\n"
            ".endc\n.end\n")


def transistor_run(corner, tuning):
    vlock = tuning.voltage_for(VCO_TARGET_HZ)
    trim = pump_trim(tuning)
    text = corner.run("power", deck(corner, tuning, vlock, trim))
    printed = printed_values(text, ("reference_period_s", "first_reference_s"))
    waves = corner.waves("power.txt")
    t = waves["time"]
    vdd = corner.vdd

    start = float(column(waves, "vctrl")[0])
    if abs(start - vlock) > 5e-3:
        raise BenchError(f"the run started with vctrl at {start:.3f} V instead of {vlock:.3f} V "
                         "(the operating point did not converge, so the initial conditions were not applied)")

    references = measure.crossings(t, column(waves, "ref"), vdd / 2)
    references = references[references > printed["first_reference_s"] - 1e-9][:AVERAGED_PERIODS + 1]
    if references.size < AVERAGED_PERIODS + 1:
        raise BenchError(f"the run holds {references.size} reference edges of {AVERAGED_PERIODS + 1}")

    shares, changes = {}, {}
    for block in BLOCKS:
        name = f"i(v{supply(block)})"
        if name not in waves:
            raise BenchError(f"no column {name} in the written waveforms")
        drawn = -vdd * waves[name]
        periods, mean = period_means(t, drawn, references)
        shares[block] = mean * 1e3
        changes[block] = (periods[-1] - periods[-2]) * 1e3

    # lock: a divided edge on every reference edge, and 32 tank periods in every divided period
    dividers = measure.crossings(t, column(waves, "div"), vdd / 2)
    phase = np.array([dividers[np.argmin(abs(dividers - edge))] - edge for edge in references])
    window = (t >= references[0] - 0.5e-9) & (t <= references[-1] + RUN_TAIL_S)
    tank = column(waves, "tp") - column(waves, "tn")
    counts = measure.edges_per_period(t[window], tank[window], column(waves, "div")[window], 0.0, vdd / 2)
    counts = counts[:AVERAGED_PERIODS]
    count_errors = int(np.count_nonzero(counts != TANK_CYCLES_PER_PERIOD)) + AVERAGED_PERIODS - counts.size

    # The counter's first stage toggles at half its clock. Its edges can sit within a
    # picosecond of a reference edge, so the counts are taken over the whole window.
    def inside(name):
        edges = measure.crossings(t, column(waves, name), vdd / 2)
        return np.count_nonzero((edges >= references[0]) & (edges < references[-1]))

    clocks, toggles = inside("tap90"), inside("q0")
    counter_errors = (int(abs(clocks - COUNTER_CLOCKS_PER_PERIOD * AVERAGED_PERIODS) > 1)
                      + int(abs(2 * toggles - clocks) > 2))

    # settling between the two averaged periods
    swings = np.array([np.ptp(tank[(t >= a) & (t <= b)]) / 2 for a, b in zip(references[:-1], references[1:])])
    bias_change = max(abs(np.diff(period_means(t, column(waves, name), references)[0])[-1])
                      for name in ("ibias_vco", "ibias_cml", "ibias_cp"))
    return {
        "shares": shares,
        "changes": changes,
        "band": tuning.code,
        "trim": trim,
        "vlock": vlock,
        "reference_mhz": 1e-6 / printed["reference_period_s"],
        "vco_ghz": TANK_CYCLES_PER_PERIOD / printed["reference_period_s"] / 1e9,
        "phase_ps": phase * 1e12,
        "count_errors": count_errors,
        "counter_errors": counter_errors,
        "swings": swings,
        "bias_change_v": bias_change,
        "simulated_ns": float(t[-1]) * 1e9,
    }


# logic

def pdk_path(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is unset, so the cell library cannot be found")
    path = Path(root) / relative
    if not path.is_file():
        raise BenchError(f"missing {path}")
    return path


def synthesis_script(root, liberty, netlist):
    sources = " ".join(str(path) for path in sorted((root / "rtl").glob("*.sv")))
    if not sources:
        raise BenchError(f"no SystemVerilog in {root / 'rtl'}")
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    return (f"read_liberty -lib {liberty}\n"
            f"read_slang {sources} --top sscg_ctrl\n"
            "hierarchy -check -top sscg_ctrl\n"
            "synth -top sscg_ctrl -flatten\n"
            f"dfflibmap -liberty {liberty} {dont_use}\n"
            f"abc -liberty {liberty} {dont_use}\n"
            "opt_clean -purge\n"
            "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO\n"
            "setundef -zero\n"
            "splitnets\n"
            "opt_clean -purge\n"
            "insbuf -buf sky130_fd_sc_hd__buf_2 A X\n"
            "check -assert\n"
            f"stat -liberty {liberty}\n"
            f"write_verilog -noattr -noexpr -nohex -nodec {netlist}\n")


def power_script(liberty, netlist, vcd):
    return (f"read_liberty {liberty}\n"
            f"read_verilog {netlist}\n"
            "link_design sscg_ctrl\n"
            f"create_clock -name ref -period {REFERENCE_PERIOD_NS} [get_ports clk_ref_i]\n"
            f"create_clock -name div -period {REFERENCE_PERIOD_NS} [get_ports clk_div_i]\n"
            f"create_clock -name sck -period {SCK_PERIOD_NS} [get_ports sck_i]\n"
            "set_clock_groups -asynchronous -group ref -group div -group sck\n"
            f"set_input_transition {INPUT_TRANSITION_NS} [all_inputs]\n"
            f"set_load {OUTPUT_LOAD_PF} [all_outputs]\n"
            "# the library's default wire load, which OpenSTA applies only when asked\n"
            "set_wire_load_model -name Small\n"
            f"read_vcd -scope power_tb/dut {vcd}\n"
            "report_activity_annotation\n"
            "report_power -digits 6\n")


def run_tool(corner, name, command, folder):
    log = folder / f"{name}.log"
    code = corner.execute(name, command, log, folder)
    text = log.read_text(errors="replace")
    if code != 0:
        raise BenchError(f"{name} failed (exit {code}); see {log}")
    return text


def logic_power(corner):
    folder = corner.folder / "logic"
    folder.mkdir(exist_ok=True)
    liberty = pdk_path(LIBERTY)
    netlist = folder / "sscg_ctrl.v"
    vcd = folder / "activity.vcd"
    for stale in (netlist, vcd):
        stale.unlink(missing_ok=True)

    (folder / "synth.ys").write_text(synthesis_script(corner.root, liberty, netlist))
    run_tool(corner, "yosys", ["yosys", "-s", "synth.ys"], folder)
    if not netlist.is_file():
        raise BenchError(f"yosys wrote no {netlist}")
    mapped = netlist.read_text()
    if re.search(r"^\s*\\?\$_", mapped, flags=re.MULTILINE) or "sky130_fd_sc_hd__" not in mapped:
        raise BenchError(f"{netlist} holds cells that are not the library's")

    sources = [str(netlist)] + [str(pdk_path(model)) for model in CELL_MODELS]
    sources += [str(corner.root / "tb" / "sscg_env.sv"), str(corner.root / "model" / "power_tb.sv")]
    run_tool(corner, "iverilog", ["iverilog", "-g2012", "-Wno-timescale", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1",
                                  "-s", "power_tb", "-o", "power_tb.vvp"] + sources, folder)
    text = run_tool(corner, "vvp", ["vvp", "-n", "power_tb.vvp", f"+vcd={vcd}"], folder)
    try:
        summary = logic_summary(text)
    except ValueError as error:
        raise BenchError(f"logic testbench: {error}") from None
    if not vcd.is_file():
        raise BenchError(f"the logic testbench wrote no {vcd}")

    (folder / "power.tcl").write_text(power_script(liberty, netlist, vcd))
    text = run_tool(corner, "sta", ["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], folder)
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    if errors:
        raise BenchError(f"OpenSTA reported '{errors[0]}'")
    try:
        annotated, unannotated = annotation_counts(text)
        report = report_power_total(text)
    except ValueError as error:
        raise BenchError(f"OpenSTA: {error}") from None
    if annotated == 0 or unannotated:
        raise BenchError(f"{unannotated} pins have no activity from the VCD ({annotated} have)")
    return dict(summary, annotated=annotated, **report)


# bench

def print_results(analog, logic):
    shares = dict(analog["shares"])
    shares["logic"] = logic["total"] * 1e3
    total = share_total(shares)

    print(f"total_mw = {total:.3f}")
    print(f"vco_mw = {shares['vco']:.4f}")
    print(f"div2_mw = {shares['div2']:.4f}")
    print(f"qbuf_mw = {share_total({phase: shares['qbuf' + phase] for phase in PHASES}):.4f}")
    for block in BLOCKS[2:]:
        print(f"{block}_mw = {shares[block]:.4f}")
    print(f"logic_mw = {shares['logic']:.4f}")
    print("logic_mw: synthesised netlist of sscg_ctrl, no clock tree (clock nets driven from the ports are not "
          "charged), the library's Small wire load, OpenSTA report_power at tt with the activity of "
          f"{logic['window_us']:.2f} us in lock with spread on from a gate-level Icarus run; internal "
          f"{logic['internal'] * 1e3:.3f}, switching {logic['switching'] * 1e3:.3f}, leakage "
          f"{logic['leakage'] * 1e3:.5f} mW", file=sys.stderr)

    print(f"band_code = {analog['band']}")
    print(f"trim_code = {analog['trim']}")
    print(f"vlock_fit_v = {analog['vlock']:.4f}")
    print(f"reference_mhz = {analog['reference_mhz']:.4f}")
    print(f"vco_ghz = {analog['vco_ghz']:.4f}")
    print(f"lock_phase_ps = {np.max(np.abs(analog['phase_ps'])):.2f}")
    print(f"count_errors = {analog['count_errors']}")
    print(f"counter_errors = {analog['counter_errors']}")
    print(f"analog_change_mw = {share_total(analog['changes']):.4f}")
    print(f"vco_swing_v = {analog['swings'][-1]:.4f}")
    print(f"vco_swing_change_mv = {(analog['swings'][-1] - analog['swings'][-2]) * 1e3:.3f}")
    print(f"bias_line_change_mv = {analog['bias_change_v'] * 1e3:.4f}")
    print(f"simulated_ns = {analog['simulated_ns']:.2f}")
    for block in BLOCKS + ("logic",):
        change = f", second period less first {analog['changes'][block]:+.4f} mW" if block in BLOCKS else ""
        print(f"{block}: {shares[block]:.4f} mW, {100 * shares[block] / total:.1f} % of the total{change}",
              file=sys.stderr)
    print("divided edge less reference edge: " + " ".join(f"{value:.2f}" for value in analog["phase_ps"]) + " ps",
          file=sys.stderr)

    print(f"logic_lock_us = {logic['lock_us']:.3f}")
    print(f"logic_window_us = {logic['window_us']:.3f}")
    print(f"count_gate_duty = {logic['gate_duty']:.4f}")
    print(f"logic_annotated_pins = {logic['annotated']}")


def run(corner):
    corner.slots = threading.Semaphore(CHILD_PROCESSES)
    with ThreadPoolExecutor(max_workers=2) as pool:
        logic = pool.submit(logic_power, corner)
        analog = transistor_run(corner, tune(corner, VCO_TARGET_HZ))
        print_results(analog, logic.result())


def report(corner):
    cpu = dict(corner.cpu)
    tuning = sum(seconds for name, seconds in cpu.items() if name.startswith("vco_band"))
    logic_cpu = sum(cpu.get(name, 0.0) for name in ("yosys", "iverilog", "vvp", "sta"))
    print(f"cpu_tune_s = {tuning:.1f}")
    if "power" in cpu:
        print(f"cpu_transistors_s = {cpu['power']:.1f}")
    print(f"cpu_logic_s = {logic_cpu:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")


def main(argv):
    return run_bench(argv, "power", "model.power", run, report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
