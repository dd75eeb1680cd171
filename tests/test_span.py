import unittest

import synthetic  # noqa: F401  (puts benches on the path)

import measure
import span


class Run:
    def __init__(self, peak):
        self.peak = peak


class LowestRunning(unittest.TestCase):
    def test_lowest_peak_above_the_target(self):
        runs = [Run(1.25), Run(0.97), Run(1.08), Run(1.12)]
        self.assertEqual(span.lowest_running(runs, 1.0).peak, 1.08)
        self.assertEqual(span.lowest_running(list(reversed(runs)), 1.0).peak, 1.08)

    def test_none_above(self):
        self.assertIsNone(span.lowest_running([Run(0.8), Run(0.97)], 1.0))
        self.assertIsNone(span.lowest_running([], 1.0))


class WorseEnd(unittest.TestCase):
    def test_larger_at_max(self):
        self.assertEqual(span.worse_end({"min": 0.4, "max": 1.7}), ("max", 1.7))

    def test_larger_at_min(self):
        self.assertEqual(span.worse_end({"min": 1.7, "max": 0.4}), ("min", 1.7))

    def test_negative_is_not_larger(self):
        self.assertEqual(span.worse_end({"min": -3.0, "max": 0.2}), ("max", 0.2))

    def test_one_end_missing(self):
        with self.assertRaises(measure.MeasureError):
            span.worse_end({"max": 1.0})

    def test_unknown_end(self):
        with self.assertRaises(measure.MeasureError):
            span.worse_end({"min": 1.0, "max": 2.0, "middle": 3.0})


if __name__ == "__main__":
    unittest.main()
