import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit, ngspice  # noqa: E402
from model.parameters import FitError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def uneven_time(start, end, count, seed=3):
    """Rising time points with uneven steps, as a simulator leaves them."""
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, count - 1)
    return start + (end - start) * np.concatenate(([0.0], np.cumsum(steps) / np.sum(steps)))


def gate_wave(time, edges, rail):
    """A gate at the rail, low between each (close, open) pair; open None stays low."""
    gate = np.full_like(time, rail)
    for close, opened in edges:
        low = (time >= close) & ((time < opened) if opened is not None else True)
        gate[low] = 0.0
    return gate


class Listing(unittest.TestCase):
    def test_figures(self):
        text = ("point_high          =  4.010217e+00\n"
                "body_ohm = 1.9775E+07\n"
                "Warning: Eta0 = -7.23487e-08 is negative.\n"
                "name = not_a_number\n")
        figures = ngspice.printed_figures(text)
        self.assertEqual(figures, {"point_high": 4.010217, "body_ohm": 1.9775e7})

    def test_last_value_wins(self):
        figures = ngspice.printed_figures("x = 1\nx = 2\n")
        self.assertEqual(figures["x"], 2.0)

    def test_missing_and_non_finite_figure(self):
        with self.assertRaises(FitError):
            ngspice.figure({"a": 1.0}, "b", "run")
        with self.assertRaises(FitError):
            ngspice.figure({"a": math.nan}, "a", "run")

    def test_clean_listing(self):
        ngspice.check_listing("Warning: Eta0 = -7.2e-08 is negative.\ndoAnalyses: pause requested\n"
                              "5 : condition met: stop  when v(flag) < 2.5\n", "run")

    def test_error_lines(self):
        for line in ("Error: measure  x  when(WHEN) : out of interval",
                     " meas tran x when v(a)=2 cross=1 failed!",
                     "Warning from checkvalid: vector nosuch is not available or has zero length.",
                     "tran simulation(s) aborted",
                     "doAnalyses: TRAN:  Timestep too small; time = 1e-3"):
            with self.assertRaises(FitError, msg=line):
                ngspice.check_listing("Circuit: x\n" + line + "\n", "run")

    def test_deck_text(self):
        text = ngspice.deck_text("title", "h.spice", "n.spice", [Path("c.spice")],
                                 {"rail": 2.5, "slope": 11000.0}, {"half": 1.25}, Path("b.cir"))
        self.assertEqual(text.splitlines(), ["title", ".include h.spice", ".include n.spice",
                                             ".include c.spice", ".param rail=2.5",
                                             ".param slope=11000", ".csparam half=1.25",
                                             ".include b.cir", ".end"])

    def test_deck_refuses_non_finite(self):
        with self.assertRaises(FitError):
            ngspice.deck_text("t", "h", "n", [], {"rail": math.nan}, {}, "b")


class Tables(unittest.TestCase):
    COLUMNS = ["v(ramp)", "v(out)", "v(xchannel.gate)"]

    def test_columns_by_name(self):
        table = ngspice.read_table(CASES / "fit_ramp.data", self.COLUMNS)
        self.assertAlmostEqual(table["time"][2], 1.4e-3)
        self.assertAlmostEqual(table["v(ramp)"][1], 4.98)
        self.assertAlmostEqual(table["v(xchannel.gate)"][3], 1.0)

    def test_missing_file(self):
        with self.assertRaises(FitError):
            ngspice.read_table(CASES / "no_such_file.data", self.COLUMNS)

    def test_missing_column(self):
        with self.assertRaises(FitError):
            ngspice.read_table(CASES / "fit_ramp.data", ["v(in)"])

    def test_garbled(self):
        with self.assertRaises(FitError):
            ngspice.read_table(CASES / "fit_garbled.data", self.COLUMNS)

    def test_non_finite_and_falling_time(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "t.data"
            path.write_text(" time v(a)\n 0 1\n 1 nan\n 2 3\n")
            with self.assertRaises(FitError):
                ngspice.read_table(path, ["v(a)"])
            path.write_text(" time v(a)\n 0 1\n 2 2\n 1 3\n")
            with self.assertRaises(FitError):
                ngspice.read_table(path, ["v(a)"])
            # a nested sweep's scale restarts, which the switch tables allow
            self.assertEqual(len(ngspice.read_table(path, ["v(a)"], increasing=False)["v(a)"]), 3)


class Crossings(unittest.TestCase):
    def setUp(self):
        self.time = uneven_time(0.0, 1.0, 400)

    def test_rise_and_fall(self):
        up = fit.first_crossing(self.time, self.time, 0.35, "rise")
        self.assertAlmostEqual(up, 0.35, places=9)
        self.assertIsNone(fit.first_crossing(self.time, self.time, 0.35, "fall"))
        down = fit.first_crossing(self.time, 1.0 - self.time, 0.35, "fall")
        self.assertAlmostEqual(down, 0.65, places=9)

    def test_after(self):
        wave = np.abs(np.sin(2 * np.pi * 2 * self.time))
        first = fit.first_crossing(self.time, wave, 0.5, "rise")
        later = fit.first_crossing(self.time, wave, 0.5, "rise", after=0.3)
        self.assertAlmostEqual(first, 1 / 24, places=3)
        self.assertAlmostEqual(later, 0.5 + 1 / 24, places=3)

    def test_point_on_reference(self):
        # high side: gate falls through half the rail at 1.43 ms; ramp - out is +18 mV there
        time = uneven_time(1e-3, 2e-3, 500)
        rail = 5.0
        ramp = rail - 0.06 + 200.0 * (time - 1e-3)
        gate = np.interp(time, [1e-3, 1.3e-3, 1.56e-3, 2e-3], [rail, rail, 0.0, 0.0])
        value = fit.point(time, gate, rail / 2, "fall", ramp - rail, 1e-3)
        self.assertAlmostEqual(value, 0.026, delta=2e-5)
        with self.assertRaises(FitError):
            fit.point(time, gate, rail / 2, "rise", ramp - rail, 1e-3)

    def test_point_low_side(self):
        time = uneven_time(1e-3, 2e-3, 500)
        ramp = 0.06 - 4000.0 * (time - 1e-3)
        gate = np.interp(time, [1e-3, 1.01e-3, 1.05e-3, 2e-3], [0.0, 0.0, 1.5, 1.5])
        self.assertAlmostEqual(fit.point(time, gate, 0.75, "rise", ramp, 1e-3), -0.06, delta=1e-4)


class Closures(unittest.TestCase):
    RAIL = 5.0

    def setUp(self):
        self.time = uneven_time(0.9e-3, 1.2e-3, 6000)
        # unequal closures so that taking the first or the third is caught
        self.edges = [(1.010e-3, 1.030e-3), (1.040e-3, 1.065e-3), (1.075e-3, 1.105e-3)]

    def test_second_closure_high_side(self):
        gate = gate_wave(self.time, self.edges, self.RAIL)
        on_time, window, holds = fit.closure_figures(self.time, gate, self.RAIL / 2, "fall", 1e-3,
                                                     self.time[-1])
        self.assertAlmostEqual(on_time, 25e-6, delta=0.2e-6)
        self.assertAlmostEqual(window[0], 1.040e-3, delta=0.2e-6)
        self.assertAlmostEqual(window[1], 1.075e-3, delta=0.2e-6)
        self.assertFalse(holds)

    def test_low_side_closes_on_a_rising_gate(self):
        gate = self.RAIL - gate_wave(self.time, self.edges, self.RAIL)
        on_time, _, _ = fit.closure_figures(self.time, gate, self.RAIL / 2, "rise", 1e-3, self.time[-1])
        self.assertAlmostEqual(on_time, 25e-6, delta=0.2e-6)
        # the swapped edge reads the gaps between closures instead
        swapped = fit.closure_figures(self.time, gate, self.RAIL / 2, "fall", 1e-3, self.time[-1])
        self.assertAlmostEqual(swapped[0], 10e-6, delta=0.2e-6)

    def test_too_short(self):
        gate = gate_wave(self.time, self.edges[:2], self.RAIL)
        self.assertIsNone(fit.closure_figures(self.time, gate, self.RAIL / 2, "fall", 1e-3, self.time[-1]))

    def test_hold(self):
        time = uneven_time(0.9e-3, 2.0e-3, 4000)
        gate = gate_wave(time, [(1.05e-3, None)], self.RAIL)
        on_time, window, holds = fit.closure_figures(time, gate, self.RAIL / 2, "fall", 1e-3, time[-1])
        self.assertTrue(holds)
        self.assertAlmostEqual(on_time, fit.HALF_CYCLE)
        self.assertAlmostEqual(window[0], 1.05e-3, delta=1e-6)
        self.assertAlmostEqual(window[1], 2.0e-3)
        # a closure still on, but for less than half a cycle, is a run too short
        short = gate_wave(time, [(1.5e-3, None)], self.RAIL)
        self.assertIsNone(fit.closure_figures(time, short, self.RAIL / 2, "fall", 1e-3, time[-1]))

    def test_charge_per_closure(self):
        # 6 nA idle, and 2 pC more in a 10 us pulse inside the period
        time = uneven_time(0.9e-3, 1.2e-3, 8000)
        idle = 6e-9
        pulse = (time > 1.045e-3) & (time < 1.055e-3)
        current = idle + np.where(pulse, 2e-12 / 10e-6, 0.0)
        charge = fit.extra_charge(time, current, (1.040e-3, 1.075e-3), idle, False)
        self.assertAlmostEqual(charge, 2e-12, delta=0.02e-12)
        # without the idle subtraction it reads 0.21 pC more
        self.assertAlmostEqual(fit.extra_charge(time, current, (1.040e-3, 1.075e-3), 0.0, False),
                               2.21e-12, delta=0.02e-12)

    def test_charge_of_a_hold(self):
        # 1 nA beyond idle over the 0.95 ms that the run holds: half a cycle's worth
        time = uneven_time(0.9e-3, 2.0e-3, 4000)
        current = np.full_like(time, 5e-9) + np.where(time > 1.05e-3, 1e-9, 0.0)
        charge = fit.extra_charge(time, current, (1.05e-3, 2.0e-3), 5e-9, True)
        self.assertAlmostEqual(charge, 1e-9 * fit.HALF_CYCLE, delta=1e-15)

    def test_integral_edges(self):
        time = uneven_time(0.0, 1.0, 50)
        self.assertAlmostEqual(fit.integral(time, 2 * time, 0.2, 0.7), 0.45, places=9)
        self.assertAlmostEqual(fit.mean(time, 2 * time, 0.2, 0.7), 0.9, places=9)
        with self.assertRaises(FitError):
            fit.integral(time, time, 0.5, 1.5)


def zero_closure_wave(time, zero, close, opened, approach, rail):
    """in and out of a high-side closure: the input rises at the approach slope to 40 mV over
    out, falls to out as the switch closes and holds there until it opens."""
    difference = np.minimum(-0.02 + approach * (time - 1e-3), 0.04)
    difference = np.where((time >= close) & ((time < opened) if opened is not None else True), 0.0,
                          difference)
    return rail + difference, np.full_like(time, rail), gate_wave(time, [(close, opened)], rail)


class ZeroClosure(unittest.TestCase):
    RAIL = 1.4
    ZERO = 1.2e-3

    def setUp(self):
        self.time = uneven_time(0.9e-3, 1.4e-3, 20000)

    def figures(self, close, opened, approach=250.0, zero=ZERO):
        vin, vout, gate = zero_closure_wave(self.time, zero, close, opened, approach, self.RAIL)
        return fit.zero_closure_figures(self.time, gate, vin - vout, self.RAIL / 2, zero)

    def test_on_time_and_approach(self):
        # closes 0.3 us after the zero and opens 17 us after that; the input rose at 0.25 mV/us
        on_time, approach = self.figures(self.ZERO + 0.3e-6, self.ZERO + 17.3e-6)
        self.assertAlmostEqual(on_time, 17e-6, delta=0.05e-6)
        self.assertAlmostEqual(approach, 250.0, delta=2.0)
        # 3 us and 90 us timers read as such
        self.assertAlmostEqual(self.figures(self.ZERO, self.ZERO + 3e-6)[0], 3e-6, delta=0.05e-6)
        self.assertAlmostEqual(self.figures(self.ZERO, self.ZERO + 90e-6)[0], 90e-6, delta=0.05e-6)

    def test_closure_away_from_the_zero(self):
        with self.assertRaises(FitError):
            self.figures(self.ZERO + 3e-6, self.ZERO + 20e-6)
        with self.assertRaises(FitError):
            self.figures(self.ZERO - 3e-6, self.ZERO + 20e-6)

    def test_still_closed_or_never_closed(self):
        with self.assertRaises(FitError):
            self.figures(self.ZERO, None)
        gate = np.full_like(self.time, self.RAIL)
        with self.assertRaises(FitError):
            fit.zero_closure_figures(self.time, gate, 0 * self.time, self.RAIL / 2, self.ZERO)

    def test_falling_input(self):
        with self.assertRaises(FitError):
            self.figures(self.ZERO, self.ZERO + 20e-6, approach=-250.0)

    def test_electrode_amplitude(self):
        # the closure-time bench's drive at 1.2 V: pi/4 (1.2/47k + 4 615 20n 1.2 + 2 1.2/1M)
        self.assertAlmostEqual(fit.electrode_amplitude(1.2), 68.3076e-6, delta=0.001e-6)
        self.assertAlmostEqual(fit.electrode_amplitude(2.4) / fit.electrode_amplitude(1.2), 2.0, places=12)

    def zero_tables(self, name, parameters):
        rail = parameters["rail"]
        vin, vout, gate = zero_closure_wave(self.time, self.ZERO, self.ZERO, self.ZERO + 17e-6, 300.0, rail)
        return {"closure_zero.data": write_table(["time", "v(in)", "v(out)", "v(xchannel.gate)"],
                                                 [self.time, vin, vout, gate])}

    def test_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            runner = StubRunner(folder, self.zero_tables, lambda name, parameters: f"zero_s = {self.ZERO!r}\n")
            on_time, approach = fit.zero_closure(runner, "L", 1.4)
        self.assertAlmostEqual(on_time, 17e-6, delta=0.05e-6)
        self.assertAlmostEqual(approach, 300.0, delta=2.0)
        name, body, parameters, control = runner.calls[0]
        self.assertEqual((body, parameters["range_gain"], parameters["rail"]), ("closure_zero.cir", 0, 1.4))
        self.assertAlmostEqual(parameters["slope"], fit.electrode_amplitude(1.4) * 2 * math.pi * 615.0)
        self.assertAlmostEqual(control["half"], 0.7)

    def test_bench_without_its_zero_or_table(self):
        listing = lambda name, parameters: "zero_s = 1.2e-3\n"  # noqa: E731
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FitError):
                fit.zero_closure(StubRunner(folder, self.zero_tables), "L", 1.4)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FitError):
                fit.zero_closure(StubRunner(folder, lambda name, parameters: {}, listing), "L", 1.4)
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "closure_zero.data").write_text(" time v(in) v(out) v(xchannel.gate)\n 1 2 3 4\n 2 3\n")
            with self.assertRaises(FitError):
                fit.zero_closure(StubRunner(folder, lambda name, parameters: {}, listing), "L", 1.4)

    def test_on_time_table(self):
        # closures of 25 us at the operating slope, 17 us at the current's zero: the high
        # side's table holds the zero's at the slow slope, the low side's only the operating one
        edges = [(1.010e-3, 1.030e-3), (1.040e-3, 1.065e-3), (1.075e-3, 1.105e-3)]

        def tables(name, parameters):
            if name.startswith("zero"):
                return self.zero_tables(name, parameters)
            rail = parameters["rail"]
            gate = gate_wave(self.time, edges, rail)
            if parameters["high"] == 0:
                gate = rail - gate
            if name.startswith("closure"):
                return {"closure.data": write_table(["time", "v(xchannel.gate)", "v(xchannel.gate_ls)"],
                                                    [self.time, gate, gate])}
            meters = [np.full_like(self.time, 5e-9)] * 4
            return {"charge.data": write_table(["time", "v(gate)", "v(gate_ls)", "i(vmeter_hscomp)",
                                                "i(vmeter_hsbuf)", "i(vmeter_lscomp)", "i(vmeter_lsbuf)"],
                                               [self.time, gate, gate] + meters)}

        with tempfile.TemporaryDirectory() as folder:
            runner = StubRunner(folder, tables, lambda name, parameters: f"zero_s = {self.ZERO!r}\n")
            (slopes, times), _, _ = fit.closure(runner, "L", "high", 1.4)
            self.assertAlmostEqual(slopes[0], 300.0, delta=2.0)
            self.assertEqual(slopes[1], fit.OPERATING_SLOPE["L"])
            self.assertAlmostEqual(times[0], 17e-6, delta=0.05e-6)
            self.assertAlmostEqual(times[1], 25e-6, delta=0.05e-6)
            (slopes, times), _, _ = fit.closure(runner, "H", "low", 2.5)
            self.assertEqual(slopes, (fit.OPERATING_SLOPE["H"],))
            self.assertAlmostEqual(times[0], 25e-6, delta=0.05e-6)


class Noise(unittest.TestCase):
    def setUp(self):
        # 20 points a decade from 0.1 Hz to 100 MHz, as the bench sweeps
        self.frequency = 10 ** np.linspace(-1, 8, 181)

    def test_flat_spectrum(self):
        low, high = self.frequency[0], self.frequency[-1]
        gain = 250.0
        output = np.full_like(self.frequency, 1e-16)
        sigma, rate, measured_gain = fit.noise_figures(self.frequency, output, output / gain ** 2)
        self.assertAlmostEqual(measured_gain, gain)
        self.assertAlmostEqual(sigma, math.sqrt(1e-16 * (high - low)) / gain, delta=0.01 * sigma)
        expected = math.sqrt((high ** 3 - low ** 3) / (3 * (high - low)))
        self.assertAlmostEqual(rate, expected, delta=0.01 * expected)

    def test_single_pole(self):
        corner, density = 1e3, 1e-12
        low, high = self.frequency[0], self.frequency[-1]
        output = density / (1 + (self.frequency / corner) ** 2)
        sigma, rate, _ = fit.noise_figures(self.frequency, output, output / 100.0)
        power = density * corner * (math.atan(high / corner) - math.atan(low / corner))
        moment = density * corner ** 2 * ((high - low) - corner * (math.atan(high / corner)
                                                                    - math.atan(low / corner)))
        self.assertAlmostEqual(sigma, math.sqrt(power) / 10.0, delta=0.01 * sigma)
        self.assertAlmostEqual(rate, math.sqrt(moment / power), delta=0.01 * rate)

    def test_negative_switch_taken_out(self):
        clean = 1e-12 / (1 + (self.frequency / 1e3) ** 2)
        switch = -0.05 * clean
        reference = fit.noise_figures(self.frequency, clean, clean / 100.0)
        output = clean + switch
        with_switch = fit.noise_figures(self.frequency, output, output / 100.0, [switch])
        self.assertAlmostEqual(with_switch[0], reference[0], delta=1e-6 * reference[0])
        self.assertAlmostEqual(with_switch[1], reference[1], delta=1e-6 * reference[1])
        # left in, the switch takes 5% off the power
        left_in = fit.noise_figures(self.frequency, output, output / 100.0)
        self.assertAlmostEqual(left_in[0], reference[0] * math.sqrt(0.95), delta=1e-6 * reference[0])

    def test_bad_spectra(self):
        output = np.full_like(self.frequency, 1e-16)
        with self.assertRaises(FitError):
            fit.noise_figures(self.frequency, output, 0 * output)
        with self.assertRaises(FitError):
            fit.noise_figures(self.frequency, output, output, [2 * output])
        with self.assertRaises(FitError):
            fit.noise_figures(self.frequency[::-1], output, output)

    def test_contributions(self):
        text = (CASES / "fit_noise.log").read_text()
        high = fit.noise_contributions(text, "== high")
        self.assertEqual(high["onoise_total"], 2.0e-5)
        self.assertNotIn("inoise_total", high)
        self.assertIn("onoise_total_rstandin", high)
        low = fit.noise_contributions(text, "== low")
        self.assertEqual(low["onoise_total"], 1.8e-5)
        self.assertNotIn("onoise_total.m.xhscomp.xsense.msky130_fd_pr__pfet_g5v0d10v5", low)
        with self.assertRaises(FitError):
            fit.noise_contributions(text, "== middle")

    def test_contribution_checks(self):
        text = (CASES / "fit_noise.log").read_text()
        # the switch's negative noise is allowed, a negative part of a device is not counted
        fit.check_contributions(fit.noise_contributions(text, "== high"), "high")
        # a negative device of 3e-6 against 1.8e-5, and a stand-in with no noise
        with self.assertRaises(FitError):
            fit.check_contributions(fit.noise_contributions(text, "== low"), "low")
        totals = fit.noise_contributions(text, "== high")
        totals["onoise_total.m.xhscomp.xsense.msky130_fd_pr__pfet_g5v0d10v5"] = -1e-6
        with self.assertRaises(FitError):
            fit.check_contributions(totals, "high")
        totals = fit.noise_contributions(text, "== high")
        del totals["onoise_total_r.xbias.xresistor.x0.rend2"]
        with self.assertRaises(FitError):
            fit.check_contributions(totals, "high")


class SwitchTables(unittest.TestCase):
    def sweep(self, current):
        """Rows of the nested sweep: drop on a 10 mV grid inside, drive in 0.1 V steps outside."""
        drive, drop = np.meshgrid(0.1 * np.arange(56), 0.01 * np.arange(551), indexing="ij")
        drive, drop = drive.ravel(), drop.ravel()
        return drive, drop, current(drive, drop)

    def test_picks_drive_and_drop(self):
        drive, drop, current = self.sweep(lambda d, p: 1e-3 * d * d * p + 1e-6 * p)
        table = fit.switch_table(drive, drop, current, fit.DRIVES, fit.POWER_DROPS, "power")
        self.assertEqual(len(table.current), len(fit.DRIVES))
        # at 4 V and 0.1 V: 1.6 mA; swapped axes would read 0.1 and 4 V instead
        self.assertAlmostEqual(table.current[fit.DRIVES.index(4.0)][fit.POWER_DROPS.index(0.1)],
                               1.6001e-3, delta=1e-9)
        self.assertAlmostEqual(table.current[fit.DRIVES.index(1.5)][fit.POWER_DROPS.index(5.5)],
                               12.3805e-3, delta=1e-9)
        self.assertAlmostEqual(fit.on_resistance(table, 4.0), 0.01 / (1.6e-4 + 1e-8), delta=1e-6)

    def test_rounding_below_zero_and_wrong_way(self):
        drive, drop, current = self.sweep(lambda d, p: 1e-3 * d * p - 1e-15)
        table = fit.switch_table(drive, drop, current, fit.DRIVES, fit.LOW_DROPS, "low")
        self.assertEqual(table.current[0][0], 0.0)
        drive, drop, current = self.sweep(lambda d, p: -1e-3 * d * p)
        with self.assertRaises(FitError):
            fit.switch_table(drive, drop, current, fit.DRIVES, fit.LOW_DROPS, "low")

    def test_missing_point(self):
        drive, drop, current = self.sweep(lambda d, p: d + p)
        keep = np.abs(drop - 0.05) > 1e-6
        with self.assertRaises(FitError):
            fit.switch_table(drive[keep], drop[keep], current[keep], fit.DRIVES, fit.POWER_DROPS, "power")

    def test_diode_table(self):
        voltage = -0.01 * np.arange(151)
        current = 1e-12 * (np.exp(-voltage / 0.05) - 1)
        table = fit.diode_table(voltage, current, fit.DIODE_VOLTAGES, "diode")
        self.assertEqual(table.voltage[0], -1.5)
        self.assertAlmostEqual(table.current[table.voltage.index(-0.5)], 1e-12 * (math.exp(10) - 1))
        with self.assertRaises(FitError):
            fit.diode_table(voltage[::2], current[::2], fit.DIODE_VOLTAGES, "diode")


class StubRunner:
    """Stands in for ngspice: each run finds the tables, and the listing, that a test wrote for it."""

    def __init__(self, folder, tables, listing=lambda name, parameters: ""):
        self.folder = Path(folder)
        self.tables = tables
        self.listing = listing
        self.calls = []

    def run(self, name, body, needed, parameters, control=None):
        self.calls.append((name, body, parameters, control))
        for file_name, (names, rows) in self.tables(name, parameters).items():
            lines = [" ".join(names)] + [" ".join(f"{v:.12e}" for v in row) for row in rows]
            (self.folder / file_name).write_text("\n".join(lines) + "\n")
        return self.folder, self.listing(name, parameters)


def write_table(names, columns):
    return names, np.column_stack(columns)


class BenchReductions(unittest.TestCase):
    def test_switch_signs(self):
        # power PMOS: 1/20 Ohm at any drive, from in to out, read positive by its meter;
        # low NMOS: 1/30 Ohm, from gnd into in, which its meter reads negative
        def tables(name, parameters):
            drive, drop = np.meshgrid(0.1 * np.arange(56), 0.01 * np.arange(551), indexing="ij")
            drive, drop = drive.ravel(), drop.ravel()
            low_drive, low_drop = np.meshgrid(0.1 * np.arange(56), 0.01 * np.arange(151), indexing="ij")
            low_drive, low_drop = low_drive.ravel(), low_drop.ravel()
            diode = -0.01 * np.arange(151)
            return {"power.data": write_table(["v-sweep", "v(in_p)", "v(out_p)", "i(vmeter_p)"],
                                              [drop, drive, drive - drop, drop / 20.0]),
                    "low.data": write_table(["v-sweep", "v(in_n)", "v(gate_n)", "i(vmeter_n)"],
                                            [low_drop, -low_drop, low_drive - low_drop, -low_drop / 30.0]),
                    "diode.data": write_table(["v-sweep", "v(in_d)", "i(vmeter_d)"],
                                              [diode, diode, diode * 1e-3])}
        with tempfile.TemporaryDirectory() as folder:
            power, low, diode = fit.switches(StubRunner(folder, tables))
        self.assertAlmostEqual(fit.on_resistance(power, 4.0), 20.0, places=6)
        self.assertAlmostEqual(fit.on_resistance(low, 4.0), 30.0, places=6)
        self.assertAlmostEqual(low.current[fit.DRIVES.index(1.5)][fit.LOW_DROPS.index(0.5)], 0.5 / 30)
        self.assertAlmostEqual(diode.current[diode.voltage.index(-1.5)], 1.5e-3)

    def test_ramp_point_reads_the_source_side(self):
        # in falls to out as the switch closes; the ramp's source side is 26 mV over out then
        def tables(name, parameters):
            time = uneven_time(1e-3, 1.45e-3, 300)
            rail = parameters["rail"]
            ramp = rail - 0.06 + 200.0 * (time - 1e-3)
            gate = np.interp(time, [1e-3, 1.3e-3, 1.56e-3], [rail, rail, 0.0])
            return {"ramp.data": write_table(["time", "v(ramp)", "v(out)", "v(xchannel.gate)",
                                              "v(xchannel.gate_ls)"],
                                             [time, ramp, 0 * time + rail, gate, 0 * time])}
        with tempfile.TemporaryDirectory() as folder:
            runner = StubRunner(folder, tables)
            value = fit.ramp_point(runner, "H", "high", 5.0, 200.0)
        self.assertAlmostEqual(value, 0.026, delta=2e-5)
        parameters = runner.calls[0][2]
        self.assertEqual((parameters["ramp_from"], parameters["high"], parameters["range_gain"]), (4.94, 1, 1))


class Control(unittest.TestCase):
    def test_start_rail(self):
        rail = np.linspace(0.0, 2.0, 401)
        current = 5e-9 / (1 + np.exp(-(rail - 0.78) / 0.03))
        self.assertAlmostEqual(fit.start_rail(rail, current, 5e-9), 0.78, delta=1e-3)
        # a linear current reaches half of 2 nA at 1.0 V, and a quarter at 0.5 V
        self.assertAlmostEqual(fit.start_rail(rail, 1e-9 * rail, 2e-9), 1.0, places=9)
        self.assertAlmostEqual(fit.start_rail(rail, 1e-9 * rail, 1e-9), 0.5, places=9)
        with self.assertRaises(FitError):
            fit.start_rail(rail, current, 20e-9)

    def test_settled_mean(self):
        time = uneven_time(0.0, 8e-3, 300)
        current = np.full_like(time, 50e-9)
        self.assertAlmostEqual(fit.settled_mean(time, current, (5e-3, 8e-3), "idle"), 50e-9)
        drifting = 50e-9 * (1 + 10 * (time - 5e-3))
        with self.assertRaises(FitError):
            fit.settled_mean(time, drifting, (5e-3, 8e-3), "idle")

    def test_plausible(self):
        self.assertEqual(fit.plausible(2.0, 1, 3, "x"), 2.0)
        for value in (0.5, 4.0, math.nan):
            with self.assertRaises(FitError):
                fit.plausible(value, 1, 3, "x")


class Netlist(unittest.TestCase):
    def test_extracted_or_leaves(self):
        self.assertTrue(fit.extracted(CASES / "fit_channel_flat.spice"))
        self.assertFalse(fit.extracted(CASES / "fit_channel_leaves.spice"))

    def test_subcircuits(self):
        self.assertEqual(ngspice.netlist_subcircuits(CASES / "fit_channel_leaves.spice"),
                         {"klara_channel", "klara_pswitch"})


if __name__ == "__main__":
    unittest.main()
