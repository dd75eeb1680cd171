import contextlib
import importlib.util
import io
import json
import math
import unittest
from pathlib import Path

import synthetic  # noqa: F401  (puts benches and the project root on the path)

import rectifier
from model.parameters import Parameters
from model.system import Figures

SPEC = importlib.util.spec_from_file_location("model_bench", Path(synthetic.ROOT) / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def model_figures(eff, output, reverse, hs, ls):
    return Figures(eff_pct=eff, reverse_pct=reverse, output_v=output, peak_v=4.0, ripple_pct=1.0, iq_ua=0.5,
                   hs_closures=hs, ls_closures=ls, loss_w=0.0, high_conduction_w=0.0, low_conduction_w=0.0,
                   dump_w=0.0, control_loss_w=0.0)


def transistor_figures(eff, output, reverse, hs, ls):
    return {"eff_pct": eff, "output_v": output, "reverse_pct": reverse, "hs_toggles": hs, "ls_toggles": ls}


class Comparison(unittest.TestCase):
    def test_known_errors(self):
        errors = bench.comparison(model_figures(98.5, 3.9, 0.3, 10, 4), transistor_figures(98.0, 4.0, 0.1, 8, 6))
        self.assertAlmostEqual(errors["agreement_pp"], 0.5)
        self.assertAlmostEqual(errors["loss_ratio_pct"], 75.0)
        self.assertAlmostEqual(errors["output_error_pct"], -2.5)
        self.assertAlmostEqual(errors["reverse_error_pp"], 0.2)
        self.assertEqual(errors["closures_error"], 2)

    def test_lossless_model_fails_the_loss_ratio(self):
        errors = bench.comparison(model_figures(100.0, 4.0, 0.0, 8, 6), transistor_figures(98.4, 4.0, 0.0, 8, 6))
        self.assertAlmostEqual(errors["loss_ratio_pct"], 0.0)
        self.assertLess(errors["agreement_pp"], 2.0)

    def test_lossless_transistors_fail(self):
        with self.assertRaises(rectifier.BenchError):
            bench.comparison(model_figures(98.0, 4.0, 0.0, 8, 6), transistor_figures(100.0, 4.0, 0.0, 8, 6))


class Worse(unittest.TestCase):
    def test_worse_range_in_both_orders(self):
        h = {"agreement_pp": 0.4, "loss_ratio_pct": 110.0, "output_error_pct": -0.3, "reverse_error_pp": 0.05,
             "closures_error": -1}
        l = {"agreement_pp": 1.2, "loss_ratio_pct": 85.0, "output_error_pct": 0.1, "reverse_error_pp": -0.4,
             "closures_error": 3}
        for order in ({"H": h, "L": l}, {"L": l, "H": h}):
            worst = bench.worse(order)
            self.assertEqual(worst["agreement_pp"], 1.2)
            self.assertEqual(worst["loss_ratio_pct"], 85.0)
            self.assertEqual(worst["output_error_pct"], -0.3)
            self.assertEqual(worst["reverse_error_pp"], -0.4)
            self.assertEqual(worst["closures_error"], 3)

    def test_signed_worst(self):
        self.assertEqual(bench.worst_signed([2, -5, 3]), -5)
        self.assertEqual(bench.worst_signed([-5, 2, 6]), 6)


class FitFigures(unittest.TestCase):
    def test_zero_approach(self):
        # 20 us before the zero of the drive that holds 1.4 V: 79.69 uA, 0.3079 A/s, 0.308 mV/us
        self.assertAlmostEqual(bench.zero_approach(1.4), 307.9, delta=0.1)
        self.assertAlmostEqual(bench.zero_approach(2.8) / bench.zero_approach(1.4), 2.0, places=12)

    def test_on_times_printed(self):
        # range L's high side: 10 us at the current's zero, 30 us at the operating slope
        data = json.loads((Path(synthetic.ROOT) / "tests" / "cases" / "model_fit_synthetic.json").read_text())
        data["high_side_l"]["on_time"] = [[10e-6, 30e-6], [10e-6, 30e-6]]
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            bench.print_fit(Parameters.from_dict(data))
        printed = dict(line.split(" = ") for line in output.getvalue().splitlines())
        self.assertAlmostEqual(float(printed["hs_l_zero_on_time_us"]), 10.0, places=6)
        self.assertAlmostEqual(float(printed["hs_l_on_time_us"]), 30.0, places=6)
        self.assertNotIn("ls_l_zero_on_time_us", printed)
        self.assertTrue(math.isfinite(float(printed["ls_l_on_time_us"])))


if __name__ == "__main__":
    unittest.main()
