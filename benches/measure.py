# Waveform measurements

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


class Table:
    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = names
        self.data = data
        self._index = {name.lower(): i for i, name in reversed(list(enumerate(names)))}

    @property
    def time(self):
        return self.data[:, 0]

    def has(self, name):
        return name.lower() in self._index

    def column(self, name):
        if not self.has(name):
            raise MeasureError(f"{self.path}: no column {name} (columns: {' '.join(self.names)})")
        return self.data[:, self._index[name.lower()]]


def _numbers(tokens):
    try:
        return [float(token) for token in tokens]
    except ValueError:
        return None


def read_table(path, require=()):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()

    # find the header
    numbered = [(n, line.split()) for n, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty file")
    header_line, names = numbered[0]
    if _numbers(names) is not None:
        raise MeasureError(f"{path}: line {header_line}: no header of vector names "
                           "(write the table after 'set wr_vecnames')")
    if names[0].lower() != "time":
        raise MeasureError(f"{path}: first column is {names[0]}, not time")
    if sum(name.lower() == "time" for name in names) > 1:
        raise MeasureError(f"{path}: time is repeated in the header "
                           "(write the table after 'set wr_singlescale')")

    # check requested columns before parsing
    known = {name.lower() for name in names}
    missing = [name for name in require if name.lower() not in known]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)} "
                           f"(columns: {' '.join(names)})")

    # parse rows
    rows = []
    for n, tokens in numbered[1:]:
        if len(tokens) != len(names):
            raise MeasureError(f"{path}: line {n}: {len(tokens)} fields, "
                               f"the header has {len(names)}")
        values = _numbers(tokens)
        if values is None:
            raise MeasureError(f"{path}: line {n}: not a number in '{lines[n - 1].strip()}'")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: header but no data rows")
    data = np.array(rows, dtype=float)

    # reject NaN and infinities
    bad = ~np.isfinite(data)
    if bad.any():
        row, col = np.argwhere(bad)[0]
        raise MeasureError(f"{path}: line {numbered[row + 1][0]}: {names[col]} is not finite")

    # require strictly increasing time
    steps = np.diff(data[:, 0])
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{path}: line {numbered[row + 1][0]}: time {data[row, 0]:.6g} "
                           f"does not increase (previous {data[row - 1, 0]:.6g})")

    return Table(path, names, data)


def read_params(path, require=()):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    params = {}
    for n, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        fields = text.split()
        values = _numbers(fields[1:])
        if len(fields) != 2 or values is None or not np.isfinite(values[0]):
            raise MeasureError(f"{path}: line {n}: expected 'name value', found '{line.strip()}'")
        params[fields[0].lower()] = values[0]
    missing = [name for name in require if name.lower() not in params]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return params


def crossings(time, values, level, edge="rise", hysteresis=0.05):
    """Times at which values cross level, by linear interpolation.

    An edge counts once it has left the band level +- hysteresis on one side and
    reached it on the other, so ringing or noise inside the band adds no edges.
    The first band exit of the record is not an edge because its start is unknown.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if edge == "fall":
        values, level = -values, -level

    # classify samples outside the band
    side = np.zeros(len(values), dtype=int)
    side[values >= level + hysteresis] = 1
    side[values < level - hysteresis] = -1
    outside = np.flatnonzero(side)
    if len(outside) < 2:
        return np.empty(0)
    states = side[outside]
    starts = outside[:-1][(states[:-1] < 0) & (states[1:] > 0)]
    ends = outside[1:][(states[:-1] < 0) & (states[1:] > 0)]

    # interpolate the last crossing inside each transition
    times = []
    for first, last in zip(starts, ends):
        segment = values[first:last + 1]
        up = np.flatnonzero((segment[:-1] < level) & (segment[1:] >= level))
        i = first + up[-1]
        fraction = (level - values[i]) / (values[i + 1] - values[i])
        times.append(time[i] + fraction * (time[i + 1] - time[i]))
    return np.array(times)


def pair_edges(starts, ends):
    """Pair each start with the first end after it, dropping a start that is
    followed by another start before that end."""
    starts = np.asarray(starts, dtype=float)
    ends = np.asarray(ends, dtype=float)
    if len(starts) == 0 or len(ends) == 0:
        return np.empty(0), np.empty(0)
    index = np.searchsorted(ends, starts, side="right")
    has_end = index < len(ends)
    matched = np.where(has_end, ends[np.minimum(index, len(ends) - 1)], np.inf)
    following = np.append(starts[1:], np.inf)
    keep = has_end & (following > matched)
    return starts[keep], matched[keep]


def pulse_widths(time, values, level, polarity="high", hysteresis=0.05):
    """Start times and widths of the complete high or low pulses."""
    rises = crossings(time, values, level, "rise", hysteresis)
    falls = crossings(time, values, level, "fall", hysteresis)
    if polarity == "high":
        starts, ends = pair_edges(rises, falls)
    elif polarity == "low":
        starts, ends = pair_edges(falls, rises)
    else:
        raise ValueError(f"polarity must be 'high' or 'low', not {polarity!r}")
    return starts, ends - starts


def window_mean(time, values, start, stop):
    """Time-weighted mean over [start, stop], for the uneven steps of a transient."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not stop > start:
        raise MeasureError(f"empty window {start:.6g} to {stop:.6g}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} is outside the record "
                           f"{time[0]:.6g} to {time[-1]:.6g}")

    # clip to the window with interpolated ends
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(stop, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def decode_bus(time, bits, at, vdd, guard=0.0, hysteresis=0.05):
    """Codes of analog bit waveforms (LSB first) at the times in at.

    A sample within guard of a transition of any bit is refused and returned as -1.
    """
    at = np.atleast_1d(np.asarray(at, dtype=float))
    level = vdd / 2
    codes = np.zeros(len(at), dtype=int)
    refused = np.zeros(len(at), dtype=bool)
    for weight, bit in enumerate(bits):
        high = np.interp(at, time, bit) > level
        codes += high.astype(int) << weight

        # mark samples near this bit's transitions
        if guard > 0:
            edges = np.sort(np.concatenate((crossings(time, bit, level, "rise", hysteresis),
                                            crossings(time, bit, level, "fall", hysteresis))))
            padded = np.concatenate(([-np.inf], edges, [np.inf]))
            index = np.searchsorted(edges, at)
            nearest = np.minimum(at - padded[index], padded[index + 1] - at)
            refused |= nearest < guard
    codes[refused] = -1
    return codes
