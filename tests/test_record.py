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
