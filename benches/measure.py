"""Figures of the four-channel KLARA bench, computed from simulator waveforms."""

import math

import numpy as np

FREQUENCY = 615.0
PERIOD = 1.0 / FREQUENCY
LOAD_RESISTANCE = 47e3
LOAD_CAPACITANCE = 100e-9
ELECTRODE_CAPACITANCE = 20e-9
ELECTRODE_RESISTANCE = 1e6
ELECTRODE_PHASES = (0.0, 90.0, 180.0, 270.0)

# A window edge may sit this far past the last time point (rounding of tstop).
EDGE_TOLERANCE = 1e-6 * PERIOD


class MeasureError(ValueError):
    pass


def cycle_windows(settle, measure, period=PERIOD):
    if settle < 0 or measure < 1:
        raise MeasureError(f"bad cycle counts: settle {settle}, measure {measure}")
    return [(n * period, (n + 1) * period) for n in range(settle, settle + measure)]


# input checks

def _arrays(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("time needs at least two points")
    if not np.all(np.isfinite(time)):
        raise MeasureError("time holds a non-finite value")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasureError("time does not increase")
    result = [time]
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError(f"signal has {signal.size} points against {time.size} time points")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("signal holds a non-finite value")
        result.append(signal)
    return result


def _channels(signals, name):
    signals = list(signals)
    if not signals:
        raise MeasureError(f"no {name} given")
    return signals


def _check_windows(time, windows):
    windows = list(windows)
    if not windows:
        raise MeasureError("no measurement window")
    for start, end in windows:
        if end <= start:
            raise MeasureError(f"empty window {start} to {end}")
        if start < time[0] - EDGE_TOLERANCE or end > time[-1] + EDGE_TOLERANCE:
            raise MeasureError(
                f"window {start:.6g} to {end:.6g} s lies outside the run {time[0]:.6g} to {time[-1]:.6g} s")
    return windows


def _span(windows):
    return windows[0][0], windows[-1][1]


# window helpers

def _cut(time, start, end, *signals):
    """Samples inside [start, end], with both edges interpolated in."""
    inside = (time > start) & (time < end)
    cut_time = np.concatenate(([start], time[inside], [end]))
    cut = [np.concatenate(([np.interp(start, time, s)], s[inside], [np.interp(end, time, s)]))
           for s in signals]
    return cut_time, cut


def _integral(time, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


def _mean(time, signal, start, end):
    cut_time, (cut,) = _cut(time, start, end, signal)
    return _integral(cut_time, cut) / (end - start)


def _charges(time, v_in, i_in, v_out, start, end, v_gate=None, v_ctl=None):
    """Forward and reverse charge of one input while it is above half the output.

    Each step's charge is the trapezoid of its end currents, and it counts forward or
    reverse by its own sign. The trapezoidal method can leave a current through a
    capacitor alternating in sign from one step to the next (about 0.5 uA at a range L
    input between closures) while the charge that it moves stays exact, so the sign is
    taken of the step's charge, not of each sample.
    """
    if v_gate is None:
        cut_time, (v, i, out) = _cut(time, start, end, v_in, i_in, v_out)
        gate_on = True
    else:
        cut_time, (v, i, out, gate, ctl) = _cut(time, start, end, v_in, i_in, v_out, v_gate, v_ctl)
        gate_on = _steps(gate) < 0.5 * _steps(ctl)
    step = 0.5 * (i[1:] + i[:-1]) * np.diff(cut_time)
    high = _steps(v) > 0.5 * _steps(out)
    forward = float(np.sum(np.where(high & gate_on, np.maximum(step, 0.0), 0.0)))
    reverse = float(np.sum(np.where(high, np.maximum(-step, 0.0), 0.0)))
    return forward, reverse


def _steps(values):
    """A signal's mean over each time step."""
    return 0.5 * (values[1:] + values[:-1])


# figures

def cycle_means(time, signal, windows):
    time, signal = _arrays(time, signal)
    windows = _check_windows(time, windows)
    return [_mean(time, signal, start, end) for start, end in windows]


def peak_v(time, inputs, windows):
    inputs = _channels(inputs, "inputs")
    time, *inputs = _arrays(time, *inputs)
    windows = _check_windows(time, windows)
    peaks = []
    for v_in in inputs:
        for start, end in windows:
            _, (cut,) = _cut(time, start, end, v_in)
            peaks.append(float(np.max(cut)))
    return float(np.mean(peaks))


def _input_pairs(time, v_out, inputs, currents, windows):
    inputs = _channels(inputs, "inputs")
    currents = _channels(currents, "currents")
    if len(inputs) != len(currents):
        raise MeasureError(f"{len(inputs)} inputs against {len(currents)} currents")
    time, v_out, *signals = _arrays(time, v_out, *inputs, *currents)
    return time, v_out, signals[:len(inputs)], signals[len(inputs):], _check_windows(time, windows)


def vcr(time, v_out, windows, peak):
    time, v_out = _arrays(time, v_out)
    windows = _check_windows(time, windows)
    if not peak > 0:
        raise MeasureError(f"peak {peak} is not positive")
    start, end = _span(windows)
    return _mean(time, v_out, start, end) / peak


def eff_pct(time, v_out, inputs, currents, windows,
            load_resistance=LOAD_RESISTANCE, load_capacitance=LOAD_CAPACITANCE):
    time, v_out, inputs, currents, windows = _input_pairs(time, v_out, inputs, currents, windows)
    start, end = _span(windows)

    cut_time, (out,) = _cut(time, start, end, v_out)
    delivered = _integral(cut_time, out ** 2 / load_resistance)
    delivered += 0.5 * load_capacitance * (out[-1] ** 2 - out[0] ** 2)

    drawn = 0.0
    for v_in, i_in in zip(inputs, currents):
        cut_time, (v, i) = _cut(time, start, end, v_in, i_in)
        drawn += _integral(cut_time, v * i)
    if not drawn > 0:
        raise MeasureError(f"input energy {drawn:.3g} J is not positive")
    return 100.0 * delivered / drawn


def reverse_pct(time, v_out, inputs, currents, windows):
    time, v_out, inputs, currents, windows = _input_pairs(time, v_out, inputs, currents, windows)

    worst = -math.inf
    for channel, (v_in, i_in) in enumerate(zip(inputs, currents), start=1):
        for cycle, (start, end) in enumerate(windows, start=1):
            forward, reverse = _charges(time, v_in, i_in, v_out, start, end)
            if not forward > 0:
                raise MeasureError(f"input {channel} carries no forward charge in measured cycle {cycle}")
            worst = max(worst, reverse / forward)
    return 100.0 * worst


def share_pct(time, v_out, v_ctl, inputs, currents, gates, windows):
    inputs = _channels(inputs, "inputs")
    currents = _channels(currents, "currents")
    gates = _channels(gates, "gates")
    count = len(inputs)
    if len(currents) != count or len(gates) != count:
        raise MeasureError(f"{count} inputs against {len(currents)} currents and {len(gates)} gates")
    time, v_out, v_ctl, *signals = _arrays(time, v_out, v_ctl, *inputs, *currents, *gates)
    inputs, currents, gates = signals[:count], signals[count:2 * count], signals[2 * count:]
    windows = _check_windows(time, windows)

    driven = []
    total = []
    for v_in, i_in, v_gate in zip(inputs, currents, gates):
        driven.append(sum(_charges(time, v_in, i_in, v_out, start, end, v_gate, v_ctl)[0]
                          for start, end in windows))
        total.append(sum(_charges(time, v_in, i_in, v_out, start, end)[0] for start, end in windows))
    mean_total = float(np.mean(total))
    if not mean_total > 0:
        raise MeasureError("no input carries forward charge")
    return 100.0 * min(driven) / mean_total


def iq_ua(time, i_control, windows):
    time, i_control = _arrays(time, i_control)
    windows = _check_windows(time, windows)
    start, end = _span(windows)
    return 1e6 * _mean(time, i_control, start, end)


def closures(time, gates, v_ctl, windows, edge):
    """Most crossings of a gate through half of vctl in one cycle, over gates and cycles.

    edge is "falling" for the high-side gates (low = on) and "rising" for the low-side ones.
    """
    if edge not in ("falling", "rising"):
        raise MeasureError(f"unknown edge {edge!r}")
    gates = _channels(gates, "gates")
    time, v_ctl, *gates = _arrays(time, v_ctl, *gates)
    windows = _check_windows(time, windows)

    worst = 0
    for v_gate in gates:
        for start, end in windows:
            _, (gate, ctl) = _cut(time, start, end, v_gate, v_ctl)
            high = gate > 0.5 * ctl
            if edge == "falling":
                count = int(np.count_nonzero(high[:-1] & ~high[1:]))
            else:
                count = int(np.count_nonzero(~high[:-1] & high[1:]))
            worst = max(worst, count)
    return worst


def balance_error(time, v_in, i_in, amplitude, phase_degrees, windows,
                  capacitance=ELECTRODE_CAPACITANCE, resistance=ELECTRODE_RESISTANCE):
    """Energy at one input terminal against what its electrode model gave up, as a fraction of the latter.

    The electrode gives up its source's energy less the loss in Rp and the energy left in Cp.
    A simulator whose integration does not conserve charge shows up here, before it spoils eff_pct.
    """
    time, v_in, i_in = _arrays(time, v_in, i_in)
    windows = _check_windows(time, windows)
    start, end = _span(windows)
    cut_time, (v, i) = _cut(time, start, end, v_in, i_in)
    source = amplitude * np.sin(2 * np.pi * FREQUENCY * cut_time + np.radians(phase_degrees))
    terminal = _integral(cut_time, v * i)
    electrode = (_integral(cut_time, v * source) - _integral(cut_time, v ** 2 / resistance)
                 - 0.5 * capacitance * (v[-1] ** 2 - v[0] ** 2))
    if not electrode > 0:
        raise MeasureError(f"electrode gave up {electrode:.3g} J")
    return (terminal - electrode) / electrode


def settled(means, tolerance=0.005):
    """True when the last two cycle means agree within tolerance."""
    if len(means) < 2:
        raise MeasureError("settling needs two measured cycles")
    last, previous = means[-1], means[-2]
    return abs(last - previous) <= tolerance * abs(last)


def first_cycle_reaching(means, level):
    """1-based index of the first cycle mean at or above level, or None."""
    for cycle, mean in enumerate(means, start=1):
        if not math.isfinite(mean):
            raise MeasureError(f"cycle {cycle} mean is not finite")
        if mean >= level:
            return cycle
    return None


# whole bench

CHANNELS = (1, 2, 3, 4)


def input_name(k):
    return f"v(in{k})"


def current_name(k):
    return f"i(vmeter_{k})"


def gate_name(k):
    return f"v(xklara.xchannel{k}.gate)"


def gate_ls_name(k):
    return f"v(xklara.xchannel{k}.gate_ls)"


def bench_vectors():
    names = ["v(out)", "v(vctl)", "i(vmeter_control)"]
    for k in CHANNELS:
        names += [input_name(k), current_name(k), gate_name(k), gate_ls_name(k)]
    return names


def bench_figures(waves, windows):
    """Every efficiency-bench figure from a run's named vectors, and the reason for each one missing."""
    missing = [name for name in ["time"] + bench_vectors() if name not in waves]
    if missing:
        raise MeasureError("missing vectors: " + ", ".join(missing))
    time = waves["time"]
    v_out = waves["v(out)"]
    v_ctl = waves["v(vctl)"]
    inputs = [waves[input_name(k)] for k in CHANNELS]
    currents = [waves[current_name(k)] for k in CHANNELS]
    gates = [waves[gate_name(k)] for k in CHANNELS]
    gates_ls = [waves[gate_ls_name(k)] for k in CHANNELS]

    figures = {}
    errors = {}

    def attempt(name, function, *arguments):
        try:
            figures[name] = function(*arguments)
        except MeasureError as error:
            errors[name] = str(error)

    attempt("peak_v", peak_v, time, inputs, windows)
    if "peak_v" in figures:
        attempt("vcr", vcr, time, v_out, windows, figures["peak_v"])
    else:
        errors["vcr"] = "no peak"
    attempt("eff_pct", eff_pct, time, v_out, inputs, currents, windows)
    attempt("reverse_pct", reverse_pct, time, v_out, inputs, currents, windows)
    attempt("share_pct", share_pct, time, v_out, v_ctl, inputs, currents, gates, windows)
    attempt("iq_ua", iq_ua, time, waves["i(vmeter_control)"], windows)
    attempt("hs_toggles", closures, time, gates, v_ctl, windows, "falling")
    attempt("ls_toggles", closures, time, gates_ls, v_ctl, windows, "rising")
    return figures, errors
