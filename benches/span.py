#!/usr/bin/env python3
"""KLARA span bench: reverse charge of one RANGE setting at both ends of its peak span."""

import argparse
import sys

import measure
import rectifier
from rectifier import log, print_figure

ENDS = ("min", "max")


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
        if not result.converged or not result.settled:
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
