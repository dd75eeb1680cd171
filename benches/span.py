#!/usr/bin/env python3
"""KLARA span bench: reverse charge of one RANGE setting at both ends of its peak span."""

import argparse
import sys

import measure
import rectifier
from rectifier import log, print_figure

ENDS = ("min", "max")

# settle cycles of a run from a discharged output
DISCHARGED_SETTLE = 24

# trim runs at the low end, hot and then discharged
HOT_RUNS = 4
DISCHARGED_RUNS = 5


def lowest_running(settled_runs, target):
    """The settled run with the lowest peak at or above the target, or None."""
    above = [run for run in settled_runs if run.peak >= target]
    return min(above, key=lambda run: run.peak) if above else None


def low_end(setup, strap, target, settle, measured):
    """Range L's low end: hot, then from a discharged output, then the lowest running state.

    Near the floor the drive may hold no steady state at the target peak: the control
    drops out below some drive and the peak jumps. The lowest settled state above the
    target then stands in for the end, since reverse charge grows as the control weakens,
    and its peak is printed.
    """
    settled_runs = []
    result = rectifier.trim(setup, strap, target, settle, measured, settled_runs=settled_runs,
                            runs=HOT_RUNS)
    if result.converged and result.settled:
        return result
    result = rectifier.trim(setup, strap, target, max(settle, DISCHARGED_SETTLE), measured,
                            discharged=True, settled_runs=settled_runs, runs=DISCHARGED_RUNS)
    if result.converged and result.settled:
        return result
    lowest = lowest_running(settled_runs, target)
    if lowest is None:
        return result
    log(f"no steady state at a {target:.4f} V peak; the lowest settled state above it has "
        f"a {lowest.peak:.4f} V peak at {lowest.ip * 1e6:.3f} uA")
    return lowest


def worse_end(reverse_by_end):
    """The end whose reverse charge is the larger, and that charge."""
    if set(reverse_by_end) != set(ENDS):
        raise measure.MeasureError("reverse charge needs both span ends, got " + ", ".join(sorted(reverse_by_end)))
    end = max(ENDS, key=lambda name: reverse_by_end[name])
    return end, reverse_by_end[end]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("range", choices=sorted(rectifier.STRAPS), help="RANGE strap")
    rectifier.add_arguments(parser)
    arguments = parser.parse_args()
    rectifier.check_arguments(arguments)

    setup = rectifier.setup_from_environment(arguments.cells)
    reverse = {}
    failed = False
    for end in ENDS:
        target = rectifier.require_number(f"SIGNOFF_SPAN_{arguments.range}_{end.upper()}")
        log(f"span {arguments.range} {end} at {setup.corner}: target peak {target:.4f} V")
        if arguments.range == "L" and end == "min":
            result = low_end(setup, arguments.range, target, arguments.settle, arguments.measure)
        else:
            result = rectifier.trim(setup, arguments.range, target, arguments.settle, arguments.measure)
        figures, errors = measure.bench_figures(result.waves, result.windows)
        for name in ("reverse_pct", "eff_pct", "peak_v", "hs_toggles", "ls_toggles"):
            if name in figures:
                print_figure(f"{end}_{name}", figures[name])
        print_figure(f"{end}_ip_ua", 1e6 * result.ip)
        print_figure(f"{end}_output_v", result.mean_output)
        if "reverse_pct" in errors:
            log(f"error: {end}: reverse_pct: {errors['reverse_pct']}")
            failed = True
        else:
            reverse[end] = figures["reverse_pct"]
        stands_in = arguments.range == "L" and end == "min" and result.peak >= target
        if not result.settled or not (result.converged or stands_in):
            log(f"error: {end}: peak {result.peak:.4f} V against {target:.4f} V, "
                + ("settled" if result.settled else "output not settled"))
            failed = True

    rectifier.cost_summary(setup)
    if failed:
        return 1
    end, worst = worse_end(reverse)
    log(f"worse end: {end}")
    print_figure("reverse_pct", worst)
    return 0


if __name__ == "__main__":
    sys.exit(rectifier.main_guard(main))
