import re
import subprocess
import sys
import tempfile
import unittest
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASES = Path(__file__).resolve().parent / "cases"

HEADER = ".subckt block a b vdd gnd\n"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True)


def devices(text):
    """name -> (nets, model, params) of every X line."""
    out = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            params = dict(f.split("=", 1) for f in fields if "=" in f)
            nets = [f for f in fields[1:] if "=" not in f]
            out[fields[0]] = (nets[:-1], nets[-1], params)
    return out


def capacitance(text):
    return sum(Decimal(line.split()[3]) for line in text.splitlines()
               if line.startswith("C") and re.fullmatch(r"[-+.\deE]+", line.split()[3]))


class Merge(unittest.TestCase):
    def merge(self, text):
        with tempfile.TemporaryDirectory() as folder:
            source, target = Path(folder) / "in.spice", Path(folder) / "out.spice"
            source.write_text(text)
            result = run(source, target)
            self.assertEqual(result.returncode, 0, result.stderr)
            return target.read_text()

    def test_known_answer(self):
        merged = self.merge((CASES / "merge_fingers_input.spice").read_text())
        self.assertEqual(merged, (CASES / "merge_fingers_expected.spice").read_text())

    def test_width_kept_once(self):
        # three 2 um fingers are 6 um: not 12 (summed twice), not 2 (one finger)
        merged = devices(self.merge((CASES / "merge_fingers_input.spice").read_text()))
        _, _, params = merged["X2"]
        self.assertEqual(Decimal(params["w"]) * Decimal(params["m"]), Decimal(6))
        self.assertEqual(Decimal(params["ad"]) * Decimal(params["m"]), Decimal("1.2"))

    def test_capacitance_kept_exactly(self):
        source = (CASES / "merge_fingers_input.spice").read_text()
        merged = self.merge(source)
        cap_lines = [line for line in source.splitlines() if line.startswith("C")]
        self.assertEqual([line for line in merged.splitlines() if line.startswith("C")],
                         cap_lines)
        self.assertEqual(capacitance(merged), Decimal("1.725e-15"))

    def test_swapped_drain_source_merge(self):
        merged = devices(self.merge(HEADER +
            f"X0 a b gnd gnd {NFET} ad=0.4 as=0.2 pd=2.8 ps=1.4 w=1 l=1\n"
            f"X1 gnd b a gnd {NFET} ad=0.2 as=0.4 pd=1.4 ps=2.8 w=1 l=1\n.ends\n"))
        self.assertEqual(list(merged), ["X0"])
        nets, _, params = merged["X0"]
        self.assertEqual(nets, ["a", "b", "gnd", "gnd"])
        self.assertEqual((params["m"], params["ad"], params["as"]), ("2", "0.4", "0.2"))

    def test_other_gate_does_not_merge(self):
        merged = devices(self.merge(HEADER +
            f"X0 a b gnd gnd {NFET} w=1 l=1\nX1 a vdd gnd gnd {NFET} w=1 l=1\n.ends\n"))
        self.assertEqual(sorted(merged), ["X0", "X1"])
        self.assertEqual(merged["X1"][0], ["a", "vdd", "gnd", "gnd"])

    def test_other_length_or_width_does_not_merge(self):
        merged = devices(self.merge(HEADER +
            f"X0 a b gnd gnd {NFET} w=1 l=1\nX1 a b gnd gnd {NFET} w=1 l=2\n"
            f"X2 a b gnd gnd {NFET} w=2 l=1\n.ends\n"))
        self.assertEqual(sorted(merged), ["X0", "X1", "X2"])

    def test_resistor_of_fixed_width_kept(self):
        # the model names the width, and Magic writes the length with a scale suffix
        line = "X1 a b gnd sky130_fd_pr__res_xhigh_po_0p35 l=2.7k"
        merged = self.merge(HEADER + f"X0 a b gnd gnd {NFET} w=1 l=1\n{line}\n.ends\n")
        self.assertIn(line, merged.splitlines())

    def test_dummies(self):
        merged = self.merge(HEADER +
            f"X0 a b gnd gnd {NFET} w=1 l=1\n"
            f"X1 gnd gnd gnd gnd {NFET} w=1 l=1\n"
            f"X2 a a a gnd {NFET} w=1 l=1\n"
            f"X3 a gnd a gnd {NFET} w=1 l=1\n"
            f"X4 a b a gnd {NFET} w=1 l=1\n.ends\n")
        self.assertEqual(sorted(devices(merged)), ["X0", "X4"])
        for name in ("X1", "X2", "X3"):
            self.assertIn(f"* dropped shorted dummy {name} ", merged)


class Refuse(unittest.TestCase):
    def refuse(self, text, reason):
        with tempfile.TemporaryDirectory() as folder:
            source, target = Path(folder) / "in.spice", Path(folder) / "out.spice"
            source.write_text(text)
            result = run(source, target)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn(reason, result.stderr)
            self.assertFalse(target.exists())

    def test_garbled_case(self):
        self.refuse((CASES / "merge_fingers_garbled.spice").read_text(), "line 4: device X1 has no w")

    def test_missing_input(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run(Path(folder) / "none.spice", Path(folder) / "out.spice")
            self.assertEqual(result.returncode, 1)
            self.assertIn("none.spice", result.stderr)

    def test_unknown_element(self):
        self.refuse(HEADER + f"X0 a b gnd gnd {NFET} w=1 l=1\nV1 a gnd 1\n.ends\n",
                    "unknown element 'V1'")

    def test_device_without_length(self):
        self.refuse(HEADER + f"X0 a b gnd gnd {NFET} w=1\n.ends\n", "device X0 has no l")

    def test_missing_subckt_or_ends(self):
        self.refuse(f"X0 a b gnd gnd {NFET} w=1 l=1\n.ends\n", "outside the .subckt")
        self.refuse(HEADER + f"X0 a b gnd gnd {NFET} w=1 l=1\n", "no .ends")

    def test_resistor_without_length(self):
        self.refuse(HEADER + f"X0 a b gnd gnd {NFET} w=1 l=1\n"
                    "X1 a b gnd sky130_fd_pr__res_xhigh_po_0p35 w=0.35\n.ends\n", "device X1 has no l")

    def test_resistor_garbled_length(self):
        self.refuse(HEADER + f"X0 a b gnd gnd {NFET} w=1 l=1\n"
                    "X1 a b gnd sky130_fd_pr__res_xhigh_po_0p35 l=2.7q\n.ends\n", "'2.7q' is not a number")

    def test_no_devices(self):
        self.refuse(HEADER + "C0 a gnd 1e-15\n.ends\n", "no devices")

    def test_mos_with_three_terminals(self):
        self.refuse(HEADER + f"X0 a b gnd {NFET} w=1 l=1\n.ends\n", "3 terminals")


if __name__ == "__main__":
    unittest.main()
