"""Block figures that the loop model needs, measured on transistors at the corner."""

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from model import measure
from model.blocks import vco_deck
from model.corner import (BAND_BITS, PRESET_V, VCO_INPUT_F, VCO_STEP_S, VCO_TARGET_HZ, BenchError, band_ports,
                          band_sources, bias_foot, switch_nodesets, column, tank_route, trim_sources)

BAND_VOLTAGES = (0.55, 0.85, 1.15)
PUMP_VOLTAGES = (0.55, 0.85, 1.15)
TRIM_CODES = range(16)
WORKERS = 2

# The band frequencies still creep down by a few hundred kHz, with a time constant of about
# 3 ns, after the start-up swing has settled. Counting from 8 to 11 ns instead of 6 to 16 ns
# moved bands 0, 8 and 16 by at most 0.06 MHz at any of the three voltages at tt.
BAND_SETTLE_S = 8e-9
BAND_STOP_S = 11e-9
FILTER_NODES = {
    frozenset(("vcp", "vzero")): "r1",
    frozenset(("vzero", "vss")): "c1",
    frozenset(("vcp", "vss")): "c2",
    frozenset(("vcp", "vctrl")): "r3",
    frozenset(("vctrl", "vss")): "c3",
}


@dataclass
class BandTable:
    """Frequency of every band at 0.55, 0.85 and 1.15 V, and the quadratic through them.

    A table measured at some bands only lists them in `measured`; every other row holds a copy
    of a measured one, so that the model's blend of neighbouring rows stays on the measured band,
    and asking for such a band is an error.
    """

    frequencies: np.ndarray
    voltages: tuple = BAND_VOLTAGES
    shift_hz: float = 0.0
    measured: tuple = tuple(range(BAND_BITS + 1))

    @classmethod
    def single(cls, code, row):
        if not 0 <= code <= BAND_BITS:
            raise BenchError(f"band code {code} is outside 0 to {BAND_BITS}")
        return cls(np.tile(np.asarray(row, dtype=float), (BAND_BITS + 1, 1)), measured=(code,))

    def __post_init__(self):
        self.measured = tuple(self.measured)
        self.frequencies = np.asarray(self.frequencies, dtype=float)
        if self.frequencies.shape != (BAND_BITS + 1, len(self.voltages)):
            raise BenchError(f"band table has shape {self.frequencies.shape}, "
                             f"needs {(BAND_BITS + 1, len(self.voltages))}")
        if not np.all(np.isfinite(self.frequencies)) or np.any(self.frequencies <= 0):
            raise BenchError("band table holds a frequency that is not a positive number")

    def shifted(self, offset_hz):
        return BandTable(self.frequencies, self.voltages, self.shift_hz + offset_hz, self.measured)

    def coefficients(self, code):
        if code not in self.measured:
            raise BenchError(f"band {code} was not measured; this table holds band "
                             f"{', '.join(str(code) for code in self.measured)}")
        return np.polyfit(self.voltages, self.frequencies[code] + self.shift_hz, 2)

    def frequency(self, code, v):
        return np.polyval(self.coefficients(code), v)

    def gain(self, code, v):
        return np.polyval(np.polyder(self.coefficients(code)), v)

    def step(self, code, v=0.85):
        """Spacing to the next band down in frequency (the next code), or up at the last code."""
        other = code + 1 if code < BAND_BITS else code - 1
        return abs(float(self.frequency(code, v) - self.frequency(other, v)))

    def voltage_for(self, code, f):
        a, b, c = self.coefficients(code)
        roots = np.roots([a, b, c - f])
        real = [r.real for r in roots if abs(r.imag) < 1e-9 and 0.2 < r.real < 1.6]
        if not real:
            raise BenchError(f"band {code} cannot reach {f / 1e9:.4f} GHz")
        return float(min(real, key=lambda r: abs(r - 0.85)))


@dataclass
class PumpTable:
    """Current into vcp with up alone and with dn alone, for every trim, at 0.55, 0.85 and 1.15 V.

    The signs are those of the circuit, so a pump whose steering is swapped has a
    negative up current and a positive dn current. A table measured at some trims only lists
    them in `measured`, and the rows of the others hold NaN.
    """

    up: np.ndarray
    down: np.ndarray
    idle: np.ndarray
    voltages: tuple = PUMP_VOLTAGES
    measured: tuple = tuple(TRIM_CODES)

    def __post_init__(self):
        self.measured = tuple(self.measured)

    def at(self, trim, v=0.85):
        if trim not in self.measured:
            raise BenchError(f"trim {trim} was not measured; this table holds trim "
                             f"{', '.join(str(code) for code in self.measured)}")
        return (float(np.interp(v, self.voltages, self.up[trim])),
                float(np.interp(v, self.voltages, self.down[trim])))


@dataclass
class TuningLag:
    """The VCO's frequency follows (1 - share) of a vctrl step at once and the rest with time constant tau_s."""

    share: float = 0.0
    tau_s: float = 1e-9
    residual: float = 0.0


@dataclass
class Blocks:
    bands: BandTable
    pump: PumpTable
    pfd_clock_s: float
    pfd_reset_s: float
    mmd_delay_s: float
    filter: dict = field(default_factory=dict)
    lag: TuningLag = field(default_factory=TuningLag)
    supply_pushing_hz_per_v: float = float("nan")


# VCO bands

def band_frequencies(corner, code):
    # every band writes its waveforms under its own name, so bands can run side by side
    deck = vco_deck(corner, code, BAND_VOLTAGES, BAND_STOP_S).replace("wrdata vco_$vc", f"wrdata vco_{code:02d}_$vc")
    corner.run(f"vco_band{code:02d}", deck)
    result = []
    for v in BAND_VOLTAGES:
        waves = corner.waves(f"vco_{code:02d}_{v:.3f}")
        t = waves["time"]
        if t[-1] < BAND_STOP_S * 0.999:
            raise BenchError(f"the band {code} run at {v:.2f} V stopped at {t[-1] * 1e9:.2f} ns")
        keep = t > BAND_SETTLE_S
        difference = column(waves, "tp")[keep] - column(waves, "tn")[keep]
        result.append(measure.frequency(t[keep], difference, 0.0))
    return result


# pump currents

def pump_deck(corner, trims=TRIM_CODES):
    """The pump with its bias block, switches held and vcp swept, at the given trims.

    Each sweep starts with gmin stepping, which costs about 1.5 s a sweep. A transient stepping
    through the states was tried and the up current had not settled after 300 ns.
    """
    vdd = corner.vdd
    sweep = f"dc vforce {PUMP_VOLTAGES[0]} {PUMP_VOLTAGES[-1]} {PUMP_VOLTAGES[1] - PUMP_VOLTAGES[0]:.3f}\n"
    steps = [sweep + "wrdata pump_idle i(vforce)\ndestroy all\n"]
    for trim in trims:
        steps.append("".join(f"alter vtrim{bit} dc={vdd if trim >> bit & 1 else 0}\n" for bit in range(4)))
        for state, (up, down) in (("up", (1, 0)), ("down", (0, 1))):
            steps.append(f"alter vup dc={vdd * up}\nalter vupb dc={vdd * (1 - up)}\n"
                         f"alter vdn dc={vdd * down}\nalter vdnb dc={vdd * (1 - down)}\n"
                         + sweep + f"wrdata pump_{state}_{trim:02d} i(vforce)\ndestroy all\n")
    return (corner.preamble("pump currents by trim, switches held, vcp forced")
            + f"venable en 0 {vdd}\n"
            f"vsel1 sel1 0 0\nvsel0 sel0 0 {vdd}\n"
            "xbias en ibias_vco ibias_cml ibias_cp vpre sel1 sel0 vdd 0 bias\n"
            + bias_foot()
            + "* VCO tail diode and CML gate load on the other bias outputs\n"
            "xvcoload ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
            "ccml ibias_cml 0 2p\n"
            + trim_sources(0, vdd)
            + f"vup up 0 0\nvupb upb 0 {vdd}\nvdn dn 0 0\nvdnb dnb 0 {vdd}\n"
            "vforce vcp 0 0.85\n"
            "xpump up upb dn dnb trim3 trim2 trim1 trim0 ibias_cp vcp en vdd 0 pump\n"
            ".control\n" + "".join(steps) + ".endc\n.end\n")


def sweep_current(corner, name):
    waves = corner.waves(name)
    # i(vforce) is the current that the pump drives into vcp
    current = column(waves, "i(vforce)")
    if current.size != len(PUMP_VOLTAGES):
        raise BenchError(f"the pump sweep {name} gave {current.size} points, needs {len(PUMP_VOLTAGES)}")
    return current


def measure_pump(corner, trims=TRIM_CODES):
    """Pump currents at the given trims; the rows of every other trim hold NaN."""
    trims = tuple(trims)
    if not trims or any(trim not in TRIM_CODES for trim in trims):
        raise BenchError(f"trim codes {trims} are not all within 0 to 15")
    corner.run("pump_currents", pump_deck(corner, trims))
    up = np.full((len(TRIM_CODES), len(PUMP_VOLTAGES)), np.nan)
    down = np.full_like(up, np.nan)
    idle = np.full_like(up, np.nan)
    idle_row = sweep_current(corner, "pump_idle")
    for trim in trims:
        up[trim] = sweep_current(corner, f"pump_up_{trim:02d}")
        down[trim] = sweep_current(corner, f"pump_down_{trim:02d}")
        idle[trim] = idle_row
    return PumpTable(up, down, idle, measured=trims)


# PFD and MMD timing

def timing_deck(corner):
    vdd = corner.vdd
    return (corner.preamble("PFD reset delay and MMD delay")
            + "* KLU takes about a sixth off this run\n.option klu\n"
            + "* ref leads div by 200 ps, PFD loaded by the pump\n"
            f"vref refs 0 pulse(0 {vdd} 1n 40p 40p 4.96n 10n)\n"
            f"vdiv divs 0 pulse(0 {vdd} 1.2n 40p 40p 4.96n 10n)\n"
            "rref refs ref 50\nrdiv divs div 50\nvrst rst 0 0\n"
            "xpfd ref div rst up upb dn dnb vdd 0 pfd\n"
            "ipump 0 ibias_cp 50u\n"
            f"ven en 0 {vdd}\n"
            + trim_sources(8, vdd)
            + "vcp vcp 0 0.85\n"
            "xpump up upb dn dnb trim3 trim2 trim1 trim0 ibias_cp vcp en vdd 0 pump\n"
            "* MMD at ratio 16 on a phase buffer's tap, clocked like the divide-by-2 outputs\n"
            f"vip ips 0 sin({vdd - 0.25} 0.25 1.6g 0 0 0)\n"
            f"vin ins 0 sin({vdd - 0.25} 0.25 1.6g 0 0 180)\n"
            "rip ips ip 450\nrin ins in 450\n"
            "icml vdd ibias_cml 50u\n"
            "xcmldiode ibias_cml ibias_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
            "xphase ip in ck0 ck ibias_cml vdd 0 qbuf\n"
            "cck0 ck0 0 50f\n"
            "vp3 p3 0 0\nvp2 p2 0 0\nvp1 p1 0 0\nvp0 p0 0 0\nvbypass bypass 0 0\n"
            f"vrestart restart 0 pwl(0 {vdd} 2n {vdd} 2.04n 0)\n"
            "xmmd ck p3 p2 p1 p0 bypass restart div_mmd vdd 0 mmd\n"
            "cmmdroute ck 0 7f\n"
            "cdiv div_mmd 0 20f\n"
            ".control\n"
            "tran 5p 26n 0 5p\n"
            "wrdata timing v(ref) v(div) v(up) v(dn) v(ck) v(div_mmd)\n"
            ".endc\n.end\n")


def edges(t, v, level, edge="rise"):
    found = measure.crossings(t, v, level, edge)
    if found.size == 0:
        raise BenchError(f"no {edge} edge at {level:.2f} V in the timing run")
    return found


def measure_timing(corner):
    corner.run("timing", timing_deck(corner))
    waves = corner.waves("timing")
    t = waves["time"]
    half = corner.vdd / 2

    # second reference cycle, away from the operating point
    ref = edges(t, column(waves, "ref"), half)
    div = edges(t, column(waves, "div"), half)
    up_rise = edges(t, column(waves, "up"), half)
    up_fall = edges(t, column(waves, "up"), half, "fall")
    down_rise = edges(t, column(waves, "dn"), half)
    ref_edge = ref[(ref > 10e-9) & (ref < 12e-9)]
    div_edge = div[(div > 10e-9) & (div < 12e-9)]
    if ref_edge.size != 1 or div_edge.size != 1:
        raise BenchError("the PFD run gave no single ref and div edge in its second cycle")
    up_on = up_rise[up_rise > ref_edge[0]][0]
    down_on = down_rise[down_rise > div_edge[0]][0]
    up_off = up_fall[up_fall > down_on][0]
    clock_s = float(up_on - ref_edge[0])
    reset_s = float(up_off - down_on)

    # MMD: divided rising edge against the last clock rising edge before it
    clock = edges(t, column(waves, "ck"), half)
    divided = edges(t, column(waves, "div_mmd"), half)
    divided = divided[divided > 3e-9]
    if divided.size < 2:
        raise BenchError("the MMD gave fewer than two divided edges in the timing run")
    period = float(np.median(np.diff(divided)))
    if abs(period * 1.6e9 - 16) > 0.05:
        raise BenchError(f"the MMD at ratio 16 gave a {period * 1e9:.3f} ns period")
    delays = [edge - clock[clock < edge][-1] for edge in divided]
    return clock_s, reset_s, float(np.median(delays))


# loop filter

def subcircuit_body(netlist_text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"no {name} subcircuit in the netlist")
    return match.group(2)


def filter_elements(netlist_text):
    """Passive elements of the lf cell by the nodes they join, and the VCO's own C3 beside its varactors."""
    lines = subcircuit_body(netlist_text, "lf").splitlines()
    if re.search(r"^\.subckt\s+vco\s", netlist_text, re.M | re.I):
        lines += [line for line in subcircuit_body(netlist_text, "vco").splitlines()
                  if line.split()[1:3] in (["vctrl", "vss"], ["vss", "vctrl"])]
    found = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        name = fields[0].lower()
        if name.startswith("x") and ("res_" in line or "cap_" in line):
            nodes = fields[1:3]
        elif name.startswith(("c", "r")):
            nodes = fields[1:3]
        else:
            continue
        role = FILTER_NODES.get(frozenset(nodes))
        if role:
            found.append((role, line.strip(), nodes))
    roles = {role for role, _, _ in found}
    missing = set(FILTER_NODES.values()) - roles
    if missing:
        raise BenchError(f"the lf cell has no element for {', '.join(sorted(missing))}")
    return found


def filter_deck(corner, elements):
    lines = []
    for index, (_, line, nodes) in enumerate(elements):
        fields = line.split()
        # the element's first node that is not vss is driven, everything else is grounded
        driven = next(node for node in nodes if node != "vss")
        pins = [f"a{index}" if node == driven and position == nodes.index(driven) else "0"
                for position, node in enumerate(nodes)]
        rest = fields[3:]
        if fields[0].lower().startswith("x"):
            # a kit resistor has a third node, its substrate
            model = next(position for position, text in enumerate(fields) if text.startswith("sky130_"))
            rest = ["0"] * (model - 3) + fields[model:]
        lines.append(" ".join([f"{fields[0]}_{index}"] + pins + rest) + "\n")
        lines.append(f"vs{index} a{index} 0 dc 0 ac 1\n")
    saves = " ".join(f"real(i(vs{index})) imag(i(vs{index}))" for index in range(len(elements)))
    return (corner.preamble("loop filter elements one by one")
            + "".join(lines)
            + ".control\n"
            "ac dec 1 1k 1meg\n"
            f"wrdata filter_ac {saves}\n"
            ".endc\n.end\n")


def measure_filter(corner):
    elements = filter_elements(corner.netlist.read_text(errors="replace"))
    corner.run("filter_elements", filter_deck(corner, elements))
    waves = corner.waves("filter_ac")
    frequency = waves["frequency"] if "frequency" in waves else waves["time"]
    if frequency.size < 2:
        raise BenchError(f"the filter AC run gave {frequency.size} points")
    values = {"r1": [], "c1": [], "c2": [], "r3": [], "c3": []}
    for index, (role, _, _) in enumerate(elements):
        real = column(waves, f"real(i(vs{index}))")
        imaginary = column(waves, f"imag(i(vs{index}))")
        # the source's current flows into its positive node, so the element's admittance is -i
        admittance = -(real + 1j * imaginary)
        if role.startswith("r"):
            values[role].append(1 / admittance[0].real)
        else:
            values[role].append(admittance[-1].imag / (2 * np.pi * frequency[-1]))
    result = {}
    for role, parts in values.items():
        if role.startswith("r"):
            result[role] = 1 / sum(1 / part for part in parts)
        else:
            result[role] = sum(parts)
    # the varactors' input sits on vctrl beside C3
    result["c3"] += VCO_INPUT_F
    for role, value in result.items():
        if not np.isfinite(value) or value <= 0:
            raise BenchError(f"filter element {role} measured {value}")
    return result


# VCO tuning lag

LAG_STEP_V = 0.02
LAG_STEP_AT_S = 8e-9
LAG_STOP_S = 36e-9

# The pushing has a short run of its own, because any change to the lag deck moves the lag. A
# third copy with the supply step there moved the share by 0.4 % at tt (0.0485 to 0.0483), and a
# supply step on the first copy after the lag's record by 0.015 %, which still moved a spread
# figure in its third decimal. After its fast part the pushing creeps by about 3 % over 25 ns;
# we read it 2 to 6 ns after the step, the larger value, which the upper part of the band sees.
SUPPLY_STEP_V = 0.02
SUPPLY_STEP_AT_S = 6e-9
SUPPLY_SETTLE_S = 2e-9
SUPPLY_STOP_S = 12e-9
SUPPLY_CYCLES = 12


def vco_copy(name, code, vdd, vctrl_v, step_at_s, vctrl_step_v=0.0, supply="vdd"):
    """The VCO with its bias block, coil and divider at band code, its nodes suffixed by name, its vctrl stepped.

    The band sources are the deck's, shared by the copies; each copy places its own switch ends.
    """
    return (f"* copy {name}\n"
            f"xbias_{name} en ibias_vco_{name} ibias_cml_{name} ibias_cp_{name} vpre_{name} "
            f"sel1 sel0 {supply} 0 bias\n"
            + bias_foot(f"xbias_{name}")
            + f"xcpload_{name} ibias_cp_{name} ibias_cp_{name} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 "
            "ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
            f"xcoil_{name} tp_{name} tn_{name} {supply} coil\n"
            f"xvco_{name} tp_{name} tn_{name} vctrl_{name} {band_ports()} ibias_vco_{name} {supply} 0 vco\n"
            + switch_nodesets(code, vdd, f"xvco_{name}")
            + f"xdiv_{name} tp_{name} tn_{name} ip_{name} in_{name} qp_{name} qn_{name} ibias_cml_{name} "
            f"{supply} 0 div2\n"
            + tank_route(f"_{name}")
            + f"vcontrol_{name} vctrl_{name} 0 pwl(0 {vctrl_v:.6f} {step_at_s:.6e} {vctrl_v:.6f} "
            f"{step_at_s + 20e-12:.6e} {vctrl_v + vctrl_step_v:.6f})\n"
            f"ikick_{name} tp_{name} 0 pulse(0 2m 10p 10p 10p 100p 1)\n")


def lag_deck(corner, code, vctrl_v):
    """Two copies of the VCO, and a small vctrl step on the second.

    The step's response is the difference of their phases. Both copies share the time grid,
    so the start-up ring after the tank kick and the integration error cancel in it.
    """
    vdd = corner.vdd
    return (corner.preamble(f"VCO frequency after a {LAG_STEP_V * 1e3:.0f} mV vctrl step at band {code}")
            + f"venable en 0 {vdd}\n"
            f"vsel1 sel1 0 0\nvsel0 sel0 0 {vdd}\n"
            + band_sources(code, vdd)
            + vco_copy("a", code, vdd, vctrl_v, LAG_STEP_AT_S)
            + vco_copy("b", code, vdd, vctrl_v, LAG_STEP_AT_S, LAG_STEP_V)
            + ".option klu\n"
            ".control\n"
            f"tran {VCO_STEP_S:.0e} {LAG_STOP_S:.6e} 0 {VCO_STEP_S:.0e}\n"
            "wrdata vco_lag v(tp_a) v(tn_a) v(tp_b) v(tn_b)\n"
            ".endc\n.end\n")


def pushing_deck(corner, code, vctrl_v):
    """Two copies of the VCO as in the lag deck, the second on a supply of its own that steps."""
    vdd = corner.vdd
    return (corner.preamble(f"VCO frequency after a {SUPPLY_STEP_V * 1e3:.0f} mV supply step at band {code}")
            + f"venable en 0 {vdd}\n"
            f"vsel1 sel1 0 0\nvsel0 sel0 0 {vdd}\n"
            f"vsupplyb vdd_b 0 pwl(0 {vdd} {SUPPLY_STEP_AT_S:.6e} {vdd} {SUPPLY_STEP_AT_S + 20e-12:.6e} "
            f"{vdd + SUPPLY_STEP_V:.6f})\n"
            + band_sources(code, vdd)
            + vco_copy("a", code, vdd, vctrl_v, SUPPLY_STEP_AT_S)
            + vco_copy("b", code, vdd, vctrl_v, SUPPLY_STEP_AT_S, supply="vdd_b")
            + ".option klu\n"
            ".control\n"
            f"tran {VCO_STEP_S:.0e} {SUPPLY_STOP_S:.6e} 0 {VCO_STEP_S:.0e}\n"
            "wrdata vco_pushing v(tp_a) v(tn_a) v(tp_b) v(tn_b)\n"
            ".endc\n.end\n")


def fit_lag(seconds, cycles):
    """Fit the cycles gained after the step to an instant part and a first-order lag.

    For a step the gain is k (s - share tau (1 - exp(-s / tau))), which is linear in k and
    k share for every tau, so tau is searched on a grid. A lag slower than the record cannot
    be told from a change of gain, so tau stops at the record's length.
    """
    best = None
    for tau in np.geomspace(0.2e-9, float(seconds[-1]), 200):
        design = np.column_stack([seconds, tau * (1 - np.exp(-seconds / tau))])
        coefficients, *_ = np.linalg.lstsq(design, cycles, rcond=None)
        error = float(np.sqrt(np.mean((design @ coefficients - cycles) ** 2)))
        if best is None or error < best[0]:
            best = (error, tau, coefficients)
    error, tau, (gain, lagging) = best
    if gain <= 0:
        raise BenchError(f"the vctrl step moved the VCO the wrong way ({gain:.3e} cycles/s)")
    return TuningLag(share=float(-lagging / gain), tau_s=float(tau), residual=error / float(np.max(np.abs(cycles))))


def lag_band(bands):
    """The measured band nearest the target at the preset voltage."""
    return min(bands.measured, key=lambda code: abs(bands.frequency(code, PRESET_V) - VCO_TARGET_HZ))


def cycles_gained(waves, step_at_s, least, run):
    """Cycles that the second copy has gained on the first since a step, and the time since it."""
    t = waves["time"]
    steady = []
    for name in ("a", "b"):
        rises = measure.crossings(t, column(waves, f"tp_{name}") - column(waves, f"tn_{name}"), 0.0)
        steady.append(rises[rises > step_at_s - 2e-9])
    count = min(side.size for side in steady)
    if count < least:
        raise BenchError(f"the {run} run gave only {count} VCO cycles after the step")
    first, second = (side[:count] for side in steady)
    if abs(second[0] - first[0]) > 0.25 / VCO_TARGET_HZ:
        raise BenchError(f"the two copies of the {run} run were out of step before the step")
    after = first > step_at_s + 20e-12
    # the stepped copy's edges come early by the cycles it has gained
    gained = -(second - first) * VCO_TARGET_HZ
    gained = gained - np.mean(gained[~after][-5:])
    return first[after] - step_at_s, gained[after]


def measure_lag(corner, bands):
    """The lag at the band and voltage that put the VCO on its target."""
    code = lag_band(bands)
    vctrl_v = bands.voltage_for(code, VCO_TARGET_HZ)
    corner.run("vco_lag", lag_deck(corner, code, vctrl_v))
    lag = fit_lag(*cycles_gained(corner.waves("vco_lag"), LAG_STEP_AT_S, 50, "lag"))
    if not 0 <= lag.share <= 1 or lag.residual > 0.05:
        raise BenchError(f"the VCO's response to a vctrl step does not fit a first-order lag "
                         f"(share {lag.share:.3f}, tau {lag.tau_s * 1e9:.2f} ns, residual {lag.residual:.1%})")
    return lag


def measure_pushing(corner, bands):
    """Supply pushing (Hz/V) of the VCO with its bias block, at the lag's band and voltage."""
    code = lag_band(bands)
    vctrl_v = bands.voltage_for(code, VCO_TARGET_HZ)
    corner.run("vco_pushing", pushing_deck(corner, code, vctrl_v))
    seconds, cycles = cycles_gained(corner.waves("vco_pushing"), SUPPLY_STEP_AT_S, SUPPLY_CYCLES, "pushing")
    settled = seconds > SUPPLY_SETTLE_S
    if np.count_nonzero(settled) < SUPPLY_CYCLES:
        raise BenchError(f"the pushing run holds {np.count_nonzero(settled)} VCO cycles after the supply step settled")
    slope, offset = np.polyfit(seconds[settled], cycles[settled], 1)
    residual = np.sqrt(np.mean((slope * seconds[settled] + offset - cycles[settled]) ** 2))
    if residual > 0.05 * np.ptp(cycles[settled]):
        raise BenchError(f"the VCO's frequency after the supply step is not steady (residual {residual:.2e} cycles "
                         f"against a change of {np.ptp(cycles[settled]):.2e})")
    return float(slope / SUPPLY_STEP_V)


def measure_blocks(corner, band=None, trim=None):
    """Every block at the corner, the decks side by side.

    With a band code, only that band is measured, and the lag at it; the table then serves that
    band alone, and the supply pushing, which only the noise budget uses, is left unmeasured
    (NaN). With a trim code, only that trim's pump currents are measured.
    """
    codes = range(BAND_BITS + 1) if band is None else (band,)
    if band is not None and not 0 <= band <= BAND_BITS:
        raise BenchError(f"band code {band} is outside 0 to {BAND_BITS}")
    trims = TRIM_CODES if trim is None else (trim,)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rows = [pool.submit(band_frequencies, corner, code) for code in codes]
        pump = pool.submit(measure_pump, corner, trims)
        rows = [row.result() for row in rows]
        bands = BandTable(np.array(rows)) if band is None else BandTable.single(band, rows[0])
        lag = pool.submit(measure_lag, corner, bands)
        pushing = pool.submit(measure_pushing, corner, bands) if band is None else None
        timing = pool.submit(measure_timing, corner)
        filter_values = pool.submit(measure_filter, corner)
        clock_s, reset_s, mmd_s = timing.result()
        return Blocks(bands, pump.result(), clock_s, reset_s, mmd_s, filter_values.result(), lag.result(),
                      float("nan") if pushing is None else pushing.result())
