import sys
import unittest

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


if __name__ == "__main__":
    unittest.main()
