import contextlib
import io
import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from synthetic import ROOT

sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "datasheet.py"
PLOTS = ("efficiency_peak.png", "load_sweep.png", "imbalance.png", "vibration.png", "startup.png")


def lines(text):
    return text.strip("\n").splitlines()


class Record(unittest.TestCase):
    def test_known_record(self):
        rows = datasheet.read_record(CASES / "datasheet_peak_curve.csv", datasheet.PEAK_CURVE, "make x")
        self.assertEqual(len(rows), 8)
        self.assertEqual(rows[0], {"range": "H", "peak_v": 2.5, "ip_ua": 31.2, "output_v": 2.39,
                                   "eff_pct": 97.6, "reverse_pct": 0.21})
        self.assertEqual(rows[-1]["range"], "L")
        self.assertEqual(rows[-1]["eff_pct"], 97.3)

    def test_comment_lines_are_skipped(self):
        rows = datasheet.parse_record(lines("# model record\n# second comment\na,range\n1e+06,H\n"), ("a", "range"))
        self.assertEqual(rows, [{"a": 1e6, "range": "H"}])

    def test_comment_after_header_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.parse_record(lines("a,range\n# comment\n1,H\n"), ("a", "range"))

    def test_nan_rows_are_skipped(self):
        rows = datasheet.read_record(CASES / "datasheet_peak_curve.csv", datasheet.PEAK_CURVE, "make x")
        self.assertTrue(math.isnan(rows[4]["eff_pct"]))
        kept = datasheet.finite(rows, ("peak_v", "eff_pct"))
        self.assertEqual(len(kept), 7)
        self.assertNotIn(1.0, [row["peak_v"] for row in kept if row["range"] == "L"])
        peak, eff = datasheet.series([row for row in rows if row["range"] == "L"], "peak_v", "eff_pct")
        self.assertEqual(list(peak), [1.5, 2.0, 2.5])
        self.assertEqual(list(eff), [96.4, 97.0, 97.3])

    def test_series_without_a_point_fails(self):
        rows = datasheet.parse_record(lines("x,y\n1,nan\n2,nan\n"), ("x", "y"))
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.series(rows, "x", "y")

    def test_missing_column_fails(self):
        with self.assertRaises(datasheet.DatasheetError) as caught:
            datasheet.read_record(CASES / "datasheet_missing_column.csv", datasheet.PEAK_CURVE, "make x")
        self.assertIn("reverse_pct", str(caught.exception))

    def test_wrong_header_fails(self):
        for text in ("range,peak,ip_ua,output_v,eff_pct,reverse_pct\nH,4,1,1,1,1\n",
                     "range,peak_v,ip_ua,output_v,eff_pct,reverse_pct,extra\nH,4,1,1,1,1,1\n",
                     "H,4,50.9,3.88,98.4,0.07\n"):
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.parse_record(lines(text), datasheet.PEAK_CURVE)

    def test_garbled_number_fails(self):
        with self.assertRaises(datasheet.DatasheetError) as caught:
            datasheet.read_record(CASES / "datasheet_garbled_number.csv", datasheet.PEAK_CURVE, "make x")
        self.assertIn("3.8x8", str(caught.exception))
        for text in ("", "inf", "1_0", "0x10", "--1"):
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.number(text)

    def test_numbers(self):
        self.assertEqual(datasheet.number("1e+07"), 1e7)
        self.assertEqual(datasheet.number("-0.5"), -0.5)
        self.assertEqual(datasheet.number(".25"), 0.25)
        self.assertTrue(math.isnan(datasheet.number("nan")))

    def test_short_row_and_unknown_range_fail(self):
        for text in ("a,range\n1\n", "a,range\n1,H,2\n", "a,range\n1,M\n", "a,range\n\n1,H\n", "a,range\n"):
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.parse_record(lines(text), ("a", "range"))

    def test_missing_file_fails(self):
        with self.assertRaises(datasheet.DatasheetError) as caught:
            datasheet.read_record(CASES / "datasheet_none.csv", datasheet.PEAK_CURVE, "make efficiency-peak")
        self.assertIn("make efficiency-peak", str(caught.exception))


class Wrdata(unittest.TestCase):
    def test_columns(self):
        waves = datasheet.read_wrdata(CASES / "datasheet_startup.data")
        self.assertEqual(list(waves), ["time", "v(out)", "i(vmeter_1)"])
        self.assertEqual(len(waves["time"]), 41)
        self.assertEqual(waves["time"][2], 1e-3)
        self.assertAlmostEqual(waves["v(out)"][-1], 1.41 * (1 - math.exp(-4)), places=7)

    def test_no_header_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_wrdata(CASES / "datasheet_startup_no_header.data")

    def test_garbled_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "startup.data"
            for text in ("time v(out)\n0 0\n1e-3\n", "time v(out)\n0 0\n1e-3 0.x5\n", "time v(out)\n0 0\n1e-3 nan\n",
                         "time v(out)\n1e-3 0\n0 0.5\n", "time v(out)\n0 0\n", "time time\n0 0\n1 1\n"):
                path.write_text(text)
                with self.assertRaises(datasheet.DatasheetError, msg=text):
                    datasheet.read_wrdata(path)


def write_records(folder):
    for corner in datasheet.CORNERS:
        shutil.copy(CASES / "datasheet_peak_curve.csv", folder / f"peak_curve_{corner}.csv")
        shutil.copy(CASES / "datasheet_load_sweep.csv", folder / f"load_sweep_{corner}.csv")
    shutil.copy(CASES / "datasheet_transistor_points.csv", folder / "transistor_points.csv")
    shutil.copy(CASES / "datasheet_imbalance.csv", folder / "imbalance_tt.csv")
    shutil.copy(CASES / "datasheet_vibration.csv", folder / "vibration_tt.csv")


class Script(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.records = Path(self.folder.name) / "records"
        self.out = Path(self.folder.name) / "plots"
        self.records.mkdir()
        write_records(self.records)

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self, *extra):
        return subprocess.run([sys.executable, str(SCRIPT), "--records", str(self.records), "--out", str(self.out),
                               *extra], capture_output=True, text=True, timeout=60)

    def test_every_plot(self):
        result = self.run_script("--startup", str(CASES / "datasheet_startup.data"))
        self.assertEqual(result.returncode, 0, result.stderr)
        for name in PLOTS:
            path = self.out / name
            self.assertTrue(path.is_file(), name)
            self.assertGreater(path.stat().st_size, 0, name)
            self.assertEqual(path.read_bytes()[:8], b"\x89PNG\r\n\x1a\n", name)

    def run_main(self, *extra):
        stderr = io.StringIO()
        with contextlib.redirect_stderr(stderr):
            code = datasheet.main(["--records", str(self.records), "--out", str(self.out), *extra])
        return code, stderr.getvalue()

    def test_without_startup_says_so(self):
        code, stderr = self.run_main()
        self.assertEqual(code, 0, stderr)
        self.assertIn("no --startup, so startup.png is not drawn", stderr)
        self.assertFalse((self.out / "startup.png").exists())
        self.assertTrue((self.out / "vibration.png").is_file())

    def test_missing_startup_fails(self):
        code, stderr = self.run_main("--startup", str(self.records / "startup.data"))
        self.assertEqual(code, 1)
        self.assertIn("startup.data is missing", stderr)
        self.assertFalse(self.out.exists())

    def test_startup_without_output_fails(self):
        startup = Path(self.folder.name) / "startup.data"
        startup.write_text("time v(in)\n0 0\n1e-3 0.5\n")
        code, stderr = self.run_main("--startup", str(startup))
        self.assertEqual(code, 1)
        self.assertIn("no v(out) column", stderr)

    def test_imbalance_without_bare_rows_fails(self):
        text = (CASES / "datasheet_imbalance.csv").read_text().splitlines()
        (self.records / "imbalance_tt.csv").write_text("\n".join(line for line in text if ",0," not in line) + "\n")
        code, stderr = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("with and without an output capacitor", stderr)

    def test_missing_record_fails(self):
        (self.records / "load_sweep_ss_cold.csv").unlink()
        code, stderr = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("load_sweep_ss_cold.csv is missing", stderr)
        self.assertFalse(self.out.exists())

    def test_garbled_record_fails(self):
        shutil.copy(CASES / "datasheet_garbled_number.csv", self.records / "peak_curve_ff_hot.csv")
        code, stderr = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("peak_curve_ff_hot.csv: line 2", stderr)


if __name__ == "__main__":
    unittest.main()
