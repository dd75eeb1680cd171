"""Four channels, their electrodes and the load, integrated step by step.

Each step is backward Euler over the five nodes with the switches' conductances taken at
the step's start. The channels meet only at the output, so every input is solved as a
function of the output and the output then follows from one equation. Every closure is
an event: the step ends where a switch closes or its on-time runs out.
"""

import math
from dataclasses import dataclass, field

from .comparator import Comparator
from .control import Control
from .electrode import CAPACITANCE as ELECTRODE_CAPACITANCE, FREQUENCY
from .load import Load
from .switch import Diode, Switch

STEP = 1e-6

# input over output above which an open power switch is looked up at all
OPEN_CONDUCTION = 0.3
RESOLVE = 0.05
RESOLVE_PASSES = 6

# switch states
OFF, PENDING, ON = 0, 1, 2


@dataclass
class Cycle:
    """Sums over one input cycle."""
    input_energy: float = 0.0
    load_energy: float = 0.0
    output_integral: float = 0.0
    output_start: float = 0.0
    output_end: float = 0.0
    output_low: float = math.inf
    output_high: float = -math.inf
    control_charge: float = 0.0
    high_loss: float = 0.0
    low_loss: float = 0.0
    high_dump: float = 0.0
    low_dump: float = 0.0
    peaks: list = field(default_factory=lambda: [-math.inf] * 4)
    forward: list = field(default_factory=lambda: [0.0] * 4)
    reverse: list = field(default_factory=lambda: [0.0] * 4)
    high_closures: list = field(default_factory=lambda: [0] * 4)
    low_closures: list = field(default_factory=lambda: [0] * 4)

    def mean_output(self, period):
        return self.output_integral / period


@dataclass
class Channel:
    voltage: float
    high: int = OFF
    high_close: float = 0.0
    high_open: float = 0.0
    high_slope: float = 0.0      # input slope at the crossing of the pending closure
    low: int = OFF
    low_close: float = 0.0
    low_open: float = 0.0
    low_slope: float = 0.0
    difference: float = 0.0      # input less output at the last step
    input: float = 0.0           # input at the last step


class Rectifier:
    """KLARA at one corner and one RANGE setting, from its fitted parameters."""

    def __init__(self, parameters, strap, load=None):
        if strap not in ("H", "L"):
            raise ValueError(f"range must be H or L, not {strap!r}")
        self.strap = strap
        self.load = load if load is not None else Load()
        self.power = Switch(parameters.power_switch)
        self.low_switch = Switch(parameters.low_switch)
        self.diode = Diode(parameters.low_diode)
        self.high_comparator = Comparator(parameters.comparator("high", strap), +1.0)
        self.low_comparator = Comparator(parameters.comparator("low", strap), -1.0)
        self.control = Control(parameters.control, strap)
        # a closure dumps the input's excess through the switch: electrode in series with
        # the output capacitor on the high side, the electrode alone on the low side
        self.electrode_capacitance = ELECTRODE_CAPACITANCE
        c_out = self.load.capacitance
        self.series_capacitance = (ELECTRODE_CAPACITANCE * c_out / (ELECTRODE_CAPACITANCE + c_out)
                                   if c_out > 0 else 0.0)

    def run(self, electrodes, v_start, cycles, step=STEP, frequency=FREQUENCY, trace=None):
        """Integrates the given cycles from an output and inputs at v_start and 0 V.

        Returns one Cycle for each input cycle. trace, where given, is a list that
        receives (time, output, inputs) at every step.
        """
        if len(electrodes) != 4:
            raise ValueError("four electrodes")
        period = 1.0 / frequency
        stop = cycles * period
        load_conductance = 1.0 / self.load.resistance
        load_capacitance = self.load.capacitance
        power, low_switch, diode = self.power, self.low_switch, self.diode
        high_comparator, low_comparator, control = self.high_comparator, self.low_comparator, self.control

        channels = [Channel(0.0) for _ in electrodes]
        v_out = v_start
        for channel in channels:
            channel.difference = -v_out
        results = [Cycle() for _ in range(cycles)]
        cycle_index = 0
        cycle = results[0]
        cycle.output_start = v_out
        pending_charge = 0.0
        time = 0.0
        running = control.runs(v_out)

        while time < stop - 1e-15:
            # step end: the next event, the cycle's end or the step size
            cycle_end = (cycle_index + 1) * period
            end = min(time + step, cycle_end)
            for channel in channels:
                if channel.high == PENDING and channel.high_close < end:
                    end = max(channel.high_close, time + 1e-12)
                elif channel.high == ON and time < channel.high_open < end:
                    end = channel.high_open
                if channel.low == PENDING and channel.low_close < end:
                    end = max(channel.low_close, time + 1e-12)
                elif channel.low == ON and time < channel.low_open < end:
                    end = channel.low_open
            h = end - time

            # Conductances at the step's start; a step whose output moves by more than
            # RESOLVE is solved again with them taken at its end, since the output alone
            # (no capacitor) can fall through an open switch's threshold within one step.
            rail = v_out
            control_current = control.idle_current(rail) + pending_charge / h
            pending_charge = 0.0
            sources = [electrode.current(end) for electrode in electrodes]
            guesses = [channel.voltage for channel in channels]
            guess_out = v_out
            for _ in range(RESOLVE_PASSES):
                numerator = load_capacitance / h * v_out - control_current
                denominator = load_capacitance / h + load_conductance
                solved = []
                for channel, electrode, source, v_guess in zip(channels, electrodes, sources, guesses):
                    g_high = 0.0
                    if channel.high == ON or not running:
                        g_high = power.conductance_at(max(v_guess, guess_out), v_guess - guess_out)
                    elif v_guess - guess_out > OPEN_CONDUCTION:
                        # an open switch has its gate at vctl, so it conducts once in passes out by |Vtp|
                        g_high = power.conductance_at(v_guess - guess_out, v_guess - guess_out)
                    g_low = 0.0
                    offset = 0.0
                    if channel.low == ON:
                        g_low = low_switch.conductance_at(rail - v_guess, v_guess)
                    elif v_guess < 0.0:
                        g_low, offset = diode.linearised(v_guess)
                    c_h = electrode.capacitance / h
                    diagonal = c_h + 1.0 / electrode.resistance + g_high + g_low
                    a = (c_h * channel.voltage + source - offset) / diagonal
                    b = g_high / diagonal
                    numerator += g_high * a
                    denominator += g_high * (1.0 - b)
                    solved.append((a, b, g_high, g_low, offset))
                v_new = numerator / denominator
                if abs(v_new - guess_out) <= RESOLVE:
                    break
                guesses = [a + b * v_new for a, b, *_ in solved]
                guess_out = v_new

            # inputs, currents and sums
            out_middle = 0.5 * (v_out + v_new)
            for k, (channel, (a, b, g_high, g_low, offset)) in enumerate(zip(channels, solved)):
                v_old = channel.voltage
                v = a + b * v_new
                i_high = g_high * (v - v_new)
                i_low = g_low * v + offset
                current = i_high + i_low
                middle = 0.5 * (v_old + v)
                cycle.input_energy += middle * current * h
                cycle.high_loss += i_high * (middle - out_middle) * h
                cycle.low_loss += i_low * middle * h
                if v > 0.5 * v_new:
                    if current > 0.0:
                        cycle.forward[k] += current * h
                    else:
                        cycle.reverse[k] -= current * h
                if v > cycle.peaks[k]:
                    cycle.peaks[k] = v
                channel.input = v_old
                channel.voltage = v
            cycle.load_energy += v_new * v_new * load_conductance * h
            cycle.output_integral += 0.5 * (v_out + v_new) * h
            cycle.control_charge += control_current * h
            if v_new < cycle.output_low:
                cycle.output_low = v_new
            if v_new > cycle.output_high:
                cycle.output_high = v_new
            v_out = v_new
            time = end

            # comparators at the step's end
            running = control.runs(v_out)
            for k, channel in enumerate(channels):
                difference = channel.voltage - v_out
                if not running:
                    channel.high = channel.low = OFF
                else:
                    pending_charge += self._high_side(channel, k, cycle, time, h, difference, v_out)
                    pending_charge += self._low_side(channel, k, cycle, time, h, v_out)
                channel.difference = difference

            if time >= cycle_end - 1e-15:
                cycle.output_end = v_out
                cycle.load_energy += 0.5 * load_capacitance * (v_out ** 2 - cycle.output_start ** 2)
                cycle_index += 1
                if cycle_index < cycles:
                    cycle = results[cycle_index]
                    cycle.output_start = v_out
            if trace is not None:
                trace.append((time, v_out, [channel.voltage for channel in channels]))
        return results

    def _high_side(self, channel, k, cycle, time, h, difference, rail):
        """Advances one high-side comparator; returns the control charge of a closure.

        A closure ends with its on-time, counted from the closure, whatever its current does
        meanwhile, so a closure that outlasts the current's zero returns charge. On the
        extracted channel the sense node starts to fall as the switch closes, with the drop
        held at +5 mV or falling through zero alike, and the gate opens once it has reached
        the gain stage's trip point. The static off points would hold the switch on while its
        drop stays past them (range L at ss, 0 C opens at -2.4 mV), where the extracted channel
        opens after its on-time with 5 to 17 mV of drop.
        """
        comparator = self.high_comparator
        if channel.high == OFF:
            point = comparator.on_point(rail)
            if difference >= point:
                slope = (difference - channel.difference) / h
                if channel.difference < point and slope > 0:
                    crossed = time - (difference - point) / slope
                else:
                    crossed, slope = time, max(slope, comparator.fit.slopes[0])
                channel.high = PENDING
                channel.high_close = crossed + comparator.delay(rail, slope)
                channel.high_slope = slope
        if channel.high == PENDING:
            if difference < comparator.off_point(rail) and time < channel.high_close:
                channel.high = OFF
            elif time >= channel.high_close - 1e-12:
                channel.high = ON
                channel.high_open = time + comparator.on_time(rail, channel.high_slope)
                cycle.high_closures[k] += 1
                cycle.high_dump += 0.5 * self.series_capacitance * difference ** 2
                return comparator.charge(rail)
        elif channel.high == ON and time >= channel.high_open - 1e-12:
            channel.high = OFF
        return 0.0

    def _low_side(self, channel, k, cycle, time, h, rail):
        """Advances one low-side comparator; returns the control charge of a closure.

        A closure ends with its on-time, or at once where its current reverses: the extracted
        channel opens there, while a fixed on-time would hold the low side's last closure of
        range L into the positive half (1.7% of the output at ss, 0 C).
        """
        comparator = self.low_comparator
        v = channel.voltage
        if channel.low == OFF:
            point = comparator.on_point(rail)
            if v <= point:
                slope = (channel.input - v) / h
                if channel.input > point and slope > 0:
                    crossed = time - (point - v) / slope
                else:
                    crossed, slope = time, max(slope, comparator.fit.slopes[0])
                channel.low = PENDING
                channel.low_close = crossed + comparator.delay(rail, slope)
                channel.low_slope = slope
        if channel.low == PENDING:
            if v > comparator.off_point(rail) and time < channel.low_close:
                channel.low = OFF
            elif time >= channel.low_close - 1e-12:
                channel.low = ON
                channel.low_open = time + comparator.on_time(rail, channel.low_slope)
                cycle.low_closures[k] += 1
                cycle.low_dump += 0.5 * self.electrode_capacitance * v ** 2
                return comparator.charge(rail)
        elif channel.low == ON and (time >= channel.low_open - 1e-12 or v > 0.0):
            channel.low = OFF
        return 0.0


@dataclass
class Figures:
    eff_pct: float
    reverse_pct: float
    output_v: float
    peak_v: float
    ripple_pct: float
    iq_ua: float
    hs_closures: int
    ls_closures: int
    loss_w: float
    high_conduction_w: float
    low_conduction_w: float
    dump_w: float
    control_loss_w: float


def figures(cycles, windows, period=1.0 / FREQUENCY):
    """The bench's figures over the measured cycles (indices into cycles)."""
    measured = [cycles[n] for n in windows]
    if not measured:
        raise ValueError("no measured cycle")
    input_energy = sum(c.input_energy for c in measured)
    load_energy = sum(c.load_energy for c in measured)
    if not input_energy > 0:
        raise ValueError(f"input energy {input_energy:.3g} J is not positive")
    # an input with no forward charge in a measured cycle leaves the reverse charge undefined
    worst = 0.0
    for c in measured:
        for forward, reverse in zip(c.forward, c.reverse):
            worst = max(worst, reverse / forward) if forward > 0 else math.nan
    time = period * len(measured)
    output = sum(c.output_integral for c in measured) / time
    low = min(c.output_low for c in measured)
    high = max(c.output_high for c in measured)
    peak = sum(sum(c.peaks) / len(c.peaks) for c in measured) / len(measured)
    control_charge = sum(c.control_charge for c in measured)
    control_loss = sum(c.control_charge * c.mean_output(period) for c in measured) / time
    return Figures(eff_pct=100.0 * load_energy / input_energy,
                   reverse_pct=100.0 * worst,
                   output_v=output,
                   peak_v=peak,
                   ripple_pct=100.0 * (high - low) / high if high > 0 else math.inf,
                   iq_ua=1e6 * control_charge / time,
                   hs_closures=max(max(c.high_closures) for c in measured),
                   ls_closures=max(max(c.low_closures) for c in measured),
                   loss_w=(input_energy - load_energy) / time,
                   high_conduction_w=sum(c.high_loss - c.high_dump for c in measured) / time,
                   low_conduction_w=sum(c.low_loss - c.low_dump for c in measured) / time,
                   dump_w=sum(c.high_dump + c.low_dump for c in measured) / time,
                   control_loss_w=control_loss)
