"""Runs the four-channel KLARA deck in ngspice and trims the electrode current to a named peak."""

import math
import os
import resource
import subprocess
import sys
import warnings
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parent.parent
BODY = ROOT / "benches" / "four_phase.cir"
TOP = ROOT / "cells" / "klara.spice"

# The channel always comes from the netlist that signoff gives (extracted once drawn).
# The bias comes from it too where it is listed, else from its schematic.
NETLIST_CELL = "klara_channel"
SCHEMATIC_FALLBACK = {"klara_bias": ROOT / "cells" / "klara_bias.spice"}

# Ripple and switch-on overshoot put the electrode peak above the mean output, by an amount
# that grows with the peak. Fitted to settled trim runs of both ranges at the three corners.
OVERSHOOT_AT_ZERO = 0.066
OVERSHOOT_PER_VOLT = 0.0165

MAX_STEP = 1e-6
TRIM_TOLERANCE = 0.01
TRIM_RUNS = 10
CONTINUE_TOLERANCE = 0.05
SETTLE_TOLERANCE = 0.005

# Trapezoidal at reltol 1e-4. The default reltol doubled the chatter counts, and gear
# damped the chatter and lost 2.5% of the input energy in its charge integration.
OPTIONS = "reltol=1e-4"

STRAPS = {"H": "rrange range vctl 100k", "L": "rrange range 0 100k"}


class BenchError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def require_environment(name):
    value = os.environ.get(name)
    if value is None or value.strip() == "":
        raise BenchError(f"environment variable {name} is not set")
    return value


def require_number(name):
    text = require_environment(name)
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name}={text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"{name}={text!r} is not a positive number")
    return value


@dataclass
class Setup:
    header: Path
    netlist: Path
    directory: Path
    cells: tuple
    corner: str
    runs: list = field(default_factory=list)


def netlist_subcircuits(path):
    """Names of the subcircuits that a netlist defines, in lower case."""
    names = set()
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


def project_cells(netlist):
    defined = netlist_subcircuits(netlist)
    if NETLIST_CELL not in defined:
        raise BenchError(f"{netlist} defines no {NETLIST_CELL}")
    return (TOP,) + tuple(path for name, path in SCHEMATIC_FALLBACK.items() if name not in defined)


def setup_from_environment(cells=None):
    header = Path(require_environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(require_environment("SIGNOFF_NETLIST")).resolve()
    directory = Path(require_environment("SIGNOFF_DIR")).resolve()
    corner = require_environment("SIGNOFF_CORNER")
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    cells = tuple(Path(c).resolve() for c in cells) if cells else project_cells(netlist)
    for path in cells:
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    if not directory.is_dir():
        raise BenchError(f"run folder {directory} does not exist")
    return Setup(header, netlist, directory, cells, corner)


def expected_output(peak, overshoot=(OVERSHOOT_AT_ZERO, OVERSHOOT_PER_VOLT)):
    at_zero, per_volt = overshoot
    return peak - at_zero - per_volt * peak


def first_guess_ip(peak, overshoot=(OVERSHOOT_AT_ZERO, OVERSHOOT_PER_VOLT)):
    """Electrode amplitude from the charge balance at the expected mean output."""
    v_out = expected_output(peak, overshoot)
    return (math.pi / 4) * (v_out / measure.LOAD_RESISTANCE
                            + 4 * measure.FREQUENCY * measure.ELECTRODE_CAPACITANCE * v_out
                            + 2 * v_out / measure.ELECTRODE_RESISTANCE)


def electrode_start(ip, v_out):
    """Electrode voltages at t = 0 of a running rectifier, one for each channel.

    A sine current into the electrode capacitance climbs from the low clamp (0 V) in its
    positive half and falls from the high clamp (the output) in its negative half.
    """
    swing = ip / (2 * math.pi * measure.FREQUENCY * measure.ELECTRODE_CAPACITANCE)
    voltages = []
    for phase in measure.ELECTRODE_PHASES:
        angle = math.radians(phase) % (2 * math.pi)
        if angle < math.pi:
            voltages.append(min(v_out, swing * (1 - math.cos(angle))))
        else:
            voltages.append(max(0.0, v_out - swing * (1 + math.cos(angle))))
    return voltages


# deck

GUARDS = ("<", ">")

# A run that ends once a cycle's mean output reaches a level judges each cycle in ngspice
# against the level raised by this fraction, since ngspice's mean and its window edges, which
# it substitutes to six digits, differ a little from measure's: it may stop a cycle late,
# never early.
UNTIL_MARGIN = 1e-3

# ngspice stops at the first point past its stop time, which it reads to six digits
UNTIL_PAST_END = 2 * MAX_STEP


def until_lines(level, cycles):
    """Control lines that end a run at the end of the first cycle whose mean v(out) reaches level.

    No cycle before the one in which v(out) first passes the level can reach it, so the run goes
    on from that crossing a cycle at a time until a cycle's mean does, or to its last cycle.
    At a pause ngspice may print a convergence message that an earlier, recovered time step
    left behind; the run resumes from the pause all the same.
    """
    stop = cycles * measure.PERIOD
    return [f"stop when v(out) > {level:.9g}",
            "run",
            f"if vecmax(time) < {stop - measure.EDGE_TOLERANCE:.12g}",
            f"let cycle = floor(vecmax(time) / {measure.PERIOD:.12g}) + 1",
            f"while cycle <= {cycles}",
            f"let cycle_end = cycle * {measure.PERIOD:.12g}",
            f"let cycle_start = cycle_end - {measure.PERIOD:.12g}",
            f"let stop_time = cycle_end + {UNTIL_PAST_END:g}",
            "delete all",
            "stop when time > $&stop_time",
            "resume",
            "meas tran cycle_mean avg v(out) from=$&cycle_start to=$&cycle_end",
            f"if cycle_mean >= {level * (1 + UNTIL_MARGIN):.9g}",
            "break",
            "end",
            "let cycle = cycle + 1",
            "end",
            "end"]


def deck_text(setup, ip, strap, v_start, cycles, vectors, data_name, electrodes=False, guard=None,
              until=None):
    """A run's deck. electrodes starts the electrodes as in a running state at v_start;
    guard (comparison, level) ends the run where v(out) crosses the level; until ends it at
    the end of the first cycle whose mean v(out) reaches that level."""
    if strap not in STRAPS:
        raise BenchError(f"range must be H or L, not {strap!r}")
    if guard is not None and (len(guard) != 2 or guard[0] not in GUARDS or not guard[1] > 0):
        raise BenchError(f"bad guard {guard!r}")
    if until is not None:
        if guard is not None:
            raise BenchError("a run takes a guard or an until level, not both")
        if isinstance(until, bool) or not isinstance(until, (int, float)) or not until > 0 \
                or not math.isfinite(until):
            raise BenchError(f"bad until level {until!r}")
        if "v(out)" not in vectors:
            raise BenchError("a run with an until level must save v(out)")
    stop = cycles * measure.PERIOD
    lines = [f"KLARA four-channel run, range {strap}, ip {ip:.6g} A, {cycles} cycles",
             f".include {setup.header}",
             f".include {setup.netlist}"]
    lines += [f".include {cell}" for cell in setup.cells]
    lines += [f".param ip={ip:.9g}",
              f".include {BODY}",
              STRAPS[strap],
              f".ic v(out)={v_start:.6g} v(vctl)={v_start:.6g}"]
    if electrodes:
        lines.append(".ic " + " ".join(f"v(el{k})={v:.6g}"
                                       for k, v in zip(measure.CHANNELS, electrode_start(ip, v_start))))
    lines += [f".option {OPTIONS}",
              f".tran {MAX_STEP:g} {stop:.12g} 0 {MAX_STEP:g}",
              ".control",
              "set num_threads=1",
              "save " + " ".join(vectors)]
    if guard is not None:
        lines.append(f"stop when v(out) {guard[0]} {guard[1]:.6g}")
    lines += until_lines(until, cycles) if until is not None else ["run"]
    lines += ["set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {data_name} " + " ".join(vectors),
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_waves(path, vectors, stop, short=False):
    """Columns of a wrdata file by name; any fault in the file raises, and so does a run
    that ends before stop unless short allows it."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    with open(path) as data:
        names = data.readline().split()
    if not names or names[0] != "time":
        raise BenchError(f"{path.name} has no header line")
    missing = [name for name in vectors if name not in names]
    if missing:
        raise BenchError(f"{path.name} lacks " + ", ".join(missing))
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name} is garbled: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != len(names):
        raise BenchError(f"{path.name} holds {table.shape[0]} rows of {table.shape[1]} columns "
                         f"under {len(names)} names")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path.name} holds a non-finite value")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise BenchError(f"{path.name}: time does not increase")
    if time[-1] < stop - measure.EDGE_TOLERANCE and not short:
        raise BenchError(f"{path.name} ends at {time[-1]:.6g} s, short of {stop:.6g} s")
    return {name: table[:, names.index(name)] for name in ["time"] + list(vectors)}


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(setup, name, ip, strap, v_start, cycles, vectors, electrodes=False, guard=None, until=None):
    """A run's named vectors. A guarded run may end early, where v(out) crossed its guard, and
    a run with an until level at the end of the first cycle whose mean output reaches it."""
    data_name = f"{name}.data"
    deck = setup.directory / f"{name}.cir"
    listing = setup.directory / f"{name}.log"
    deck.write_text(deck_text(setup, ip, strap, v_start, cycles, vectors, data_name, electrodes, guard, until))
    (setup.directory / data_name).unlink(missing_ok=True)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    before = child_cpu_seconds()
    with open(listing, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.directory,
                                stdout=output, stderr=subprocess.STDOUT, env=environment)
    cpu = child_cpu_seconds() - before

    waves = None
    try:
        text = listing.read_text(errors="replace")
        if result.returncode != 0:
            raise BenchError(f"ngspice exited {result.returncode} on {name}; see {listing}")
        for line in text.splitlines():
            lowered = line.lower()
            if lowered.startswith("error") or "simulation(s) aborted" in lowered or "timestep too small" in lowered:
                raise BenchError(f"ngspice failed on {name}: {line.strip()}")
        waves = read_waves(setup.directory / data_name, vectors, cycles * measure.PERIOD,
                           short=guard is not None or until is not None)
    finally:
        simulated = cycles if waves is None else min(cycles, waves["time"][-1] / measure.PERIOD)
        setup.runs.append((name, simulated, cpu))
        log(f"{name}: {simulated:.4g} cycles, {cpu:.2f} s CPU, {cpu / simulated:.3f} s per cycle")
    return waves


def ended_early(waves, cycles):
    """True when a guarded run stopped before its last cycle ended."""
    return waves["time"][-1] < cycles * measure.PERIOD - measure.EDGE_TOLERANCE


def complete_cycles(waves):
    """Whole cycles that a run covers from time 0."""
    time = waves["time"]
    if len(time) < 2 or not time[0] <= measure.EDGE_TOLERANCE:
        raise BenchError("a run's time does not start at 0")
    return int(math.floor((time[-1] + measure.EDGE_TOLERANCE) / measure.PERIOD))


def cost_summary(setup):
    cycles = sum(run[1] for run in setup.runs)
    cpu = sum(run[2] for run in setup.runs)
    if cycles:
        log(f"ngspice total: {len(setup.runs)} runs, {cycles:.4g} cycles, {cpu:.2f} s CPU, "
            f"{cpu / cycles:.3f} s per cycle")


# trim

@dataclass
class Trim:
    ip: float
    waves: dict
    windows: list
    peak: float
    cycle_means: list
    converged: bool
    settled: bool

    @property
    def mean_output(self):
        return float(np.mean(self.cycle_means))


def _secant(before, last, target):
    """Current where the line through two rising runs reaches the target, else None."""
    (ip_before, peak_before), (ip, peak) = before, last
    if ip == ip_before:
        return None
    slope = (peak - peak_before) / (ip - ip_before)
    if not slope > 0:
        return None
    return ip + (target - peak) / slope


def next_ip(history, target):
    """Secant between the nearest points on either side of the target, else from the last two.

    The peak need not rise with the current near the floor of range L, where a weaker drive can
    stop the control and raise the peak, so a step never leaves the tightest bracket.
    """
    ip, peak = history[-1]
    scaled = ip * target / peak
    below = [point for point in history if point[1] < target]
    above = [point for point in history if point[1] > target]
    if below and above:
        low = min(below, key=lambda point: abs(point[0] - ip))
        high = min(above, key=lambda point: abs(point[0] - ip))
        if low[0] != high[0]:
            left, right = sorted((low[0], high[0]))
            margin = 0.1 * (right - left)
            # the last two runs on one side give the local slope; an end of the bracket
            # that lies in the other state of the floor would hold the secant near one end
            if len(history) > 1 and (history[-2][1] < target) == (peak < target):
                local = _secant(history[-2], history[-1], target)
                if local is not None and left + margin <= local <= right - margin:
                    return local
            step = low[0] + (target - low[1]) * (high[0] - low[0]) / (high[1] - low[1])
            if left + margin <= step <= right - margin:
                return step
            return 0.5 * (left + right)
    distinct = [point for point in history[:-1] if point[0] != ip]
    if not distinct:
        return scaled
    secant = _secant(distinct[-1], history[-1], target)
    if secant is None or not 0.5 * scaled < secant < 2 * scaled:
        return scaled
    return secant


def trim(setup, strap, target, settle, measured, discharged=False, settled_runs=None, runs=TRIM_RUNS):
    """Electrode current for a settled run whose mean peak is the target within 1%.

    A discharged trim starts every run from 0 V, so it finds the state that the drive
    reaches from power-up, where the floor of range L can hold two. Every settled run is
    appended to settled_runs where one is given.
    """
    windows = measure.cycle_windows(settle, measured)
    vectors = measure.bench_vectors()
    cycles = settle + measured
    ip = first_guess_ip(target)
    v_start = 0.0 if discharged else expected_output(target)
    history = []
    result = None

    for run in range(1, runs + 1):
        waves = simulate(setup, f"trim_{strap}_{run}", ip, strap, v_start, cycles, vectors)
        peak = measure.peak_v(waves["time"], [waves[measure.input_name(k)] for k in measure.CHANNELS],
                              windows)
        means = measure.cycle_means(waves["time"], waves["v(out)"], windows)
        is_settled = measure.settled(means, SETTLE_TOLERANCE)
        converged = abs(peak - target) <= TRIM_TOLERANCE * target
        log(f"trim run {run}: ip {ip * 1e6:.3f} uA, start {v_start:.4f} V, peak {peak:.4f} V "
            f"(target {target:.4f} V), cycle means " + ", ".join(f"{m:.4f}" for m in means)
            + ("" if is_settled else ", output not settled"))
        result = Trim(ip, waves, windows, peak, means, converged, is_settled)
        if is_settled and settled_runs is not None:
            settled_runs.append(result)
        if converged and is_settled:
            return result
        if converged:
            log("trim: peak within 1% but the output still moves, so the run does not count")

        if not discharged and not is_settled and abs(peak - target) <= CONTINUE_TOLERANCE * target:
            # near the target but still moving: run on from where the output stands
            v_start = means[-1]
            continue
        history.append((ip, peak))
        new_ip = next_ip(history, target)
        if not new_ip > 0:
            raise BenchError(f"trim stepped to a non-positive current {new_ip}")
        if not discharged:
            v_start = means[-1] + (target - peak)
        ip = new_ip

    log(f"trim: no settled run within 1% of {target:.4f} V after {runs} runs")
    return result


# command line

def add_arguments(parser):
    parser.add_argument("--settle", type=int, default=3, help="settle cycles (default 3)")
    parser.add_argument("--measure", type=int, default=2, help="measured cycles (default 2)")
    parser.add_argument("--cells", nargs="+", metavar="FILE",
                        help="files holding klara and klara_channel (default: klara from cells/, "
                             "klara_channel from the netlist)")


def check_arguments(arguments):
    if arguments.settle < 0:
        raise BenchError("--settle must be 0 or more")
    if arguments.measure < 2:
        raise BenchError("--measure must be 2 or more, to check that the output has settled")


def print_figure(name, value):
    if isinstance(value, int):
        text = str(value)
    else:
        # positional, since a small figure in exponent form reads as a missing unit prefix
        text = np.format_float_positional(float(value), precision=6, fractional=False, trim="-")
    print(f"{name} = {text}", flush=True)


def main_guard(function, *faults):
    """Runs a bench's main and turns any bench or measurement fault, or one of faults, into exit status 1."""
    try:
        return function()
    except (BenchError, measure.MeasureError, *faults) as error:
        log(f"error: {error}")
        return 1

