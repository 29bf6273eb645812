"""Waveform files written by ngspice's wrdata, and the threshold crossings in them.

A bench saves its vectors with

    set wr_singlescale
    set wr_vecnames
    wrdata FILE v(phi0) ck ...

which gives a first line of column names (the first is the scale, `time` for a
transient) and then rows of whitespace-separated floats. Sample spacing is uneven.

Every logic-level column is read against half of vdd: vdd is the column `vdd` at
each sample when the file has one, else a given value, else the largest value of
the `ck` column. An edge is the time at which a column crosses that threshold,
linearly interpolated between the two samples on either side.
"""

import re
from pathlib import Path

import numpy as np

from bittap import MeasureError

# A logic level read at a sampling instant must lie this far (as a fraction of
# vdd) from the threshold, i.e. below 0.3 vdd or above 0.7 vdd.
LEVEL_MARGIN = 0.2

_WRAPPED = re.compile(r"^v\((.+)\)$")


def column_name(raw):
    """A column's name as the benches use it: lower case, a v(...) wrapper stripped."""
    name = raw.strip().lower()
    wrapped = _WRAPPED.match(name)
    return wrapped.group(1) if wrapped else name


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _find_bad_value(path, names, body):
    """Raise MeasureError naming the first short or long row or garbled value."""
    for number, line in enumerate(body, start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} values for {len(names)} columns")
        for name, field in zip(names, fields):
            if not _is_number(field) or not np.isfinite(float(field)):
                raise MeasureError(f"{path}: line {number}, column {name}: garbled value {field!r}")


def read_table(path):
    """Read a wrdata file into {column name: numpy array}.

    The file is a line of names and then rows of floats, one float per name. A
    name that appears twice (wrdata repeats the scale when it is also listed) is
    kept once if both copies hold the same values. Raises MeasureError on a
    missing file, a missing header, a short or long row, a value that is not a
    finite float, or fewer than two rows.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    raw_names = lines[0].split()
    if all(_is_number(name) for name in raw_names):
        raise MeasureError(f"{path}: first line holds no column names (set wr_vecnames)")
    names = [column_name(name) for name in raw_names]

    body = lines[1:]
    if len(body) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    try:
        data = np.loadtxt(body, dtype=float, ndmin=2, comments=None)
    except ValueError:
        data = None
    if data is None or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        _find_bad_value(path, names, body)
        raise MeasureError(f"{path}: unreadable data")

    columns = {}
    for index, name in enumerate(names):
        values = data[:, index]
        if name in columns:
            if not np.array_equal(columns[name], values):
                raise MeasureError(f"{path}: two different columns named {name}")
            continue
        columns[name] = values
    return columns


def crossings(time, level, rising):
    """Times at which `level` crosses zero, upward (rising) or downward.

    A crossing lies between a sample below zero and a sample at or above it (or
    the reverse); its time is interpolated linearly between the two.
    """
    below = level < 0
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    before, after = level[index], level[index + 1]
    fraction = before / (before - after)
    return time[index] + fraction * (time[index + 1] - time[index])


class Waves:
    """One bench's waveform file: its columns by name, and their edges."""

    def __init__(self, path, required, vdd=None):
        """Read `path`; every name in `required` (and `time`) must be a column.

        vdd: the supply for the logic threshold when the file has no `vdd` column;
        None takes the largest value of the `ck` column.
        """
        self.path = Path(path)
        self.name = self.path.name
        self.columns = read_table(self.path)
        first = next(iter(self.columns))
        if first != "time":
            raise MeasureError(f"{self.name}: first column is {first}, not time")
        missing = [name for name in required if name not in self.columns]
        if missing:
            raise MeasureError(f"{self.name}: column {', '.join(missing)} missing")
        self.time = self.columns["time"]
        backwards = np.nonzero(np.diff(self.time) < 0)[0]
        if len(backwards):
            raise MeasureError(f"{self.name}: time runs backwards at row {backwards[0] + 2}")
        self.threshold = self._threshold(vdd)

    def _threshold(self, vdd):
        """Half of vdd at each sample."""
        if "vdd" in self.columns:
            supply = self.columns["vdd"]
        else:
            if vdd is None:
                if "ck" not in self.columns:
                    raise MeasureError(f"{self.name}: no vdd column and no ck column to take vdd from")
                vdd = float(np.max(self.columns["ck"]))
            supply = np.full_like(self.time, float(vdd))
        if np.any(supply <= 0):
            raise MeasureError(f"{self.name}: vdd is not positive")
        return supply / 2

    def column(self, name):
        if name not in self.columns:
            raise MeasureError(f"{self.name}: column {name} missing")
        return self.columns[name]

    def rising_edges(self, name):
        """Times at which column `name` rises through vdd/2."""
        return crossings(self.time, self.column(name) - self.threshold, rising=True)

    def falling_edges(self, name):
        """Times at which column `name` falls through vdd/2."""
        return crossings(self.time, self.column(name) - self.threshold, rising=False)

    def value_at(self, name, times):
        """Column `name` interpolated linearly at `times` (all inside the file)."""
        times = np.asarray(times, dtype=float)
        if times.size and (times.min() < self.time[0] or times.max() > self.time[-1]):
            raise MeasureError(f"{self.name}: {name} asked for outside the file's time span")
        return np.interp(times, self.time, self.column(name))

    def logic_at(self, name, times):
        """Column `name` read as 0 or 1 at `times`.

        The value must be below 0.3 vdd or above 0.7 vdd at that instant; one in
        between is not a logic level and raises MeasureError.
        """
        times = np.asarray(times, dtype=float)
        values = self.value_at(name, times)
        half = np.interp(times, self.time, self.threshold)
        unclear = np.abs(values - half) < LEVEL_MARGIN * 2 * half
        if np.any(unclear):
            first = int(np.nonzero(unclear)[0][0])
            raise MeasureError(
                f"{self.name}: {name} = {values[first]:.3f} V at {times[first] * 1e9:.3f} ns"
                " is not a logic level")
        return (values > half).astype(int)


def clock_period(rises, name="ck"):
    """The clock period: median spacing of its rising edges.

    Needs at least two edges, and every spacing within 10 % of the median (a
    missing or extra edge is an error, not a period).
    """
    if len(rises) < 2:
        raise MeasureError(f"{name} has {len(rises)} rising edges; a period needs at least 2")
    spacing = np.diff(rises)
    period = float(np.median(spacing))
    odd = np.nonzero(np.abs(spacing - period) > 0.1 * period)[0]
    if len(odd):
        raise MeasureError(
            f"{name} is not periodic: edge spacing {spacing[odd[0]] * 1e9:.3f} ns"
            f" at {rises[odd[0]] * 1e9:.3f} ns against a median of {period * 1e9:.3f} ns")
    return period
