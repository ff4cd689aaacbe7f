"""Running ngspice decks at one sign-off corner, and the sources they share."""

import copy
import os
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path


from model import measure

REFERENCE_HZ = 100e6
VCO_TARGET_HZ = 3.2e9
LOOP_RATIO = 32
MMD_RATIO = 16
PRESET_V = 0.85
PLANTED_LAG_S = 100e-12
TRIM_REFERENCE_HZ_PER_V = 140e6
MMD_RELEASE_S = 20e-9
COSIM_IMAGE = "build/cosim/spread_cosim.vvp"
BAND_BITS = 16
VCTRL_FIT_POINTS = (0.45, 0.65, 0.85, 1.05, 1.25)
SPREAD_BOTTOM_FRACTION = 30148
NGSPICE_SLOTS = 3
# Trap runs an LC tank slow by (omega h)^2/12, 1210 ppm at 6 ps, so every deck that measures
# the VCO's frequency for the model or a transistor loop runs at the loop's own step.
VCO_STEP_S = 6e-12

# varactor input on vctrl at 0.85 V, tt; the VCO's MIM on vctrl is measured with the filter
VCO_INPUT_F = 0.5e-12

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set wr_singlescale
set wr_vecnames
"""



class BenchError(RuntimeError):
    pass


# stdout and stderr share the bench's log, and the runs print from threads
OUTPUT_LOCK = threading.Lock()


class WholeLines:
    """A text stream that passes on whole lines only, one write at a time, so that the lines of
    several threads, and of stdout and stderr, never cut into each other in the log."""

    def __init__(self, stream):
        self.stream = stream
        self.held = threading.local()

    def write(self, text):
        *lines, rest = (getattr(self.held, "text", "") + text).split("\n")
        self.held.text = rest
        if lines:
            with OUTPUT_LOCK:
                self.stream.write("".join(line + "\n" for line in lines))
                self.stream.flush()
        return len(text)

    def flush(self):
        with OUTPUT_LOCK:
            self.stream.flush()

    def __getattr__(self, name):
        return getattr(self.stream, name)


def in_parallel(jobs, workers=NGSPICE_SLOTS):
    """Call each job on its own thread, at most `workers` at a time; their results in order.
    The corner's slots still hold its ngspice processes to NGSPICE_SLOTS."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def whole_lines():
    """Route this process's stdout and stderr through WholeLines, once."""
    for name in ("stdout", "stderr"):
        stream = getattr(sys, name)
        if not isinstance(stream, WholeLines):
            setattr(sys, name, WholeLines(stream))


def report_parts(corner, names):
    """Each named part's CPU, and the whole bench's, as printed figures."""
    for name in names:
        if name in corner.parts:
            print(f"cpu_{name}_s = {corner.parts[name]:.1f}")
    print(f"cpu_s = {sum(corner.parts.values()):.1f}")


def run_bench(argv, name, module, body, report, workers=None):
    """A command bench's main: its usage check, `body` on the corner that signoff names in the
    environment, with at most `workers` ngspice runs at once when given, and `report` of its
    CPU even when the run fails. 0 when the run ends, 1 on a failure, 2 on a wrong call."""
    if len(argv) != 2 or argv[1] != name:
        print(f"usage: python3 -m {module} {name}", file=sys.stderr)
        return 2
    whole_lines()
    began = time.monotonic()
    corner = None
    try:
        corner = Corner.from_environment()
        if workers is not None:
            corner.slots = threading.Semaphore(workers)
        body(corner)
    except (BenchError, ValueError, OSError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        if corner is not None:
            report(corner)
            print(f"{name} bench: {time.monotonic() - began:.0f} s of wall time", file=sys.stderr)
    return 0


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path
    root: Path
    cpu: dict = field(default_factory=dict)
    parts: dict = field(default_factory=dict)
    part: str = None
    slots: threading.Semaphore = field(default_factory=lambda: threading.Semaphore(NGSPICE_SLOTS), repr=False)
    lock: threading.Lock = field(default_factory=threading.Lock, repr=False)

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not os.environ.get(key)]
        if missing:
            raise BenchError(f"not run by the sign-off tool: {', '.join(missing)} unset")
        corner = cls(name=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
                     header=Path(os.environ["SIGNOFF_HEADER"]), netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                     folder=Path(os.environ["SIGNOFF_DIR"]), root=Path.cwd())
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")
        corner.folder.mkdir(parents=True, exist_ok=True)
        (corner.folder / ".spiceinit").write_text(SPICEINIT)
        return corner

    def preamble(self, title):
        return (f"* {title}\n"
                f".include {self.header}\n"
                f".include {self.netlist}\n"
                ".option method=trap\n"
                f"vsupply vdd 0 {self.vdd}\n")

    def for_part(self, name):
        """The same corner, with the CPU of its runs added to the part `name` as well."""
        view = copy.copy(self)
        view.part = name
        return view

    def execute(self, name, command, log, cwd):
        """Run one child process and record its own CPU seconds, whatever runs beside it."""
        with self.slots:
            self.progress(f"{name} started")
            with open(log, "w") as stream:
                child = subprocess.Popen(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT,
                                         stdin=subprocess.DEVNULL)
                try:
                    _, status, usage = os.wait4(child.pid, 0)
                except BaseException:
                    child.kill()
                    child.wait()
                    raise
                child.returncode = os.waitstatus_to_exitcode(status)
        seconds = usage.ru_utime + usage.ru_stime
        with self.lock:
            self.cpu[name] = seconds
            if self.part is not None:
                self.parts[self.part] = self.parts.get(self.part, 0.0) + seconds
        self.progress(f"{name} ended, {seconds:.1f} s of CPU")
        return child.returncode

    def progress(self, text):
        print(f"[{self.name}] {text}", file=sys.stderr, flush=True)

    def run(self, name, deck):
        """Run one deck in the corner's folder; return its log text."""
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        log = self.folder / f"{name}.log"
        code = self.execute(name, ["ngspice", "-b", path.name], log, self.folder)
        text = log.read_text(errors="replace")
        if code != 0:
            raise BenchError(f"ngspice failed on {name} (exit {code}); see {log}")
        for line in text.splitlines():
            if "fatal" in line.lower() or line.startswith("Error"):
                raise BenchError(f"ngspice reported '{line.strip()}' on {name}; see {log}")
        return text

    def waves(self, name):
        path = self.folder / name
        if not path.is_file():
            raise BenchError(f"the simulation wrote no {path}")
        return measure.read_wrdata(path)


# At ff_cold (-40 C) the operating point of a deck that holds the bias block failed gmin and source
# stepping and ended in ngspice's transient fallback, about 9 s of CPU each time: 54 times in the
# model bench at that corner in the whole run of c6f5aeb, and 10 times in some divider runs. The
# preset ladder's foot sits within a millivolt of ground behind its on switch, and putting it
# there lets gmin stepping finish (doc/failures.rst, Operating points).
def bias_foot(instance="xbias"):
    return f".nodeset v({instance}.lad0)=0\n"


def band_sources(code, vdd):
    if not 0 <= code <= BAND_BITS:
        raise ValueError(f"band code {code} is outside 0 to {BAND_BITS}")
    return "".join(f"vband{bit} band{bit} 0 {vdd if bit < code else 0}\n" for bit in range(BAND_BITS))


def switch_nodesets(code, vdd, instance="xvco"):
    """Where the ends of each band element's switch sit in the operating point, as the divider
    bench puts them: 0.05 of vdd behind a closed switch and 0.65 behind an open one. Without them
    the operating points at ff_cold ended in ngspice's transient fallback (three times a band in
    the model bench's band table)."""
    lines = []
    for bit in range(BAND_BITS):
        level = (0.05 if bit < code else 0.65) * vdd
        lines.append(f".nodeset v({instance}.xb{bit}.sp)={level:.4f} v({instance}.xb{bit}.sn)={level:.4f}\n")
    return "".join(lines)


# The route from the VCO's tank to the divide-by-2's pins lies between two cells, so no
# extraction holds it: about 25 um of 1 um metal4 a side, 0.12 fF/um.
TANK_ROUTE_F = 3e-15


def tank_route(suffix=""):
    return (f"croutep{suffix} tp{suffix} 0 {TANK_ROUTE_F}\n"
            f"crouten{suffix} tn{suffix} 0 {TANK_ROUTE_F}\n")


def band_ports():
    return " ".join(f"band{bit}" for bit in reversed(range(BAND_BITS)))


def trim_sources(code, vdd):
    if not 0 <= code <= 15:
        raise ValueError(f"trim code {code} is outside 0 to 15")
    return "".join(f"vtrim{bit} trim{bit} 0 {vdd if code >> bit & 1 else 0}\n" for bit in range(4))


def column(waves, name):
    for key in (name, f"v({name})"):
        if key in waves:
            return waves[key]
    raise BenchError(f"no column {name} in the written waveforms")

