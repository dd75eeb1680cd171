import math
import unittest

import numpy as np

from synthetic import PERIOD, bump, phase, piecewise, time_grid

import measure

# Four-cycle runs, measured over cycles 1 and 2.
CYCLES = 4
WINDOWS = measure.cycle_windows(1, 2)
V_OUT = 3.6


def electrode(time, forward, reverse):
    """One input with a forward charge and a reverse charge per cycle (arrays by cycle index).

    The input sits at 4 V while forward current flows and at 2.5 V (above half of the
    3.6 V output, below the output) while reverse current flows. At 0 V it carries a
    positive pulse and a larger negative clamp pulse, neither of which counts.
    """
    index, position = phase(time)
    voltage = piecewise(position, [0, 0.10, 0.12, 0.50, 0.52, 0.85, 0.87, 1.0],
                        [0, 0, 4.0, 4.0, 2.5, 2.5, 0, 0])
    current = (np.asarray(forward)[index] * bump(position, 0.15, 0.45, 1.0)
               - np.asarray(reverse)[index] * bump(position, 0.55, 0.80, 1.0)
               + bump(position, 0.02, 0.08, 5e-9)
               - bump(position, 0.90, 0.98, 10e-9))
    return voltage, current


class CycleWindows(unittest.TestCase):
    def test_whole_cycles_from_zero(self):
        windows = measure.cycle_windows(3, 2)
        self.assertEqual(len(windows), 2)
        self.assertAlmostEqual(windows[0][0], 3 / 615.0, delta=1e-12)
        self.assertAlmostEqual(windows[1][1], 5 / 615.0, delta=1e-12)

    def test_bad_counts(self):
        with self.assertRaises(measure.MeasureError):
            measure.cycle_windows(3, 0)
        with self.assertRaises(measure.MeasureError):
            measure.cycle_windows(-1, 2)


class PeakV(unittest.TestCase):
    def test_mean_of_cycle_peaks(self):
        time = time_grid(CYCLES)
        index, position = phase(time)
        # peak of each input in cycles 0..3; only cycles 1 and 2 count
        peaks = [[9.0, 4.0, 4.2, 9.0], [9.0, 3.8, 4.0, 9.0], [9.0, 4.1, 3.9, 9.0], [9.0, 3.7, 4.3, 9.0]]
        inputs = [np.asarray(p)[index] * np.sin(np.pi * position) ** 2 - 0.6 for p in peaks]
        expected = np.mean([p[1:3] for p in peaks]) - 0.6
        self.assertAlmostEqual(measure.peak_v(time, inputs, WINDOWS), expected, delta=1e-3)

    def test_garbled(self):
        time = time_grid(CYCLES)
        good = np.sin(2 * np.pi * time / PERIOD)
        with self.assertRaises(measure.MeasureError):
            measure.peak_v(time, [good, good[:-1]], WINDOWS)
        with self.assertRaises(measure.MeasureError):
            measure.peak_v(time, [np.where(time > 2e-3, np.nan, good)], WINDOWS)
        with self.assertRaises(measure.MeasureError):
            measure.peak_v(time[::-1], [good], WINDOWS)
        with self.assertRaises(measure.MeasureError):
            measure.peak_v(time, [], WINDOWS)
        with self.assertRaises(measure.MeasureError):
            measure.peak_v(time, [good], measure.cycle_windows(3, 2))


class Vcr(unittest.TestCase):
    def test_mean_output_over_peak(self):
        time = time_grid(CYCLES)
        # mean of 2 + 0.25 (t/T)^2 over cycles 1 and 2 is 2 + 0.25 * 13 / 3
        v_out = 2.0 + 0.25 * (time / PERIOD) ** 2 + 0.1 * np.sin(2 * np.pi * 3 * time / PERIOD)
        expected = (2.0 + 0.25 * 13 / 3) / 4.0
        self.assertAlmostEqual(measure.vcr(time, v_out, WINDOWS, 4.0), expected, delta=1e-4)

    def test_bad_peak(self):
        time = time_grid(CYCLES)
        with self.assertRaises(measure.MeasureError):
            measure.vcr(time, np.ones_like(time), WINDOWS, 0.0)


class EffPct(unittest.TestCase):
    def setUp(self):
        self.time = time_grid(CYCLES)
        index, position = phase(self.time)
        shape = np.sin(np.pi * position) ** 2
        # output ramps 3.0 V to 3.3 V over the measured cycles
        self.slope = 0.3 / (2 * PERIOD)
        self.v_out = 3.0 + self.slope * (self.time - PERIOD)
        amplitudes = [(4.0, 100e-6), (3.0, 80e-6), (4.5, 60e-6)]
        self.inputs = [v * shape for v, _ in amplitudes]
        self.currents = [i * shape for _, i in amplitudes]
        # fourth input: current in quadrature with its voltage, no net energy
        self.inputs.append(4.0 * shape)
        self.currents.append(200e-6 * np.sin(2 * np.pi * position))
        drawn = sum(v * i for v, i in amplitudes) * 3 / 8 * 2 * PERIOD
        load = ((3.3 ** 3 - 3.0 ** 3) / (3 * self.slope * 47e3)
                + 0.5 * 100e-9 * (3.3 ** 2 - 3.0 ** 2))
        self.expected = 100 * load / drawn

    def test_known_efficiency(self):
        value = measure.eff_pct(self.time, self.v_out, self.inputs, self.currents, WINDOWS)
        self.assertAlmostEqual(value, self.expected, delta=0.01 * self.expected)
        self.assertGreater(self.expected, 50)
        self.assertLess(self.expected, 100)

    def test_capacitor_term_counts_with_its_sign(self):
        falling = 6.3 - self.v_out
        value = measure.eff_pct(self.time, falling, self.inputs, self.currents, WINDOWS)
        load = ((3.3 ** 3 - 3.0 ** 3) / (3 * self.slope * 47e3)
                - 0.5 * 100e-9 * (3.3 ** 2 - 3.0 ** 2))
        expected = self.expected * load / ((3.3 ** 3 - 3.0 ** 3) / (3 * self.slope * 47e3)
                                           + 0.5 * 100e-9 * (3.3 ** 2 - 3.0 ** 2))
        self.assertAlmostEqual(value, expected, delta=0.01 * expected)

    def test_reversed_currents_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.eff_pct(self.time, self.v_out, self.inputs, [-i for i in self.currents], WINDOWS)

    def test_mismatched_channels_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.eff_pct(self.time, self.v_out, self.inputs, self.currents[:3], WINDOWS)


class ReversePct(unittest.TestCase):
    def worst(self, ratios_by_channel):
        time = time_grid(CYCLES)
        inputs, currents = [], []
        for ratios in ratios_by_channel:
            forward = np.array([30e-9, 30e-9, 28e-9, 30e-9])
            # cycles 0 and 3 carry 10% reverse charge, outside the measured cycles
            reverse = forward * np.array([0.10, ratios[0], ratios[1], 0.10])
            v_in, i_in = electrode(time, forward, reverse)
            inputs.append(v_in)
            currents.append(i_in)
        return measure.reverse_pct(time, np.full_like(time, V_OUT), inputs, currents, WINDOWS)

    def test_worst_cycle_of_worst_input(self):
        first, second = (0.01, 0.02), (0.015, 0.005)
        self.assertAlmostEqual(self.worst([first, second]), 2.0, delta=0.02)
        self.assertAlmostEqual(self.worst([second, first]), 2.0, delta=0.02)

    def test_worst_in_either_cycle(self):
        first, second = (0.02, 0.01), (0.005, 0.015)
        self.assertAlmostEqual(self.worst([first, second]), 2.0, delta=0.02)
        self.assertAlmostEqual(self.worst([second, first]), 2.0, delta=0.02)

    def test_worst_on_later_input(self):
        first, second = (0.01, 0.012), (0.015, 0.03)
        self.assertAlmostEqual(self.worst([first, second]), 3.0, delta=0.03)
        self.assertAlmostEqual(self.worst([second, first]), 3.0, delta=0.03)

    def test_no_reverse_charge(self):
        self.assertAlmostEqual(self.worst([(0.0, 0.0), (0.0, 0.0)]), 0.0, delta=1e-6)

    def test_step_ringing_is_not_reverse(self):
        # 0.5 uA alternating from sample to sample moves no charge; counted sample by
        # sample it would read about 0.5% of 30 nC
        time = time_grid(CYCLES)
        v_in, i_in = electrode(time, [30e-9] * 4, [0.0] * 4)
        ringing = 0.5e-6 * np.where(np.arange(time.size) % 2 == 0, 1.0, -1.0)
        reverse = measure.reverse_pct(time, np.full_like(time, V_OUT), [v_in], [i_in + ringing], WINDOWS)
        self.assertLess(reverse, 0.01)

    def test_reverse_charge_under_ringing(self):
        time = time_grid(CYCLES)
        forward = np.array([30e-9, 30e-9, 28e-9, 30e-9])
        v_in, i_in = electrode(time, forward, forward * np.array([0.10, 0.01, 0.02, 0.10]))
        ringing = 2e-6 * np.where(np.arange(time.size) % 2 == 0, 1.0, -1.0)
        reverse = measure.reverse_pct(time, np.full_like(time, V_OUT), [v_in], [i_in + ringing], WINDOWS)
        self.assertAlmostEqual(reverse, 2.0, delta=0.02)

    def test_dead_input_fails(self):
        time = time_grid(CYCLES)
        v_in, i_in = electrode(time, [30e-9] * 4, [0.3e-9] * 4)
        dead = np.zeros_like(time)
        with self.assertRaises(measure.MeasureError):
            measure.reverse_pct(time, np.full_like(time, V_OUT), [v_in, dead], [i_in, dead], WINDOWS)


class SharePct(unittest.TestCase):
    def setUp(self):
        self.time = time_grid(CYCLES)
        _, position = phase(self.time)
        self.charges = [30e-9, 40e-9, 24e-9, 30e-9]
        self.inputs, self.currents = [], []
        for charge in self.charges:
            v_in, i_in = electrode(self.time, [charge] * 4, [0.2e-9] * 4)
            self.inputs.append(v_in)
            self.currents.append(i_in)
        # gate on (below 1.8 V) over the whole forward pulse
        full = piecewise(position, [0, 0.125, 0.13, 0.47, 0.475, 1], [3.6, 3.6, 0, 0, 3.6, 3.6])
        # on from the pulse's middle only
        late = piecewise(position, [0, 0.299, 0.301, 0.47, 0.475, 1], [3.6, 3.6, 0, 0, 3.6, 3.6])
        # at 1.6 V, just under half of vctl: on
        shallow = piecewise(position, [0, 0.125, 0.13, 0.47, 0.475, 1], [3.6, 3.6, 1.6, 1.6, 3.6, 3.6])
        # on to the pulse's middle, then at 2.0 V, just over half of vctl: off; also on while clamped
        early = piecewise(position, [0, 0.09, 0.095, 0.125, 0.13, 0.2982, 0.3002, 0.47, 0.475, 1],
                          [0, 0, 3.6, 3.6, 0, 0, 2.0, 2.0, 3.6, 3.6])
        self.gates = [full, late, shallow, early]
        self.v_ctl = np.full_like(self.time, 3.6)

    def share(self, order):
        pick = lambda signals: [signals[k] for k in order]
        return measure.share_pct(self.time, np.full_like(self.time, V_OUT), self.v_ctl,
                                 pick(self.inputs), pick(self.currents), pick(self.gates), WINDOWS)

    def test_smallest_driven_over_mean_forward(self):
        expected = 100 * 15e-9 / np.mean(self.charges)
        for order in ([0, 1, 2, 3], [3, 2, 1, 0], [1, 3, 0, 2]):
            self.assertAlmostEqual(self.share(order), expected, delta=0.01 * expected)

    def test_passive_channels_read_zero(self):
        high = np.full_like(self.time, 3.6)
        value = measure.share_pct(self.time, np.full_like(self.time, V_OUT), self.v_ctl,
                                  self.inputs, self.currents, [high] * 4, WINDOWS)
        self.assertAlmostEqual(value, 0.0, delta=1e-9)

    def test_all_driven(self):
        value = measure.share_pct(self.time, np.full_like(self.time, V_OUT), self.v_ctl,
                                  self.inputs, self.currents, [self.gates[0]] * 4, WINDOWS)
        expected = 100 * 24e-9 / np.mean(self.charges)
        self.assertAlmostEqual(value, expected, delta=0.01 * expected)

    def test_missing_gate_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.share_pct(self.time, np.full_like(self.time, V_OUT), self.v_ctl,
                              self.inputs, self.currents, self.gates[:3], WINDOWS)


class IqUa(unittest.TestCase):
    def test_mean_control_current(self):
        time = time_grid(CYCLES)
        # mean of 0.3 uA (t/T)^2 over cycles 1 and 2 is 0.3 uA * 13 / 3
        current = 0.3e-6 * (time / PERIOD) ** 2 + 2e-6 * np.sin(2 * np.pi * 5 * time / PERIOD)
        self.assertAlmostEqual(measure.iq_ua(time, current, WINDOWS), 1.3, delta=0.005)

    def test_sign_kept(self):
        time = time_grid(CYCLES)
        self.assertAlmostEqual(measure.iq_ua(time, np.full_like(time, -0.5e-6), WINDOWS), -0.5, delta=1e-9)


def pulse_train(position, count, start=0.1, end=0.85, width=0.02, low=0.0, high=3.6):
    """Corners of count low pulses spread over [start, end] of a cycle, resting high."""
    corners, values = [], []
    for centre in np.linspace(start, end, count) if count else []:
        corners += [centre - width, centre - width / 2, centre + width / 2, centre + width]
        values += [high, low, low, high]
    return corners, values


def gate_with_pulses(time, counts, low=0.0):
    """Gate resting high with counts[n] low pulses in cycle n.

    Odd cycles start high and fall for good at 0.95; even cycles start low and rise at 0.02,
    so each window holds one unpaired edge.
    """
    index, position = phase(time)
    gate = np.empty_like(time)
    for cycle, count in enumerate(counts):
        corners, values = pulse_train(position, count, low=low)
        if cycle % 2:
            corners = [0.0] + corners + [0.949, 0.951, 1.0]
            values = [3.6] + values + [3.6, 0.0, 0.0]
        else:
            corners = [0.0, 0.019, 0.021] + corners + [1.0]
            values = [0.0, 0.0, 3.6] + values + [3.6]
        mask = index == cycle
        gate[mask] = np.interp(position[mask], corners, values)
    return gate


class Closures(unittest.TestCase):
    def setUp(self):
        self.time = time_grid(CYCLES)
        self.v_ctl = np.full_like(self.time, 3.6)
        # 3 and 5 pulses in the measured cycles, 9 outside them
        self.main = gate_with_pulses(self.time, [9, 3, 5, 9])
        # dips to 2.0 V stay over half of vctl; dips to 1.6 V cross
        self.shallow = gate_with_pulses(self.time, [12, 12, 12, 12], low=2.0)
        self.deep = gate_with_pulses(self.time, [1, 4, 4, 1], low=1.6)

    def count(self, gates, edge):
        return measure.closures(self.time, gates, self.v_ctl, WINDOWS, edge)

    def test_falling_edges(self):
        # cycle 1: 3 pulses and the final fall; cycle 2: 5 pulses
        self.assertEqual(self.count([self.main, self.shallow, self.deep], "falling"), 5)
        self.assertEqual(self.count([self.deep, self.shallow, self.main], "falling"), 5)

    def test_rising_edges(self):
        # cycle 1: 3 pulses; cycle 2: the first rise and 5 pulses
        self.assertEqual(self.count([self.main, self.shallow, self.deep], "rising"), 6)
        self.assertEqual(self.count([self.deep, self.shallow, self.main], "rising"), 6)

    def test_threshold_is_half_of_vctl(self):
        self.assertEqual(self.count([self.shallow], "falling"), 1)
        self.assertEqual(self.count([self.deep], "falling"), 5)

    def test_largest_in_either_order(self):
        busy = gate_with_pulses(self.time, [0, 7, 2, 0])
        self.assertEqual(self.count([self.main, busy], "falling"), 8)
        self.assertEqual(self.count([busy, self.main], "falling"), 8)

    def test_unknown_edge(self):
        with self.assertRaises(measure.MeasureError):
            self.count([self.main], "both")


class BalanceError(unittest.TestCase):
    def setUp(self):
        self.time = time_grid(CYCLES)
        omega = 2 * np.pi / PERIOD
        self.amplitude = 220e-6
        angle = omega * self.time + np.radians(90)
        # terminal current of an electrode whose voltage follows 3 V + 1.2 V sin(angle - 0.4)
        self.v_in = 3.0 + 1.2 * np.sin(angle - 0.4)
        slope = 1.2 * omega * np.cos(angle - 0.4)
        self.i_in = self.amplitude * np.sin(angle) - 20e-9 * slope - self.v_in / 1e6

    def test_closed_balance(self):
        error = measure.balance_error(self.time, self.v_in, self.i_in, self.amplitude, 90, WINDOWS)
        self.assertAlmostEqual(error, 0.0, delta=2e-4)

    def test_lost_charge_shows(self):
        error = measure.balance_error(self.time, self.v_in, 0.98 * self.i_in, self.amplitude, 90, WINDOWS)
        self.assertAlmostEqual(error, -0.02, delta=5e-4)

    def test_wrong_phase_shows(self):
        error = measure.balance_error(self.time, self.v_in, self.i_in, self.amplitude, 0, WINDOWS)
        self.assertGreater(abs(error), 0.1)

    def test_silent_electrode_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.balance_error(self.time, self.v_in, self.i_in, 0.0, 90, WINDOWS)


class Settling(unittest.TestCase):
    def test_settled(self):
        self.assertTrue(measure.settled([2.0, 3.00, 3.01]))
        self.assertFalse(measure.settled([3.00, 3.02]))
        self.assertFalse(measure.settled([3.02, 3.00]))

    def test_needs_two_cycles(self):
        with self.assertRaises(measure.MeasureError):
            measure.settled([3.0])

    def test_first_cycle_reaching(self):
        self.assertEqual(measure.first_cycle_reaching([0.2, 0.8, 1.35, 1.4], 1.35), 3)
        self.assertIsNone(measure.first_cycle_reaching([0.2, 0.8], 1.35))
        with self.assertRaises(measure.MeasureError):
            measure.first_cycle_reaching([0.2, math.nan, 1.4], 1.35)

    def test_cycle_means(self):
        time = time_grid(CYCLES)
        means = measure.cycle_means(time, 1.0 + 0.25 * (time / PERIOD) ** 2, WINDOWS)
        self.assertAlmostEqual(means[0], 1.0 + 0.25 * 7 / 3, delta=1e-4)
        self.assertAlmostEqual(means[1], 1.0 + 0.25 * 19 / 3, delta=1e-4)


class BenchFigures(unittest.TestCase):
    def waves(self):
        time = time_grid(CYCLES)
        waves = {"time": time, "v(out)": np.full_like(time, V_OUT), "v(vctl)": np.full_like(time, V_OUT),
                 "i(vmeter_control)": np.full_like(time, 0.4e-6)}
        _, position = phase(time)
        gate = piecewise(position, [0, 0.125, 0.13, 0.47, 0.475, 1], [3.6, 3.6, 0, 0, 3.6, 3.6])
        for k in measure.CHANNELS:
            v_in, i_in = electrode(time, [30e-9] * 4, [0.3e-9 * k] * 4)
            waves[measure.input_name(k)] = v_in
            waves[measure.current_name(k)] = i_in
            waves[measure.gate_name(k)] = gate
            waves[measure.gate_ls_name(k)] = 3.6 - gate
        return waves

    def test_every_figure(self):
        figures, errors = measure.bench_figures(self.waves(), WINDOWS)
        self.assertEqual(errors, {})
        self.assertAlmostEqual(figures["peak_v"], 4.0, delta=1e-3)
        self.assertAlmostEqual(figures["vcr"], 0.9, delta=1e-3)
        self.assertAlmostEqual(figures["reverse_pct"], 4.0, delta=0.04)
        self.assertAlmostEqual(figures["share_pct"], 100.0, delta=0.5)
        self.assertAlmostEqual(figures["iq_ua"], 0.4, delta=1e-6)
        self.assertEqual(figures["hs_toggles"], 1)
        self.assertEqual(figures["ls_toggles"], 1)

    def test_missing_vector_fails(self):
        waves = self.waves()
        del waves[measure.gate_ls_name(3)]
        with self.assertRaises(measure.MeasureError):
            measure.bench_figures(waves, WINDOWS)

    def test_dead_channel_reported(self):
        waves = self.waves()
        waves[measure.current_name(2)] = np.zeros_like(waves["time"])
        figures, errors = measure.bench_figures(waves, WINDOWS)
        self.assertIn("reverse_pct", errors)
        self.assertNotIn("reverse_pct", figures)
        self.assertIn("eff_pct", figures)


if __name__ == "__main__":
    unittest.main()
