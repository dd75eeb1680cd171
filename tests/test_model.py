import copy
import json
import math
import tempfile
import unittest
from pathlib import Path

import synthetic  # noqa: F401  (puts benches and the project root on the path)

from model import electrode, operating
from model.load import Load
from model.comparator import Comparator, extra_closure_estimate
from model.parameters import FitError, Parameters
from model.switch import Diode, Switch
from model.system import Rectifier, figures

CASE = Path(__file__).resolve().parent / "cases" / "model_fit_synthetic.json"
PERIOD = 1.0 / electrode.FREQUENCY


def case():
    return json.loads(CASE.read_text())


def resistor_table(resistance):
    drop = [0.0, 0.01, 0.1, 1.0, 6.0]
    return {"drive": [0.0, 6.0], "drop": drop, "current": [[d / resistance for d in drop]] * 2}


def set_on_time(fit, on_time):
    """One on-time at every slope and rail."""
    fit["on_time"] = [[on_time] * len(row) for row in fit["on_time_slopes"]]


def ideal(data):
    """Switches of 1 uOhm, points at zero, no delay, a 2 us on-time, no charge and no idle current."""
    data["power_switch"] = resistor_table(1e-6)
    data["low_switch"] = resistor_table(1e-6)
    for name in ("high_side_h", "high_side_l", "low_side_h", "low_side_l"):
        fit = data[name]
        fit["on_static"] = [0.0, 0.0]
        fit["off_static"] = [0.0, 0.0]
        fit["on_dynamic"] = [[0.0] * len(fit["slopes"])] * 2
        set_on_time(fit, 2e-6)
        fit["charge_comparator"] = [0.0, 0.0]
        fit["charge_buffer"] = [0.0, 0.0]
    data["control"]["idle_current_h"] = [0.0, 0.0]
    data["control"]["idle_current_l"] = [0.0, 0.0]
    return data


def run(data, strap="H", amplitude=220e-6, resistance=electrode.RESISTANCE, cycles=12):
    model = Rectifier(Parameters.from_dict(data), strap)
    electrodes = electrode.four_electrodes(amplitude)
    for e in electrodes:
        e.resistance = resistance
    v_start = electrode.charge_balance_output(amplitude, model.load.resistance)
    return figures(model.run(electrodes, v_start, cycles), range(cycles - 2, cycles))


class IdealSwitches(unittest.TestCase):
    def test_charge_balance(self):
        # no leakage, so each electrode gives 2 Ip / w less C Vout to the load each cycle
        result = run(ideal(case()), resistance=1e15)
        expected = electrode.charge_balance_output(220e-6, 47e3)
        self.assertAlmostEqual(result.output_v / expected, 1.0, delta=0.003)
        self.assertGreater(result.eff_pct, 99.8)
        self.assertLess(result.reverse_pct, 0.05)

    def test_closed_form(self):
        self.assertAlmostEqual(electrode.charge_balance_output(1e-4, 47e3), 1.8066, places=3)


class ConductionLoss(unittest.TestCase):
    # ideal comparators and an on-time longer than the window, so the high-side switch
    # closes once a cycle at zero drop, dumps no charge and carries the source's current
    def test_double_resistance_doubles_loss(self):
        data = ideal(case())
        set_on_time(data["high_side_h"], 400e-6)
        data["power_switch"] = resistor_table(19.0)
        base = run(data)
        data["power_switch"] = resistor_table(38.0)
        doubled = run(data)
        self.assertGreater(base.high_conduction_w, 1e-7)
        self.assertAlmostEqual(doubled.high_conduction_w / base.high_conduction_w, 2.0, delta=0.05)


class ReverseCharge(unittest.TestCase):
    """One electrode from 0 V at its current's zero into an output held at 1 V by 1 F.

    With ideal switches and no leakage the input reaches the output at w t_c = acos(1 - V w C / Ip)
    and the high side closes there; a closure that outlasts the current's zero at half a
    period by T returns Ip (1 - cos w T) / w, about Ip w T^2 / 2.
    """
    AMPLITUDE = 100e-6
    OUTPUT = 1.0
    STEP = 0.1e-6

    def closure_past_zero(self, past):
        w = 2 * math.pi * electrode.FREQUENCY
        close = math.acos(1 - self.OUTPUT * w * electrode.CAPACITANCE / self.AMPLITUDE) / w
        data = ideal(case())
        set_on_time(data["high_side_h"], 0.5 * PERIOD - close + past)
        set_on_time(data["low_side_h"], 1e-3)
        model = Rectifier(Parameters.from_dict(data), "H", Load(resistance=1e12, capacitance=1.0))
        electrodes = electrode.four_electrodes(self.AMPLITUDE)
        for e in electrodes:
            e.resistance = 1e15
        cycle = model.run(electrodes, self.OUTPUT, 1, step=self.STEP)[0]
        self.assertEqual(cycle.high_closures[0], 1)
        return cycle.reverse[0], cycle.forward[0]

    def test_closure_past_the_zero(self):
        w = 2 * math.pi * electrode.FREQUENCY
        for past in (20e-6, 40e-6):
            reverse, forward = self.closure_past_zero(past)
            self.assertAlmostEqual(reverse / (self.AMPLITUDE * w * past ** 2 / 2), 1.0, delta=0.03)
            # forward: the current from the closure to the zero, Ip (1 + cos w t_c) / w
            self.assertAlmostEqual(forward / (self.AMPLITUDE / w * (2 - self.OUTPUT * w * electrode.CAPACITANCE
                                                                     / self.AMPLITUDE)), 1.0, delta=0.01)

    def test_no_charge_when_the_timer_ends_at_the_zero(self):
        reverse, forward = self.closure_past_zero(0.0)
        self.assertLess(reverse, 1e-3 * self.AMPLITUDE * 2 * math.pi * electrode.FREQUENCY * (20e-6) ** 2 / 2)
        self.assertGreater(forward, 10e-9)


class WrongSign(unittest.TestCase):
    def test_negative_high_side_point_returns_charge(self):
        right = run(case())
        data = case()
        fit = data["high_side_h"]
        fit["on_static"] = [-0.03, -0.03]
        fit["off_static"] = [-0.04, -0.04]
        fit["on_dynamic"] = [[-0.03, -0.03, -0.03]] * 2
        wrong = run(data)
        self.assertLess(right.reverse_pct, 0.1)
        self.assertGreater(wrong.reverse_pct, 1.0)


class Figures(unittest.TestCase):
    def test_input_without_forward_charge_leaves_reverse_undefined(self):
        from model.system import Cycle
        cycles = [Cycle(input_energy=1e-6, load_energy=9e-7, output_integral=PERIOD, forward=[1e-9, 1e-9, 0.0, 1e-9])]
        self.assertTrue(math.isnan(figures(cycles, [0]).reverse_pct))
        cycles[0].forward[2] = 1e-9
        cycles[0].reverse = [0.0, 2e-11, 0.0, 1e-11]
        self.assertAlmostEqual(figures(cycles, [0]).reverse_pct, 2.0)
        self.assertAlmostEqual(figures(cycles, [0]).eff_pct, 90.0)

    def test_no_input_energy_fails(self):
        from model.system import Cycle
        with self.assertRaises(ValueError):
            figures([Cycle(forward=[1e-9] * 4)], [0])


class Timing(unittest.TestCase):
    def setUp(self):
        self.fit = Parameters.from_dict(case()).high_side_h
        self.comparator = Comparator(self.fit, +1.0)

    def test_fitted_slopes_give_fitted_points(self):
        for slope, point in zip(self.fit.slopes, self.fit.on_dynamic[0]):
            self.assertAlmostEqual(self.comparator.dynamic_point(1.0, slope), point, places=9)

    def test_delay_between_slopes(self):
        # 3 us at 4 mV/us and 5 us at 11 mV/us, linear in log slope
        fraction = math.log(7000 / 4000) / math.log(11000 / 4000)
        self.assertAlmostEqual(self.comparator.delay(3.0, 7000.0), 3e-6 + fraction * 2e-6, places=12)
        self.assertAlmostEqual(self.comparator.delay(3.0, 1e5), 5e-6, places=12)

    def test_low_side_points_fall(self):
        fit = Parameters.from_dict(case()).low_side_h
        comparator = Comparator(fit, -1.0)
        self.assertLess(comparator.dynamic_point(2.0, 11000.0), comparator.on_point(2.0))
        self.assertAlmostEqual(comparator.delay(2.0, 11000.0), 5e-6, places=12)

    def test_on_time_follows_the_rail(self):
        data = case()
        data["high_side_h"]["on_time"] = [[10e-6, 10e-6], [30e-6, 30e-6]]
        comparator = Comparator(Parameters.from_dict(data).high_side_h, +1.0)
        self.assertAlmostEqual(comparator.on_time(3.0, 4000.0), 20e-6, places=12)
        self.assertAlmostEqual(comparator.on_time(6.0, 4000.0), 35e-6, places=12)

    def test_on_time_follows_the_slope(self):
        # 10 us at 0.5 mV/us and 30 us at 11 mV/us at 1 V; 20 us and 40 us at 5 V
        data = case()
        data["high_side_h"]["on_time"] = [[10e-6, 30e-6], [20e-6, 40e-6]]
        comparator = Comparator(Parameters.from_dict(data).high_side_h, +1.0)
        fraction = math.log(2000 / 500) / math.log(11000 / 500)
        self.assertAlmostEqual(comparator.on_time(1.0, 2000.0), 10e-6 + fraction * 20e-6, places=12)
        self.assertAlmostEqual(comparator.on_time(3.0, 2000.0), 15e-6 + fraction * 20e-6, places=12)
        # held outside the fitted slopes, so slower is shorter and never below the zero's
        self.assertAlmostEqual(comparator.on_time(1.0, 50.0), 10e-6, places=12)
        self.assertAlmostEqual(comparator.on_time(1.0, 1e6), 30e-6, places=12)
        self.assertAlmostEqual(comparator.on_time(5.0, 0.0), 20e-6, places=12)

    def test_one_slope_on_time(self):
        comparator = Comparator(Parameters.from_dict(case()).low_side_h, -1.0)
        self.assertEqual(comparator.fit.on_time_slopes, ((11000.0,), (11000.0,)))
        self.assertAlmostEqual(comparator.on_time(2.0, 200.0), comparator.on_time(2.0, 1e5), places=15)

    def test_noise_estimate(self):
        # nu sigma sqrt(pi / 2) / s with 100 kHz and 1 mV at 0.2 mV/us
        self.assertAlmostEqual(extra_closure_estimate(self.fit, 200.0), 0.5 * math.sqrt(math.pi / 2), places=9)
        self.assertAlmostEqual(extra_closure_estimate(self.fit, 400.0),
                               0.5 * extra_closure_estimate(self.fit, 200.0), places=12)
        with self.assertRaises(ValueError):
            extra_closure_estimate(self.fit, 0.0)


class Tables(unittest.TestCase):
    def test_resistance_of_a_resistor_table(self):
        data = case()
        switch = Switch(Parameters.from_dict(data).power_switch)
        self.assertAlmostEqual(switch.resistance(4.0), 19.0, places=6)
        self.assertAlmostEqual(switch.current(4.0, 0.19), 0.01, places=9)

    def test_drive_interpolates(self):
        data = case()
        data["power_switch"]["current"][1] = [2 * c for c in data["power_switch"]["current"][1]]
        switch = Switch(Parameters.from_dict(data).power_switch)
        self.assertAlmostEqual(switch.resistance(0.0), 19.0, places=6)
        self.assertAlmostEqual(switch.resistance(6.0), 9.5, places=6)
        self.assertAlmostEqual(switch.conductance_at(3.0, 0.05), 1.5 / 19.0, places=9)

    def test_diode_draws_from_the_terminal(self):
        diode = Diode(Parameters.from_dict(case()).low_diode)
        g, offset = diode.linearised(-0.6)
        self.assertAlmostEqual(g * -0.6 + offset, -1e-4, places=12)
        self.assertGreater(g, 0)


class Operating(unittest.TestCase):
    def test_drive_for_a_peak(self):
        model = Rectifier(Parameters.from_dict(case()), "H")
        amplitude, result = operating.drive_for_peak(model, 4.0)
        self.assertAlmostEqual(result.peak_v, 4.0, delta=0.004)
        self.assertGreater(amplitude, 150e-6)
        self.assertLess(amplitude, 300e-6)


class FitInput(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaises(FitError):
            Parameters.read(Path(tempfile.gettempdir()) / "no_such_fit.json")

    def test_garbled_file(self):
        with tempfile.NamedTemporaryFile("w", suffix=".json", delete=False) as handle:
            handle.write('{"corner": "tt", "power_switch": [1, 2')
        with self.assertRaises(FitError):
            Parameters.read(handle.name)
        Path(handle.name).unlink()

    def test_round_trip(self):
        parameters = Parameters.from_dict(case())
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "fit.json"
            parameters.write(path)
            self.assertEqual(Parameters.read(path), parameters)

    def test_missing_block(self):
        data = case()
        del data["low_side_l"]
        with self.assertRaises(FitError):
            Parameters.from_dict(data)

    def test_garbled_values(self):
        for change in (lambda d: d["power_switch"]["current"][0].pop(),
                       lambda d: d["power_switch"]["current"][0].__setitem__(2, -1e-3),
                       lambda d: d["high_side_h"].__setitem__("on_time", [[1e-5, 1e-5], [1e-5, "fast"]]),
                       lambda d: d["high_side_h"].__setitem__("on_time", [1e-5, 1e-5]),
                       lambda d: d["high_side_h"].__setitem__("on_time", [[1e-5, 1e-5], [1e-5]]),
                       lambda d: d["high_side_h"].__setitem__("on_time", [[1e-5, 1e-5], [1e-5, 0.0]]),
                       lambda d: d["high_side_h"].__setitem__("on_time_slopes", [[4000.0, 500.0]] * 2),
                       lambda d: d["high_side_h"].__setitem__("on_time_slopes", [[-500.0, 4000.0]] * 2),
                       lambda d: d["high_side_h"].pop("on_time_slopes"),
                       lambda d: d["low_side_l"].pop("on_time"),
                       lambda d: d["high_side_h"].__setitem__("noise_sigma", float("nan")),
                       lambda d: d["control"].__setitem__("rails", [5.0, 1.5]),
                       lambda d: d["low_diode"].__setitem__("voltage", [-1.5, -0.6, -0.4, 0.2])):
            data = copy.deepcopy(case())
            change(data)
            with self.assertRaises(FitError):
                Parameters.from_dict(data)


if __name__ == "__main__":
    unittest.main()
