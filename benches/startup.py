#!/usr/bin/env python3
"""KLARA start-up bench: range L from a discharged output, cycles to 90% of the trimmed output."""

import argparse
import sys

import measure
import peaks
import rectifier
from rectifier import log, print_figure

FRACTION = 0.9


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    rectifier.add_arguments(parser)
    parser.add_argument("--cycles", type=int, default=22, help="cycles of the start-up run (default 22)")
    arguments = parser.parse_args()
    rectifier.check_arguments(arguments)
    if arguments.cycles < 1:
        raise rectifier.BenchError("--cycles must be 1 or more")

    target = rectifier.require_number("SIGNOFF_VPK_L")
    setup = rectifier.setup_from_environment(arguments.cells)
    log(f"startup at {setup.corner}: target peak {target:.4f} V")

    result = rectifier.trim(setup, "L", target, arguments.settle, arguments.measure)
    final = result.mean_output

    # A discharged start: out and vctl held at 0 V for the operating point, no uic. The run
    # ends at the first cycle whose mean reaches 90%, or after its last cycle.
    level = FRACTION * final
    waves = rectifier.simulate(setup, "startup", result.ip, "L", 0.0, arguments.cycles, ["v(out)"],
                               until=level)
    rectifier.cost_summary(setup)
    windows = measure.cycle_windows(0, rectifier.complete_cycles(waves))
    means = measure.cycle_means(waves["time"], waves["v(out)"], windows)
    log("startup cycle means: " + ", ".join(f"{m:.4f}" for m in means))

    print_figure("cycles_90", peaks.cycles_to_reach(means, level, arguments.cycles))
    print_figure("final_v", final)
    print_figure("ip_ua", 1e6 * result.ip)

    if not result.converged:
        log(f"error: the trim peak {result.peak:.4f} V is not within 1% of {target:.4f} V")
        return 1
    if not result.settled:
        log("error: the output had not settled in the trim's last run")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(rectifier.main_guard(main))
