import itertools
import unittest

import numpy as np

import synthetic  # noqa: F401  (puts benches on the path)

import measure
import rectifier
import span


class Run:
    def __init__(self, peak, ip=None, mean_output=None):
        self.peak = peak
        self.ip = ip
        self.mean_output = mean_output


class LowestRunning(unittest.TestCase):
    def test_lowest_peak_above_the_target(self):
        runs = [Run(1.25), Run(0.97), Run(1.08), Run(1.12)]
        self.assertEqual(span.lowest_running(runs, 1.0).peak, 1.08)
        self.assertEqual(span.lowest_running(list(reversed(runs)), 1.0).peak, 1.08)

    def test_none_above(self):
        self.assertIsNone(span.lowest_running([Run(0.8), Run(0.97)], 1.0))
        self.assertIsNone(span.lowest_running([], 1.0))


class WorstPoint(unittest.TestCase):
    def test_each_point_worst_in_every_order(self):
        for worst in span.POINTS:
            values = {point: (1.7 if point == worst else 0.4 + 0.1 * index)
                      for index, point in enumerate(span.POINTS)}
            for order in itertools.permutations(span.POINTS):
                reverse = {point: values[point] for point in order}
                self.assertEqual(span.worst_point(reverse), (worst, 1.7))

    def test_middle_between_smaller_ends(self):
        self.assertEqual(span.worst_point({"min": 0.08, "mid": 8.7, "max": 0.21}), ("mid", 8.7))
        self.assertEqual(span.worst_point({"max": 0.21, "mid": 8.7, "min": 0.08}), ("mid", 8.7))

    def test_negative_is_not_larger(self):
        self.assertEqual(span.worst_point({"min": -3.0, "mid": -1.0, "max": 0.2}), ("max", 0.2))

    def test_a_point_missing(self):
        for point in span.POINTS:
            reverse = {name: 1.0 for name in span.POINTS if name != point}
            with self.assertRaises(measure.MeasureError):
                span.worst_point(reverse)

    def test_unknown_point(self):
        with self.assertRaises(measure.MeasureError):
            span.worst_point({"min": 1.0, "mid": 2.0, "max": 2.0, "middle": 3.0})

    def test_old_ends_only(self):
        with self.assertRaises(measure.MeasureError):
            span.worst_point({"min": 1.0, "max": 2.0})


class Within(unittest.TestCase):
    def test_inside_the_bounds(self):
        self.assertEqual(span.within(50e-6, [52e-6], low=44e-6), 50e-6)
        self.assertEqual(span.within(60e-6, [52e-6], high=67e-6), 60e-6)

    def test_below_the_drop_out(self):
        # 44.4 uA dropped out and 52.2 uA ran: the step goes halfway, to 48.3 uA
        step = span.within(44.4e-6, [52.2e-6], low=44.4e-6)
        self.assertAlmostEqual(step, 48.3e-6, delta=1e-12)
        self.assertAlmostEqual(span.within(40e-6, [60e-6, 52.2e-6], low=44.4e-6), 48.3e-6, delta=1e-12)

    def test_above_the_passive_state(self):
        # 67.5 uA left the passive state and 52 uA held it: halfway is 59.75 uA
        step = span.within(70e-6, [52e-6, 45e-6], high=67.5e-6)
        self.assertAlmostEqual(step, 59.75e-6, delta=1e-12)

    def test_no_run_inside(self):
        self.assertAlmostEqual(span.within(50e-6, [], low=50e-6), 52.5e-6, delta=1e-12)
        self.assertAlmostEqual(span.within(50e-6, [], high=50e-6), 47.5e-6, delta=1e-12)
        self.assertAlmostEqual(span.within(50e-6, [40e-6], low=50e-6), 52.5e-6, delta=1e-12)


class HotStep(unittest.TestCase):
    def test_secant_in_the_running_state(self):
        # peak = 0.02 V/uA * ip - 0.5 V: the secant lands on 225 uA for 4 V
        history = [(200e-6, 3.5), (215e-6, 3.8)]
        self.assertAlmostEqual(span.hot_step(history, [], 4.0), 225e-6, delta=1e-12)

    def test_climbs_where_every_run_dropped(self):
        self.assertAlmostEqual(span.hot_step([], [50e-6, 48e-6], 1.0), 52.5e-6, delta=1e-12)
        self.assertAlmostEqual(span.hot_step([], [48e-6, 50e-6], 1.0), 52.5e-6, delta=1e-12)

    def test_gives_up_climbing(self):
        self.assertIsNone(span.hot_step([], [50e-6, 52.5e-6, 55.1e-6], 1.0))

    def test_down_from_a_single_run_above(self):
        # 50.8 uA gave 1.2095 V: scaled to 42.0 uA
        self.assertAlmostEqual(span.hot_step([(50.8e-6, 1.2095)], [], 1.0), 50.8e-6 / 1.2095, delta=1e-12)

    def test_bisects_towards_a_wide_drop_out(self):
        # 42 uA dropped out 17% below the run: halfway is 46.4 uA
        self.assertAlmostEqual(span.hot_step([(50.8e-6, 1.2095)], [42e-6], 1.0), 46.4e-6, delta=1e-12)

    def test_probes_up_from_a_narrow_drop_out(self):
        # 49.0 uA dropped out 3.5% below the run: the lowest peak lies at a larger current
        self.assertAlmostEqual(span.hot_step([(50.8e-6, 1.2095)], [42e-6, 49e-6], 1.0), 53.34e-6, delta=1e-12)

    def test_up_while_the_peak_falls(self):
        # the peak falls from 1.2095 V at 50.8 uA to 1.17 V at 53.34 uA: on up from the lower peak
        history = [(50.8e-6, 1.2095), (53.34e-6, 1.17)]
        self.assertAlmostEqual(span.hot_step(history, [49e-6], 1.0), 53.34e-6 * 1.05, delta=1e-12)
        self.assertAlmostEqual(span.hot_step(list(reversed(history)), [49e-6], 1.0), 53.34e-6 * 1.05,
                               delta=1e-12)

    def test_bisects_a_wide_rise_and_stops_at_a_narrow_one(self):
        history = [(50.8e-6, 1.2095), (53.3e-6, 1.17), (60e-6, 1.20)]
        self.assertAlmostEqual(span.hot_step(history, [49e-6], 1.0), 56.65e-6, delta=1e-12)
        history = [(50.8e-6, 1.2095), (53.3e-6, 1.17), (55.9e-6, 1.18)]
        self.assertIsNone(span.hot_step(history, [49e-6], 1.0))

    def test_bracket_keeps_above_the_drop_out(self):
        # 1.0 V lies between 0.98 V at 47 uA and 1.02 V at 48 uA, inside the drop-out bound
        history = [(48e-6, 1.02), (47e-6, 0.98)]
        self.assertAlmostEqual(span.hot_step(history, [44e-6], 1.0), 47.5e-6, delta=1e-12)
        # a falling peak brackets 1.0 V between 50 and 55 uA: interpolated to 53.33 uA
        history = [(50e-6, 1.2), (55e-6, 0.9)]
        self.assertAlmostEqual(span.hot_step(history, [45e-6], 1.0), 55e-6 - 5e-6 / 3, delta=1e-12)

    def test_drop_above_the_runs_is_no_bound(self):
        # 0.5 and 0.6 V at 50 and 52 uA: the secant reaches 1.0 V at 60 uA whatever dropped above
        history = [(50e-6, 0.5), (52e-6, 0.6)]
        self.assertAlmostEqual(span.hot_step(history, [60e-6], 1.0), 60e-6, delta=1e-12)


class PassiveIp(unittest.TestCase):
    def test_one_volt(self):
        # a half cycle carries 2 ip / w; 20 nF over 1.51 V and 0.36 V at 47 kOhm for a quarter
        # cycle take 30.2 and 3.11 nC, so ip = (w / 2) * 33.31 nC = 64.4 uA
        self.assertAlmostEqual(span.passive_ip(1.0) * 1e6, 64.37, delta=0.05)

    def test_grows_with_the_peak(self):
        self.assertAlmostEqual((span.passive_ip(1.1) - span.passive_ip(1.0)) * 1e6,
                               np.pi * 615 * (20e-9 + 1 / (4 * 615 * 47e3)) * 0.1 * 1e6, delta=1e-6)


class PassiveStep(unittest.TestCase):
    def test_down_from_where_it_left(self):
        self.assertAlmostEqual(span.passive_step([], [65.4e-6], 1.0), 62.13e-6, delta=1e-12)
        self.assertAlmostEqual(span.passive_step([], [65.4e-6, 62.13e-6], 1.0), 59.0235e-6, delta=1e-12)

    def test_secant_below_the_bound(self):
        # 0.9125 V at 59.5 uA and 0.9858 V at 64.1 uA: 1.0 V at 64.98 uA, under 68.3 uA
        history = [(59.5e-6, 0.9125), (64.1e-6, 0.9858)]
        step = 64.1e-6 + (1.0 - 0.9858) * 4.6e-6 / (0.9858 - 0.9125)
        self.assertAlmostEqual(span.passive_step(history, [68.3e-6], 1.0), step, delta=1e-12)
        self.assertAlmostEqual(span.passive_step(list(reversed(history)), [68.3e-6], 1.0), step, delta=1e-12)

    def test_halfway_just_past_the_bound(self):
        # 0.94 V at 62.1 uA scales to 66.06 uA, just past the bound of 65.4 uA: halfway, 63.75 uA
        self.assertAlmostEqual(span.passive_step([(62.1e-6, 0.94)], [65.4e-6], 1.0), 63.75e-6, delta=1e-12)
        # 0.95 V scales to 65.37 uA, still under it
        self.assertAlmostEqual(span.passive_step([(62.1e-6, 0.95)], [65.4e-6], 1.0), 62.1e-6 / 0.95,
                               delta=1e-12)

    def test_stops_well_past_the_bound(self):
        # 0.849 V at 56.1 uA scales to 66.1 uA, over 5% past 59.0 uA, where the state was left
        self.assertIsNone(span.passive_step([(56.1e-6, 0.849)], [65.4e-6, 59.0e-6], 1.0))
        self.assertIsNotNone(span.passive_step([(56.1e-6, 0.849)], [], 1.0))


class GuessFromRuns(unittest.TestCase):
    def test_fit_alone(self):
        guess = span.Guess("L")
        self.assertAlmostEqual(guess.output(1.4), 1.4 - 0.042 - 0.009 * 1.4, delta=1e-12)
        self.assertAlmostEqual(guess.ip(1.4), rectifier.first_guess_ip(1.4, (0.042, 0.009)), delta=1e-15)
        high = span.Guess("H")
        self.assertAlmostEqual(high.output(5.0), 5.0 - 0.054 - 0.019 * 5.0, delta=1e-12)

    def test_learned_scales(self):
        guess = span.Guess("H")
        fit_ip = rectifier.first_guess_ip(3.5, guess.overshoot)
        fit_output = rectifier.expected_output(3.5, guess.overshoot)
        guess.learn(Run(3.5, ip=1.02 * fit_ip, mean_output=0.99 * fit_output))
        self.assertAlmostEqual(guess.ip(5.0), 1.02 * rectifier.first_guess_ip(5.0, guess.overshoot), delta=1e-15)
        self.assertAlmostEqual(guess.output(2.5), 0.99 * rectifier.expected_output(2.5, guess.overshoot),
                               delta=1e-12)

    def test_nearest_learned_run(self):
        fit = span.Guess("L")
        runs = [Run(1.4, ip=1.01 * fit.ip(1.4), mean_output=fit.output(1.4)),
                Run(2.5, ip=0.97 * fit.ip(2.5), mean_output=fit.output(2.5))]
        for order in (runs, list(reversed(runs))):
            guess = span.Guess("L")
            for run in order:
                guess.learn(run)
            self.assertAlmostEqual(guess.ip(1.0) / fit.ip(1.0), 1.01, delta=1e-9)
            self.assertAlmostEqual(guess.ip(2.3) / fit.ip(2.3), 0.97, delta=1e-9)


if __name__ == "__main__":
    unittest.main()
