#!/usr/bin/env python3
"""KLARA peak bench: one RANGE setting at one electrode peak, running from a charged output and,
unless told otherwise, starting from 0 V."""

import argparse
import math
import sys

import efficiency
import measure
import rectifier
import span
from rectifier import log, print_figure

SHARE_RUNNING = 90.0
START_CYCLES = 21
START_LIMIT = 20
FRACTION = 0.9

FIGURES = ("peak_v", "eff_pct", "share_pct", "reverse_pct", "hs_toggles", "ls_toggles")

# the corner parameter that names each range's peak
TARGETS = {"L": "SIGNOFF_VPK_L", "H": "SIGNOFF_VDD"}


def _flag(value, name):
    if isinstance(value, str) or value not in (0, 1):
        raise measure.MeasureError(f"{name} is {value!r}, not 0 or 1")
    return int(value)


def running(hs_toggles, share_pct):
    """1 when the high-side gates switch and carry at least 90% of the forward charge, else 0."""
    if not (isinstance(hs_toggles, int) and hs_toggles >= 0):
        raise measure.MeasureError(f"hs_toggles {hs_toggles!r} is not a count")
    if not (isinstance(share_pct, (int, float)) and math.isfinite(share_pct) and 0 <= share_pct <= 100.001):
        raise measure.MeasureError(f"share_pct {share_pct!r} is not a share")
    return 1 if hs_toggles > 0 and share_pct >= SHARE_RUNNING else 0


def started(is_running, cycles_90, limit=START_LIMIT):
    """1 when the drive runs and reaches 90% of its running output from 0 V within limit cycles.

    A drive whose settled state is passive has no running output to reach, so it never starts.
    """
    is_running = _flag(is_running, "running")
    if not (isinstance(cycles_90, int) and cycles_90 >= 1):
        raise measure.MeasureError(f"cycles_90 {cycles_90!r} is not a cycle number")
    return 1 if is_running and cycles_90 <= limit else 0


def floor(cases, flag):
    """Lowest target peak whose case holds a settled state at its target with flag 1, or None.

    cases are (target peak, figures) pairs; figures None marks a case that failed.
    """
    seen = set()
    passing = []
    for target, figures in cases:
        if not (isinstance(target, (int, float)) and math.isfinite(target) and target > 0):
            raise measure.MeasureError(f"target peak {target!r} is not a positive number")
        if target in seen:
            raise measure.MeasureError(f"target peak {target:g} appears twice")
        seen.add(target)
        if figures is None:
            continue
        for name in (flag, "at_target"):
            if name not in figures:
                raise measure.MeasureError(f"case {target:g} lacks {name}")
        if _flag(figures[flag], flag) and _flag(figures["at_target"], "at_target"):
            passing.append(target)
    if not seen:
        raise measure.MeasureError("no cases")
    return min(passing) if passing else None


def operating_state(result, settled_runs, target):
    """The trim's settled run at the target, else the lowest settled run above it, else its last run."""
    if result.converged and result.settled:
        return result
    lowest = span.lowest_running(settled_runs, target)
    if lowest is None:
        log(f"no settled state at or above a {target:.4f} V peak; the last trim run stands")
        return result
    log(f"no steady state at a {target:.4f} V peak; the lowest settled state above it has "
        f"a {lowest.peak:.4f} V peak at {lowest.ip * 1e6:.3f} uA")
    return lowest


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--range", choices=sorted(TARGETS), default="L", help="RANGE strap (default L)")
    parser.add_argument("--running-only", action="store_true", help="no start-up run from 0 V")
    rectifier.add_arguments(parser)
    arguments = parser.parse_args()
    rectifier.check_arguments(arguments)

    strap = arguments.range
    target = rectifier.require_number(TARGETS[strap])
    setup = rectifier.setup_from_environment(arguments.cells)
    log(f"peaks {strap} at {setup.corner}: target peak {target:.4f} V")

    # running, from a charged output
    settled_runs = []
    result = rectifier.trim(setup, strap, target, arguments.settle, arguments.measure,
                            settled_runs=settled_runs)
    state = operating_state(result, settled_runs, target)
    at_target = 1 if state.converged and state.settled else 0
    figures, errors = measure.bench_figures(state.waves, state.windows)
    reason = efficiency.balance_error(state)
    if reason is not None:
        errors["balance"] = reason

    for name in FIGURES:
        if name in figures:
            print_figure(name, figures[name])
    print_figure("output_v", state.mean_output)
    print_figure("ip_ua", 1e6 * state.ip)
    print_figure("settled", 1 if state.settled else 0)
    print_figure("at_target", at_target)
    missing = [name for name in FIGURES if name not in figures]
    if missing or "balance" in errors:
        for name, reason in errors.items():
            log(f"error: {name}: {reason}")
        rectifier.cost_summary(setup)
        return 1
    is_running = running(figures["hs_toggles"], figures["share_pct"])
    print_figure("running", is_running)
    if arguments.running_only:
        rectifier.cost_summary(setup)
        return 0

    # start-up, from a discharged output
    waves = rectifier.simulate(setup, "startup", state.ip, strap, 0.0, START_CYCLES, ["v(out)"])
    rectifier.cost_summary(setup)
    windows = measure.cycle_windows(0, START_CYCLES)
    means = measure.cycle_means(waves["time"], waves["v(out)"], windows)
    log("startup cycle means: " + ", ".join(f"{m:.4f}" for m in means))
    cycle = measure.first_cycle_reaching(means, FRACTION * state.mean_output)
    cycles_90 = cycle if cycle is not None else START_CYCLES + 1
    print_figure("cycles_90", cycles_90)
    print_figure("start_v", means[-1])
    print_figure("started", started(is_running, cycles_90))
    return 0


if __name__ == "__main__":
    sys.exit(rectifier.main_guard(main))
