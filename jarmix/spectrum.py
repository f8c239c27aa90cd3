import math
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    pass


class WindowError(ValueError):
    pass


# RECORDS

class Record:
    def __init__(self, columns, source="record", axis="time"):
        self.source = str(source)
        self.axis = axis
        if axis not in columns:
            raise RecordError(f"{self.source}: no {axis} column")
        self.columns = {name: np.asarray(values, dtype=float) for name, values in columns.items()}

        lengths = {values.shape for values in self.columns.values()}
        if len(lengths) != 1 or len(next(iter(lengths))) != 1:
            raise RecordError(f"{self.source}: columns are not 1-D arrays of one length")
        if len(self.time) < 2:
            raise RecordError(f"{self.source}: {len(self.time)} rows, at least 2 are needed")

        for name, values in self.columns.items():
            bad = np.flatnonzero(~np.isfinite(values))
            if bad.size:
                raise RecordError(f"{self.source}: {name} is not finite in row {bad[0] + 1}")
        bad = np.flatnonzero(np.diff(self.time) <= 0)
        if bad.size:
            raise RecordError(f"{self.source}: {axis} is not strictly increasing at row {bad[0] + 2}")

    @property
    def time(self):
        return self.columns[self.axis]

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise RecordError(f"{self.source}: no column {name!r} (has {', '.join(self.columns)})") from None


def read_record(path, axis="time"):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read ({error})") from None

    # Comment lines are accepted above the header only, for generated test records.
    header = None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        if not tokens:
            continue
        if header is None:
            if tokens[0].startswith("#"):
                continue
            if tokens[0] != axis or len(set(tokens)) != len(tokens):
                raise RecordError(f"{path}:{number}: header must start with {axis} and name each column once")
            header = tokens
            continue
        if len(tokens) != len(header):
            raise RecordError(f"{path}:{number}: {len(tokens)} values, the header names {len(header)}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {line.strip()!r}") from None

    if header is None:
        raise RecordError(f"{path}: empty record")
    if not rows:
        raise RecordError(f"{path}: header without data rows")
    table = np.array(rows)
    return Record({name: table[:, index] for index, name in enumerate(header)}, source=path, axis=axis)


def write_record(path, record, note=None):
    if not isinstance(record, Record):
        record = Record(record)
    header = ([f"# {note}"] if note else []) + [" ".join(record.columns)]
    table = np.column_stack(list(record.columns.values()))
    np.savetxt(path, table, fmt="%.8e", header="\n".join(header), comments="")


# WINDOWS

def window_samples(time, values, start, duration):
    time = np.asarray(time, dtype=float)
    end = start + duration
    mean_step = (time[-1] - time[0]) / (len(time) - 1)
    if duration <= 0 or start < time[0] - 1e-3 * mean_step or end > time[-1] + 1e-3 * mean_step:
        raise WindowError(f"window {start * 1e9:.6g}..{end * 1e9:.6g} ns is outside the record "
                          f"{time[0] * 1e9:.6g}..{time[-1] * 1e9:.6g} ns")

    first, last = np.searchsorted(time, [start, end])
    local = time[max(first - 1, 0):last + 1]
    step = float(np.median(np.diff(local)))

    # Resampling onto start + k*duration/n reproduces a uniform record that is aligned with the window.
    count = duration / step
    n = round(count) if abs(count - round(count)) <= 1e-6 * count else math.ceil(count)
    grid = start + duration * np.arange(n) / n
    return grid, np.interp(grid, time, values)


def phasor(time, values, frequency, start, duration):
    periods = frequency * duration
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > 1e-6 * periods:
        raise WindowError(f"{duration * 1e9:.6g} ns holds {periods:.6g} periods of "
                          f"{frequency / 1e6:.6g} MHz, not a whole number")
    grid, samples = window_samples(time, values, start, duration)
    if len(grid) < 4 * whole:
        raise WindowError(f"{len(grid)} samples in the window, {4 * whole} needed "
                          f"for {frequency / 1e6:.6g} MHz")
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def window_mean(time, values, start, duration):
    return float(np.mean(window_samples(time, values, start, duration)[1]))


def db20(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf
