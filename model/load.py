"""Output load of the rectifier."""

from dataclasses import dataclass

RESISTANCE = 47e3
CAPACITANCE = 100e-9


@dataclass
class Load:
    resistance: float = RESISTANCE
    capacitance: float = CAPACITANCE
