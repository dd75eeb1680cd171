"""Power switches as conductances looked up from their fitted DC sweeps."""

from bisect import bisect_right


def _locate(grid, value):
    """Index of the grid interval that holds value, and the fraction across it, clamped to the grid."""
    if value <= grid[0]:
        return 0, 0.0
    if value >= grid[-1]:
        return len(grid) - 2, 1.0
    index = bisect_right(grid, value) - 1
    return index, (value - grid[index]) / (grid[index + 1] - grid[index])


class Switch:
    """Conductance of a switch against its gate drive and drop.

    The table's current over its drop is a conductance; at zero drop the first step's
    conductance stands in, which is the channel's on-conductance at that drive.
    """

    def __init__(self, table, scale=1.0):
        self.drive = list(table.drive)
        self.drop = list(table.drop)
        self.conductance = []
        for row in table.current:
            row = [scale * value for value in row]
            first = row[1] / self.drop[1]
            self.conductance.append([first] + [current / drop for current, drop in zip(row[1:], self.drop[1:])])

    def current(self, drive, drop):
        return self.conductance_at(drive, drop) * drop

    def conductance_at(self, drive, drop):
        i, x = _locate(self.drive, drive)
        j, y = _locate(self.drop, abs(drop))
        g = self.conductance
        low = g[i][j] + y * (g[i][j + 1] - g[i][j])
        high = g[i + 1][j] + y * (g[i + 1][j + 1] - g[i + 1][j])
        return low + x * (high - low)

    def resistance(self, drive):
        """On-resistance at a small drop, in ohms."""
        return 1.0 / self.conductance_at(drive, 0.0)


class Diode:
    """Low-side switch held off: current from gnd into an input below gnd, as a Norton pair."""

    def __init__(self, table):
        self.voltage = list(table.voltage)
        self.current_table = list(table.current)

    def current(self, voltage):
        if voltage >= self.voltage[-1]:
            return self.current_table[-1]
        i, x = _locate(self.voltage, voltage)
        return self.current_table[i] + x * (self.current_table[i + 1] - self.current_table[i])

    def linearised(self, voltage):
        """Conductance g and offset j for the current into the node, i = g v + j, at voltage."""
        i, _ = _locate(self.voltage, voltage)
        v0, v1 = self.voltage[i], self.voltage[i + 1]
        c0, c1 = self.current_table[i], self.current_table[i + 1]
        # the current flows into the node as the input falls, so out of the rectifier terminal
        slope = (c0 - c1) / (v1 - v0)
        g = max(slope, 0.0)
        current = self.current(voltage)
        return g, -current - g * voltage
