#!/usr/bin/env python3
"""Draws the datasheet's plots from the recorded model and transistor runs."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")

from matplotlib.figure import Figure  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
RANGES = ("L", "H")
TRANSISTOR_SOURCES = ("schematic", "extracted")
RATING = 5.5

PEAK_CURVE = ("range", "peak_v", "ip_ua", "output_v", "eff_pct", "reverse_pct")
TRANSISTOR_POINTS = ("range", "corner", "peak_v", "eff_pct", "source")
LOAD_SWEEP = ("range", "peak_at_47k_v", "ip_ua", "load_ohm", "output_v", "eff_pct", "peak_v")
IMBALANCE = ("imbalance_pct", "output_capacitor_nf", "output_v", "ripple_pct", "eff_pct")
VIBRATION = ("time_s", "output_v", "harvested_uj", "drawn_uj", "block_eff_pct")

# text columns and the values each may hold; every other column is a number
CHOICES = {"range": RANGES, "corner": CORNERS, "source": TRANSISTOR_SOURCES}

# Python's float() also takes "1_0" and "infinity"; a record holds neither.
NUMBER = re.compile(r"^-?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$")

SIZE = (6.4, 4.2)
DPI = 100
STYLE = {"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7, "lines.linewidth": 1.2,
         "axes.grid": True, "grid.color": "#d0d0d0", "grid.linewidth": 0.5}
CORNER_STYLE = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
CORNER_COLOUR = {"tt": "#1f4e9c", "ss_cold": "#2a8a3e", "ff_hot": "#c0392b"}
DRIVE_COLOURS = ("#1f4e9c", "#d08000", "#a000a0", "#2a8a3e", "#c0392b")
SOURCE_MARKER = {"schematic": "s", "extracted": "o"}


class DatasheetError(ValueError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def number(text):
    """A record's number; nan stands for a point without a result."""
    text = text.strip()
    if text.lower() == "nan":
        return math.nan
    if not NUMBER.match(text):
        raise DatasheetError(f"{text!r} is not a number")
    return float(text)


def parse_record(lines, header):
    """Rows of a record CSV as dicts, after its leading comment lines; numbers as floats."""
    lines = list(lines)
    start = 0
    while start < len(lines) and lines[start].startswith("#"):
        start += 1
    rows = list(csv.reader(lines[start:]))
    if not rows:
        raise DatasheetError("no header line")
    if tuple(name.strip() for name in rows[0]) != tuple(header):
        missing = [name for name in header if name not in rows[0]]
        detail = f"; no {', '.join(missing)}" if missing else ""
        raise DatasheetError(f"header {','.join(rows[0])!r} is not {','.join(header)!r}{detail}")
    records = []
    for line_number, fields in enumerate(rows[1:], start=start + 2):
        if len(fields) != len(header):
            raise DatasheetError(f"line {line_number} holds {len(fields)} fields, not {len(header)}")
        row = {}
        for name, text in zip(header, fields):
            try:
                if name in CHOICES:
                    if text.strip() not in CHOICES[name]:
                        raise DatasheetError(f"{name} {text!r} is not one of {', '.join(CHOICES[name])}")
                    row[name] = text.strip()
                else:
                    row[name] = number(text)
            except DatasheetError as error:
                raise DatasheetError(f"line {line_number}: {error}") from None
        records.append(row)
    if not records:
        raise DatasheetError("no rows under the header")
    return records


def read_record(path, header, make):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; {make} writes it")
    try:
        with open(path, newline="") as handle:
            return parse_record(handle.read().splitlines(), header)
    except DatasheetError as error:
        raise DatasheetError(f"{path}: {error}") from None


def finite(rows, names):
    """The rows whose named columns all hold a number, not nan."""
    return [row for row in rows if all(math.isfinite(row[name]) for name in names)]


def series(rows, x, y, where=""):
    """x and y columns of the rows that hold both, sorted by x; a series with no point fails."""
    kept = sorted(finite(rows, (x, y)), key=lambda row: row[x])
    if not kept:
        raise DatasheetError(f"no point with {x} and {y}{where}")
    if len(kept) < len(rows):
        log(f"datasheet: {len(rows) - len(kept)} of {len(rows)} points without {x} or {y}{where} left out")
    return np.array([row[x] for row in kept]), np.array([row[y] for row in kept])


def read_wrdata(path):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with open(path) as handle:
        names = handle.readline().split()
    if not names or names[0] != "time":
        raise DatasheetError(f"{path} has no header line starting with time")
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path} names a column twice")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2, comments=None)
    except ValueError as error:
        raise DatasheetError(f"{path} is garbled: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != len(names):
        raise DatasheetError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns "
                             f"under {len(names)} names")
    if not np.all(np.isfinite(table)):
        raise DatasheetError(f"{path} holds a value that is not a finite number")
    if np.any(np.diff(table[:, 0]) < 0):
        raise DatasheetError(f"{path}: time does not increase")
    return {name: table[:, index] for index, name in enumerate(names)}


# figures

def figure(rows=1, columns=1, share_x=False):
    chart = Figure(figsize=SIZE, dpi=DPI)
    axes = chart.subplots(rows, columns, sharex=share_x, squeeze=False).ravel()
    return chart, axes


def save(chart, path, origin, generator="tools/datasheet.py"):
    chart.text(0.01, 0.012, f"generated by {generator} from {origin}", fontsize=6, color="#606060")
    chart.tight_layout(rect=(0, 0.035, 1, 1))
    chart.savefig(path, dpi=DPI, metadata={"Software": None})
    if not path.is_file() or path.stat().st_size == 0:
        raise DatasheetError(f"{path} was not written")
    log(f"wrote {path}")


def efficiency_peak(curves, points, path):
    chart, axes = figure(1, 2)
    kept = finite(points, ("peak_v", "eff_pct"))
    if not kept:
        raise DatasheetError("no transistor point with peak_v and eff_pct")
    if len(kept) < len(points):
        log(f"datasheet: {len(points) - len(kept)} of {len(points)} transistor points without a figure left out")
    sources = sorted({point["source"] for point in kept})
    for axis, strap in zip(axes, RANGES):
        for corner in CORNERS:
            rows = [row for row in curves[corner] if row["range"] == strap]
            peak, eff = series(rows, "peak_v", "eff_pct", f" at range {strap}, {corner}")
            axis.plot(peak, eff, CORNER_STYLE[corner], color=CORNER_COLOUR[corner])
            for source in sources:
                chosen = [point for point in kept
                          if (point["range"], point["corner"], point["source"]) == (strap, corner, source)]
                axis.plot([point["peak_v"] for point in chosen], [point["eff_pct"] for point in chosen],
                          SOURCE_MARKER[source], color=CORNER_COLOUR[corner], markersize=5, markerfacecolor="none")
        axis.set_title(f"Range {strap}")
        axis.set_xlabel("electrode peak (V)")
        axis.set_ylabel("efficiency (%)")
    handles = [Line2D([], [], linestyle=CORNER_STYLE[corner], color=CORNER_COLOUR[corner], label=f"model, {corner}")
               for corner in CORNERS]
    handles += [Line2D([], [], linestyle="none", marker=SOURCE_MARKER[source], markerfacecolor="none",
                       color="black", label=f"{source}, in its corner's colour") for source in sources]
    axes[1].legend(handles=handles, loc="best")
    chart.suptitle("Efficiency against electrode peak, 47 kOhm || 100 nF", fontsize=9)
    save(chart, path, "make efficiency-peak, model, and transistor_points.csv, " + " and ".join(sources))


def load_sweep(sweeps, path):
    chart, axes = figure(1, 2)
    drives = sorted({(row["range"], row["peak_at_47k_v"]) for rows in sweeps.values() for row in rows},
                    key=lambda drive: (RANGES.index(drive[0]), drive[1]))
    if len(drives) > len(DRIVE_COLOURS):
        raise DatasheetError(f"{len(drives)} drives in the load sweep, colours for {len(DRIVE_COLOURS)}")
    for corner in CORNERS:
        for colour, (strap, peak) in zip(DRIVE_COLOURS, drives):
            rows = [row for row in sweeps[corner] if (row["range"], row["peak_at_47k_v"]) == (strap, peak)]
            if not rows:
                raise DatasheetError(f"load sweep at {corner} has no drive of range {strap}, {peak:g} V")
            where = f" for range {strap}, {peak:g} V, {corner}"
            for axis, column in zip(axes, ("output_v", "eff_pct")):
                load, value = series(rows, "load_ohm", column, where)
                axis.plot(load, value, CORNER_STYLE[corner], color=colour)
    axes[0].axhline(RATING, color="black", linewidth=0.8)
    axes[0].text(1.2e4, RATING + 0.1, "absolute maximum on out", va="bottom", fontsize=7,
                 bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})
    for axis, label in zip(axes, ("output (V)", "efficiency (%)")):
        axis.set_xscale("log")
        axis.set_xlim(10e3, 10e6)
        axis.set_xlabel("load (Ohm), with 100 nF")
        axis.set_ylabel(label)
    axes[0].set_title("Output")
    axes[1].set_title("Efficiency")
    handles = [Line2D([], [], color=colour, label=f"range {strap}, {peak:.1f} V peak at 47 kOhm")
               for colour, (strap, peak) in zip(DRIVE_COLOURS, drives)]
    handles += [Line2D([], [], linestyle=CORNER_STYLE[corner], color="black", label=f"model, {corner}")
                for corner in CORNERS]
    axes[1].legend(handles=handles, loc="best")
    chart.suptitle("Load sweep at the electrode current of each drive, model", fontsize=9)
    save(chart, path, "make load-sweep, model")


def imbalance(rows, path):
    chart, axes = figure(1, 2)
    capacitors = sorted({row["output_capacitor_nf"] for row in rows}, reverse=True)
    if 0 not in capacitors or max(capacitors) <= 0:
        raise DatasheetError("the imbalance record needs rows with and without an output capacitor")
    for capacitor in capacitors:
        chosen = [row for row in rows if row["output_capacitor_nf"] == capacitor]
        label = f"{capacitor:g} nF on out" if capacitor > 0 else "no capacitor on out"
        where = f" with {capacitor:g} nF"
        for axis, column in zip(axes, ("ripple_pct", "eff_pct")):
            share, value = series(chosen, "imbalance_pct", column, where)
            axis.plot(share, value, "-o", markersize=3, label=f"model, {label}")
    for axis, label, title in zip(axes, ("ripple, peak to peak (% of output)", "efficiency (%)"),
                                    ("Ripple", "Efficiency")):
        axis.set_xlabel("electrodes 2 and 4 weaker by (%)")
        axis.set_ylabel(label)
        axis.set_title(title)
    axes[0].legend(loc="best")
    chart.suptitle("Electrode imbalance, range H, drive of 4.0 V peak, 47 kOhm, tt", fontsize=9)
    save(chart, path, "make imbalance, model")


def startup(waves, corner, path):
    chart, axes = figure()
    axes[0].plot(waves["time"] * 1e3, waves["v(out)"], color=CORNER_COLOUR.get(corner, "black"),
                 linewidth=0.8, label=f"extracted, {corner}")
    axes[0].set_xlabel("time (ms)")
    axes[0].set_ylabel("output (V)")
    axes[0].set_xlim(0, waves["time"][-1] * 1e3)
    axes[0].legend(loc="lower right")
    axes[0].set_title("Start-up from a discharged output, range L, 1.5 V peak, 47 kOhm || 100 nF")
    save(chart, path, f"the startup bench, extracted, {corner}")


def vibration(rows, path):
    chart, axes = figure(2, 1, share_x=True)
    for axis, column, label in zip(axes, ("output_v", "harvested_uj"), ("output (V)", "harvested (uJ)")):
        time, value = series(rows, "time_s", column)
        axis.plot(time, value, color=CORNER_COLOUR["tt"], label="model, tt")
        axis.set_ylabel(label)
        axis.set_xlim(0, time[-1])
    axes[0].legend(loc="lower right")
    axes[1].set_xlabel("time (s)")
    axes[0].set_title("Wandering vibration from a discharged output, range H, about the 4.0 V peak drive")
    save(chart, path, "make vibration, model")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", type=Path, required=True, help="folder of the record CSVs")
    parser.add_argument("--startup", type=Path, help="wrdata file of the start-up run (plot left out without it)")
    parser.add_argument("--startup-corner", choices=CORNERS, default="ss_cold",
                        help="corner of the start-up run (default ss_cold)")
    parser.add_argument("--out", type=Path, required=True, help="folder of the PNGs")
    arguments = parser.parse_args(arguments)
    records = arguments.records
    try:
        # every input read before the first plot is written
        curves = {corner: read_record(records / f"peak_curve_{corner}.csv", PEAK_CURVE, "make efficiency-peak")
                  for corner in CORNERS}
        points = read_record(records / "transistor_points.csv", TRANSISTOR_POINTS, "the transistor record")
        sweeps = {corner: read_record(records / f"load_sweep_{corner}.csv", LOAD_SWEEP, "make load-sweep")
                  for corner in CORNERS}
        shares = read_record(records / "imbalance_tt.csv", IMBALANCE, "make imbalance")
        record = read_record(records / "vibration_tt.csv", VIBRATION, "make vibration")
        waves = None
        if arguments.startup is None:
            stale = " (the one there is left as it was)" if (arguments.out / "startup.png").exists() else ""
            log(f"datasheet: no --startup, so startup.png is not drawn{stale}")
        else:
            waves = read_wrdata(arguments.startup)
            if "v(out)" not in waves:
                raise DatasheetError(f"{arguments.startup} has no v(out) column")

        out = arguments.out
        out.mkdir(parents=True, exist_ok=True)
        with matplotlib.rc_context(STYLE):
            efficiency_peak(curves, points, out / "efficiency_peak.png")
            load_sweep(sweeps, out / "load_sweep.png")
            imbalance(shares, out / "imbalance.png")
            vibration(record, out / "vibration.png")
            if waves is not None:
                startup(waves, arguments.startup_corner, out / "startup.png")
    except (DatasheetError, OSError) as error:
        log(f"datasheet: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
