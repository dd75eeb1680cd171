"""Fitted parameters of the KLARA model at one corner, and their checks on reading."""

import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path


class FitError(ValueError):
    pass


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FitError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise FitError(f"{name} is not finite")
    return value


def _numbers(values, name, length=None):
    if not isinstance(values, (list, tuple)):
        raise FitError(f"{name} is not a list")
    result = tuple(_number(v, f"{name}[{i}]") for i, v in enumerate(values))
    if length is not None and len(result) != length:
        raise FitError(f"{name} holds {len(result)} values, not {length}")
    return result


def _ascending(values, name):
    if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
        raise FitError(f"{name} must hold two or more rising values")
    return values


@dataclass(frozen=True)
class SwitchTable:
    """Switch current against gate drive and drop, from a DC sweep.

    Power PMOS (gate at gnd, well selector in place): drive is the higher of in and out,
    drop is their difference. Low-side NMOS (gate at vctl): drive is vctl less in, drop is
    gnd less in. current[i][j] is at drive[i] and drop[j], in amperes, and is never negative.
    """
    drive: tuple
    drop: tuple
    current: tuple

    @classmethod
    def from_dict(cls, data, name):
        drive = _ascending(_numbers(data.get("drive"), f"{name}.drive"), f"{name}.drive")
        drop = _ascending(_numbers(data.get("drop"), f"{name}.drop"), f"{name}.drop")
        rows = data.get("current")
        if not isinstance(rows, (list, tuple)) or len(rows) != len(drive):
            raise FitError(f"{name}.current needs one row for each of {len(drive)} drives")
        current = tuple(_numbers(row, f"{name}.current[{i}]", len(drop)) for i, row in enumerate(rows))
        if drop[0] != 0.0:
            raise FitError(f"{name}.drop must start at 0")
        if any(value < 0 for row in current for value in row):
            raise FitError(f"{name}.current holds a negative value")
        return cls(drive, drop, current)


@dataclass(frozen=True)
class DiodeTable:
    """Current from gnd into an input held below gnd with the low-side switch off."""
    voltage: tuple   # V, rising, all at or below 0
    current: tuple   # A, at each voltage, never negative

    @classmethod
    def from_dict(cls, data, name):
        voltage = _ascending(_numbers(data.get("voltage"), f"{name}.voltage"), f"{name}.voltage")
        current = _numbers(data.get("current"), f"{name}.current", len(voltage))
        if voltage[-1] > 0:
            raise FitError(f"{name}.voltage must stay at or below 0")
        if any(value < 0 for value in current):
            raise FitError(f"{name}.current holds a negative value")
        return cls(voltage, current)


@dataclass(frozen=True)
class ComparatorFit:
    """One comparator with its buffer and switch, at one RANGE setting, fitted at two rails.

    Points are input minus output (high side) or input against gnd (low side), in volts.
    on_dynamic[r][s] is the point at which the switch closes for an input ramp of slopes[s]
    (V/s, magnitude) at rails[r]. on_time[r][k] is the gate-on time of one closure that the
    input reached at on_time_slopes[r][k]: the high side's slow slope is that of a closure
    begun at the current's zero, its fast one the range's operating slope; the low side has
    the operating slope only. The charges are drawn from vctl in one closure beyond the idle
    current. noise_sigma and noise_rate are an estimate from .noise: the rms input-referred
    noise of the point and the rate of its upward crossings.
    """
    rails: tuple
    on_static: tuple
    off_static: tuple
    slopes: tuple
    on_dynamic: tuple
    on_time_slopes: tuple
    on_time: tuple
    charge_comparator: tuple
    charge_buffer: tuple
    noise_sigma: float
    noise_rate: float

    @classmethod
    def from_dict(cls, data, name):
        rails = _ascending(_numbers(data.get("rails"), f"{name}.rails", 2), f"{name}.rails")
        slopes = _ascending(_numbers(data.get("slopes"), f"{name}.slopes"), f"{name}.slopes")
        dynamic = data.get("on_dynamic")
        if not isinstance(dynamic, (list, tuple)) or len(dynamic) != 2:
            raise FitError(f"{name}.on_dynamic needs one row for each rail")
        on_dynamic = tuple(_numbers(row, f"{name}.on_dynamic[{i}]", len(slopes)) for i, row in enumerate(dynamic))
        on_time_slopes, on_time = data.get("on_time_slopes"), data.get("on_time")
        for table, key in ((on_time_slopes, "on_time_slopes"), (on_time, "on_time")):
            if not isinstance(table, (list, tuple)) or len(table) != 2:
                raise FitError(f"{name}.{key} needs one row for each rail")
        on_time_slopes = tuple(_numbers(row, f"{name}.on_time_slopes[{i}]") for i, row in enumerate(on_time_slopes))
        for i, row in enumerate(on_time_slopes):
            if not row or any(b <= a for a, b in zip(row, row[1:])):
                raise FitError(f"{name}.on_time_slopes[{i}] must hold one or more rising values")
        on_time = tuple(_numbers(row, f"{name}.on_time[{i}]", len(on_time_slopes[i]))
                        for i, row in enumerate(on_time))
        fit = cls(rails,
                  _numbers(data.get("on_static"), f"{name}.on_static", 2),
                  _numbers(data.get("off_static"), f"{name}.off_static", 2),
                  slopes, on_dynamic, on_time_slopes, on_time,
                  _numbers(data.get("charge_comparator"), f"{name}.charge_comparator", 2),
                  _numbers(data.get("charge_buffer"), f"{name}.charge_buffer", 2),
                  _number(data.get("noise_sigma"), f"{name}.noise_sigma"),
                  _number(data.get("noise_rate"), f"{name}.noise_rate"))
        if any(slope <= 0 for slope in slopes + sum(on_time_slopes, ())):
            raise FitError(f"{name} slopes must be positive")
        if any(time <= 0 for time in sum(on_time, ())):
            raise FitError(f"{name}.on_time must be positive")
        if any(charge < 0 for charge in fit.charge_comparator + fit.charge_buffer):
            raise FitError(f"{name} charges must not be negative")
        if not fit.noise_sigma > 0 or not fit.noise_rate > 0:
            raise FitError(f"{name} noise must be positive")
        return fit


@dataclass(frozen=True)
class ControlFit:
    """The bias and the idle control of all four channels and the bias, at each RANGE setting."""
    rails: tuple              # V, two rails
    idle_current_h: tuple     # A drawn from vctl at each rail, range H, no closures
    idle_current_l: tuple     # A, range L
    start_rail: float         # V: below it the bias is under half its current and the control rests

    @classmethod
    def from_dict(cls, data, name):
        rails = _ascending(_numbers(data.get("rails"), f"{name}.rails", 2), f"{name}.rails")
        fit = cls(rails,
                  _numbers(data.get("idle_current_h"), f"{name}.idle_current_h", 2),
                  _numbers(data.get("idle_current_l"), f"{name}.idle_current_l", 2),
                  _number(data.get("start_rail"), f"{name}.start_rail"))
        if any(current < 0 for current in fit.idle_current_h + fit.idle_current_l):
            raise FitError(f"{name} idle currents must not be negative")
        if not fit.start_rail > 0:
            raise FitError(f"{name}.start_rail must be positive")
        return fit


COMPARATORS = ("high_side_h", "high_side_l", "low_side_h", "low_side_l")


@dataclass(frozen=True)
class Parameters:
    corner: str
    power_switch: SwitchTable
    low_switch: SwitchTable
    low_diode: DiodeTable
    high_side_h: ComparatorFit
    high_side_l: ComparatorFit
    low_side_h: ComparatorFit
    low_side_l: ComparatorFit
    control: ControlFit

    def comparator(self, side, strap):
        return getattr(self, f"{side}_side_{strap.lower()}")

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise FitError("the fit is not a table")
        expected = {f.name for f in fields(cls)}
        missing = sorted(expected - set(data))
        if missing:
            raise FitError("the fit lacks " + ", ".join(missing))
        corner = data["corner"]
        if not isinstance(corner, str) or not corner:
            raise FitError("the fit names no corner")
        return cls(corner,
                   SwitchTable.from_dict(data["power_switch"], "power_switch"),
                   SwitchTable.from_dict(data["low_switch"], "low_switch"),
                   DiodeTable.from_dict(data["low_diode"], "low_diode"),
                   *(ComparatorFit.from_dict(data[name], name) for name in COMPARATORS),
                   ControlFit.from_dict(data["control"], "control"))

    def to_dict(self):
        return asdict(self)

    @classmethod
    def read(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except FileNotFoundError:
            raise FitError(f"{path} does not exist") from None
        except json.JSONDecodeError as error:
            raise FitError(f"{path} is garbled: {error}") from None
        return cls.from_dict(data)

    def write(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")
