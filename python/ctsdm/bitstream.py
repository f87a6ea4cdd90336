"""Bit decisions and supply averages from ngspice wrdata files."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

# The comparator's decision budget after the strobe, within the 977 ns clock-high time. A
# latch change later than this after a rising clock edge is no decision. Inputs balanced to
# microvolts, as in reset, resolve late: 132 ns was seen at ss_cold.
DECISION_WINDOW = 400e-9


@dataclass
class Waveforms:
    """Signals of one wrdata file on a shared time axis."""

    time: np.ndarray
    values: np.ndarray
    names: list

    def column(self, key):
        """Return one signal, chosen by its index or by its name in the header."""
        if isinstance(key, str):
            if key not in self.names:
                raise ValueError(f"no signal named {key!r}, the file holds {self.names}")
            key = self.names.index(key)
        if not 0 <= key < self.values.shape[1]:
            raise ValueError(f"no signal {key}, the file holds {self.values.shape[1]}")
        return self.values[:, key]


def _parse_number_rows(lines, path):
    rows = []
    for number, line in lines:
        try:
            rows.append([float(token) for token in line.split()])
        except ValueError:
            raise ValueError(f"{path}: line {number} is not a row of numbers: {line.strip()[:60]!r}") from None
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise ValueError(f"{path}: rows have different numbers of columns {sorted(widths)}")
    return np.array(rows)


def read_wrdata(path):
    """Read a wrdata file, with or without wr_vecnames and wr_singlescale.

    Without wr_singlescale ngspice writes a time column before every signal,
    and these repeated columns are dropped.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such wrdata file")

    # Split off the header line
    lines = [(number, line) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)
             if line.strip()]
    if not lines:
        raise ValueError(f"{path}: the file is empty")
    names = None
    first = lines[0][1].split()
    try:
        [float(token) for token in first]
    except ValueError:
        names = first
        lines = lines[1:]
    if not lines:
        raise ValueError(f"{path}: the file holds a header but no data")
    table = _parse_number_rows(lines, path)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: the file holds values that are not finite")

    # Drop repeated time columns
    columns = table.shape[1]
    if columns < 2:
        raise ValueError(f"{path}: a wrdata file needs a time column and at least one signal")
    paired = columns % 2 == 0 and all(np.array_equal(table[:, 0], table[:, index]) for index in range(2, columns, 2))
    if names is not None and len(names) != columns:
        raise ValueError(f"{path}: the header names {len(names)} columns but rows hold {columns}")
    keep = list(range(1, columns, 2)) if paired else list(range(1, columns))
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time does not increase")
    signal_names = [names[index] for index in keep] if names else [f"column{index}" for index in keep]
    return Waveforms(time=time, values=table[:, keep], names=signal_names)


def crossings(time, value, threshold, edge="rising"):
    """Return the interpolated instants at which a signal crosses a threshold."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if edge not in ("rising", "falling"):
        raise ValueError(f"edge must be 'rising' or 'falling', not {edge!r}")
    above = value > threshold
    if edge == "rising":
        starts = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        starts = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - value[starts]) / (value[starts + 1] - value[starts])
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def sample_bits(time, value, instants, vdd):
    """Return +1 or -1 for each instant, deciding at vdd/2."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.size < 2:
        raise ValueError(f"too few samples ({time.size}) to interpolate a waveform")
    if instants.size == 0:
        raise ValueError("no sampling instants were given")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError(
            f"sampling instants {instants.min():.6g} s to {instants.max():.6g} s "
            f"lie outside the record {time[0]:.6g} s to {time[-1]:.6g} s")
    level = np.interp(instants, time, value)
    return np.where(level > vdd / 2, 1, -1)


def decisions(path, signal, clock, vdd, edge="rising", start=0.0, count=None):
    """Read a wrdata file and sample a bit signal on the edges of a clock signal.

    The bit changes on falling clock edges, so it is sampled on rising edges
    unless told otherwise. Edges before `start` (in seconds) are skipped.
    Return the sampling instants and the bits.
    """
    waveforms = read_wrdata(path)
    edges = crossings(waveforms.time, waveforms.column(clock), vdd / 2, edge)
    edges = edges[edges >= start]
    if count is not None:
        if edges.size < count:
            raise ValueError(f"{path}: {edges.size} {edge} clock edges found where {count} are needed")
        edges = edges[:count]
    return edges, sample_bits(waveforms.time, waveforms.column(signal), edges, vdd)


def latch_changes(time, latch, clock, vdd, window, start=None):
    """Count the changes of a latch output that fall outside the decision window.

    A change counts as a decision when it lies within `window` seconds after a
    rising clock edge; every other change is returned in the count. Changes
    before `start` (in seconds, default the first sample) are skipped.
    """
    time = np.asarray(time, dtype=float)
    latch = np.asarray(latch, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if not time.shape == latch.shape == clock.shape:
        raise ValueError(f"time, latch and clock hold {time.size}, {latch.size} and {clock.size} samples")
    if window <= 0:
        raise ValueError(f"the decision window must be positive, not {window}")
    edges = crossings(time, clock, vdd / 2, "rising")
    if edges.size == 0:
        raise ValueError("the clock has no rising edge in the record")
    changes = np.sort(np.concatenate([crossings(time, latch, vdd / 2, "rising"),
                                      crossings(time, latch, vdd / 2, "falling")]))
    if start is not None:
        changes = changes[changes >= start]
    last_edge = np.searchsorted(edges, changes, side="right") - 1
    inside = (last_edge >= 0) & (changes - edges[np.maximum(last_edge, 0)] <= window)
    return int(np.count_nonzero(~inside))


def _check_record(time, current):
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape:
        raise ValueError(f"time has {time.size} samples and the current {current.size}")
    if time.size < 2 or time[-1] <= time[0]:
        raise ValueError(f"too few samples ({time.size}) to average a current")
    return time, current


def mean_current(time, current):
    """Time average of a current over non-uniform time steps."""
    time, current = _check_record(time, current)
    return np.trapezoid(current, time) / (time[-1] - time[0])


def mean_absolute_current(time, current):
    """Time average of the magnitude of a current.

    Steps that change sign are split at their zero, so the piecewise linear
    waveform is integrated exactly.
    """
    time, current = _check_record(time, current)
    step = np.diff(time)
    left, right = current[:-1], current[1:]
    same_sign = left * right >= 0
    area = np.where(same_sign, 0.5 * np.abs(left + right) * step, 0.0)
    crossing = ~same_sign
    left_magnitude, right_magnitude = np.abs(left[crossing]), np.abs(right[crossing])
    area[crossing] = 0.5 * step[crossing] * (left_magnitude**2 + right_magnitude**2) / (left_magnitude + right_magnitude)
    return area.sum() / (time[-1] - time[0])
