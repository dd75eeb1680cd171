"""ngspice runs of the fit's block benches: wrapper decks, checked runs, printed figures and tables."""

import math
import os
import re
import resource
import subprocess
import sys
import warnings
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model.parameters import FitError

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "blocks"
CELLS = ROOT / "cells"

# A line holding any of these voids the run. ngspice keeps going after most of them, and
# a failed meas keeps the value it had.
ERROR_MARKS = ("error", "failed!", "checkvalid", "aborted", "timestep too small",
               "singular matrix", "no such")

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def log(message):
    print(message, file=sys.stderr, flush=True)


def netlist_subcircuits(path):
    """Names of the subcircuits that a netlist defines, in lower case."""
    names = set()
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


def format_value(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"deck parameter {value!r} is not a finite number")
    return f"{value:.12g}"


def deck_text(title, header, netlist, cells, parameters, control, body):
    """The wrapper deck: models and cells, .param and .csparam lines, then the body."""
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {cell}" for cell in cells]
    lines += [f".param {name}={format_value(value)}" for name, value in parameters.items()]
    lines += [f".csparam {name}={format_value(value)}" for name, value in control.items()]
    lines += [f".include {body}", ".end"]
    return "\n".join(lines) + "\n"


def check_listing(text, name):
    for line in text.splitlines():
        lowered = line.strip().lower()
        if any(mark in lowered for mark in ERROR_MARKS):
            raise FitError(f"ngspice failed on {name}: {line.strip()}")


def printed_figures(text):
    """Every 'name = number' line of a listing; a name printed twice keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def figure(figures, name, run):
    if name not in figures:
        raise FitError(f"{run} printed no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise FitError(f"{run} printed {name} = {value}")
    return value


def read_table(path, names, increasing=True):
    """Columns of a wrdata file by name; a missing file or column, or any bad value, raises."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path.name} was not written")
    with open(path) as data:
        header = data.readline().split()
    if len(header) < 2:
        raise FitError(f"{path.name} has no header line")
    missing = [name for name in names if name not in header]
    if missing:
        raise FitError(f"{path.name} lacks " + ", ".join(missing))
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise FitError(f"{path.name} is garbled: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != len(header):
        raise FitError(f"{path.name} holds {table.shape[0]} rows of {table.shape[1]} columns "
                       f"under {len(header)} names")
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path.name} holds a non-finite value")
    if increasing and np.any(np.diff(table[:, 0]) <= 0):
        raise FitError(f"{path.name}: {header[0]} does not increase")
    columns = {name: table[:, header.index(name)] for name in names}
    columns[header[0]] = table[:, 0]
    return columns


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@dataclass
class Runner:
    """Runs each bench in its own folder under directory, one ngspice at a time."""
    header: Path
    netlist: Path
    directory: Path
    runs: list = field(default_factory=list)

    def __post_init__(self):
        self.header = Path(self.header).resolve()
        self.netlist = Path(self.netlist).resolve()
        self.directory = Path(self.directory).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise FitError(f"{path} does not exist")
        if not self.directory.is_dir():
            raise FitError(f"run folder {self.directory} does not exist")
        self.defined = netlist_subcircuits(self.netlist)

    def cells(self, needed):
        """Schematic files for the cells that the netlist lacks."""
        files = []
        for name in needed:
            if name in self.defined:
                continue
            path = CELLS / f"{name}.spice"
            if not path.is_file():
                raise FitError(f"{name} is neither in {self.netlist.name} nor in cells/")
            files.append(path)
        return files

    def run(self, name, body, needed, parameters, control=None):
        """Runs one wrapper deck; returns its folder and the figures that it printed."""
        folder = self.directory / name
        folder.mkdir(parents=True, exist_ok=True)
        for old in [*folder.glob("*.data"), *folder.glob("*.txt")]:
            old.unlink()
        deck = folder / f"{name}.cir"
        listing = folder / f"{name}.log"
        deck.write_text(deck_text(f"KLARA fit: {name}", self.header, self.netlist,
                                  self.cells(needed), parameters, control or {}, BLOCKS / body))
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        before = child_cpu_seconds()
        with open(listing, "w") as output:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT, env=environment)
        cpu = child_cpu_seconds() - before
        self.runs.append((name, cpu))
        log(f"{name}: {cpu:.2f} s CPU")
        text = listing.read_text(errors="replace")
        if result.returncode != 0:
            raise FitError(f"ngspice exited {result.returncode} on {name}; see {listing}")
        check_listing(text, name)
        return folder, text

    @property
    def cpu_seconds(self):
        return sum(cpu for _, cpu in self.runs)
