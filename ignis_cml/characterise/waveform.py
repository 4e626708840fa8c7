#-------------------------------------------------------------------------------
# waveform.py         wrdata tables and edge measurements
#-------------------------------------------------------------------------------

import bisect
import math

from . import CharacteriseError

SETTLED = 0.01


class Waves:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""

    def __init__(self, text):
        lines = [line.split() for line in text.splitlines() if line.strip()]
        if len(lines) < 3:
            raise CharacteriseError("the waveform file holds no samples")
        names = [name.lower() for name in lines[0]]
        if names[0] != "time" or len(set(names)) != len(names):
            raise CharacteriseError(f"the waveform header is garbled: {' '.join(lines[0])}")
        columns = [[] for _ in names]
        for number, row in enumerate(lines[1:], start=2):
            if len(row) != len(names):
                raise CharacteriseError(f"waveform line {number} has {len(row)} values, not {len(names)}")
            for column, value in zip(columns, row):
                try:
                    number_value = float(value)
                except ValueError:
                    raise CharacteriseError(f"waveform line {number} holds '{value}'") from None
                if not math.isfinite(number_value):
                    raise CharacteriseError(f"waveform line {number} holds '{value}'")
                column.append(number_value)
        self.time = columns[0]
        if any(later <= earlier for earlier, later in zip(self.time, self.time[1:])):
            raise CharacteriseError("waveform time does not increase")
        self.columns = dict(zip(names[1:], columns[1:]))

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise CharacteriseError(f"the waveform file has no column {name}") from None

    def at(self, name, time):
        values = self[name]
        if not self.time[0] <= time <= self.time[-1]:
            raise CharacteriseError(f"{name} is not sampled at {time:.4g} s")
        index = max(1, bisect.bisect_left(self.time, time))
        share = (time - self.time[index - 1]) / (self.time[index] - self.time[index - 1])
        return values[index - 1] + share * (values[index] - values[index - 1])

    def crossing(self, name, level, start, stop):
        """First time in [start, stop] at which the signal passes the level."""
        values = self[name]
        for index in range(1, len(self.time)):
            t0, t1 = self.time[index - 1], self.time[index]
            if t1 < start or t0 > stop:
                continue
            v0, v1 = values[index - 1], values[index]
            if (v0 - level) * (v1 - level) <= 0 and v0 != v1:
                time = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
                if start <= time <= stop:
                    return time
        raise CharacteriseError(f"{name} does not pass {level:.4f} V between "
                                f"{start * 1e9:.3f} and {stop * 1e9:.3f} ns")

    def integral(self, name, start, stop):
        values = self[name]
        first = bisect.bisect_right(self.time, start)
        last = bisect.bisect_left(self.time, stop)
        times = [start] + self.time[first:last] + [stop]
        points = [self.at(name, start)] + values[first:last] + [self.at(name, stop)]
        return sum((points[i] + points[i - 1]) / 2 * (times[i] - times[i - 1])
                   for i in range(1, len(times)))

def edge(waves, name, start, stop, low_pct=20, mid_pct=50, high_pct=80):
    """An output edge between two settled levels: the levels at start and stop.

    The window must hold the whole edge, and the signal must be flat at both
    ends: the level a tenth of the window before stop must be within 1 % of
    the swing of the level at stop."""
    first = waves.at(name, start)
    last = waves.at(name, stop)
    swing = last - first
    if swing == 0:
        raise CharacteriseError(f"{name} does not move between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    before = waves.at(name, stop - (stop - start) / 10)
    if abs(before - last) > SETTLED * abs(swing):
        raise CharacteriseError(f"{name} has not settled by {stop * 1e9:.3f} ns "
                                f"({abs(before - last) * 1e3:.2f} mV in the last tenth)")
    level = lambda pct: first + pct / 100 * swing
    mid = waves.crossing(name, level(mid_pct), start, stop)
    low = waves.crossing(name, level(low_pct), start, stop)
    high = waves.crossing(name, level(high_pct), start, stop)
    return {"first": first, "last": last, "mid": mid, "slew": abs(high - low),
            "rises": swing > 0}
