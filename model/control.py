"""Bias and idle control current of the whole rectifier."""


class Control:
    def __init__(self, fit, strap):
        self.fit = fit
        self.idle = fit.idle_current_h if strap == "H" else fit.idle_current_l

    def runs(self, rail):
        return rail >= self.fit.start_rail

    def idle_current(self, rail):
        """Idle current at the rail, held at the nearer fitted rail outside them.

        Under the start rail the bias has not started and the control draws no current.
        """
        if not self.runs(rail):
            return 0.0
        (r0, r1), (i0, i1) = self.fit.rails, self.idle
        x = min(max((rail - r0) / (r1 - r0), 0.0), 1.0)
        return i0 + x * (i1 - i0)
