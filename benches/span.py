#!/usr/bin/env python3
"""KLARA span bench: reverse charge of one RANGE setting at both ends and the middle of its peak span."""

import argparse
import math
import sys

import measure
import rectifier
from rectifier import log, print_figure

POINTS = ("min", "mid", "max")

# The middle runs first, so that its settled run corrects the guesses at the ends.
ORDER = ("mid", "max", "min")

# Peak less mean output of settled runs of the drawn channel, with the losses folded in:
# range H's fitted at tt, range L's at its middle and top at tt and ss_cold with the range L
# boost.
OVERSHOOT = {"H": (0.054, 0.019), "L": (0.042, 0.009)}

# The passive state's input swings from below ground to above the output, by these drops,
# fitted to settled discharged runs at 0.85 V (tt) and 1.0 V (ss_cold) peaks.
PASSIVE_DROPS = (0.51, 0.64)

# Hot runs start with the electrodes charged as in the running state, so one cycle settles them.
SETTLE = 1

# runs at a point; the low end of range L may search its running state for the lowest peak
HOT_RUNS = 4
LOW_HOT_RUNS = 8
DISCHARGED_RUNS = 4
DISCHARGED_SETTLE = 24

# a hot trim that finds no running state climbs this many times before it gives up
CLIMBS = 2

# A hot run ends where its output falls below this fraction of its start (the control has
# dropped out), a discharged run where its output climbs past this fraction of the running
# output (it has left the passive state). No run goes on into the half-working state between
# the two, where one cycle has taken minutes.
DROP_FRACTION = 0.85
RISE_FRACTION = 0.5

# a step past the bound of a state, and the bracket to which the lowest running peak is found
BOUND_STEP = 0.05
BRACKET = 0.05

VECTORS = measure.bench_vectors()


class Guess:
    """First current and start of a hot run, corrected by settled runs at the same corner."""

    def __init__(self, strap):
        self.overshoot = OVERSHOOT[strap]
        self.learned = []

    def scales(self, target):
        """Current and output scales of the learned run nearest in peak, else none."""
        if not self.learned:
            return 1.0, 1.0
        _, ip_scale, output_scale = min(self.learned, key=lambda item: abs(item[0] - target))
        return ip_scale, output_scale

    def ip(self, target):
        return self.scales(target)[0] * rectifier.first_guess_ip(target, self.overshoot)

    def output(self, target):
        return self.scales(target)[1] * rectifier.expected_output(target, self.overshoot)

    def learn(self, result):
        self.learned.append((result.peak,
                             result.ip / rectifier.first_guess_ip(result.peak, self.overshoot),
                             result.mean_output / rectifier.expected_output(result.peak, self.overshoot)))


def within(step, currents, low=None, high=None):
    """The step, kept strictly inside (low, high); where it leaves them, halfway from the bound
    to the nearest run inside, or a little inside the bound where there is none."""
    if low is not None and step <= low:
        inside = [ip for ip in currents if ip > low]
        return 0.5 * (low + min(inside)) if inside else low * (1 + BOUND_STEP)
    if high is not None and step >= high:
        inside = [ip for ip in currents if ip < high]
        return 0.5 * (high + max(inside)) if inside else high * (1 - BOUND_STEP)
    return step


def hot_step(history, dropped, target):
    """Next current of a hot trim from its running runs (ip, peak) and the currents that dropped
    out, or None once the lowest running peak above the target is bracketed, or no running
    state is found.

    Near the floor the peak can rise as the drive falls, so where every running peak lies above
    the target, the lowest may lie at a larger current than the runs so far.
    """
    currents = [ip for ip, _ in history]
    if not history:
        return max(dropped) * (1 + BOUND_STEP) if len(dropped) <= CLIMBS else None
    if min(peak for _, peak in history) <= target:
        low = max((ip for ip in dropped if ip < min(currents)), default=None)
        return within(rectifier.next_ip(history, target), currents, low=low)
    best, _ = min(history, key=lambda item: item[1])
    lower = max((ip for ip in currents + dropped if ip < best), default=None)
    upper = min((ip for ip in currents + dropped if ip > best), default=None)
    if lower is None:
        step = rectifier.next_ip(history, target)
        return step if step < best else best * (1 - BOUND_STEP)
    if lower in dropped and best - lower > BRACKET * best:
        return 0.5 * (lower + best)
    if upper is None:
        return best * (1 + BOUND_STEP)
    if upper - best > BRACKET * best:
        return 0.5 * (best + upper)
    return None


def assess(ip, waves, windows, target):
    peak = measure.peak_v(waves["time"], [waves[measure.input_name(k)] for k in measure.CHANNELS], windows)
    means = measure.cycle_means(waves["time"], waves["v(out)"], windows)
    return rectifier.Trim(ip, waves, windows, peak, means,
                          abs(peak - target) <= rectifier.TRIM_TOLERANCE * target,
                          measure.settled(means, rectifier.SETTLE_TOLERANCE))


def log_run(kind, run, ip, v_start, target, result):
    log(f"{kind} run {run}: ip {ip * 1e6:.3f} uA, start {v_start:.4f} V, peak {result.peak:.4f} V "
        f"(target {target:.4f} V), cycle means " + ", ".join(f"{m:.4f}" for m in result.cycle_means)
        + ("" if result.settled else ", output not settled"))


def hot_trim(setup, strap, point, target, guess, settle, measured, settled_runs, runs=HOT_RUNS):
    """Trim from a running output; the last run, or None where every run dropped out."""
    windows = measure.cycle_windows(settle, measured)
    cycles = settle + measured
    ip = guess.ip(target)
    v_start = guess.output(target)
    history = []
    dropped = []
    result = None

    for run in range(1, runs + 1):
        start = v_start
        guard = DROP_FRACTION * start
        waves = rectifier.simulate(setup, f"{point}_hot_{run}", ip, strap, start, cycles, VECTORS,
                                   electrodes=True, guard=("<", guard))
        # the next run starts at the running output for the target, or above it
        v_start = guess.output(target)
        if rectifier.ended_early(waves, cycles):
            log(f"hot run {run}: ip {ip * 1e6:.3f} uA, start {start:.4f} V: the output fell "
                f"below {guard:.4f} V after {waves['time'][-1] / measure.PERIOD:.2f} cycles, "
                "so the control dropped out")
            dropped.append(ip)
        else:
            result = assess(ip, waves, windows, target)
            log_run("hot", run, ip, start, target, result)
            means = result.cycle_means
            if result.settled and result.converged:
                settled_runs.append(result)
                return result
            if not result.settled and abs(result.peak - target) <= rectifier.CONTINUE_TOLERANCE * target:
                # near the target but still moving: run on from where the output stands
                if result.converged:
                    log("trim: peak within 1% but the output still moves, so the run does not count")
                v_start = means[-1]
                continue
            if not result.settled and means[-1] < means[0]:
                log(f"hot run {run}: the output falls, so the control is dropping out")
                dropped.append(ip)
            else:
                if result.settled:
                    settled_runs.append(result)
                history.append((ip, result.peak))
                v_start = max(v_start, means[-1] + (target - result.peak))
        step = hot_step(history, dropped, target)
        if step is None:
            log("trim: the lowest running peak above the target is bracketed" if history
                else f"trim: no running state after {len(dropped)} hot runs")
            return result
        ip = step

    log(f"trim: no settled run within 1% of {target:.4f} V after {runs} hot runs")
    return result


def passive_ip(peak):
    """Electrode amplitude of the passive state: a half cycle's charge, less what swings the
    electrode between its clamps, carries the load at the output under the peak."""
    below_ground, above_output = PASSIVE_DROPS
    swing_charge = measure.ELECTRODE_CAPACITANCE * (peak + below_ground)
    load_charge = (peak - above_output) / (4 * measure.FREQUENCY * measure.LOAD_RESISTANCE)
    return math.pi * measure.FREQUENCY * (swing_charge + load_charge)


def passive_step(history, left, target):
    """Next current of a discharged trim from its passive runs (ip, peak) and the currents at
    which the output left the passive state, or None where the target lies well beyond those."""
    high = min(left) if left else None
    if not history:
        return high * (1 - BOUND_STEP)
    step = rectifier.next_ip(history, target)
    if high is not None and step > (1 + BRACKET) * high:
        return None
    return within(step, [ip for ip, _ in history], high=high)


def discharged_trim(setup, strap, point, target, guess, settle, measured, settled_runs):
    """Trim from 0 V, the state that the drive reaches from power-up; the last run, or None."""
    settle = max(settle, DISCHARGED_SETTLE)
    windows = measure.cycle_windows(settle, measured)
    cycles = settle + measured
    ip = passive_ip(target)
    rise = RISE_FRACTION * guess.output(target)
    history = []
    left = []
    result = None

    for run in range(1, DISCHARGED_RUNS + 1):
        waves = rectifier.simulate(setup, f"{point}_discharged_{run}", ip, strap, 0.0, cycles, VECTORS,
                                   guard=(">", rise))
        if rectifier.ended_early(waves, cycles):
            log(f"discharged run {run}: ip {ip * 1e6:.3f} uA: the output climbed past {rise:.4f} V after "
                f"{waves['time'][-1] / measure.PERIOD:.2f} cycles, so it left the passive state")
            left.append(ip)
        else:
            result = assess(ip, waves, windows, target)
            log_run("discharged", run, ip, 0.0, target, result)
            if result.settled:
                settled_runs.append(result)
                if result.converged:
                    return result
            history.append((ip, result.peak))
        step = passive_step(history, left, target)
        if step is None:
            log(f"trim: the passive state would reach {target:.4f} V only above {min(left) * 1e6:.3f} uA, "
                "where it is left")
            return result
        ip = step

    log(f"trim: no settled run within 1% of {target:.4f} V after {DISCHARGED_RUNS} discharged runs")
    return result


def lowest_running(settled_runs, target):
    """The settled run with the lowest peak at or above the target, or None."""
    above = [run for run in settled_runs if run.peak >= target]
    return min(above, key=lambda run: run.peak) if above else None


def low_end(setup, strap, target, guess, settle, measured):
    """Range L's low end: hot, then from a discharged output, then the lowest running state.

    Near the floor the drive may hold no steady state at the target peak: the control
    drops out below some drive and the peak jumps. The lowest settled state above the
    target then stands in for the end, since reverse charge grows as the control weakens,
    and its peak is printed.
    """
    settled_runs = []
    result = hot_trim(setup, strap, "min", target, guess, settle, measured, settled_runs, LOW_HOT_RUNS)
    if result is not None and result.converged and result.settled:
        return result
    result = discharged_trim(setup, strap, "min", target, guess, settle, measured, settled_runs)
    if result is not None and result.converged and result.settled:
        return result
    lowest = lowest_running(settled_runs, target)
    if lowest is None:
        return result
    log(f"no steady state at a {target:.4f} V peak; the lowest settled state above it has "
        f"a {lowest.peak:.4f} V peak at {lowest.ip * 1e6:.3f} uA")
    return lowest


def worst_point(reverse_by_point):
    """The span point whose reverse charge is the largest, and that charge."""
    if set(reverse_by_point) != set(POINTS):
        raise measure.MeasureError("reverse charge needs all three span points, got "
                                   + ", ".join(sorted(reverse_by_point)))
    point = max(POINTS, key=lambda name: reverse_by_point[name])
    return point, reverse_by_point[point]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("range", choices=sorted(rectifier.STRAPS), help="RANGE strap")
    rectifier.add_arguments(parser)
    parser.set_defaults(settle=SETTLE)
    arguments = parser.parse_args()
    rectifier.check_arguments(arguments)

    setup = rectifier.setup_from_environment(arguments.cells)
    strap = arguments.range
    guess = Guess(strap)
    reverse = {}
    failed = False
    for point in ORDER:
        target = rectifier.require_number(f"SIGNOFF_SPAN_{strap}_{point.upper()}")
        log(f"span {strap} {point} at {setup.corner}: target peak {target:.4f} V")
        low = strap == "L" and point == "min"
        if low:
            result = low_end(setup, strap, target, guess, arguments.settle, arguments.measure)
        else:
            result = hot_trim(setup, strap, point, target, guess, arguments.settle, arguments.measure, [])
        if result is None:
            log(f"error: {point}: no run held the output")
            failed = True
            continue
        if result.converged and result.settled and not low:
            guess.learn(result)

        figures, errors = measure.bench_figures(result.waves, result.windows)
        for name in ("reverse_pct", "eff_pct", "peak_v", "hs_toggles", "ls_toggles"):
            if name in figures:
                print_figure(f"{point}_{name}", figures[name])
        print_figure(f"{point}_ip_ua", 1e6 * result.ip)
        print_figure(f"{point}_output_v", result.mean_output)
        if strap == "H" and point == "max":
            if "iq_ua" in figures:
                print_figure("max_iq_ua", figures["iq_ua"])
            else:
                log(f"error: {point}: iq_ua: {errors['iq_ua']}")
                failed = True
        if "reverse_pct" in errors:
            log(f"error: {point}: reverse_pct: {errors['reverse_pct']}")
            failed = True
        else:
            reverse[point] = figures["reverse_pct"]
        stands_in = low and result.peak >= target
        if not result.settled or not (result.converged or stands_in):
            log(f"error: {point}: peak {result.peak:.4f} V against {target:.4f} V, "
                + ("settled" if result.settled else "output not settled"))
            failed = True

    rectifier.cost_summary(setup)
    if failed:
        return 1
    point, worst = worst_point(reverse)
    log(f"worst point: {point}")
    print_figure("reverse_pct", worst)
    return 0


if __name__ == "__main__":
    sys.exit(rectifier.main_guard(main))
