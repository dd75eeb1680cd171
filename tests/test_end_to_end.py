import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from synthetic import ROOT

import measure  # noqa: E402
import rectifier  # noqa: E402

PASSIVE = ROOT / "tests" / "cases" / "passive_klara.spice"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
FIGURE = re.compile(r"^([a-z0-9_]+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")

# The typical-corner header that the sign-off tool writes, built from the kit on this machine.
HEADER_FILES = [
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
    "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
    "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
    "corners/tt.spice", "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]


def header_text():
    lines = ["* tt"]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {PDK / name}" for name in HEADER_FILES]
    lines += [".option seed=1", ".temp 27", ".param vdd=4.0", ".param vpk_l=1.5", ".param vfloor=0.85"]
    return "\n".join(lines) + "\n"


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if not match:
            raise AssertionError(f"stray line on stdout: {line!r}")
        figures[match.group(1)] = float(match.group(2))
    return figures


class PassiveRectifier(unittest.TestCase):
    """Whole benches on diode-connected stand-in cells, at the typical corner."""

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
                                SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_TEMP="27",
                                SIGNOFF_VDD="4.0", SIGNOFF_VPK_L="1.5", SIGNOFF_VFLOOR="0.85",
                                SIGNOFF_SEED="1")

    def tearDown(self):
        self.folder.cleanup()

    def run_bench(self, *arguments, environment=None):
        return subprocess.run([sys.executable, *arguments, "--cells", str(PASSIVE)], cwd=ROOT,
                              env=environment or self.environment, capture_output=True, text=True,
                              timeout=300)

    def test_efficiency_range_h(self):
        result = self.run_bench("benches/efficiency.py", "H")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = parse_figures(result.stdout)
        self.assertEqual(sorted(figures), sorted(["eff_pct", "reverse_pct", "vcr", "share_pct", "iq_ua",
                                                  "hs_toggles", "ls_toggles", "peak_v", "ip_ua"]))
        self.assertAlmostEqual(figures["peak_v"], 4.0, delta=0.04)
        # diode drops of the stand-in: about 0.9 V under the peak
        self.assertGreater(figures["vcr"], 0.7)
        self.assertLess(figures["vcr"], 0.9)
        self.assertGreater(figures["eff_pct"], 50)
        self.assertLess(figures["eff_pct"], 80)
        # no gate is ever driven on, so the passive channels read zero
        self.assertEqual(figures["share_pct"], 0)
        self.assertEqual(figures["hs_toggles"], 0)
        self.assertEqual(figures["ls_toggles"], 0)
        # two 10 MOhm diode branches from about 3.1 V
        self.assertGreater(figures["iq_ua"], 0.2)
        self.assertLess(figures["iq_ua"], 0.6)
        self.assertIn("s CPU", result.stderr)

    def test_startup(self):
        # The stand-in's soft clamps settle slowly in range L, so this run settles longer.
        result = self.run_bench("benches/startup.py", "--settle", "12", "--cycles", "12")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = parse_figures(result.stdout)
        self.assertEqual(sorted(figures), ["cycles_90", "final_v", "ip_ua"])
        self.assertGreater(figures["final_v"], 0.6)
        self.assertLess(figures["final_v"], 0.9)
        # the load's 4.7 ms time constant is about 2.9 cycles
        self.assertGreaterEqual(figures["cycles_90"], 3)
        self.assertLessEqual(figures["cycles_90"], 10)

    def test_guarded_run_ends_where_the_output_falls(self):
        # 50 uA swings the electrodes 1.3 V, short of a 3.5 V output, so the load alone
        # discharges 100 nF from 3.5 V and crosses 2.975 V after 4.7 ms * ln(3.5 / 2.975)
        base = Path(self.folder.name)
        setup = rectifier.Setup(base / "header.spice", base / "leaves.spice", base / "run", (PASSIVE,), "tt")
        waves = rectifier.simulate(setup, "guarded", 50e-6, "H", 3.5, 3, ["v(out)"], electrodes=True,
                                   guard=("<", 2.975))
        self.assertTrue(rectifier.ended_early(waves, 3))
        self.assertAlmostEqual(waves["time"][-1], 47e3 * 100e-9 * math.log(3.5 / 2.975), delta=0.05e-3)
        self.assertAlmostEqual(waves["v(out)"][0], 3.5, delta=0.01)
        self.assertAlmostEqual(waves["v(out)"][-1], 2.975, delta=0.01)
        self.assertEqual(len(setup.runs), 1)
        self.assertLess(setup.runs[0][1], 1)

    def test_run_ends_at_the_first_cycle_reaching_its_level(self):
        # the stand-in charges 100 nF from 0 V through its diodes; a whole run gives the answers
        base = Path(self.folder.name)
        setup = rectifier.Setup(base / "header.spice", base / "leaves.spice", base / "run", (PASSIVE,), "tt")
        full = rectifier.simulate(setup, "full", 82e-6, "L", 0.0, 6, ["v(out)"])
        windows = measure.cycle_windows(0, 6)
        means = measure.cycle_means(full["time"], full["v(out)"], windows)
        second = (full["time"] >= windows[1][0]) & (full["time"] <= windows[1][1])
        highest = float(np.max(full["v(out)"][second]))
        # v(out) passes this level in the second cycle, whose mean reaches it only in the third
        level = 0.5 * (means[1] + min(means[2], highest))
        self.assertLess(means[1], level)
        self.assertLess(level, highest)
        self.assertGreater(means[2], level)
        for until, cycles in ((0.5 * (means[0] + means[1]), 2), (level, 3), (1.1 * means[-1], 6)):
            waves = rectifier.simulate(setup, "until", 82e-6, "L", 0.0, 6, ["v(out)"], until=until)
            self.assertEqual(rectifier.complete_cycles(waves), cycles)
            self.assertLess(waves["time"][-1], cycles * measure.PERIOD + 3 * rectifier.MAX_STEP)
            early = measure.cycle_means(waves["time"], waves["v(out)"], measure.cycle_windows(0, cycles))
            for value, expected in zip(early, means):
                self.assertAlmostEqual(value, expected, delta=1e-5)
        self.assertEqual(rectifier.ended_early(waves, 6), False)

    def test_missing_variable_fails_quietly_on_stdout(self):
        environment = dict(self.environment)
        del environment["SIGNOFF_VDD"]
        result = self.run_bench("benches/efficiency.py", "H", environment=environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("SIGNOFF_VDD", result.stderr)

    def test_unknown_cell_fails(self):
        (Path(self.folder.name) / "empty.spice").write_text("* no klara here\n")
        result = subprocess.run([sys.executable, "benches/efficiency.py", "H", "--cells",
                                 str(Path(self.folder.name) / "empty.spice")],
                                cwd=ROOT, env=self.environment, capture_output=True, text=True, timeout=300)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
