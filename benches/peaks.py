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
SETTLE = 3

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


def cycles_to_reach(means, level, cycles):
    """First cycle of a start-up run whose mean reaches level, or cycles + 1 where none does.

    means are the run's whole cycles. A run may end early only at the cycle that reached the
    level; one that ended early without it leaves the figure unknown.
    """
    if isinstance(cycles, bool) or not (isinstance(cycles, int) and cycles >= 1):
        raise measure.MeasureError(f"start-up cycles {cycles!r} is not a count")
    if not (isinstance(level, (int, float)) and math.isfinite(level) and level > 0):
        raise measure.MeasureError(f"level {level!r} is not a positive number")
    means = list(means)
    if not means:
        raise measure.MeasureError("the start-up run holds no whole cycle")
    if len(means) > cycles:
        raise measure.MeasureError(f"{len(means)} cycle means from a run of {cycles} cycles")
    cycle = measure.first_cycle_reaching(means, level)
    if cycle is not None:
        return cycle
    if len(means) < cycles:
        raise measure.MeasureError(f"the start-up run ended after {len(means)} of {cycles} cycles "
                                   f"with no cycle mean at {level:.4f} V")
    return cycles + 1


def holds_output(output, running_output):
    """1 when a hot state's mean output stays above the drop-out guard's fraction of the
    running output that the hot runs start from, else 0."""
    for name, value in (("output", output), ("running output", running_output)):
        if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise measure.MeasureError(f"{name} {value!r} is not a number")
    if not running_output > 0:
        raise measure.MeasureError(f"running output {running_output!r} is not positive")
    return 1 if output >= span.DROP_FRACTION * running_output else 0


def operating_state(result, settled_runs, target, stand_in=True):
    """The trim's settled run at the target; else, with stand_in, the lowest settled run above
    it, else its last run; else None."""
    if result is not None and result.converged and result.settled:
        return result
    if not stand_in:
        return None
    lowest = span.lowest_running(settled_runs, target)
    if lowest is None:
        log(f"no settled state at or above a {target:.4f} V peak; the last trim run stands")
        return result
    log(f"no steady state at a {target:.4f} V peak; the lowest settled state above it has "
        f"a {lowest.peak:.4f} V peak at {lowest.ip * 1e6:.3f} uA")
    return lowest


def no_state(target, cycles, running_only):
    """Figures of a case with no settled state at its target: the rows that need one fail."""
    log(f"no settled running state at a {target:.4f} V peak, so share_pct is not measured and "
        "the start-up has no running output to reach")
    print_figure("at_target", 0)
    print_figure("running", 0)
    if not running_only:
        print_figure("cycles_90", cycles + 1)
        print_figure("started", 0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--range", choices=sorted(TARGETS), default="L", help="RANGE strap (default L)")
    parser.add_argument("--running-only", action="store_true", help="no start-up run from 0 V")
    parser.add_argument("--hot", action="store_true",
                        help="trim as the span bench's hot trim: runs from a running output with "
                             "charged electrodes, ended where the control drops out (default settle 1)")
    parser.add_argument("--no-stand-in", dest="stand_in", action="store_false",
                        help="only a settled state at the target counts: none above it stands in, "
                             "and without a running one the start-up prints a failing cycles_90")
    parser.add_argument("--start-cycles", type=int,
                        help="most cycles of the start-up run, which then ends at the first cycle "
                             f"whose mean reaches 90%%, and the most that started allows (default "
                             f"{START_CYCLES} whole cycles, {START_LIMIT} allowed)")
    rectifier.add_arguments(parser)
    parser.set_defaults(settle=None)
    arguments = parser.parse_args()
    if arguments.settle is None:
        arguments.settle = span.SETTLE if arguments.hot else SETTLE
    rectifier.check_arguments(arguments)
    if arguments.start_cycles is None:
        start_cycles, start_limit, early = START_CYCLES, START_LIMIT, False
    elif arguments.start_cycles >= 1:
        start_cycles, start_limit, early = arguments.start_cycles, arguments.start_cycles, True
    else:
        raise rectifier.BenchError("--start-cycles must be 1 or more")

    strap = arguments.range
    target = rectifier.require_number(TARGETS[strap])
    setup = rectifier.setup_from_environment(arguments.cells)
    log(f"peaks {strap} at {setup.corner}: target peak {target:.4f} V")

    # running, from a charged output
    settled_runs = []
    if arguments.hot:
        guess = span.Guess(strap)
        result = span.hot_trim(setup, strap, "target", target, guess, arguments.settle, arguments.measure,
                               settled_runs, span.LOW_HOT_RUNS)
    else:
        result = rectifier.trim(setup, strap, target, arguments.settle, arguments.measure,
                                settled_runs=settled_runs)
    state = operating_state(result, settled_runs, target, arguments.stand_in)
    # A passive state at ss_cold can read a share near 90%, since the start-up gate hold keeps
    # the power gate low. The hot trim ends a run whose output falls 15% below its start, and a
    # state counts only while its output holds 85% of the running output that the hot runs
    # start from, so that no chain of runs continued from a falling output settles passive.
    if state is not None and arguments.hot and not holds_output(state.mean_output, guess.output(target)):
        log(f"the state at a {state.peak:.4f} V peak holds the output at {state.mean_output:.4f} V, "
            f"under {span.DROP_FRACTION:g} of the running output {guess.output(target):.4f} V, "
            "so the control has dropped out")
        state = None
    if state is None:
        if result is None:
            log("every hot run dropped out")
        else:
            log(f"the trim's last run: peak {result.peak:.4f} V, output {result.mean_output:.4f} V, "
                + ("settled" if result.settled else "output not settled"))
        no_state(target, start_limit, arguments.running_only)
        rectifier.cost_summary(setup)
        return 0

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
    if not is_running and not arguments.stand_in:
        log(f"the state at the target does not run (share {figures['share_pct']:.2f}%, "
            f"{figures['hs_toggles']} high-side closures), so the start-up has no running output to reach")
        print_figure("cycles_90", start_limit + 1)
        print_figure("started", 0)
        rectifier.cost_summary(setup)
        return 0

    # start-up, from a discharged output
    level = FRACTION * state.mean_output
    waves = rectifier.simulate(setup, "startup", state.ip, strap, 0.0, start_cycles, ["v(out)"],
                               until=level if early else None)
    rectifier.cost_summary(setup)
    windows = measure.cycle_windows(0, rectifier.complete_cycles(waves))
    means = measure.cycle_means(waves["time"], waves["v(out)"], windows)
    log("startup cycle means: " + ", ".join(f"{m:.4f}" for m in means))
    cycles_90 = cycles_to_reach(means, level, start_cycles)
    print_figure("cycles_90", cycles_90)
    print_figure("start_v", means[-1])
    print_figure("started", started(is_running, cycles_90, start_limit))
    return 0


if __name__ == "__main__":
    sys.exit(rectifier.main_guard(main))
