import contextlib
import io
import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

import synthetic  # noqa: F401  (puts benches on the path)

import measure
import rectifier

VECTORS = ["v(out)", "i(vmeter_1)"]


def data_text(rows=None, names=("time",) + tuple(VECTORS)):
    if rows is None:
        time = np.linspace(0, 2 * measure.PERIOD, 50)
        rows = np.column_stack([time, 3.0 + 0 * time, 1e-4 * np.sin(time)])
    lines = [" ".join(f"{n:<15}" for n in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


class ReadWaves(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "run.data"
        self.stop = 2 * measure.PERIOD

    def tearDown(self):
        self.folder.cleanup()

    def read(self, text):
        self.path.write_text(text)
        return rectifier.read_waves(self.path, VECTORS, self.stop)

    def test_columns_by_name(self):
        waves = self.read(data_text())
        self.assertEqual(sorted(waves), sorted(["time"] + VECTORS))
        self.assertAlmostEqual(waves["v(out)"][7], 3.0)
        self.assertAlmostEqual(waves["time"][-1], self.stop, delta=1e-12)

    def test_column_order_from_header(self):
        time = np.linspace(0, self.stop, 20)
        rows = np.column_stack([time, 1e-4 + 0 * time, 2.5 + 0 * time])
        waves = self.read(data_text(rows, names=("time", "i(vmeter_1)", "v(out)")))
        self.assertAlmostEqual(waves["v(out)"][3], 2.5)
        self.assertAlmostEqual(waves["i(vmeter_1)"][3], 1e-4)

    def test_missing_file(self):
        with self.assertRaises(rectifier.BenchError):
            rectifier.read_waves(self.path, VECTORS, self.stop)

    def test_empty_file(self):
        with self.assertRaises(rectifier.BenchError):
            self.read("")

    def test_header_only(self):
        with self.assertRaises(rectifier.BenchError):
            self.read(data_text().splitlines()[0] + "\n")

    def test_truncated_line(self):
        text = data_text()
        with self.assertRaises(rectifier.BenchError):
            self.read(text[:-20])

    def test_garbled_value(self):
        lines = data_text().splitlines()
        lines[10] = lines[10].replace("e", "x", 1)
        with self.assertRaises(rectifier.BenchError):
            self.read("\n".join(lines) + "\n")

    def test_missing_column(self):
        time = np.linspace(0, self.stop, 20)
        with self.assertRaises(rectifier.BenchError):
            self.read(data_text(np.column_stack([time, time]), names=("time", "v(out)")))

    def test_not_a_number(self):
        lines = data_text().splitlines()
        fields = lines[5].split()
        fields[1] = "nan"
        lines[5] = " ".join(fields)
        with self.assertRaises(rectifier.BenchError):
            self.read("\n".join(lines) + "\n")

    def test_short_run(self):
        time = np.linspace(0, 1.5 * measure.PERIOD, 30)
        with self.assertRaises(rectifier.BenchError):
            self.read(data_text(np.column_stack([time, time, time])))

    def test_no_header(self):
        with self.assertRaises(rectifier.BenchError):
            self.read("\n".join(data_text().splitlines()[1:]) + "\n")

    def test_short_run_of_a_guarded_run(self):
        time = np.linspace(0, 1.5 * measure.PERIOD, 30)
        self.path.write_text(data_text(np.column_stack([time, time, time])))
        waves = rectifier.read_waves(self.path, VECTORS, self.stop, short=True)
        self.assertAlmostEqual(waves["time"][-1], 1.5 * measure.PERIOD, delta=1e-12)
        self.assertTrue(rectifier.ended_early(waves, 2))
        self.assertFalse(rectifier.ended_early(waves, 1.5))


class Deck(unittest.TestCase):
    def setUp(self):
        self.setup = rectifier.Setup(Path("/h/header.spice"), Path("/h/leaves.spice"), Path("/h/run"),
                                     (Path("/c/klara_channel.spice"), Path("/c/klara.spice")), "tt")

    def test_order_and_contents(self):
        text = rectifier.deck_text(self.setup, 223e-6, "H", 3.925, 5, VECTORS, "trim.data")
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith("KLARA"))
        includes = [line.split()[1] for line in lines if line.startswith(".include")]
        self.assertEqual(includes, ["/h/header.spice", "/h/leaves.spice", "/c/klara_channel.spice",
                                    "/c/klara.spice", str(rectifier.BODY)])
        self.assertIn(".param ip=0.000223", lines)
        self.assertIn("rrange range vctl 100k", lines)
        self.assertIn(".ic v(out)=3.925 v(vctl)=3.925", lines)
        self.assertIn("set num_threads=1", lines)
        self.assertIn("wrdata trim.data v(out) i(vmeter_1)", lines)
        tran = next(line for line in lines if line.startswith(".tran")).split()
        self.assertAlmostEqual(float(tran[2]), 5 / 615.0, delta=1e-12)
        self.assertEqual(tran[4], "1e-06")
        self.assertLess(lines.index("set wr_singlescale"), lines.index("wrdata trim.data v(out) i(vmeter_1)"))

    def test_range_low_strap(self):
        text = rectifier.deck_text(self.setup, 85e-6, "L", 0.0, 28, VECTORS, "startup.data")
        self.assertIn("rrange range 0 100k", text.splitlines())
        self.assertNotIn("rrange range vctl 100k", text)

    def test_bad_range(self):
        with self.assertRaises(rectifier.BenchError):
            rectifier.deck_text(self.setup, 85e-6, "M", 0.0, 5, VECTORS, "x.data")

    def test_no_start_or_guard_by_default(self):
        text = rectifier.deck_text(self.setup, 85e-6, "L", 1.3, 3, VECTORS, "x.data")
        self.assertNotIn("v(el1)", text)
        self.assertNotIn("stop", text)

    def test_electrodes_and_guard(self):
        text = rectifier.deck_text(self.setup, 73.1e-6, "L", 1.3, 3, VECTORS, "x.data",
                                   electrodes=True, guard=("<", 1.105))
        lines = text.splitlines()
        self.assertIn(".ic v(el1)=0 v(el2)=0.945872 v(el3)=1.3 v(el4)=0.354128", lines)
        self.assertLess(lines.index("stop when v(out) < 1.105"), lines.index("run"))
        self.assertLess(lines.index("save " + " ".join(VECTORS)), lines.index("stop when v(out) < 1.105"))
        rising = rectifier.deck_text(self.setup, 60e-6, "L", 0.0, 26, VECTORS, "x.data", guard=(">", 0.45))
        self.assertIn("stop when v(out) > 0.45", rising.splitlines())

    def test_until_a_cycle_reaches_its_level(self):
        text = rectifier.deck_text(self.setup, 60e-6, "L", 0.0, 40, ["v(out)"], "startup.data", until=0.99)
        lines = text.splitlines()
        first = lines.index("stop when v(out) > 0.99")
        self.assertEqual(lines[first + 1], "run")
        self.assertEqual(lines.count("run"), 1)
        self.assertIn("while cycle <= 40", lines)
        self.assertIn("stop when time > $&stop_time", lines)
        self.assertIn("resume", lines)
        self.assertIn("meas tran cycle_mean avg v(out) from=$&cycle_start to=$&cycle_end", lines)
        # judged 0.1% above the level, so that ngspice stops a cycle late, never early
        self.assertIn("if cycle_mean >= 0.99099", lines)
        check = next(line for line in lines if line.startswith("if vecmax(time) < ")).split()[-1]
        self.assertAlmostEqual(float(check), 40 / 615.0, delta=1e-8)
        self.assertLess(float(check), 40 / 615.0)
        self.assertLess(lines.index("resume"), lines.index("wrdata startup.data v(out)"))
        # every block ends before the data are written
        control = lines[first:lines.index("wrdata startup.data v(out)")]
        opened = sum(1 for line in control if line.split()[0] in ("if", "while"))
        self.assertEqual(opened, control.count("end"))

    def test_bad_until(self):
        for until in (0.0, -1.0, float("nan"), float("inf"), True, "1.0"):
            with self.assertRaises(rectifier.BenchError):
                rectifier.deck_text(self.setup, 60e-6, "L", 0.0, 40, ["v(out)"], "x.data", until=until)
        with self.assertRaises(rectifier.BenchError):
            rectifier.deck_text(self.setup, 60e-6, "L", 0.0, 40, ["v(out)"], "x.data", guard=(">", 0.5),
                                until=0.9)
        with self.assertRaises(rectifier.BenchError):
            rectifier.deck_text(self.setup, 60e-6, "L", 0.0, 40, ["v(in1)"], "x.data", until=0.9)

    def test_bad_guard(self):
        for guard in (("=", 1.0), ("<", 0.0), ("<",), ("<", -1.0)):
            with self.assertRaises(rectifier.BenchError):
                rectifier.deck_text(self.setup, 85e-6, "L", 1.0, 3, VECTORS, "x.data", guard=guard)


class CompleteCycles(unittest.TestCase):
    def cycles(self, last):
        return rectifier.complete_cycles({"time": np.array([0.0, 0.5 * last, last])})

    def test_whole_cycles(self):
        period = measure.PERIOD
        self.assertEqual(self.cycles(3 * period + 1.3e-6), 3)
        self.assertEqual(self.cycles(3 * period - 1e-9), 3)
        self.assertEqual(self.cycles(2.99 * period), 2)
        self.assertEqual(self.cycles(6.0 * period), 6)
        self.assertEqual(self.cycles(0.5 * period), 0)

    def test_not_from_zero(self):
        with self.assertRaises(rectifier.BenchError):
            rectifier.complete_cycles({"time": np.array([1e-3, 2e-3, 9e-3])})
        with self.assertRaises(rectifier.BenchError):
            rectifier.complete_cycles({"time": np.array([0.0])})


class ElectrodeStart(unittest.TestCase):
    def test_clamped_sine(self):
        # 73.1 uA into 20 nF at 615 Hz swings 0.9459 V: phase 90 climbs that far from 0 V,
        # phase 180 sits at the output, phase 270 has fallen that far from it
        swing = 73.1e-6 / (2 * np.pi * 615 * 20e-9)
        self.assertAlmostEqual(swing, 0.9459, delta=1e-4)
        voltages = rectifier.electrode_start(73.1e-6, 1.3)
        for value, expected in zip(voltages, (0.0, swing, 1.3, 1.3 - swing)):
            self.assertAlmostEqual(value, expected, delta=1e-9)

    def test_clamps(self):
        # a swing larger than the output: phase 90 reaches the output, phase 270 the ground
        self.assertEqual(rectifier.electrode_start(200e-6, 1.0), [0.0, 1.0, 1.0, 0.0])
        self.assertEqual(rectifier.electrode_start(60e-6, 0.0), [0.0, 0.0, 0.0, 0.0])


class BenchBody(unittest.TestCase):
    """The deck's electrode and load values are the ones the figures assume."""

    def setUp(self):
        self.lines = [line.split() for line in rectifier.BODY.read_text().splitlines()
                      if line.strip() and not line.startswith("*")]

    def find(self, name):
        return next(fields for fields in self.lines if fields[0] == name)

    def test_electrodes(self):
        for k, phase in zip(measure.CHANNELS, measure.ELECTRODE_PHASES):
            source = " ".join(self.find(f"iel{k}"))
            self.assertEqual(source, f"iel{k} 0 el{k} sin(0 {{ip}} 615 0 0 {phase:g})")
            self.assertEqual(self.find(f"cel{k}"), [f"cel{k}", f"el{k}", "0", "20n"])
            self.assertEqual(self.find(f"rel{k}"), [f"rel{k}", f"el{k}", "0", "1meg"])
            self.assertEqual(self.find(f"vmeter_{k}"), [f"vmeter_{k}", f"el{k}", f"in{k}", "0"])
        self.assertAlmostEqual(measure.ELECTRODE_CAPACITANCE, 20e-9)
        self.assertAlmostEqual(measure.ELECTRODE_RESISTANCE, 1e6)
        self.assertAlmostEqual(measure.FREQUENCY, 615.0)

    def test_load_and_control(self):
        self.assertEqual(self.find("rload"), ["rload", "out", "0", "47k"])
        self.assertEqual(self.find("cload"), ["cload", "out", "0", "100n"])
        self.assertAlmostEqual(measure.LOAD_RESISTANCE, 47e3)
        self.assertAlmostEqual(measure.LOAD_CAPACITANCE, 100e-9)
        self.assertEqual(self.find("vmeter_control"), ["vmeter_control", "out", "vctl", "0"])
        self.assertEqual(self.find("xklara"), "xklara in1 in2 in3 in4 out vctl range 0 klara".split())


class FirstGuess(unittest.TestCase):
    def test_range_h(self):
        # a settled tt run gave a 4.059 V peak at 223.4 uA, so 4 V wants about 220.2 uA
        self.assertAlmostEqual(rectifier.first_guess_ip(4.0) * 1e6, 220.2, delta=0.3)

    def test_range_l(self):
        expected = (np.pi / 4) * (1.5 - 0.066 - 0.0165 * 1.5) * (1 / 47e3 + 4 * 615 * 20e-9 + 2e-6)
        self.assertAlmostEqual(rectifier.first_guess_ip(1.5), expected, delta=1e-9)


class FittedGuess(unittest.TestCase):
    def test_default_fit_unchanged(self):
        self.assertAlmostEqual(rectifier.expected_output(1.5), 1.5 - 0.066 - 0.0165 * 1.5, delta=1e-12)
        self.assertEqual(rectifier.first_guess_ip(4.0), rectifier.first_guess_ip(4.0, (0.066, 0.0165)))

    def test_other_overshoot(self):
        # 1.4 V less a flat 0.108 V is 1.292 V, which the load and electrodes take 73.54 uA for
        self.assertAlmostEqual(rectifier.expected_output(1.4, (0.108, 0.0)), 1.292, delta=1e-12)
        self.assertAlmostEqual(rectifier.first_guess_ip(1.4, (0.108, 0.0)) * 1e6, 73.54, delta=0.01)


class NextIp(unittest.TestCase):
    def test_proportional_first_step(self):
        self.assertAlmostEqual(rectifier.next_ip([(200e-6, 3.6)], 4.0), 200e-6 * 4.0 / 3.6, delta=1e-12)

    def test_secant_on_a_line(self):
        # peak = 0.02 V/uA * ip - 0.5 V: the secant lands on 225 uA for 4 V
        peak = lambda ip: 0.02e6 * ip - 0.5
        history = [(200e-6, peak(200e-6)), (215e-6, peak(215e-6))]
        self.assertAlmostEqual(rectifier.next_ip(history, 4.0), 225e-6, delta=1e-12)

    def test_secant_falls_back_on_a_bad_slope(self):
        history = [(200e-6, 3.8), (215e-6, 3.7)]
        self.assertAlmostEqual(rectifier.next_ip(history, 4.0), 215e-6 * 4.0 / 3.7, delta=1e-12)

    def test_interpolates_inside_a_bracket(self):
        # 52.0 uA gives 0.99 V and 52.6 uA gives 1.02 V: 1.0 V lies a third of the way
        history = [(52.6e-6, 1.02), (52.0e-6, 0.99)]
        self.assertAlmostEqual(rectifier.next_ip(history, 1.0), 52.2e-6, delta=1e-12)
        history.reverse()
        self.assertAlmostEqual(rectifier.next_ip(history, 1.0), 52.2e-6, delta=1e-12)

    def test_falling_peak_keeps_the_bracket(self):
        # the peak falls as the current rises between these points: bisect, never step out
        history = [(41.7e-6, 0.75), (48.2e-6, 1.16), (52.7e-6, 1.09)]
        step = rectifier.next_ip(history, 1.0)
        self.assertGreater(step, 41.7e-6)
        self.assertLess(step, 52.7e-6)

    def test_local_slope_inside_a_bracket(self):
        # 67.5 uA reached the running state (1.366 V); the passive runs at 58.1 and 60.3 uA
        # rise by 0.0169 V/uA, so their secant reaches 1.0 V at 64.86 uA
        history = [(52.2e-6, 0.7735), (67.5e-6, 1.366), (58.1e-6, 0.885), (60.3e-6, 0.922)]
        self.assertAlmostEqual(rectifier.next_ip(history, 1.0), 60.3e-6 + 0.078 / (0.037 / 2.2e-6),
                               delta=1e-12)
        self.assertAlmostEqual(rectifier.next_ip(history, 1.0), 64.9378e-6, delta=1e-9)

    def test_bisects_when_the_secant_hugs_an_end(self):
        history = [(40e-6, 0.999), (50e-6, 2.0)]
        self.assertAlmostEqual(rectifier.next_ip(history, 1.0), 45e-6, delta=1e-12)


class PrintFigure(unittest.TestCase):
    def printed(self, value):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            rectifier.print_figure("reverse_pct", value)
        return output.getvalue()

    def test_positional_with_six_digits(self):
        self.assertEqual(self.printed(97.44792963), "reverse_pct = 97.4479\n")
        self.assertEqual(self.printed(3.7e-05), "reverse_pct = 0.000037\n")
        self.assertEqual(self.printed(-1.25), "reverse_pct = -1.25\n")
        self.assertEqual(self.printed(12), "reverse_pct = 12\n")


class Environment(unittest.TestCase):
    def test_missing_variable_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaises(rectifier.BenchError):
                rectifier.require_environment("SIGNOFF_HEADER")
            with self.assertRaises(rectifier.BenchError):
                rectifier.setup_from_environment()

    def test_empty_or_bad_number_fails(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_VDD": ""}, clear=True):
            with self.assertRaises(rectifier.BenchError):
                rectifier.require_number("SIGNOFF_VDD")
        with mock.patch.dict(os.environ, {"SIGNOFF_VDD": "four"}, clear=True):
            with self.assertRaises(rectifier.BenchError):
                rectifier.require_number("SIGNOFF_VDD")
        with mock.patch.dict(os.environ, {"SIGNOFF_VDD": "4.0"}, clear=True):
            self.assertEqual(rectifier.require_number("SIGNOFF_VDD"), 4.0)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = {"SIGNOFF_HEADER": os.path.join(folder, "absent.spice"),
                           "SIGNOFF_NETLIST": os.path.join(folder, "absent.spice"),
                           "SIGNOFF_DIR": folder, "SIGNOFF_CORNER": "tt"}
            with mock.patch.dict(os.environ, environment, clear=True):
                with self.assertRaises(rectifier.BenchError):
                    rectifier.setup_from_environment()


class ProjectCells(unittest.TestCase):
    def cells(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "netlist.spice"
            path.write_text(text)
            return [cell.name for cell in rectifier.project_cells(path)]

    def test_channel_and_bias_in_the_netlist(self):
        text = ".subckt klara_bias vctl nbias pbias gnd\n.ends\n.SUBCKT KLARA_CHANNEL in out\n.ends\n"
        self.assertEqual(self.cells(text), ["klara.spice"])

    def test_bias_from_its_schematic(self):
        text = "* extracted\n.subckt klara_channel in out vctl range nbias pbias gnd\n.ends\n"
        self.assertEqual(self.cells(text), ["klara.spice", "klara_bias.spice"])

    def test_no_channel_fails(self):
        # a channel defined only in a comment does not count
        with self.assertRaises(rectifier.BenchError):
            self.cells("* .subckt klara_channel\n.subckt klara_bias a b c d\n.ends\n")


if __name__ == "__main__":
    unittest.main()
