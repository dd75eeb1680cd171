"""Settled operating points of the model: at a drive, and at a named electrode peak."""

import math

from .electrode import CAPACITANCE, FREQUENCY, RESISTANCE, four_electrodes
from .system import figures

SETTLE = 10
MEASURED = 2
PEAK_TOLERANCE = 1e-3
RUNS = 12


class OperatingError(RuntimeError):
    pass


def settled_figures(rectifier, amplitude, v_start, settle=SETTLE, measured=MEASURED, imbalance=None):
    electrodes = four_electrodes(amplitude, imbalance or (1.0, 1.0, 1.0, 1.0))
    cycles = rectifier.run(electrodes, v_start, settle + measured)
    return cycles, figures(cycles, range(settle, settle + measured))


def first_guess(peak, load_resistance):
    """Drive from the charge balance at a mean output a little under the peak."""
    output = 0.97 * peak
    return (math.pi / 4) * (output / load_resistance + 4 * FREQUENCY * CAPACITANCE * output
                            + 2 * output / RESISTANCE)


def drive_for_peak(rectifier, target, settle=SETTLE, measured=MEASURED, runs=RUNS):
    """Electrode amplitude whose settled mean peak is the target within 0.1%, by secant."""
    amplitude = first_guess(target, rectifier.load.resistance)
    history = []
    for _ in range(runs):
        v_start = 0.97 * target if not history else history[-1][2].output_v
        _, result = settled_figures(rectifier, amplitude, v_start, settle, measured)
        history.append((amplitude, result.peak_v, result))
        if abs(result.peak_v - target) <= PEAK_TOLERANCE * target:
            return amplitude, result
        if len(history) == 1:
            amplitude *= target / result.peak_v
            continue
        (a0, p0, _), (a1, p1, _) = history[-2], history[-1]
        if p1 == p0 or (p1 - p0) / (a1 - a0) <= 0:
            amplitude *= target / result.peak_v
        else:
            amplitude = a1 + (target - p1) * (a1 - a0) / (p1 - p0)
        if not amplitude > 0:
            raise OperatingError(f"the drive for a {target:.3f} V peak stepped to {amplitude:.3g} A")
    raise OperatingError(f"no drive gives a {target:.3f} V peak within {runs} runs "
                         f"(last {history[-1][1]:.4f} V)")

