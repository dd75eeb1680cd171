#!/usr/bin/env python3
"""Draws range L's closure begun at the current's zero from runs of the closure-time bench."""

import argparse
import sys
from pathlib import Path

import numpy as np

import datasheet
from datasheet import DatasheetError, log

GATE = "v(xklara.xchannel1.gate)"
RUN_COLOURS = ("#c0392b", "#1f4e9c")


def closure(time, gate, rail, after=0.0):
    """(start, end) of the first closure after a time: the gate's first fall through half the
    rail, and its next rise through it. The bench puts the current's zero at the start."""
    time = np.asarray(time, dtype=float)
    gate = np.asarray(gate, dtype=float)
    if time.shape != gate.shape or time.size < 2:
        raise DatasheetError("gate and time differ in length or hold under two points")
    if not rail > 0:
        raise DatasheetError(f"rail {rail} is not positive")
    low = gate < rail / 2
    later = time > after
    falls = np.flatnonzero(~low[:-1] & low[1:] & later[1:]) + 1
    if falls.size == 0:
        raise DatasheetError("the gate never falls through half the rail")
    start = falls[0]
    rises = np.flatnonzero(low[start:-1] & ~low[start + 1:]) + start + 1
    if rises.size == 0:
        raise DatasheetError("the gate never rises again")
    return float(time[start]), float(time[rises[0]])


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rail", type=float, required=True, help="output the runs held (V)")
    parser.add_argument("--after", type=float, default=4e-3, help="the electrode's release (s)")
    parser.add_argument("--run", nargs=3, action="append", metavar=("CORNER", "LABEL", "DATA"), required=True,
                        help="a closure_time.data file, its corner and its label")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(arguments)

    corners = list(dict.fromkeys(run[0] for run in options.run))
    with datasheet.matplotlib.rc_context(datasheet.STYLE):
        chart, axes = datasheet.figure(2, len(corners), share_x=False)
        axes = axes.reshape(2, len(corners))
        for column, corner in enumerate(corners):
            runs = [run for run in options.run if run[0] == corner]
            for (_, label, path), colour in zip(runs, RUN_COLOURS):
                waves = datasheet.read_wrdata(path)
                for name in ("v(in)", "v(out)", GATE):
                    if name not in waves:
                        raise DatasheetError(f"{path} has no {name}")
                start, end = closure(waves["time"], waves[GATE], options.rail, options.after)
                log(f"{corner} {label}: closure of {1e6 * (end - start):.1f} us from the current's zero")
                shown = (waves["time"] > start - 10e-6) & (waves["time"] < start + 80e-6)
                microseconds = 1e6 * (waves["time"][shown] - start)
                axes[0, column].plot(microseconds, waves[GATE][shown], color=colour,
                                     label=f"{label}: {1e6 * (end - start):.1f} us")
                axes[1, column].plot(microseconds, 1e3 * (waves["v(in)"][shown] - waves["v(out)"][shown]),
                                     color=colour, label=label)
            axes[0, column].set_title(f"{corner}, output {options.rail:g} V")
            axes[0, column].set_ylabel("power gate (V)")
            axes[1, column].set_ylabel("input - output (mV)")
            axes[1, column].set_xlabel("time from the current's zero (us)")
            axes[0, column].legend(loc="center right")
        origin = ", ".join(sorted({Path(run[2]).name for run in options.run}))
        datasheet.save(chart, options.out, origin, "tools/closure_plot.py")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, OSError) as error:
        log(f"closure_plot: {error}")
        sys.exit(1)
