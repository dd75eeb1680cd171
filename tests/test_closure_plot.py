import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import closure_plot  # noqa: E402
from datasheet import DatasheetError  # noqa: E402


def gate_wave(time, edges, rail=1.2):
    """A gate at the rail that is low between each (fall, rise) pair."""
    gate = np.full_like(time, rail)
    for fall, rise in edges:
        gate[(time >= fall) & (time < rise)] = 0.0
    return gate


class Closure(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 6e-3, 60001)

    def test_first_closure_after_the_release(self):
        # a closure before the release is the bias starting, and does not count
        gate = gate_wave(self.time, [(1e-3, 1.2e-3), (4.2e-3, 4.2125e-3), (5e-3, 5.1e-3)])
        start, end = closure_plot.closure(self.time, gate, 1.2, after=4e-3)
        self.assertAlmostEqual(start, 4.2e-3, delta=2e-7)
        self.assertAlmostEqual(end - start, 12.5e-6, delta=2e-7)

    def test_closure_that_never_opens_fails(self):
        gate = gate_wave(self.time, [(4.2e-3, 7e-3)])
        with self.assertRaises(DatasheetError):
            closure_plot.closure(self.time, gate, 1.2, after=4e-3)

    def test_gate_that_never_falls_fails(self):
        with self.assertRaises(DatasheetError):
            closure_plot.closure(self.time, np.full_like(self.time, 1.2), 1.2, after=4e-3)

    def test_garbled_input_fails(self):
        with self.assertRaises(DatasheetError):
            closure_plot.closure(self.time, self.time[:-1], 1.2)
        with self.assertRaises(DatasheetError):
            closure_plot.closure(self.time, gate_wave(self.time, []), 0.0)


if __name__ == "__main__":
    unittest.main()
