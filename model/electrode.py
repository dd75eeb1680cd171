"""Quarter-disk electrode: a sinusoidal current source with its capacitance and leakage."""

import math
from dataclasses import dataclass

FREQUENCY = 615.0
CAPACITANCE = 20e-9
RESISTANCE = 1e6
PHASES = (0.0, 90.0, 180.0, 270.0)


@dataclass
class Electrode:
    amplitude: float                 # A
    phase: float = 0.0               # degrees
    frequency: float = FREQUENCY     # Hz
    capacitance: float = CAPACITANCE
    resistance: float = RESISTANCE

    def current(self, time):
        return self.amplitude * math.sin(2 * math.pi * self.frequency * time + math.radians(self.phase))


class WanderingElectrode(Electrode):
    """Electrode whose amplitude and frequency follow a drive record.

    drive(time) returns (amplitude scale, phase in radians); the phase is the integral of
    the wandering frequency, so the source stays continuous when the frequency moves.
    """

    def __init__(self, amplitude, phase, drive, **keywords):
        super().__init__(amplitude, phase, **keywords)
        self.drive = drive
        self.offset = math.radians(phase)

    def current(self, time):
        scale, phase = self.drive(time)
        return self.amplitude * scale * math.sin(phase + self.offset)


def four_electrodes(amplitude, imbalance=(1.0, 1.0, 1.0, 1.0)):
    """The disk's four quarters, 90 degrees apart, each scaled by its imbalance factor."""
    if len(imbalance) != len(PHASES):
        raise ValueError("one imbalance factor for each of the four electrodes")
    return [Electrode(amplitude * scale, phase) for scale, phase in zip(imbalance, PHASES)]


def charge_balance_output(amplitude, load_resistance, count=4, frequency=FREQUENCY, capacitance=CAPACITANCE):
    """Output of ideal switches: each electrode gives 2 Ip / w less C Vout each cycle to the load."""
    return (count * amplitude / math.pi) / (1.0 / load_resistance + count * capacitance * frequency)
