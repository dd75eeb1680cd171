"""Synthetic bench waveforms with known figures, on a non-uniform time grid."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402

PERIOD = measure.PERIOD


def time_grid(cycles, seed=1, smallest=0.2e-6, largest=1.8e-6):
    """Time points from 0 to cycles periods with random steps, as a simulator leaves them."""
    rng = np.random.default_rng(seed)
    stop = cycles * PERIOD
    steps = rng.uniform(smallest, largest, size=int(stop / smallest) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def phase(time):
    """Cycle index and position 0..1 inside the cycle; the run's last point closes the last cycle."""
    cycles = time / PERIOD
    last = max(int(round(cycles[-1])) - 1, 0)
    index = np.minimum(np.floor(cycles).astype(int), last)
    return index, cycles - index


def bump(position, start, end, charge):
    """sin^2 pulse on [start, end] of a cycle whose integral over time is charge."""
    width = (end - start) * PERIOD
    inside = (position >= start) & (position <= end)
    shape = np.sin(np.pi * (position - start) / (end - start)) ** 2
    return np.where(inside, 2.0 * charge / width * shape, 0.0)


def piecewise(position, corners, values):
    return np.interp(position, corners, values)
