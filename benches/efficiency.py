#!/usr/bin/env python3
"""KLARA four-channel efficiency bench: trims the electrode current to the range's peak and prints the figures."""

import argparse
import sys

import measure
import rectifier
from rectifier import log, print_figure

# Energy at the terminals may differ from what the electrode models gave up by this fraction.
BALANCE_TOLERANCE = 0.005

FIGURES = ("eff_pct", "reverse_pct", "vcr", "share_pct", "iq_ua", "hs_toggles", "ls_toggles", "peak_v")
TARGETS = {"H": "SIGNOFF_VDD", "L": "SIGNOFF_VPK_L"}


def balance_error(result):
    """Why the run's terminal energy is not trusted, or None when it is."""
    try:
        mismatch = balance(result)
    except measure.MeasureError as error:
        return str(error)
    log(f"energy balance at the inputs: worst mismatch {100 * mismatch:.3f}%")
    if mismatch > BALANCE_TOLERANCE:
        return (f"terminal energy differs from the electrode models' by {100 * mismatch:.2f}%, "
                "so the simulator's integration is not trusted")
    return None


def balance(result):
    """Worst energy mismatch over the four inputs, as a fraction."""
    worst = 0.0
    for k, phase in zip(measure.CHANNELS, measure.ELECTRODE_PHASES):
        error = measure.balance_error(result.waves["time"], result.waves[measure.input_name(k)],
                                      result.waves[measure.current_name(k)], result.ip, phase,
                                      result.windows)
        worst = max(worst, abs(error))
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("range", choices=sorted(TARGETS), help="RANGE strap")
    rectifier.add_arguments(parser)
    arguments = parser.parse_args()
    rectifier.check_arguments(arguments)

    target = rectifier.require_number(TARGETS[arguments.range])
    setup = rectifier.setup_from_environment(arguments.cells)
    log(f"efficiency {arguments.range} at {setup.corner}: target peak {target:.4f} V")

    result = rectifier.trim(setup, arguments.range, target, arguments.settle, arguments.measure)
    rectifier.cost_summary(setup)
    figures, errors = measure.bench_figures(result.waves, result.windows)
    reason = balance_error(result)
    if reason is not None:
        errors["balance"] = reason

    for name in FIGURES:
        if name in figures:
            print_figure(name, figures[name])
    print_figure("ip_ua", 1e6 * result.ip)

    for name, reason in errors.items():
        log(f"error: {name}: {reason}")
    if not result.settled:
        log("error: the output had not settled in the last run")
    if not result.converged:
        log(f"error: peak {result.peak:.4f} V is not within 1% of {target:.4f} V")
    return 0 if result.converged and result.settled and not errors else 1


if __name__ == "__main__":
    sys.exit(rectifier.main_guard(main))
