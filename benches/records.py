#!/usr/bin/env python3
"""KLARA model records outside CI: fits the model at the corner, then runs one record on it."""

import argparse
import csv
import math
import sys
import time
from pathlib import Path

import numpy as np

import measure
import rectifier
from rectifier import log, print_figure

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import operating, records  # noqa: E402
from model.fit import fit_corner  # noqa: E402
from model.parameters import FitError  # noqa: E402
from model.system import Rectifier  # noqa: E402

RATING = 5.5
LOADS = (10e3, 20e3, 47e3, 100e3, 200e3, 470e3, 1e6, 2e6, 4.7e6, 10e6)
DRIVES = (("L", 1.5), ("H", 4.0), ("H", 5.0))
IMBALANCES = (0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3)
PEAKS = {"H": [2.5 + 0.25 * n for n in range(11)], "L": [1.0 + 0.1 * n for n in range(16)]}
VIBRATION_SECONDS = 5.0
VIBRATION_SEED = 1
VIBRATION_BLOCK = 31          # cycles in each row of the vibration table, about 50 ms
SPEED_CYCLES = 20


def write_table(setup, name, header, rows):
    path = setup.directory / f"{name}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])
    log(f"wrote {path}")


def load_sweep(setup, parameters):
    rows = []
    for strap, peak in DRIVES:
        ip, at_47k = operating.drive_for_peak(Rectifier(parameters, strap), peak)
        points = records.load_sweep(parameters, strap, ip, LOADS)
        for point in points:
            rows.append((strap, peak, ip * 1e6, point.resistance, point.output_v, point.eff_pct, point.peak_v))
        tag = f"{strap.lower()}_{int(round(peak * 10)):02d}"
        print_figure(f"{tag}_ip_ua", 1e6 * ip)
        print_figure(f"{tag}_unloaded_v", max(p.output_v for p in points))
        minimum = records.load_for_output(points, RATING)
        if minimum is None:
            log(f"drive for {peak} V at range {strap}: the output stays under {RATING} V at every load")
            print_figure(f"{tag}_reaches_rating", 0)
        else:
            print_figure(f"{tag}_reaches_rating", 1)
            print_figure(f"{tag}_load_for_rating_kohm", minimum / 1e3)
    write_table(setup, "load_sweep", ("range", "peak_at_47k_v", "ip_ua", "load_ohm", "output_v", "eff_pct", "peak_v"),
                rows)


def imbalance(setup, parameters):
    ip, at_peak = operating.drive_for_peak(Rectifier(parameters, "H"), 4.0)
    rows = []
    for fraction in IMBALANCES:
        for capacitance in (100e-9, 0.0):
            result = records.imbalance_point(parameters, "H", ip, fraction, capacitance, at_peak.output_v)
            rows.append((fraction * 100, capacitance * 1e9, result.output_v, result.ripple_pct, result.eff_pct))
            tag = f"{int(round(fraction * 100)):02d}_{'cap' if capacitance else 'bare'}"
            print_figure(f"ripple_{tag}_pct", result.ripple_pct)
            print_figure(f"eff_{tag}_pct", result.eff_pct)
    write_table(setup, "imbalance", ("imbalance_pct", "output_capacitor_nf", "output_v", "ripple_pct", "eff_pct"), rows)


def vibration(setup, parameters):
    ip, _ = operating.drive_for_peak(Rectifier(parameters, "H"), 4.0)
    cycles, drive = records.vibration_record(parameters, "H", ip, VIBRATION_SECONDS, VIBRATION_SEED)
    summary = records.vibration_summary(cycles)
    rows = []
    for start in range(0, len(summary), VIBRATION_BLOCK):
        block = summary[start:start + VIBRATION_BLOCK]
        end_time, _, load, drawn = block[-1]
        before = summary[start - 1] if start else (0.0, 0.0, 0.0, 0.0)
        mean = float(np.mean([row[1] for row in block]))
        window = (load - before[2]) / (drawn - before[3]) * 100 if drawn > before[3] else math.nan
        rows.append((end_time, mean, load * 1e6, drawn * 1e6, window))
    write_table(setup, "vibration", ("time_s", "output_v", "harvested_uj", "drawn_uj", "block_eff_pct"), rows)
    _, _, load, drawn = summary[-1]
    final = cycles[-1]
    stored = 0.5 * 100e-9 * final.output_end ** 2
    print_figure("drive_ip_ua", 1e6 * ip)
    print_figure("harvested_uj", 1e6 * load)
    print_figure("drawn_uj", 1e6 * drawn)
    print_figure("eff_pct", 100 * load / drawn)
    print_figure("final_output_v", final.output_end)
    print_figure("stored_uj", 1e6 * stored)
    print_figure("frequency_low_hz", float(np.min(drive.frequency)))
    print_figure("frequency_high_hz", float(np.max(drive.frequency)))
    print_figure("scale_low", float(np.min(drive.scale)))
    print_figure("scale_high", float(np.max(drive.scale)))


def peak_curve(setup, parameters):
    rows = []
    for strap, peaks in PEAKS.items():
        model = Rectifier(parameters, strap)
        for peak in peaks:
            try:
                ip, result = operating.drive_for_peak(model, peak)
            except (operating.OperatingError, ValueError) as error:
                log(f"range {strap} at {peak:.2f} V: {error}")
                rows.append((strap, peak, math.nan, math.nan, math.nan, math.nan))
                continue
            rows.append((strap, peak, ip * 1e6, result.output_v, result.eff_pct, result.reverse_pct))
    failed = sum(1 for row in rows if math.isnan(row[4]))
    print_figure("points", len(rows))
    print_figure("points_without_steady_state", failed)
    write_table(setup, "peak_curve", ("range", "peak_v", "ip_ua", "output_v", "eff_pct", "reverse_pct"), rows)


def model_speed(setup, parameters):
    model = Rectifier(parameters, "H")
    ip, result = operating.drive_for_peak(model, 4.0)
    started = time.process_time()
    model.run([records.Electrode(ip, phase) for phase in records.PHASES], result.output_v, SPEED_CYCLES)
    model_cycle = (time.process_time() - started) / SPEED_CYCLES
    cycles = 2
    rectifier.simulate(setup, "speed_transistors", ip, "H", result.output_v, cycles, measure.bench_vectors())
    transistor_cycle = setup.runs[-1][2] / cycles
    print_figure("model_cycle_ms", 1e3 * model_cycle)
    print_figure("transistor_cycle_s", transistor_cycle)
    print_figure("speed_ratio", transistor_cycle / model_cycle)


RECORDS = {"load_sweep": load_sweep, "imbalance": imbalance, "vibration": vibration,
           "peak_curve": peak_curve, "model_speed": model_speed}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=sorted(RECORDS))
    arguments = parser.parse_args()
    setup = rectifier.setup_from_environment()
    log(f"{arguments.record} at {setup.corner}: fitting the blocks")
    parameters = fit_corner(setup.header, setup.netlist, setup.directory, setup.corner)
    RECORDS[arguments.record](setup, parameters)
    return 0


if __name__ == "__main__":
    sys.exit(rectifier.main_guard(main, FitError, operating.OperatingError, ValueError))
