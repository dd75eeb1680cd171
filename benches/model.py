#!/usr/bin/env python3
"""KLARA model bench: fits the model at the corner, then holds it against the four-channel transistor run."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

import measure
import rectifier
from rectifier import log, print_figure

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import operating  # noqa: E402
from model.comparator import extra_closure_estimate  # noqa: E402
from model.electrode import CAPACITANCE, FREQUENCY  # noqa: E402
from model.fit import APPROACH, electrode_amplitude, fit_corner  # noqa: E402
from model.load import Load  # noqa: E402
from model.parameters import FitError  # noqa: E402
from model.system import Rectifier  # noqa: E402

TARGETS = {"H": "SIGNOFF_VDD", "L": "SIGNOFF_VPK_L"}

# transistor runs: settle cycles, measured cycles, and runs on while the output still moves
SETTLE = 3
MEASURED = 2
EXTRA_RUNS = 2

# figures printed for both: printed name, the model's field, the transistor bench's name
PAIRED = (("eff_pct", "eff_pct", "eff_pct"), ("output_v", "output_v", "output_v"),
          ("peak_v", "peak_v", "peak_v"), ("reverse_pct", "reverse_pct", "reverse_pct"),
          ("hs_closures", "hs_closures", "hs_toggles"), ("ls_closures", "ls_closures", "ls_toggles"))

# the slow edge of the switch-on bench, for the noise estimate
SLOW_EDGE = 200.0


def transistor_run(setup, strap, ip, v_start):
    """Four-channel transistor figures at the model's drive, from the model's output."""
    vectors = measure.bench_vectors()
    windows = measure.cycle_windows(SETTLE, MEASURED)
    for run in range(1 + EXTRA_RUNS):
        waves = rectifier.simulate(setup, f"transistors_{strap}_{run + 1}", ip, strap, v_start,
                                   SETTLE + MEASURED, vectors)
        means = measure.cycle_means(waves["time"], waves["v(out)"], windows)
        if measure.settled(means, rectifier.SETTLE_TOLERANCE):
            break
        log(f"transistors {strap}: output still moves (" + ", ".join(f"{m:.4f}" for m in means) + "), running on")
        v_start = means[-1]
    else:
        raise rectifier.BenchError(f"the transistor run of range {strap} did not settle")
    figures, errors = measure.bench_figures(waves, windows)
    for name in ("eff_pct", "reverse_pct", "hs_toggles", "ls_toggles", "peak_v"):
        if name in errors:
            raise rectifier.BenchError(f"transistors {strap}: {name}: {errors[name]}")
    figures["output_v"] = float(np.mean(means))
    return figures


def worst_signed(values):
    """The value of largest magnitude, sign kept."""
    return max(values, key=abs)


def comparison(model, transistors):
    """The model's errors against one transistor run."""
    if math.isnan(model.reverse_pct):
        raise rectifier.BenchError("an input of the model carries no forward charge in a measured cycle")
    model_loss = 100.0 - model.eff_pct
    transistor_loss = 100.0 - transistors["eff_pct"]
    if not transistor_loss > 0:
        raise rectifier.BenchError(f"the transistors lose {transistor_loss:.3g} points, so no loss ratio")
    return {
        "agreement_pp": abs(model.eff_pct - transistors["eff_pct"]),
        "loss_ratio_pct": 100.0 * model_loss / transistor_loss,
        "output_error_pct": 100.0 * (model.output_v - transistors["output_v"]) / transistors["output_v"],
        "reverse_error_pp": model.reverse_pct - transistors["reverse_pct"],
        "closures_error": worst_signed([model.hs_closures - transistors["hs_toggles"],
                                        model.ls_closures - transistors["ls_toggles"]]),
    }


def worse(by_range):
    """Each error at the worse range: agreement largest, loss ratio farthest from 100%, others largest magnitude."""
    ranges = list(by_range.values())
    return {
        "agreement_pp": max(r["agreement_pp"] for r in ranges),
        "loss_ratio_pct": max((r["loss_ratio_pct"] for r in ranges), key=lambda x: abs(x - 100.0)),
        "output_error_pct": worst_signed([r["output_error_pct"] for r in ranges]),
        "reverse_error_pp": worst_signed([r["reverse_error_pp"] for r in ranges]),
        "closures_error": worst_signed([r["closures_error"] for r in ranges]),
    }


def zero_approach(rail):
    """Input slope before a closure begun at the current's zero, as the fit's bench drives it."""
    return electrode_amplitude(rail) * 2 * math.pi * FREQUENCY * APPROACH / CAPACITANCE


def print_fit(parameters):
    power = Rectifier(parameters, "H").power
    print_figure("r_on_4v_ohm", power.resistance(4.0))
    print_figure("r_on_1v5_ohm", power.resistance(1.5))
    for side in ("high", "low"):
        for strap, rail, slope in (("H", 4.0, 11e3), ("L", 1.5, 4e3)):
            model = Rectifier(parameters, strap)
            comparator = model.high_comparator if side == "high" else model.low_comparator
            fit = parameters.comparator(side, strap)
            name = f"{'hs' if side == 'high' else 'ls'}_{strap.lower()}"
            print_figure(f"{name}_point_mv", 1e3 * comparator.on_point(rail))
            print_figure(f"{name}_point_operating_mv", 1e3 * comparator.dynamic_point(rail, slope))
            print_figure(f"{name}_on_time_us", 1e6 * comparator.on_time(rail, slope))
            if side == "high":
                print_figure(f"{name}_zero_on_time_us", 1e6 * comparator.on_time(rail, zero_approach(rail)))
            print_figure(f"{name}_noise_mv", 1e3 * fit.noise_sigma)
            print_figure(f"{name}_extra_closure", extra_closure_estimate(fit, SLOW_EDGE))
    log("noise figures (_noise_mv, _extra_closure) are estimates from .noise")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    setup = rectifier.setup_from_environment()
    log(f"model at {setup.corner}: fitting the blocks")
    parameters = fit_corner(setup.header, setup.netlist, setup.directory, setup.corner)
    print_fit(parameters)

    errors = {}
    drives = {}
    for strap in ("H", "L"):
        target = rectifier.require_number(TARGETS[strap])
        model = Rectifier(parameters, strap)
        ip, figures = operating.drive_for_peak(model, target)
        drives[strap] = (ip, figures)
        log(f"model {strap}: {ip * 1e6:.3f} uA gives a {figures.peak_v:.4f} V peak, "
            f"{figures.output_v:.4f} V out, {figures.eff_pct:.3f}%")
        transistors = transistor_run(setup, strap, ip, figures.output_v)
        errors[strap] = comparison(figures, transistors)
        prefix = strap.lower()
        print_figure(f"{prefix}_ip_ua", 1e6 * ip)
        for name, model_value, transistor_name in PAIRED:
            print_figure(f"{prefix}_model_{name}", getattr(figures, model_value))
            print_figure(f"{prefix}_transistor_{name}", transistors[transistor_name])
        print_figure(f"{prefix}_model_iq_ua", figures.iq_ua)

    for name, value in worse(errors).items():
        print_figure(name, value)

    # ripple with no output capacitor, range H at its peak's drive
    ip, figures = drives["H"]
    bare = Rectifier(parameters, "H", Load(capacitance=0.0))
    _, ripple = operating.settled_figures(bare, ip, figures.output_v)
    print_figure("ripple_pct", ripple.ripple_pct)
    rectifier.cost_summary(setup)
    return 0


if __name__ == "__main__":
    sys.exit(rectifier.main_guard(main, FitError, operating.OperatingError, ValueError))
