from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


class Waveforms:
    def __init__(self, columns):
        self.columns = columns
        self.time = self["time"]

    def __getitem__(self, name):
        if name not in self.columns:
            raise MeasureError(f"no column {name}")
        return self.columns[name]

    @classmethod
    def read(cls, path, needed=()):
        # ngspice wrdata with wr_singlescale and wr_vecnames: one header line of
        # names, then one row of numbers a time point.
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"no waveform file {path}")
        lines = path.read_text().splitlines()
        if not lines:
            raise MeasureError(f"{path} is empty")
        names = lines[0].split()
        if not names or names[0] != "time":
            raise MeasureError(f"{path} has no header starting with time")
        rows = []
        for number, line in enumerate(lines[1:], start=2):
            fields = line.split()
            if len(fields) != len(names):
                raise MeasureError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path} line {number} holds a field that is not a number") from None
        if len(rows) < 2:
            raise MeasureError(f"{path} holds fewer than two time points")
        data = np.array(rows)
        if not np.all(np.isfinite(data)):
            raise MeasureError(f"{path} holds a value that is not finite")
        if np.any(np.diff(data[:, 0]) < 0):
            raise MeasureError(f"{path} has time running backwards")
        waveforms = cls({name: data[:, index] for index, name in enumerate(names)})
        for name in needed:
            waveforms[name]
        return waveforms


# EDGES AND WINDOWS

def crossings(time, values, level, rising=True, after=None):
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    left, right = values[index], values[index + 1]
    share = (level - left) / (right - left)
    times = time[index] + share * (time[index + 1] - time[index])
    if after is not None:
        times = times[times > after]
    return times


def first_crossing(time, values, level, rising=True, after=None, what="signal"):
    times = crossings(time, values, level, rising, after)
    if len(times) == 0:
        edge = "rise" if rising else "fall"
        where = "" if after is None else f" after {after * 1e6:.3f} us"
        raise MeasureError(f"{what} does not {edge} through {level:g}{where}")
    return float(times[0])


def window(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return points, samples


def average(time, values, start, stop):
    points, samples = window(time, values, start, stop)
    return float(np.trapezoid(samples, points) / (stop - start))


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"time {when:g} s is outside the run")
    return float(np.interp(when, time, values))
