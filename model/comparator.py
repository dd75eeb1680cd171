"""Comparator, buffer and switch timing: fitted points, delay against slope, on-time and charge."""

import math


def _along_log(slopes, values, slope):
    """values at slope, linear in log slope between the fitted slopes and held outside them."""
    if slope <= slopes[0]:
        return values[0]
    if slope >= slopes[-1]:
        return values[-1]
    x = math.log(slope)
    for k in range(len(values) - 1):
        if slope <= slopes[k + 1]:
            fraction = (x - math.log(slopes[k])) / (math.log(slopes[k + 1]) - math.log(slopes[k]))
            return values[k] + fraction * (values[k + 1] - values[k])
    return values[-1]


def _between(rails, values, rail, extrapolate):
    (r0, r1), (v0, v1) = rails, values
    x = (rail - r0) / (r1 - r0)
    if not extrapolate:
        x = min(max(x, 0.0), 1.0)
    return v0 + x * (v1 - v0)


class Comparator:
    """One comparator of one channel at one RANGE setting.

    The switch closes a delay after the input crosses the static point, and the delay
    follows the input slope, so that a ramp of the fitted slopes closes it at the fitted
    dynamic points. Its on-time follows the same slope: a fast input drives the sense node
    further past the gain stage's trip point before the switch closes, and the closure lasts
    until the node has fallen back. The on-time and the charges scale with the rail, so they
    are extrapolated past the fitted rails; the points are held at the nearer rail.
    """

    def __init__(self, fit, sign=1.0):
        self.fit = fit
        self.sign = sign            # +1: high side, input minus output rises; -1: low side
        self.delays = [[max(sign * (point - static), 0.0) / s for point, s in zip(row, fit.slopes)]
                       for row, static in zip(fit.on_dynamic, fit.on_static)]

    def on_point(self, rail):
        return _between(self.fit.rails, self.fit.on_static, rail, False)

    def off_point(self, rail):
        return _between(self.fit.rails, self.fit.off_static, rail, False)

    def on_time(self, rail, slope):
        """Gate-on time of a closure that the input reached at slope (V/s, magnitude)."""
        at_slope = [_along_log(slopes, times, slope)
                    for slopes, times in zip(self.fit.on_time_slopes, self.fit.on_time)]
        return max(_between(self.fit.rails, at_slope, rail, True), 0.0)

    def charge(self, rail):
        comparator = _between(self.fit.rails, self.fit.charge_comparator, rail, True)
        buffer = _between(self.fit.rails, self.fit.charge_buffer, rail, True)
        return max(comparator, 0.0) + max(buffer, 0.0)

    def delay(self, rail, slope):
        """Time from the static point to the closure for an input at slope (V/s, magnitude)."""
        at_slope = [_along_log(self.fit.slopes, row, slope) for row in self.delays]
        return max(_between(self.fit.rails, at_slope, rail, False), 0.0)

    def dynamic_point(self, rail, slope):
        return self.on_point(rail) + self.sign * slope * self.delay(rail, slope)


def extra_closure_estimate(fit, slope):
    """Expected noise crossings of the point before the mean input reaches it (an estimate).

    Upward crossings of a level u by Gaussian noise of rms sigma come at rate
    nu exp(-u^2 / 2 sigma^2) (Rice). A ramp of slope s brings u = s t down to zero, so the
    crossings before it arrive number nu sigma sqrt(pi / 2) / s. Each one closes the switch
    early, which is taken as the chance of an extra closure on that edge while it is under 1.
    """
    if not slope > 0:
        raise ValueError("the slope must be positive")
    return fit.noise_rate * fit.noise_sigma * math.sqrt(math.pi / 2) / slope
