"""Long records on the model: load sweep, electrode imbalance and seeded vibration."""

import math
from dataclasses import dataclass

import numpy as np

from .electrode import FREQUENCY, PHASES, Electrode, WanderingElectrode
from .load import Load
from .operating import settled_figures
from .system import Rectifier

PERIOD = 1.0 / FREQUENCY


# load sweep

def output_drift(rectifier, amplitude, v_start, cycles=3):
    """Output change over the last of a few cycles started at v_start."""
    electrodes = [Electrode(amplitude, phase) for phase in PHASES]
    run = rectifier.run(electrodes, v_start, cycles)
    return run[-1].output_end - run[-1].output_start


def equilibrium_output(rectifier, amplitude, low=0.0, high=9.0, steps=16):
    """Output at which a settled cycle neither charges nor discharges the load capacitor.

    A light load settles with a time constant of up to a second, so the output is found
    by bisection on the drift of a short run instead of running it out.
    """
    drift_low = output_drift(rectifier, amplitude, low)
    if drift_low <= 0:
        return low
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if output_drift(rectifier, amplitude, middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


@dataclass
class LoadPoint:
    resistance: float
    output_v: float
    eff_pct: float
    peak_v: float


def load_sweep(parameters, strap, amplitude, resistances):
    points = []
    for resistance in resistances:
        model = Rectifier(parameters, strap, Load(resistance=resistance))
        start = equilibrium_output(model, amplitude)
        _, result = settled_figures(model, amplitude, start, settle=4, measured=2)
        points.append(LoadPoint(resistance, result.output_v, result.eff_pct, result.peak_v))
    return points


def load_for_output(points, level):
    """Smallest swept load, interpolated in log resistance, at which the output reaches level, or None."""
    ordered = sorted(points, key=lambda p: p.resistance)
    for before, after in zip(ordered, ordered[1:]):
        if before.output_v < level <= after.output_v:
            fraction = (level - before.output_v) / (after.output_v - before.output_v)
            return math.exp(math.log(before.resistance)
                            + fraction * (math.log(after.resistance) - math.log(before.resistance)))
    if ordered and ordered[0].output_v >= level:
        return ordered[0].resistance
    return None


# imbalance

def imbalance_factors(imbalance):
    """Electrodes 2 and 4 weaker than 1 and 3 by the imbalance fraction."""
    if not 0 <= imbalance < 1:
        raise ValueError(f"imbalance {imbalance} is not a fraction")
    return (1.0, 1.0 - imbalance, 1.0, 1.0 - imbalance)


def imbalance_point(parameters, strap, amplitude, imbalance, capacitance, v_start):
    model = Rectifier(parameters, strap, Load(capacitance=capacitance))
    _, result = settled_figures(model, amplitude, v_start, imbalance=imbalance_factors(imbalance))
    return result


# vibration

class Vibration:
    """Seeded drive that wanders in amplitude and frequency about its mean.

    Both follow first-order (Ornstein-Uhlenbeck) processes: the amplitude scale is
    exp(a) with a of rms amplitude_rms, the frequency is the mean times 1 + f with f of
    rms frequency_rms. The phase is the running integral of the frequency, tabulated
    on a grid fine against the cycle.
    """

    def __init__(self, seconds, seed, amplitude_rms=0.3, amplitude_time=0.05,
                 frequency_rms=0.03, frequency_time=0.2, frequency=FREQUENCY, grid=10e-6):
        rng = np.random.default_rng(seed)
        count = int(math.ceil(seconds / grid)) + 2
        self.grid = grid
        a = self._process(rng, count, grid, amplitude_rms, amplitude_time)
        f = self._process(rng, count, grid, frequency_rms, frequency_time)
        self.scale = np.exp(a - 0.5 * amplitude_rms ** 2)
        self.frequency = frequency * (1.0 + f)
        self.phase = np.concatenate(([0.0], np.cumsum(2 * math.pi * self.frequency[:-1] * grid)))
        self._scale = self.scale.tolist()
        self._phase = self.phase.tolist()

    @staticmethod
    def _process(rng, count, step, rms, time_constant):
        keep = math.exp(-step / time_constant)
        kick = rms * math.sqrt(1.0 - keep * keep)
        noise = rng.standard_normal(count)
        values = np.empty(count)
        values[0] = rms * noise[0]
        for n in range(1, count):
            values[n] = keep * values[n - 1] + kick * noise[n]
        return values

    def __call__(self, time):
        position = time / self.grid
        n = int(position)
        x = position - n
        scale = self._scale[n] + x * (self._scale[n + 1] - self._scale[n])
        phase = self._phase[n] + x * (self._phase[n + 1] - self._phase[n])
        return scale, phase


def vibration_record(parameters, strap, amplitude, seconds=5.0, seed=1):
    """Cycle by cycle from a discharged output: (cycle sums, the drive)."""
    drive = Vibration(seconds, seed)
    electrodes = [WanderingElectrode(amplitude, phase, drive) for phase in PHASES]
    model = Rectifier(parameters, strap)
    cycles = int(round(seconds * FREQUENCY))
    return model.run(electrodes, 0.0, cycles), drive


def vibration_summary(cycles, period=PERIOD):
    """Per cycle: end time, mean output, and the running load and input energies."""
    rows = []
    load = 0.0
    drawn = 0.0
    for n, cycle in enumerate(cycles):
        load += cycle.load_energy
        drawn += cycle.input_energy
        rows.append(((n + 1) * period, cycle.mean_output(period), load, drawn))
    return rows
