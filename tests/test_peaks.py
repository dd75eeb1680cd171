import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from synthetic import ROOT

import measure
import peaks
from test_end_to_end import HEADER_FILES, PASSIVE, PDK, header_text, parse_figures


class Run:
    def __init__(self, peak, converged, settled):
        self.peak = peak
        self.converged = converged
        self.settled = settled
        self.ip = 50e-6


class Running(unittest.TestCase):
    def test_switching_with_its_share(self):
        self.assertEqual(peaks.running(7, 99.6), 1)
        self.assertEqual(peaks.running(1, 90.0), 1)

    def test_share_short_of_90(self):
        self.assertEqual(peaks.running(7, 89.9), 0)
        self.assertEqual(peaks.running(7, 45.0), 0)

    def test_gates_that_never_switch(self):
        self.assertEqual(peaks.running(0, 99.6), 0)
        self.assertEqual(peaks.running(0, 0.0), 0)

    def test_garbled(self):
        for toggles, share in ((-1, 99.0), (2.5, 99.0), (None, 99.0), (3, float("nan")),
                               (3, -5.0), (3, 150.0), (3, "99")):
            with self.assertRaises(measure.MeasureError):
                peaks.running(toggles, share)


class Started(unittest.TestCase):
    def test_within_the_limit(self):
        self.assertEqual(peaks.started(1, 12), 1)
        self.assertEqual(peaks.started(1, 20), 1)

    def test_past_the_limit(self):
        self.assertEqual(peaks.started(1, 21), 0)
        self.assertEqual(peaks.started(1, 22), 0)

    def test_passive_state_never_starts(self):
        self.assertEqual(peaks.started(0, 1), 0)

    def test_garbled(self):
        for is_running, cycles in ((2, 5), (None, 5), ("1", 5), (1, 0), (1, 4.5), (1, None)):
            with self.assertRaises(measure.MeasureError):
                peaks.started(is_running, cycles)


def case(running, at_target=1, started=0):
    return {"running": running, "at_target": at_target, "started": started}


class Floor(unittest.TestCase):
    SWEEP = [(1.0, case(0)), (1.1, case(0)), (1.2, case(1)), (1.3, case(1, started=1)),
             (1.4, case(1, started=1)), (1.5, case(1, started=1))]

    def test_known_floors(self):
        self.assertEqual(peaks.floor(self.SWEEP, "running"), 1.2)
        self.assertEqual(peaks.floor(self.SWEEP, "started"), 1.3)

    def test_either_order(self):
        self.assertEqual(peaks.floor(list(reversed(self.SWEEP)), "running"), 1.2)
        self.assertEqual(peaks.floor(list(reversed(self.SWEEP)), "started"), 1.3)

    def test_state_above_the_target_does_not_count(self):
        sweep = [(1.0, case(1, at_target=0)), (1.1, case(1, at_target=0)), (1.2, case(1))]
        self.assertEqual(peaks.floor(sweep, "running"), 1.2)

    def test_failed_case_does_not_count(self):
        self.assertEqual(peaks.floor([(1.0, None), (1.1, case(1))], "running"), 1.1)

    def test_none_in_the_sweep(self):
        self.assertIsNone(peaks.floor([(1.0, case(0)), (1.5, case(0))], "running"))
        self.assertIsNone(peaks.floor([(1.0, None)], "running"))

    def test_garbled(self):
        for cases in ([], [(1.0, case(1)), (1.0, case(0))], [(float("nan"), case(1))],
                      [(-1.0, case(1))], [(1.0, {"at_target": 1})], [(1.0, case(0.5))],
                      [(1.0, {"running": 1})]):
            with self.assertRaises(measure.MeasureError):
                peaks.floor(cases, "running")


class OperatingState(unittest.TestCase):
    def test_settled_at_the_target(self):
        result = Run(1.003, True, True)
        self.assertIs(peaks.operating_state(result, [Run(1.2, False, True), result], 1.0), result)

    def test_lowest_settled_state_above(self):
        last = Run(0.93, False, False)
        runs = [Run(1.25, False, True), Run(0.97, False, True), Run(1.175, False, True)]
        self.assertEqual(peaks.operating_state(last, runs, 1.0).peak, 1.175)
        self.assertEqual(peaks.operating_state(last, list(reversed(runs)), 1.0).peak, 1.175)

    def test_last_run_when_nothing_settled_above(self):
        last = Run(0.93, False, False)
        self.assertIs(peaks.operating_state(last, [Run(0.97, False, True)], 1.0), last)


class NoStandIn(unittest.TestCase):
    def test_settled_at_the_target(self):
        result = Run(1.003, True, True)
        self.assertIs(peaks.operating_state(result, [Run(1.2, False, True), result], 1.0, stand_in=False), result)

    def test_state_above_does_not_stand_in(self):
        last = Run(0.93, False, False)
        runs = [Run(1.25, False, True), Run(1.175, False, True)]
        self.assertIsNone(peaks.operating_state(last, runs, 1.0, stand_in=False))
        # a settled run outside 1% is not at the target either
        self.assertIsNone(peaks.operating_state(Run(1.0446, False, True), runs, 1.0, stand_in=False))

    def test_unsettled_at_the_target(self):
        self.assertIsNone(peaks.operating_state(Run(1.004, True, False), [], 1.0, stand_in=False))

    def test_every_run_dropped_out(self):
        self.assertIsNone(peaks.operating_state(None, [], 1.0, stand_in=False))
        self.assertIsNone(peaks.operating_state(None, [], 1.0))


class CyclesToReach(unittest.TestCase):
    def test_first_cycle_of_a_run_that_ended_there(self):
        # 90% of a 1.0 V output: the third cycle is the first at 0.9 V or more
        self.assertEqual(peaks.cycles_to_reach([0.12, 0.55, 0.93], 0.9, 40), 3)
        self.assertEqual(peaks.cycles_to_reach([0.12, 0.55, 0.93], 0.45, 40), 2)

    def test_first_not_last(self):
        self.assertEqual(peaks.cycles_to_reach([0.2, 0.95, 0.85, 0.97], 0.9, 4), 2)
        self.assertEqual(peaks.cycles_to_reach([0.97, 0.85, 0.95, 0.2], 0.9, 4), 1)

    def test_level_reached_exactly(self):
        self.assertEqual(peaks.cycles_to_reach([0.4, 0.9], 0.9, 40), 2)

    def test_whole_run_short_of_the_level(self):
        # a start that stays near 0.4 V against a 1.02 V running output
        means = [0.05 + 0.01 * n for n in range(40)]
        self.assertEqual(peaks.cycles_to_reach(means, 0.918, 40), 41)
        self.assertEqual(peaks.cycles_to_reach([0.3] * 21, 0.9, 21), 22)

    def test_run_ended_early_short_of_the_level(self):
        with self.assertRaises(measure.MeasureError):
            peaks.cycles_to_reach([0.12, 0.55, 0.85], 0.9, 40)

    def test_garbled(self):
        for means, level, cycles in (([], 0.9, 40), ([0.5, float("nan")], 0.9, 40), ([0.5], 0.0, 40),
                                     ([0.5], -0.9, 40), ([0.5], float("nan"), 40), ([0.5], "0.9", 40),
                                     ([0.5], 0.9, 0), ([0.5], 0.9, 2.5), ([0.5], 0.9, True),
                                     ([0.5, 0.6, 0.7], 0.9, 2)):
            with self.assertRaises(measure.MeasureError):
                peaks.cycles_to_reach(means, level, cycles)


class HoldsOutput(unittest.TestCase):
    def test_running_output(self):
        # tt at 1.2 V: 1.146 V against the 1.147 V from which the hot runs start
        self.assertEqual(peaks.holds_output(1.146, 1.147), 1)
        self.assertEqual(peaks.holds_output(0.85, 1.0), 1)

    def test_passive_output(self):
        # a passive state sits about 0.6 V under the peak, near half the running output
        self.assertEqual(peaks.holds_output(0.57, 1.147), 0)
        self.assertEqual(peaks.holds_output(0.84, 1.0), 0)

    def test_order(self):
        self.assertEqual(peaks.holds_output(1.0, 0.5), 1)
        self.assertEqual(peaks.holds_output(0.5, 1.0), 0)

    def test_garbled(self):
        for output, running_output in ((float("nan"), 1.0), (None, 1.0), ("1.0", 1.0), (True, 1.0),
                                       (1.0, 0.0), (1.0, -1.0), (1.0, float("inf")), (1.0, None)):
            with self.assertRaises(measure.MeasureError):
                peaks.holds_output(output, running_output)


class PassiveBench(unittest.TestCase):
    """The whole bench on the diode-connected stand-in cells, at the typical corner."""

    def setUp(self):
        missing = [name for name in HEADER_FILES if not (PDK / name).is_file()]
        self.assertEqual(missing, [], f"kit models missing under {PDK}")
        self.folder = tempfile.TemporaryDirectory()
        base = Path(self.folder.name)
        (base / "header.spice").write_text(header_text())
        (base / "leaves.spice").write_text("* no leaf cells in the stand-in\n")
        (base / "run").mkdir()
        self.environment = dict(os.environ, SIGNOFF_HEADER=str(base / "header.spice"),
                                SIGNOFF_NETLIST=str(base / "leaves.spice"), SIGNOFF_DIR=str(base / "run"),
                                SIGNOFF_CORNER="tt", SIGNOFF_VPK_L="1.5")

    def tearDown(self):
        self.folder.cleanup()

    def run_bench(self, environment, *options):
        return subprocess.run([sys.executable, "benches/peaks.py", "--settle", "12", "--cells", str(PASSIVE),
                               *options], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)

    def test_passive_channels_neither_run_nor_start(self):
        result = self.run_bench(self.environment)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = parse_figures(result.stdout)
        self.assertEqual(sorted(figures), sorted(["peak_v", "eff_pct", "share_pct", "reverse_pct", "hs_toggles",
                                                  "ls_toggles", "output_v", "ip_ua", "settled", "at_target",
                                                  "running", "cycles_90", "start_v", "started"]))
        self.assertAlmostEqual(figures["peak_v"], 1.5, delta=0.015)
        self.assertEqual(figures["at_target"], 1)
        self.assertEqual(figures["running"], 0)
        self.assertEqual(figures["started"], 0)
        # the diodes alone charge the output from 0 V to its passive level
        self.assertLessEqual(figures["cycles_90"], 20)
        self.assertAlmostEqual(figures["start_v"], figures["output_v"], delta=0.05 * figures["output_v"])

    def test_start_ends_at_the_cycle_reaching_90_percent(self):
        whole = parse_figures(self.run_bench(self.environment).stdout)
        result = self.run_bench(self.environment, "--start-cycles", "40")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = parse_figures(result.stdout)
        self.assertEqual(figures["cycles_90"], whole["cycles_90"])
        self.assertLess(figures["cycles_90"], 21)
        # the run ended in the cycle that reached 90%, short of 21 cycles' output
        self.assertGreaterEqual(figures["start_v"], 0.9 * figures["output_v"])
        self.assertLess(figures["start_v"], whole["start_v"])
        means = re.search(r"startup cycle means: (.*)", result.stderr).group(1).split(", ")
        self.assertEqual(len(means), figures["cycles_90"])

    def test_hot_case_with_no_running_state_fails_its_rows(self):
        # the stand-in's output falls from every hot start, so no run holds it
        result = self.run_bench(self.environment, "--hot", "--no-stand-in", "--start-cycles", "40")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(parse_figures(result.stdout), {"at_target": 0, "running": 0, "cycles_90": 41,
                                                        "started": 0})
        self.assertIn("dropped out", result.stderr)
        self.assertIn("share_pct is not measured", result.stderr)
        self.assertNotIn("startup", result.stderr)

    def test_passive_state_at_the_target_does_not_start(self):
        result = self.run_bench(self.environment, "--no-stand-in", "--start-cycles", "40")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = parse_figures(result.stdout)
        self.assertEqual(figures["at_target"], 1)
        self.assertEqual(figures["running"], 0)
        self.assertEqual(figures["share_pct"], 0)
        self.assertEqual(figures["cycles_90"], 41)
        self.assertEqual(figures["started"], 0)
        self.assertIn("does not run", result.stderr)
        self.assertNotIn("startup", result.stderr)

    def test_bad_start_cycles(self):
        for cycles in ("0", "-3", "two"):
            result = self.run_bench(self.environment, "--start-cycles", cycles)
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")

    def test_range_h_running_only(self):
        # range H takes its peak from vdd; 2.0 V keeps the stand-in diodes' run short
        environment = dict(self.environment, SIGNOFF_VDD="2.0")
        result = self.run_bench(environment, "--range", "H", "--running-only")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = parse_figures(result.stdout)
        self.assertAlmostEqual(figures["peak_v"], 2.0, delta=0.02)
        self.assertEqual(figures["running"], 0)
        self.assertNotIn("cycles_90", figures)
        self.assertNotIn("started", figures)

    def test_missing_range_h_peak_fails(self):
        result = self.run_bench(self.environment, "--range", "H", "--running-only")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_VDD", result.stderr)

    def test_missing_peak_fails(self):
        environment = dict(self.environment)
        del environment["SIGNOFF_VPK_L"]
        result = self.run_bench(environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("SIGNOFF_VPK_L", result.stderr)


if __name__ == "__main__":
    unittest.main()
