"""Block benches of the KLARA model at one corner, and the fit of its parameters from them."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from model import ngspice
from model.ngspice import figure, log, printed_figures, read_table
from model.electrode import FREQUENCY, RESISTANCE as ELECTRODE_RESISTANCE
from model.load import RESISTANCE as LOAD_RESISTANCE
from model.parameters import (ComparatorFit, ControlFit, DiodeTable, FitError, Parameters,
                              SwitchTable)

RANGES = ("H", "L")
SIDES = ("high", "low")
STRAP_GAIN = {"H": 1, "L": 0}

# comparator rails, ramp slopes and operating slopes
# Range L's lower rail is its operating output at a 1.5 V peak: near the 1.0 V floor the bias
# has not settled and the on-time is ten times longer, which no line through two rails follows.
RAILS = {"H": (2.5, 5.0), "L": (1.4, 2.5)}
SLOPES = (200.0, 4000.0, 11000.0)
OPERATING_SLOPE = {"H": 11000.0, "L": 4000.0}
ELECTRODE_CAPACITANCE = 20e-9
HALF_CYCLE = 0.5 / 615.0

# every transient bench starts its stimulus once the bias has started
START = 1e-3

# switch tables: drive in 0.1 V steps, drop on the sweep's 10 mV grid
DRIVES = tuple(round(0.1 * k, 1) for k in range(56))
POWER_DROPS = (0.0, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0, 5.5)
LOW_DROPS = (0.0, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 1.0)
DIODE_VOLTAGES = tuple(round(-0.05 * k, 2) for k in range(30, -1, -1))
GRID = 1e-6
# a switch current this far under zero at zero drop is the solver's rounding
ZERO_CURRENT = 1e-12

# ramps: from 60 mV short of the point to 1 V past it, a time step of 1 mV of ramp
RAMP_BEFORE = 0.06
RAMP_AFTER = 1.0
RAMP_STEP = 1e-3

# closures: the electrode starts 30 mV short of zero difference; the window is long
# enough for a closure that begins in its first 180 us to hold for half a cycle
CLOSURE_BEGIN = 0.03
CLOSURE_WINDOW = 1.0e-3
CLOSURE_TICK = 1e-6
IDLE_BEFORE_RELEASE = 100e-6

# a high-side closure begun at the current's zero: the input approaches at the current that
# the sine gives APPROACH before its zero, the current then reverses at the sine's slope for
# up to ZERO_WINDOW; the closure must begin within ZERO_SLACK of the zero, and the input's
# slope is read over APPROACH_READ before it
APPROACH = 20e-6
ZERO_WINDOW = 400e-6
ZERO_SLACK = 1e-6
ZERO_TICK = 0.1e-6
APPROACH_READ = (12e-6, 2e-6)

# noise: each range at its operating peak, from 0.1 Hz to 100 MHz
NOISE_RAIL = {"H": 4.0, "L": 1.5}
# the fully-on switches of the high-side front end, whose thermal noise the kit gives negative
NOISE_SWITCHES = ("xhscomp.xrange_sense", "xhscomp.xrange_replica", "xhscomp.xon_low_n")
NOISE_DEVICE = "onoise.m.{}.msky130_fd_pr__nfet_g5v0d10v5"
NOISE_PARTS = (".1overf", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb",
               ".rd", ".rg", ".rs", "_1overf", "_thermal")
POLY_RESISTOR = ("onoise_total_r.xbias.xresistor.x0.rend1", "onoise_total_r.xbias.xresistor.x0.rend2",
                 "onoise_total_rstandin")
NEGATIVE_NOISE_SHARE = 0.01

# control
# The idle current is 49 nA at 1.5 V and 548 nA at 5 V at tt, far from a line, so the two
# rails bracket the two rows' outputs and the model holds the current beyond them.
CONTROL_RAILS = (1.4, 4.0)
IDLE_WINDOW = (5e-3, 8e-3)
SETTLE_SHARE = 0.01
START_FULL_WINDOW = (28e-3, 30e-3)

CHANNEL = ("klara_channel", "klara_bias")
LEAVES = ("klara_bias", "klara_pswitch", "klara_wellsel", "klara_hscomp", "klara_hsbuf",
          "klara_gatehold", "klara_nswitch", "klara_lowhold", "klara_lscomp", "klara_lsbuf")


# reductions

def crossings(time, signal, level, after=-math.inf):
    """Every crossing of level after a time, as (time, 'rise' or 'fall'), interpolated."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(signal, dtype=float) - level
    edges = []
    for k in range(len(time) - 1):
        if time[k + 1] <= after:
            continue
        if (above[k] < 0 <= above[k + 1]) or (above[k] > 0 >= above[k + 1]):
            if above[k + 1] == above[k]:
                continue
            at = time[k] - above[k] * (time[k + 1] - time[k]) / (above[k + 1] - above[k])
            if at > after:
                edges.append((at, "rise" if above[k + 1] > above[k] else "fall"))
    return edges


def first_crossing(time, signal, level, direction, after=-math.inf):
    for at, edge in crossings(time, signal, level, after):
        if edge == direction:
            return at
    return None


def value_at(time, signal, at):
    if not time[0] <= at <= time[-1]:
        raise FitError(f"time {at:.6g} s lies outside the run")
    return float(np.interp(at, time, signal))


def point(time, gate, level, direction, reference, after):
    """The reference where the gate first crosses level in a direction after a time."""
    at = first_crossing(time, gate, level, direction, after)
    if at is None:
        raise FitError(f"the gate never {direction}s through {level:.4g} V")
    return value_at(time, reference, at)


def closures(time, gate, level, closing, after):
    """Each closure as (close, open), with open None for one still closed at the end."""
    opening = "rise" if closing == "fall" else "fall"
    result = []
    for at, edge in crossings(time, gate, level, after):
        if edge == closing and (not result or result[-1][1] is not None):
            result.append((at, None))
        elif edge == opening and result and result[-1][1] is None:
            result[-1] = (result[-1][0], at)
    return result


def integral(time, signal, start, end):
    """Integral of a signal over [start, end], both edges interpolated in."""
    # an edge may sit a rounding's width past the run's last point
    slack = 1e-9 * (time[-1] - time[0])
    if not (time[0] - slack <= start < end <= time[-1] + slack):
        raise FitError(f"window {start:.6g} to {end:.6g} s lies outside the run")
    start, end = max(start, time[0]), min(end, time[-1])
    inside = (time > start) & (time < end)
    cut_time = np.concatenate(([start], time[inside], [end]))
    cut = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(end, time, signal)]))
    return float(np.trapezoid(cut, cut_time))


def mean(time, signal, start, end):
    return integral(time, signal, start, end) / (end - start)


def closure_figures(time, gate, level, closing, after, end):
    """On-time and charge window of the second closure, or of a closure that holds.

    The second closure is taken since the first starts from the held initial state. A
    closure still on half a cycle after it began holds for as long as the current flows:
    its on-time is given as half a cycle, the longest a closure lasts in use, and its
    charge window as its span in the run. None when the run is too short for either.
    """
    found = closures(time, gate, level, closing, after)
    if len(found) >= 3 and found[1][1] is not None:
        return found[1][1] - found[1][0], (found[1][0], found[2][0]), False
    if found and found[-1][1] is None and end - found[-1][0] >= HALF_CYCLE:
        return HALF_CYCLE, (found[-1][0], end), True
    return None


def zero_closure_figures(time, gate, difference, level, zero):
    """On-time of the first closure after START and the input's slope before it.

    The closure must begin within ZERO_SLACK of the current's zero and open inside the run.
    The slope is that of in less out over APPROACH_READ before the closure, as the model
    reads it at its crossing.
    """
    found = closures(time, gate, level, "fall", START)
    if not found:
        raise FitError("the switch never closes")
    close, opened = found[0]
    if abs(close - zero) > ZERO_SLACK:
        raise FitError(f"the switch closes {1e6 * (close - zero):.2f} us from the current's zero")
    if opened is None:
        raise FitError(f"the switch is still closed {1e6 * (time[-1] - close):.1f} us after the zero")
    early, late = close - APPROACH_READ[0], close - APPROACH_READ[1]
    slope = (value_at(time, difference, late) - value_at(time, difference, early)) / (late - early)
    if not slope > 0:
        raise FitError(f"the input falls at {slope:.3g} V/s before the closure")
    return opened - close, slope


def electrode_amplitude(rail):
    """Electrode current whose charge balance holds the output at the rail."""
    return (math.pi / 4) * rail * (1.0 / LOAD_RESISTANCE + 4 * FREQUENCY * ELECTRODE_CAPACITANCE
                                   + 2.0 / ELECTRODE_RESISTANCE)


def extra_charge(time, current, window, idle, holds):
    """Charge over a closure period beyond the idle current; a hold's over half a cycle."""
    start, end = window
    charge = integral(time, current, start, end) - idle * (end - start)
    if holds:
        charge *= HALF_CYCLE / (end - start)
    return charge


def log_integral(frequency, density):
    """Integral over frequency on a logarithmic grid, trapezoidal in ln f."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError("the noise frequencies must be positive and rising")
    return float(np.trapezoid(np.asarray(density) * frequency, np.log(frequency)))


def noise_figures(frequency, output, input_referred, excluded=()):
    """Input-referred rms of the point and Rice's rate of upward crossings.

    output and input_referred are power densities (V^2/Hz) at the sense node and at the
    input; their ratio at the lowest frequency is the squared low-frequency gain. The
    excluded densities are taken out of the output first.
    """
    output = np.asarray(output, dtype=float)
    input_referred = np.asarray(input_referred, dtype=float)
    if not input_referred[0] > 0 or not output[0] > 0:
        raise FitError("the noise at the lowest frequency is not positive")
    gain = math.sqrt(output[0] / input_referred[0])
    density = output - sum((np.asarray(e, dtype=float) for e in excluded), np.zeros_like(output))
    if np.any(density < 0):
        raise FitError("the output noise density goes negative")
    power = log_integral(frequency, density)
    moment = log_integral(frequency, np.asarray(frequency) ** 2 * density)
    if not power > 0:
        raise FitError("the output noise is not positive")
    return math.sqrt(power) / gain, math.sqrt(moment / power), gain


def grid_index(values, wanted, name):
    hits = np.flatnonzero(np.abs(values - wanted) < GRID)
    if hits.size != 1:
        raise FitError(f"{name} {wanted:g} V is on the sweep {hits.size} times, not once")
    return int(hits[0])


def switch_table(drive, drop, current, drives, drops, name):
    """SwitchTable from the rows of a nested sweep, picked at each drive and drop."""
    rows = []
    for wanted_drive in drives:
        row = []
        for wanted_drop in drops:
            near = (np.abs(drive - wanted_drive) < GRID) & (np.abs(drop - wanted_drop) < GRID)
            hits = np.flatnonzero(near)
            if hits.size != 1:
                raise FitError(f"{name}: drive {wanted_drive:g} V, drop {wanted_drop:g} V is on "
                               f"the sweep {hits.size} times, not once")
            value = float(current[hits[0]])
            if value < 0:
                if value < -ZERO_CURRENT:
                    raise FitError(f"{name}: {value:.3g} A at drive {wanted_drive:g} V, "
                                   f"drop {wanted_drop:g} V flows the wrong way")
                value = 0.0
            row.append(value)
        rows.append(row)
    return SwitchTable.from_dict({"drive": list(drives), "drop": list(drops), "current": rows}, name)


def diode_table(voltage, current, voltages, name):
    picked = []
    for wanted in voltages:
        value = float(current[grid_index(voltage, wanted, f"{name} voltage")])
        if value < 0:
            if value < -ZERO_CURRENT:
                raise FitError(f"{name}: {value:.3g} A at {wanted:g} V flows the wrong way")
            value = 0.0
        picked.append(value)
    return DiodeTable.from_dict({"voltage": list(voltages), "current": picked}, name)


def start_rail(rail, current, full):
    """The rail at which a current first reaches half its full value, interpolated."""
    rail, current = np.asarray(rail, dtype=float), np.asarray(current, dtype=float)
    above = np.flatnonzero(current >= 0.5 * full)
    if above.size == 0:
        raise FitError("the bias current never reaches half its value at 4 V")
    k = int(above[0])
    if k == 0:
        raise FitError("the bias current is over half its value from the first point")
    share = (0.5 * full - current[k - 1]) / (current[k] - current[k - 1])
    return float(rail[k - 1] + share * (rail[k] - rail[k - 1]))


def settled_mean(time, current, window, name):
    """Mean over a window whose two halves agree within SETTLE_SHARE."""
    start, end = window
    middle = 0.5 * (start + end)
    first, second = mean(time, current, start, middle), mean(time, current, middle, end)
    if abs(first - second) > SETTLE_SHARE * max(abs(first), abs(second)):
        raise FitError(f"{name} has not settled: {first:.4g} then {second:.4g} A")
    return mean(time, current, start, end)


def plausible(value, low, high, name):
    if not (math.isfinite(value) and low <= value <= high):
        raise FitError(f"{name} = {value:.4g} lies outside {low:g} to {high:g}")
    return value


# benches

def switches(runner):
    """DC sweeps of the power PMOS, the low-side NMOS on and the low-side NMOS off."""
    folder, _ = runner.run("switches", "switches.cir",
                           ("klara_pswitch", "klara_wellsel", "klara_nswitch"), {})
    power = read_table(folder / "power.data", ["v(in_p)", "v(out_p)", "i(vmeter_p)"], increasing=False)
    power_switch = switch_table(power["v(in_p)"], power["v(in_p)"] - power["v(out_p)"],
                                power["i(vmeter_p)"], DRIVES, POWER_DROPS, "power_switch")
    # the switch current leaves the meter's in side, so the meter reads it negative
    low = read_table(folder / "low.data", ["v(in_n)", "v(gate_n)", "i(vmeter_n)"], increasing=False)
    low_switch = switch_table(low["v(gate_n)"] - low["v(in_n)"], -low["v(in_n)"],
                              -low["i(vmeter_n)"], DRIVES, LOW_DROPS, "low_switch")
    diode = read_table(folder / "diode.data", ["v(in_d)", "i(vmeter_d)"], increasing=False)
    low_diode = diode_table(diode["v(in_d)"], -diode["i(vmeter_d)"], DIODE_VOLTAGES, "low_diode")
    for table, name in ((power_switch, "power_switch"), (low_switch, "low_switch")):
        plausible(on_resistance(table, 4.0), 3, 300, f"{name} on-resistance at 4 V")
    return power_switch, low_switch, low_diode


def on_resistance(table, drive):
    """Drop over current at the first drop above zero."""
    row = table.current[DRIVES.index(drive)]
    if not row[1] > 0:
        raise FitError(f"no current at {drive} V drive")
    return table.drop[1] / row[1]


def ramp_point(runner, strap, side, rail, slope):
    """The closing point of one side on the extracted channel for one ramp."""
    high = side == "high"
    first = rail - RAMP_BEFORE if high else RAMP_BEFORE
    last = rail + RAMP_AFTER if high else -RAMP_AFTER
    name = f"ramp_{side}_{strap}_{rail:g}_{slope:g}".replace(".", "v")
    folder, _ = runner.run(name, "ramp.cir", CHANNEL,
                           {"rail": rail, "range_gain": STRAP_GAIN[strap], "ramp_from": first,
                            "ramp_to": last, "slope": slope, "start": START, "tick": RAMP_STEP / slope,
                            "high": 1 if high else 0},
                           {"half": rail / 2})
    waves = read_table(folder / "ramp.data", ["v(ramp)", "v(out)", "v(xchannel.gate)",
                                              "v(xchannel.gate_ls)"])
    time = waves["time"]
    try:
        if high:
            value = point(time, waves["v(xchannel.gate)"], rail / 2, "fall",
                          waves["v(ramp)"] - waves["v(out)"], START)
        else:
            value = point(time, waves["v(xchannel.gate_ls)"], rail / 2, "rise", waves["v(ramp)"], START)
    except FitError as error:
        raise FitError(f"{name}: {error}") from None
    return plausible(value, -0.8, 0.8, name)


def ramps(runner):
    """on_dynamic[rail][slope] of each comparator, on the extracted channel."""
    result = {}
    for strap in RANGES:
        for side in SIDES:
            result[side, strap] = tuple(tuple(ramp_point(runner, strap, side, rail, slope)
                                              for slope in SLOPES) for rail in RAILS[strap])
    return result


def off_points(runner):
    """Switch-off points at 0.2 mV/us on the leaves, and their switch-on points for the log."""
    result = {}
    for strap in RANGES:
        for rail in RAILS[strap]:
            name = f"off_{strap}_{rail:g}".replace(".", "v")
            folder, _ = runner.run(name, "off_points.cir", LEAVES,
                                   {"rail": rail, "range_gain": STRAP_GAIN[strap]})
            waves = read_table(folder / "off_points.data", ["v(in)", "v(out)", "v(gate)", "v(gate_ls)"])
            time, level = waves["time"], rail / 2
            difference = waves["v(in)"] - waves["v(out)"]
            high_on = first_crossing(time, waves["v(gate)"], level, "fall", START)
            low_on = first_crossing(time, waves["v(gate_ls)"], level, "rise", 2.6e-3)
            if high_on is None or low_on is None:
                raise FitError(f"{name}: a switch never closes")
            try:
                high_off = point(time, waves["v(gate)"], level, "rise", difference, high_on)
                low_off = point(time, waves["v(gate_ls)"], level, "fall", waves["v(in)"], low_on)
            except FitError as error:
                raise FitError(f"{name}: {error}") from None
            result["high", strap, rail] = plausible(high_off, -0.2, 0.2, f"{name} high side")
            result["low", strap, rail] = plausible(low_off, -0.2, 0.2, f"{name} low side")
            log(f"{name}: leaves switch on at {1e3 * value_at(time, difference, high_on):.2f} mV "
                f"(high), {1e3 * value_at(time, waves['v(in)'], low_on):.2f} mV (low), off at "
                f"{1e3 * high_off:.2f} and {1e3 * low_off:.2f} mV")
    return result


def closure_run(runner, body, strap, side, rail, columns):
    """One closure transient, stopped at its third closure or at the end of the window."""
    high = side == "high"
    stop = START + CLOSURE_WINDOW
    name = f"{body.split('.')[0]}_{side}_{strap}_{rail:g}".replace(".", "v")
    needed = CHANNEL if body == "closure.cir" else LEAVES
    folder, _ = runner.run(name, body, needed,
                           {"rail": rail, "range_gain": STRAP_GAIN[strap],
                            "current": ELECTRODE_CAPACITANCE * OPERATING_SLOPE[strap] * (1 if high else -1),
                            "begin": rail - CLOSURE_BEGIN if high else CLOSURE_BEGIN,
                            "start": START, "stop": stop, "tick": CLOSURE_TICK, "high": 1 if high else 0},
                           {"half": rail / 2, "stop_time": stop - 1e-9})
    data = "closure.data" if body == "closure.cir" else "charge.data"
    waves = read_table(folder / data, columns)
    gate = waves[columns[0]]
    figures = closure_figures(waves["time"], gate, rail / 2, "fall" if high else "rise", START,
                              waves["time"][-1])
    if figures is None:
        raise FitError(f"{name}: fewer than three closures, and none that holds")
    if figures[2]:
        log(f"{name}: the switch holds for as long as the current flows")
    return name, waves, figures


def zero_closure(runner, strap, rail):
    """On-time of a high-side closure begun at the current's zero, on the extracted channel.

    The first run finds where the switch closes, the second puts the zero there (as the
    closure-time bench does), and stops once the gate has opened.
    """
    name = f"zero_{strap}_{rail:g}".replace(".", "v")
    slope = electrode_amplitude(rail) * 2 * math.pi * FREQUENCY
    folder, text = runner.run(name, "closure_zero.cir", CHANNEL,
                              {"rail": rail, "range_gain": STRAP_GAIN[strap], "slope": slope,
                               "lead": APPROACH, "start": START, "window": ZERO_WINDOW,
                               "slack": ZERO_SLACK, "tick": ZERO_TICK},
                              {"half": rail / 2})
    zero = figure(printed_figures(text), "zero_s", name)
    waves = read_table(folder / "closure_zero.data", ["v(in)", "v(out)", "v(xchannel.gate)"])
    try:
        on_time, approach = zero_closure_figures(waves["time"], waves["v(xchannel.gate)"],
                                                 waves["v(in)"] - waves["v(out)"], rail / 2, zero)
    except FitError as error:
        raise FitError(f"{name}: {error}") from None
    plausible(on_time, 0.1e-6, HALF_CYCLE, f"{name} on-time")
    plausible(approach, 1.0, OPERATING_SLOPE[strap], f"{name} approach slope")
    log(f"{name}: on-time {1e6 * on_time:.2f} us from the current's zero, approach "
        f"{1e-3 * approach:.3f} mV/us")
    return on_time, approach


def closure(runner, strap, side, rail):
    """On-times on the extracted channel, and charges per closure on the leaves.

    The on-times come as (slopes, times): the high side's at the current's zero and at the
    operating slope, the low side's at the operating slope.
    """
    high = side == "high"
    gate = "v(xchannel.gate)" if high else "v(xchannel.gate_ls)"
    name, _, (on_time, _, _) = closure_run(runner, "closure.cir", strap, side, rail, [gate])
    plausible(on_time, 0.1e-6, HALF_CYCLE, f"{name} on-time")
    timing = ((OPERATING_SLOPE[strap],), (on_time,))
    if high:
        zero_time, approach = zero_closure(runner, strap, rail)
        timing = ((approach, OPERATING_SLOPE[strap]), (zero_time, on_time))

    gate = "v(gate)" if high else "v(gate_ls)"
    meters = ("i(vmeter_hscomp)", "i(vmeter_hsbuf)") if high else ("i(vmeter_lscomp)", "i(vmeter_lsbuf)")
    name, waves, (_, period, holds) = closure_run(runner, "charge.cir", strap, side, rail,
                                                  [gate] + list(meters))
    time = waves["time"]
    charges = []
    for meter in meters:
        idle = mean(time, waves[meter], START - IDLE_BEFORE_RELEASE, START)
        charges.append(plausible(extra_charge(time, waves[meter], period, idle, holds), 0, 1e-9,
                                 f"{name} {meter} charge"))
    log(f"{name}: on-time {1e6 * on_time:.2f} us, charge {1e12 * charges[0]:.3f} pC "
        f"(comparator), {1e12 * charges[1]:.3f} pC (buffer)")
    return timing, charges[0], charges[1]


def closures_all(runner):
    result = {}
    for strap in RANGES:
        for side in SIDES:
            result[side, strap] = [closure(runner, strap, side, rail) for rail in RAILS[strap]]
    return result


def noise_contributions(text, marker):
    """The integrated contributions that a 'print all' after the marker line printed."""
    if marker not in text:
        raise FitError(f"the noise run printed no {marker!r}")
    section = text.split(marker, 1)[1]
    return {name: value for name, value in printed_figures(section.split("== ", 1)[0]).items()
            if name.startswith("onoise_total")}


def check_contributions(totals, name):
    """Negative device noise, switches aside, under a share of the total; poly resistor noisy."""
    total = figure(totals, "onoise_total", name)
    devices = {key: value for key, value in totals.items()
               if key != "onoise_total" and not key.endswith(NOISE_PARTS)}
    negative = sum(value for key, value in devices.items()
                   if value < 0 and not any(f".{switch}." in key for switch in NOISE_SWITCHES))
    if -negative > NEGATIVE_NOISE_SHARE * total:
        raise FitError(f"{name}: negative noise of {negative:.3g} V^2 against {total:.3g} V^2")
    for resistor in POLY_RESISTOR:
        if not figure(totals, resistor, name) > 0:
            raise FitError(f"{name}: the bias's poly resistor makes no noise ({resistor})")


def noise(runner):
    """Estimated noise of the point of each front end, at its static point."""
    result = {}
    for strap in RANGES:
        rail = NOISE_RAIL[strap]
        name = f"noise_{strap}"
        folder, text = runner.run(name, "noise.cir", ("klara_bias", "klara_hscomp", "klara_lscomp"),
                                  {"rail": rail, "range_gain": STRAP_GAIN[strap]},
                                  {"half": rail / 2, "high_from": rail - 0.1, "high_to": rail + 0.1})
        figures = printed_figures(text)
        plausible(figure(figures, "body_ohm", name), 1e6, 1e9, f"{name} poly resistor body")
        switches_out = [NOISE_DEVICE.format(switch) for switch in NOISE_SWITCHES]
        for side in SIDES:
            printed = folder / f"noise_{side}.txt"
            if not printed.is_file():
                raise FitError(f"{name} wrote no {printed.name}")
            totals = noise_contributions(printed.read_text(errors="replace"), f"== {side}")
            check_contributions(totals, f"{name} {side}")
            spectra = read_table(folder / f"noise_{side}.data",
                                 ["onoise_spectrum", "inoise_spectrum"] + switches_out)
            sigma, rate, gain = noise_figures(spectra["frequency"], spectra["onoise_spectrum"],
                                              spectra["inoise_spectrum"],
                                              [spectra[column] for column in switches_out])
            plausible(gain, 3, 1e6, f"{name} {side} low-frequency gain")
            result[side, strap] = (plausible(sigma, 1e-7, 0.05, f"{name} {side} sigma"),
                                   plausible(rate, 1, 1e10, f"{name} {side} rate"))
            log(f"{name} {side}: static point {figure(figures, f'point_{side}', name):.6g} V, "
                f"gain {gain:.4g}, sigma {1e3 * sigma:.4g} mV, rate {rate:.4g} /s (estimate)")
    return result


def control(runner):
    """Idle current of the whole IP at two rails, and the rail at which the bias starts."""
    folder, _ = runner.run("idle", "idle.cir", ("klara",) + CHANNEL,
                           {"rail_low": CONTROL_RAILS[0], "rail_high": CONTROL_RAILS[1]})
    names = {(strap, rail): f"i(vsupply_{strap.lower()}_{'low' if k == 0 else 'high'})"
             for strap in RANGES for k, rail in enumerate(CONTROL_RAILS)}
    waves = read_table(folder / "idle.data", list(names.values()))
    # a source delivering current reads negative
    idle = {key: plausible(-settled_mean(waves["time"], waves[column], IDLE_WINDOW, column),
                           1e-9, 10e-6, f"idle {column}")
            for key, column in names.items()}

    folder, _ = runner.run("start", "start.cir", ("klara_bias",), {})
    waves = read_table(folder / "start.data", ["v(vctl)", "i(vsink)", "i(vsource)"])
    time = waves["time"]
    rails = []
    for column in ("i(vsink)", "i(vsource)"):
        full = settled_mean(time, waves[column], START_FULL_WINDOW, column)
        if not full > 1e-10:
            raise FitError(f"no {column} at 4 V")
        rails.append(start_rail(waves["v(vctl)"], waves[column], full))
    return ControlFit(CONTROL_RAILS,
                      tuple(idle["H", rail] for rail in CONTROL_RAILS),
                      tuple(idle["L", rail] for rail in CONTROL_RAILS),
                      plausible(max(rails), 0.3, 1.5, "start_rail"))


def fit_corner(header, netlist, directory, corner):
    runner = ngspice.Runner(header, netlist, directory)
    if "klara_channel" not in runner.defined:
        raise FitError(f"{runner.netlist} defines no klara_channel")
    log(f"fit at {corner}: klara_channel from {runner.netlist.name}, "
        + ("extracted" if extracted(runner.netlist) else "schematic"))
    power_switch, low_switch, low_diode = switches(runner)
    on = ramps(runner)
    off = off_points(runner)
    timing = closures_all(runner)
    noises = noise(runner)
    control_fit = control(runner)
    comparators = {}
    for strap in RANGES:
        for side in SIDES:
            rows = on[side, strap]
            closures_at = timing[side, strap]
            comparators[side, strap] = ComparatorFit(
                RAILS[strap], tuple(row[0] for row in rows),
                tuple(off[side, strap, rail] for rail in RAILS[strap]), SLOPES, rows,
                tuple(c[0][0] for c in closures_at), tuple(c[0][1] for c in closures_at),
                tuple(c[1] for c in closures_at), tuple(c[2] for c in closures_at),
                *noises[side, strap])
    parameters = Parameters(corner, power_switch, low_switch, low_diode,
                            comparators["high", "H"], comparators["high", "L"],
                            comparators["low", "H"], comparators["low", "L"], control_fit)
    # the checks of the contract, as a reader of fit.json meets them
    parameters = Parameters.from_dict(parameters.to_dict())
    parameters.write(runner.directory / "fit.json")
    log(f"ngspice: {len(runner.runs)} runs, {runner.cpu_seconds:.1f} s CPU")
    return parameters


def extracted(netlist):
    """Whether the netlist's klara_channel is flat, as an extraction is, not made of leaves."""
    inside = False
    for line in Path(netlist).read_text(errors="replace").splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "klara_channel"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x") and any(w.startswith("klara_") for w in words[1:]):
            return False
    return True


# command line

def print_figure(name, value):
    text = np.format_float_positional(float(value), precision=6, fractional=False, trim="-")
    print(f"{name} = {text}", flush=True)


def headline(parameters, cpu):
    for strap in RANGES:
        slope = SLOPES.index(OPERATING_SLOPE[strap])
        for side in SIDES:
            fit = parameters.comparator(side, strap)
            tag = f"{'hs' if side == 'high' else 'ls'}_{strap.lower()}"
            for k, rail in enumerate(fit.rails):
                rail_tag = f"{rail:.1f}".replace(".", "v")
                print_figure(f"{tag}_on_mv_{rail_tag}", 1e3 * fit.on_dynamic[k][slope])
                print_figure(f"{tag}_on_time_us_{rail_tag}", 1e6 * fit.on_time[k][-1])
                if side == "high":
                    print_figure(f"{tag}_zero_on_time_us_{rail_tag}", 1e6 * fit.on_time[k][0])
            print_figure(f"{tag}_noise_sigma_mv_estimate", 1e3 * fit.noise_sigma)
    for drive in (4.0, 1.5):
        drive_tag = f"{drive:.1f}".replace(".", "v")
        print_figure(f"r_on_ohm_{drive_tag}", on_resistance(parameters.power_switch, drive))
        print_figure(f"low_r_on_ohm_{drive_tag}", on_resistance(parameters.low_switch, drive))
    for k, rail in enumerate(parameters.control.rails):
        rail_tag = f"{rail:.1f}".replace(".", "v")
        print_figure(f"idle_h_na_{rail_tag}", 1e9 * parameters.control.idle_current_h[k])
        print_figure(f"idle_l_na_{rail_tag}", 1e9 * parameters.control.idle_current_l[k])
    print_figure("start_rail_v", parameters.control.start_rail)
    print_figure("fit_cpu_s", cpu)


def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise FitError(f"environment variable {name} is not set")
    return value


def main():
    before = ngspice.child_cpu_seconds()
    try:
        parameters = fit_corner(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                                     environment("SIGNOFF_DIR"), environment("SIGNOFF_CORNER"))
    except FitError as error:
        log(f"error: {error}")
        return 1
    headline(parameters, ngspice.child_cpu_seconds() - before)
    return 0


if __name__ == "__main__":
    sys.exit(main())
