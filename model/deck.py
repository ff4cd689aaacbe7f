"""The loop model in ngspice: Verilog-A VCO, XSPICE divider and PFD, fitted pump, filter, logic through d_cosim."""

import subprocess
from dataclasses import dataclass

import numpy as np

from model import measure
from model.corner import BAND_BITS, REFERENCE_HZ, VCO_TARGET_HZ, BenchError, column
from model.fit import BAND_VOLTAGES, PUMP_VOLTAGES

# stated delays of the model's logic
DIVIDER_DELAY_S = 30e-12
BRIDGE_DELAY_S = 1e-12
PUMP_EDGE_S = 20e-12

# The adc bridge finds the VCO's crossings on time points. The oscillator bounds each step so
# that a point lands 0.25 ps past every crossing (model/vco.va), where a fixed 10 ps step put
# the edges up to 10 ps late. The long lock and spread runs, read every SAMPLE_S, take steps up
# to just past the half period of 3.2 GHz; the short runs that are compared with the
# transistors' keep every point, and their vctrl between the pump's pulses, at 10 ps.
MAX_STEP_S = 10e-12
SAMPLED_MAX_STEP_S = 160e-12
SAMPLE_S = 1e-9
PLACE_ATTEMPTS = 6
PLACE_TOLERANCE_S = 1e-12
PRESET_SWITCH_OHM = 200
# vctrl this close to a rail ends a run through the control logic
RAIL_MARGIN_V = 0.2
REFERENCE_EDGE_S = 20e-12

SPREAD_SOURCES = ("rtl/triangle.sv", "rtl/mash111.sv", "rtl/spread.sv")
CONTROL_SOURCES = ("rtl/synchronizer.sv", "rtl/reset_sync.sv", "rtl/ref_domain.sv", "rtl/band_search.sv",
                   "rtl/pump_trim.sv", "rtl/lock_detect.sv", "rtl/sequencer.sv", "rtl/regs.sv") + SPREAD_SOURCES + (
                   "rtl/sscg_ctrl.sv",)
LOGIC_SOURCES = ("model/cosim/model_logic.sv",) + SPREAD_SOURCES
CTRL_SOURCES = ("model/cosim/model_ctrl.sv",) + CONTROL_SOURCES


def build(corner):
    """Compile the oscillator and the logic models into the corner's folder, fresh for every run.

    Both logic models run as Verilator libraries, because ngspice calls an Icarus d_cosim on
    every time step, which doubled the cost of a spread run. The control logic is also built
    as an Icarus image, so that a lock run can be repeated on it (Setup.control_simulator).
    """
    folder = corner.folder
    osdi = folder / "vco_model.osdi"
    osdi.unlink(missing_ok=True)
    compile_step(["openvaf", str(corner.root / "model/vco.va"), "-o", str(osdi)], folder)
    if not osdi.is_file() or osdi.stat().st_size == 0:
        raise BenchError(f"openvaf wrote no {osdi}")

    verilate(corner, "model_logic", LOGIC_SOURCES)
    build_control(corner)


def build_control(corner):
    """The control logic as model_ctrl.so (Verilator) and model_ctrl.vvp (Icarus)."""
    verilate(corner, "model_ctrl", CTRL_SOURCES)
    image = corner.folder / "model_ctrl.vvp"
    image.unlink(missing_ok=True)
    compile_step(["iverilog", "-g2012", "-Wno-timescale", "-s", "model_ctrl", "-o", str(image)]
                 + [str(corner.root / source) for source in CTRL_SOURCES], corner.folder)
    if not image.is_file() or image.stat().st_size == 0:
        raise BenchError(f"iverilog wrote no {image}")


def verilate(corner, top, sources):
    """Build <top>.so in the corner's folder with ngspice's vlnggen."""
    library = corner.folder / f"{top}.so"
    scratch = corner.folder / f"{top}_build"
    library.unlink(missing_ok=True)
    scratch.mkdir(exist_ok=True)
    built = scratch / ".so"
    built.unlink(missing_ok=True)
    compile_step(["ngspice", "vlnggen", "--", "--top-module", top, "--build-jobs", "1"]
                 + [str(corner.root / source) for source in sources], scratch)
    # vlnggen names its library after the first .v file, and we give it none, so it writes
    # ".so"; it also returns 0 on failure, so we check for the file
    if not built.is_file() or built.stat().st_size == 0:
        raise BenchError(f"vlnggen built no library for {top} (see {scratch})")
    built.rename(library)


def compile_step(command, where):
    result = subprocess.run(command, cwd=where, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (where / f"{command[0]}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed: {(result.stderr or result.stdout).strip()[-400:]}")


@dataclass
class Setup:
    """One model run: fixed codes, the band table's shift and the times of its events.

    The MMD restarts at restart_s, the PFD is held in reset until pfd_release_s, and the
    preset switches tie the filter to preset_v until preset_release_s. With control set,
    sscg_ctrl sets all of these from its reset, which is released at restart_s, and band
    and trim are unused. With stop_at_lock, such a run ends lock_hold_s after sscg_ctrl
    flags lock, even past stop_s; if the flag falls within that time, it goes on to stop_s.
    """

    band: int
    trim: int
    preset_v: float
    restart_s: float
    pfd_release_s: float
    preset_release_s: float
    first_reference_s: float
    stop_s: float
    spread_on_s: float = None
    shift_hz: float = 0.0
    control: bool = False
    control_simulator: str = "verilator"
    stop_at_lock: bool = False
    lock_hold_s: float = 0.0


def band_levels(code, vdd):
    return "".join(f"vband{bit} band{bit} 0 {vdd if bit < code else 0}\n" for bit in range(BAND_BITS))


def vco_model_card(blocks, shift_hz):
    values = [f"fcarrier={VCO_TARGET_HZ:.6e}", f"shift={shift_hz:.6e}",
              f"lag_share={blocks.lag.share:.6f}", f"lag_tau={blocks.lag.tau_s:.6e}"]
    for code in range(BAND_BITS + 1):
        for v, f in zip(BAND_VOLTAGES, blocks.bands.frequencies[code]):
            values.append(f"f{round(v * 100):03d}_{code}={f + blocks.bands.shift_hz:.9e}")
    lines, line = [], ".model vcomodel vco_model"
    for value in values:
        if len(line) > 100:
            lines.append(line)
            line = "+"
        line += " " + value
    lines.append(line)
    return "\n".join(lines) + "\n"


def linear(values, variable):
    """Straight line through the pump currents over the vcp points, as a B-source term.

    A quadratic through the same points doubled the cost of the whole run and moved no
    current by more than 1 %.
    """
    slope, offset = np.polyfit(PUMP_VOLTAGES, values, 1)
    return f"({offset:.6e}+{slope:.6e}*{variable})"


def pump_expression(blocks, trim):
    pump = blocks.pump
    return (f"v(upa)*{linear(pump.up[trim], 'v(vcp)')} + v(dna)*{linear(pump.down[trim], 'v(vcp)')}"
            f" + {linear(pump.idle[trim], 'v(vcp)')}")


def fixed_logic(blocks, setup, vdd):
    """Band, trim and preset held, the MMD and spread logic through d_cosim."""
    spread_on = "0" if setup.spread_on_s is None else (
        f"pwl(0 0 {setup.spread_on_s:.6e} 0 {setup.spread_on_s + 1e-10:.6e} {vdd})")
    logic_release = max(setup.restart_s - 5e-9, 1e-9)

    def falling(name, at, high=vdd):
        return f"v{name} {name} 0 pwl(0 {high} {at:.6e} {high} {at + 1e-11:.6e} 0)\n"

    return ("* bands, trim and preset held\n"
            + band_levels(setup.band, vdd)
            + f"bpump 0 vcp i = {pump_expression(blocks, setup.trim)}\n"
            f"vpre vpre 0 {setup.preset_v:.6f}\n"
            + falling("presetgate", setup.preset_release_s, 1)
            + falling("restart", setup.restart_s)
            + f"vlogicreset logicreset 0 pwl(0 0 {logic_release:.6e} 0 {logic_release + 1e-11:.6e} {vdd})\n"
            f"vspread spreadon 0 {spread_on}\n"
            "vfraction fractionon 0 0\n"
            + falling("pfdhold", setup.pfd_release_s)
            + "acontrols [restart logicreset spreadon fractionon pfdhold] "
            "[restartd resetd spreadd fractiond pfdholdd] controlbridge\n"
            "* MMD and spread logic, delayed by the measured MMD delay\n"
            "alogic [ckd restartd resetd spreadd fractiond] [divd bypassd] logicmodel\n"
            f".model logicmodel d_cosim simulation=\"./model_logic.so\" delay={blocks.mmd_delay_s:.4e}\n")


def control_logic(blocks, setup, vdd):
    """sscg_ctrl with the MMD and counter through d_cosim, from its reset values."""
    bands = " ".join(f"band{bit}d" for bit in reversed(range(BAND_BITS)))
    # preset taps of the bias block: 11, 17 and 23 of 36 equal units across vdd
    low, middle, high = (vdd * units / 36 for units in (11, 17, 23))
    return ("* control logic from reset\n"
            f"vlogicreset logicreset 0 pwl(0 0 {setup.restart_s:.6e} 0 {setup.restart_s + 1e-11:.6e} {vdd})\n"
            "acontrols [logicreset] [resetd] controlbridge\n"
            f"bbandcode bandcode 0 v = ({'+'.join(f'v(band{bit})' for bit in range(BAND_BITS))})/{vdd}\n"
            "btrimcode trimcode 0 v = 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)\n"
            f"alogic [ckd refd resetd] [divd pfdholdd preend presel1d presel0d trim3d trim2d trim1d trim0d {bands} "
            "lockd calfaild noclockd] ctrlmodel\n"
            f".model ctrlmodel d_cosim {control_image(setup)} delay={blocks.mmd_delay_s:.4e}\n"
            f"abands [{bands}] [{' '.join(f'band{bit}' for bit in reversed(range(BAND_BITS)))}] bandbridge\n"
            f".model bandbridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p\n"
            "acodes [preend presel1d presel0d trim3d trim2d trim1d trim0d lockd calfaild noclockd] "
            "[presetgate sel1 sel0 trim3 trim2 trim1 trim0 lock calfail noclock] codebridge\n"
            ".model codebridge dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p\n"
            + "".join(f"r{name} {name} 0 1meg\n" for name in
                      ("presetgate", "sel1", "sel0", "trim3", "trim2", "trim1", "trim0", "lock", "calfail", "noclock"))
            + "* preset buffer of the bias block as its taps behind 700 ohm, 300 ns into the filter\n"
            f"bpretap pretap 0 v = v(sel0) > 0.5 ? {middle:.6f} : (v(sel1) > 0.5 ? {high:.6f} : {low:.6f})\n"
            "rpre pretap vpre 700\n"
            f"bpump 0 vcp i = {trim_pump_expression(blocks)}\n")


def control_image(setup):
    """The control logic as the Verilator library or the Icarus image, both made by build."""
    if setup.control_simulator == "verilator":
        return 'simulation="./model_ctrl.so"'
    if setup.control_simulator == "icarus":
        return 'simulation="ivlng" sim_args=["model_ctrl.vvp"]'
    raise BenchError(f"no control logic image for simulator '{setup.control_simulator}'")


def trim_pump_expression(blocks):
    """Pump currents as planes in trim code and vcp, for runs where the logic sets the trim."""
    pump = blocks.pump
    code = "(8*v(trim3)+4*v(trim2)+2*v(trim1)+v(trim0))"
    terms = []
    for name, table in (("upa", pump.up), ("dna", pump.down), (None, pump.idle)):
        a, b, c, d = plane_fit(table)
        term = f"({a:.6e}+{b:.6e}*{code}+{c:.6e}*v(vcp)+{d:.6e}*{code}*v(vcp))"
        terms.append(f"v({name})*{term}" if name else term)
    return " + ".join(terms)


def plane_fit(table):
    trims, volts = np.meshgrid(np.arange(table.shape[0]), PUMP_VOLTAGES, indexing="ij")
    design = np.column_stack([np.ones(trims.size), trims.ravel(), volts.ravel(), (trims * volts).ravel()])
    coefficients, *_ = np.linalg.lstsq(design, table.ravel(), rcond=None)
    return coefficients


def plane_residual(table):
    """Largest departure of the measured currents from their plane, as a share of the largest current."""
    a, b, c, d = plane_fit(table)
    trims, volts = np.meshgrid(np.arange(table.shape[0]), PUMP_VOLTAGES, indexing="ij")
    fitted = a + b * trims + c * volts + d * trims * volts
    return float(np.max(np.abs(fitted - table)) / max(np.max(np.abs(table)), 1e-12))


def deck(corner, blocks, setup, label, sampled=True):
    vdd = corner.vdd
    values = blocks.filter
    and_delay = max(blocks.pfd_reset_s - 2 * BRIDGE_DELAY_S, BRIDGE_DELAY_S)
    half_period = 0.5 / REFERENCE_HZ - REFERENCE_EDGE_S
    logic = control_logic(blocks, setup, vdd) if setup.control else fixed_logic(blocks, setup, vdd)
    saved = " v(diva) v(ref)" if not sampled else (" v(lock) v(calfail) v(bandcode) v(trimcode)" if setup.control else "")

    # sampled runs keep only points every SAMPLE_S, interpolated, which the phase needs
    options = "method=trap interp" if sampled else "method=trap"
    return (f"* loop model, {label}\n"
            f".option {options}\n"
            f"vreference ref 0 pulse(0 {vdd} {setup.first_reference_s:.6e} {REFERENCE_EDGE_S} {REFERENCE_EDGE_S} "
            f"{half_period:.6e} {1 / REFERENCE_HZ:.6e})\n"
            "* oscillator\n"
            f"nvco vctrl {' '.join(f'band{bit}' for bit in range(BAND_BITS))} x y out vcomodel\n"
            + vco_model_card(blocks, setup.shift_hz)
            + "rx x 0 1g\nry y 0 1g\n"
            "* analog to logic\n"
            "aclock [out] [vcod] vcobridge\n"
            f".model vcobridge adc_bridge in_low=0 in_high=0 rise_delay={BRIDGE_DELAY_S} fall_delay={BRIDGE_DELAY_S}\n"
            "areference [ref] [refd] controlbridge\n"
            f".model controlbridge adc_bridge in_low={vdd / 2} in_high={vdd / 2} "
            f"rise_delay={BRIDGE_DELAY_S} fall_delay={BRIDGE_DELAY_S}\n"
            "* divide-by-2\n"
            "ahalf high vcod low low ckd ckbd halfmodel\n"
            f".model halfmodel d_tff clk_delay={DIVIDER_DELAY_S} set_delay={BRIDGE_DELAY_S} reset_delay={BRIDGE_DELAY_S}\n"
            "ahigh high highmodel\n.model highmodel d_pullup\n"
            "alow low lowmodel\n.model lowmodel d_pulldown\n"
            + logic
            + "* PFD with the measured clock-to-output and reset delays\n"
            "aup high refd low pfdreset upd upbd pfdflop\n"
            "adown high divd low pfdreset dnd dnbd pfdflop\n"
            f".model pfdflop d_dff clk_delay={blocks.pfd_clock_s:.4e} set_delay={BRIDGE_DELAY_S} "
            f"reset_delay={BRIDGE_DELAY_S}\n"
            "aboth [upd dnd] bothd andmodel\n"
            f".model andmodel d_and rise_delay={and_delay:.4e} fall_delay={BRIDGE_DELAY_S}\n"
            "areset [bothd pfdholdd] pfdreset ormodel\n"
            f".model ormodel d_or rise_delay={BRIDGE_DELAY_S} fall_delay={BRIDGE_DELAY_S}\n"
            "apumpbridge [upd dnd divd] [upa dna diva] pumpbridge\n"
            f".model pumpbridge dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise={PUMP_EDGE_S} t_fall={PUMP_EDGE_S}\n"
            "rupa upa 0 1meg\nrdna dna 0 1meg\nrdiva diva 0 1meg\n"
            "* filter with its measured values\n"
            f"r1 vcp vzero {values['r1']:.6e}\nc1 vzero 0 {values['c1']:.6e}\n"
            f"c2 vcp 0 {values['c2']:.6e}\n"
            f"r3 vcp vctrl {values['r3']:.6e}\nc3 vctrl 0 {values['c3']:.6e}\n"
            "* preset switches\n"
            "spre1 vcp vpre presetgate 0 presetswitch\n"
            "spre2 vzero vpre presetgate 0 presetswitch\n"
            "spre3 vctrl vpre presetgate 0 presetswitch\n"
            f".model presetswitch sw vt=0.5 vh=0.1 ron={PRESET_SWITCH_OHM} roff=1e12\n"
            f".ic v(x)=1 v(y)=0 v(vcp)={setup.preset_v:.6f} v(vzero)={setup.preset_v:.6f} "
            f"v(vctrl)={setup.preset_v:.6f}\n"
            ".control\n"
            "set num_threads=1\n"
            "pre_osdi vco_model.osdi\n"
            f"save x y vctrl vcp diva ref lock calfail{' bandcode trimcode' if setup.control else ''}\n"
            + rail_stops(setup, vdd)
            + f"tran {SAMPLE_S} {run_length(setup):.6e} 0 {SAMPLED_MAX_STEP_S if sampled else MAX_STEP_S}\n"
            + lock_hold(setup, vdd)
            + f"wrdata {label}.txt v(x) v(y) v(vctrl) v(vcp){saved}\n"
            ".endc\n.end\n")


def holds_lock(setup):
    return setup.control and setup.stop_at_lock


def run_length(setup):
    """The transient's end: a flag just before stop_s still gets its whole hold."""
    return setup.stop_s + (setup.lock_hold_s if holds_lock(setup) else 0.0)


def rail_stops(setup, vdd, at_lock=True):
    """A run through the control logic stops once vctrl reaches a rail: that loop can no longer lock.
    With stop_at_lock (and at_lock) it also stops when the lock flag rises, and at stop_s."""
    if not setup.control:
        return ""
    flag = (f"stop when v(lock) > 0.5\nstop when time > {setup.stop_s:.6e}\n"
            if holds_lock(setup) and at_lock else "")
    return f"stop when v(vctrl) < {RAIL_MARGIN_V}\nstop when v(vctrl) > {vdd - RAIL_MARGIN_V}\n" + flag


def lock_hold(setup, vdd):
    """After a stop at the lock flag, the run goes on for lock_hold_s with the rail stops, and
    stops early if the flag falls. A run whose flag fell goes on to stop_s.

    ngspice pauses the transient at a stop; `delete all` clears the stops and `resume` goes on
    from the same state. With interpolated output a stop on an equal time must meet a sample
    exactly, so each stop is on the first sample after its time.
    """
    if not holds_lock(setup):
        return ""
    rails = rail_stops(setup, vdd, at_lock=False).splitlines()
    # the control language reads < and > as redirections, so it compares with lt and gt
    last = "[length(time) - 1]"
    within = f"(v(vctrl){last} gt {RAIL_MARGIN_V}) and (v(vctrl){last} lt {vdd - RAIL_MARGIN_V})"
    return (f"let flagged = (v(lock){last} gt 0.5) and {within}\n"
            "if flagged\n"
            f"  let hold_end = time{last} + {setup.lock_hold_s:.4e}\n"
            "  set hold_end = \"$&hold_end\"\n"
            "  delete all\n"
            + "".join(f"  {line}\n" for line in rails)
            + "  stop when time > $hold_end\n"
            "  stop when v(lock) < 0.5\n"
            "  resume\n"
            f"  let fell = (v(lock){last} lt 0.5) and {within}\n"
            "  if fell\n"
            "    delete all\n"
            + "".join(f"    {line}\n" for line in rails)
            + f"    stop when time > {setup.stop_s:.6e}\n"
            "    resume\n"
            "  end\n"
            "end\n")


def railed(waves, vdd):
    vctrl = column(waves, "vctrl")
    return bool(vctrl.size) and not RAIL_MARGIN_V < vctrl[-1] < vdd - RAIL_MARGIN_V


def run(corner, blocks, setup, label):
    """Run one model deck; return its samples (every SAMPLE_S) as arrays."""
    corner.run(label, deck(corner, blocks, setup, label))
    waves = read_waves(corner, f"{label}.txt")
    t = waves["time"]
    if t.size < 10:
        raise BenchError(f"the model run {label} wrote only {t.size} samples")
    full = t[-1] >= setup.stop_s * 0.999
    rail = setup.control and railed(waves, corner.vdd)
    flag_s = fell_s = None
    if setup.control:
        high = column(waves, "lock") > 0.5
        if np.any(high):
            first = int(np.argmax(high))
            flag_s = float(t[first])
            low = np.flatnonzero(~high[first:])
            fell_s = float(t[first + low[0]]) if low.size else None
    if holds_lock(setup) and not rail:
        # a held flag ends the run at its hold; one that fell, or none, at stop_s
        held = flag_s is not None and fell_s is None and t[-1] >= flag_s + setup.lock_hold_s * 0.999
        if not (held or full):
            raise BenchError(f"the model run {label} stopped at {t[-1] * 1e6:.3f} us, neither the hold time "
                             f"after a lock flag nor its whole {setup.stop_s * 1e6:.3f} us")
    elif not (full or rail):
        raise BenchError(f"the model run {label} stopped at {t[-1] * 1e6:.3f} us of {setup.stop_s * 1e6:.3f}")
    x, y = column(waves, "x"), column(waves, "y")
    radius = np.hypot(x, y)
    if np.any(radius[t > 1e-9] < 0.5) or np.any(radius > 1.5):
        raise BenchError(f"the model oscillator of {label} left its amplitude ({radius.min():.2f} to {radius.max():.2f})")
    result = {"time": t, "phase": np.unwrap(np.arctan2(y, x)), "vctrl": column(waves, "vctrl"),
              "vcp": column(waves, "vcp")}
    if setup.control:
        result["railed_at_s"] = float(t[-1]) if rail else None
        result["flagged_at_s"] = flag_s
        result["fell_at_s"] = fell_s
        result["lock"] = column(waves, "lock")
        result["calfail"] = column(waves, "calfail")
        result["bandcode"] = column(waves, "bandcode")
        result["trimcode"] = column(waves, "trimcode")
    return result


def read_waves(corner, name):
    """wrdata columns by name; XSPICE can repeat a time point, and only the last of each is kept."""
    path = corner.folder / name
    if not path.is_file():
        raise BenchError(f"the simulation wrote no {path}")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != len(names):
        raise BenchError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns under {len(names)} names")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: NaN or infinity in the data")
    t = table[:, 0]
    if np.any(np.diff(t) < 0):
        raise BenchError(f"{path}: time goes backwards")
    keep = np.append(np.diff(t) > 0, True)
    return {key: table[keep, index] for index, key in enumerate(names)}


def rising_edges(t, v, level):
    return measure.crossings(t, v, level, "rise")


def first_lag(corner, blocks, band, trim, preset_v, restart_s, reset_release_s, first_reference, label):
    stop = first_reference + 1e-9
    setup = Setup(band, trim, preset_v, restart_s, reset_release_s, 40e-12, first_reference, stop)
    corner.run(label, deck(corner, blocks, setup, label, sampled=False))
    waves = read_waves(corner, f"{label}.txt")
    references = rising_edges(waves["time"], column(waves, "ref"), corner.vdd / 2)
    divided = rising_edges(waves["time"], column(waves, "diva"), 0.5)
    divided = divided[divided > restart_s]
    if references.size == 0 or divided.size == 0:
        raise BenchError(f"the placing run {label} gave {references.size} reference and {divided.size} divided edges")
    return float(divided[0] - references[0])


def place_reference(corner, blocks, band, trim, preset_v, restart_s, reset_release_s, first_reference, lag_s,
                    label):
    best = None
    for _ in range(PLACE_ATTEMPTS):
        lag = first_lag(corner, blocks, band, trim, preset_v, restart_s, reset_release_s, first_reference,
                        f"{label}_place")
        miss = lag - lag_s
        if best is None or abs(miss) < abs(best[1]):
            best = (first_reference, miss)
        if abs(miss) < PLACE_TOLERANCE_S:
            break
        first_reference += miss
        if not reset_release_s < first_reference:
            break
    return best[0]


def fixed_band_run(corner, blocks, band, trim, preset_v, reset_release_s, lag_s, stop_s,
                   restart_s=20e-9, label="model_fixed"):
    """The model with the logic bypassed, for comparison with a transistor run.

    The band, trim and preset level are fixed and the MMD divides by 16. The preset switches
    open 40 ps into the run and the MMD restarts at restart_s. A first short run finds the
    first divided edge; the second puts the first reference edge lag_s ahead of it and
    releases the PFD's reset at reset_release_s (which must fall before that reference
    edge), and runs to stop_s.

    The divided edges land on time points, and the reference edge moves those points, so the
    simulated lag can miss lag_s by a little. Short runs up to the first divided edge move the
    reference edge by the miss until the lag is within PLACE_TOLERANCE_S, and the whole run
    takes the best place found.

    blocks comes from model.fit.measure_blocks at the same corner, and build(corner) must have
    run in the corner's folder.

    Returns a dict of numpy arrays: time, vctrl, vcp (every step, in s and V), div_edges and
    reference_edges (rising edges, in s), and planted_lag_s as simulated (the first divided
    edge less the first reference edge).
    """
    probe_stop = restart_s + 14e-9
    probe = Setup(band, trim, preset_v, restart_s, probe_stop, 40e-12, probe_stop + 1e-9, probe_stop)
    corner.run(f"{label}_probe", deck(corner, blocks, probe, f"{label}_probe", sampled=False))
    waves = read_waves(corner, f"{label}_probe.txt")
    divided = rising_edges(waves["time"], column(waves, "diva"), 0.5)
    divided = divided[divided > restart_s]
    if divided.size == 0:
        raise BenchError(f"the model's MMD gave no divided edge within {probe_stop - restart_s:.2e} s of its restart")
    first_reference = float(divided[0]) - lag_s
    if not reset_release_s < first_reference:
        raise BenchError(f"the PFD reset release at {reset_release_s:.3e} s is not before the first reference edge "
                         f"at {first_reference:.3e} s")

    first_reference = place_reference(corner, blocks, band, trim, preset_v, restart_s, reset_release_s,
                                      first_reference, lag_s, label)
    setup = Setup(band, trim, preset_v, restart_s, reset_release_s, 40e-12, first_reference, stop_s)
    corner.run(label, deck(corner, blocks, setup, label, sampled=False))
    waves = read_waves(corner, f"{label}.txt")
    t = waves["time"]
    references = rising_edges(t, column(waves, "ref"), corner.vdd / 2)
    divided = rising_edges(t, column(waves, "diva"), 0.5)
    divided = divided[divided > restart_s]
    if references.size == 0 or divided.size == 0:
        raise BenchError(f"the model run {label} gave {references.size} reference and {divided.size} divided edges")
    return {"time": t, "vctrl": column(waves, "vctrl"), "vcp": column(waves, "vcp"),
            "div_edges": divided, "reference_edges": references,
            "planted_lag_s": float(divided[0] - references[0])}
