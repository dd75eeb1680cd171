import sys
import tempfile
import unittest
from pathlib import Path

from synthetic import ROOT

sys.path.insert(0, str(ROOT / "tools"))

import record  # noqa: E402


class Parse(unittest.TestCase):
    def test_known_lines(self):
        lines = ["switch_on ss_hot vdd=1.0: hs_h_mv=36.797, ls_h_mv=-26.733",
                 "noise that carries no figures",
                 "drain ff_cold: drain_na=81.2, drain_h_na=8.12e+01"]
        benches = record.parse(lines)
        self.assertEqual(benches["switch_on"], [("ss_hot vdd=1.0", {"hs_h_mv": 36.797, "ls_h_mv": -26.733})])
        self.assertEqual(benches["drain"][0][1]["drain_h_na"], 81.2)

    def test_garbled_figure_fails(self):
        with self.assertRaises(record.RecordError):
            record.parse(["drain ff_cold: drain_na=8x1.2"])

    def test_no_figures_fails(self):
        with self.assertRaises(record.RecordError):
            record.parse(["SIGNOFF PASS", ""])

    def test_missing_figure_is_written_so(self):
        text = record.table([("tt", {"a": 1.5})], ["a", "b"])
        self.assertIn("| tt | 1.5 | missing |", text)

    def test_failed_command_stands_as_failed(self):
        lines = ["peaks tt vpk_l=1.0: the command of bench peaks exited with 1: settled = 1; see x/command.log",
                 "peaks tt vpk_l=1.1: peak_v=1.1, running=1"]
        rows = record.parse(lines)["peaks"]
        self.assertEqual(rows[0], ("tt vpk_l=1.0", None))
        text = record.table(rows, ["peak_v", "running"])
        self.assertIn("| tt vpk_l=1.0 | failed | failed |", text)
        self.assertIn("| tt vpk_l=1.1 | 1.1 | 1 |", text)


def peak_line(corner, peak, running, started, at_target=1):
    return (f"peaks {corner} vpk_l={peak}: peak_v={peak}, at_target={at_target}, "
            f"running={running}, started={started}")


class Floors(unittest.TestCase):
    LINES = [peak_line("tt", "1.0", 1, 0, at_target=0), peak_line("tt", "1.1", 0, 0),
             peak_line("tt", "1.2", 1, 1), peak_line("tt", "1.3", 1, 1),
             peak_line("ss_cold", "1.0", 0, 0), peak_line("ss_cold", "1.3", 1, 0),
             "peaks ss_cold vpk_l=1.2: the command of bench peaks exited with 1: x; see y",
             peak_line("ss_cold", "1.4", 1, 1), peak_line("ff_hot", "1.0", 0, 0),
             peak_line("ff_hot", "1.5", 0, 0), peak_line("sf", "1.0", 1, 1)]

    def floors(self, lines):
        return record.floors_table(record.parse(lines)["peaks"], ["running", "started"])

    def test_known_floors(self):
        text = self.floors(self.LINES)
        self.assertIn("| tt | 1.2 | 1.2 | none |", text)
        self.assertIn("| ss_cold | 1.3 | 1.4 | 1.2 |", text)
        self.assertIn("| ff_hot | none in the sweep | none in the sweep | none |", text)
        self.assertIn("| sf | 1.0 | 1.0 | none |", text)

    def test_either_order(self):
        text = self.floors(list(reversed(self.LINES)))
        self.assertIn("| tt | 1.2 | 1.2 | none |", text)
        self.assertIn("| ss_cold | 1.3 | 1.4 | 1.2 |", text)

    def test_no_swept_value_fails(self):
        with self.assertRaises(record.RecordError):
            self.floors(["peaks tt: peak_v=1.0, at_target=1, running=1, started=1"])

    def test_two_swept_parameters_fail(self):
        lines = [peak_line("tt", "1.0", 1, 1), "peaks tt vdd=4.0: at_target=1, running=1, started=1"]
        with self.assertRaises(record.RecordError):
            self.floors(lines)

    def test_missing_flag_fails(self):
        with self.assertRaises(record.RecordError):
            self.floors(["peaks tt vpk_l=1.0: peak_v=1.0, at_target=1, running=1"])

    def test_garbled_flag_fails(self):
        with self.assertRaises(record.RecordError):
            self.floors([peak_line("tt", "1.0", 2, 1)])

    def test_repeated_case_fails(self):
        with self.assertRaises(record.RecordError):
            self.floors([peak_line("tt", "1.0", 1, 1), peak_line("tt", "1.0", 0, 0)])


class Samples(unittest.TestCase):
    def write(self, root, bench, folder, text):
        path = root / bench / folder
        path.mkdir(parents=True)
        (path / "command.log").write_text(text)

    def test_known_samples_in_order(self):
        with tempfile.TemporaryDirectory() as directory:
            root = Path(directory)
            self.write(root, "efficiency_l", "ss_cold_sample_10", "trim run 1: ip 79 uA\nreverse_pct = 0.5\n")
            self.write(root, "efficiency_l", "ss_cold_sample_2", "reverse_pct = 4.51838\nhs_toggles = 3\n")
            self.write(root, "efficiency_l", "ss_cold", "reverse_pct = 9\n")
            rows = record.samples(root, ["reverse_pct"])
            self.assertEqual([(row[1], row[2]) for row in rows], [("ss_cold", 2), ("ss_cold", 10)])
            self.assertEqual(rows[0][3]["reverse_pct"], 4.51838)
            text = record.samples_table(rows, ["reverse_pct"])
            self.assertIn("| efficiency_l | ss_cold | 2 | 4.51838 |", text)

    def test_missing_figure_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            root = Path(directory)
            self.write(root, "efficiency_h", "ff_hot_sample_1", "eff_pct = 98.5\n")
            with self.assertRaises(record.RecordError):
                record.samples(root, ["eff_pct", "reverse_pct"])

    def test_garbled_log_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            root = Path(directory)
            self.write(root, "efficiency_h", "ff_hot_sample_1", "eff_pct = 9x8.5\n")
            with self.assertRaises(record.RecordError):
                record.samples(root, ["eff_pct"])

    def test_no_samples_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            (Path(directory) / "efficiency_h").mkdir()
            with self.assertRaises(record.RecordError):
                record.samples(directory, ["eff_pct"])


if __name__ == "__main__":
    unittest.main()
