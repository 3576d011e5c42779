"""Waveforms that ngspice writes with wrdata, and the edges of logic signals in them."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """The waveform can't give the figure asked for."""


@dataclass
class Waveform:
    time: np.ndarray
    columns: dict

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise MeasurementError(f"the waveform has no column {name}; it has {', '.join(self.columns) or 'none'}") from None


def table(path, least_lines=2):
    """The column names and the numbers of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < least_lines:
        raise MeasurementError(f"{path}: holds {len(lines)} lines, too few")
    names = [_bare(name) for name in lines[0]]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(words)} values where the header names {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: a value that is not a number: {' '.join(words)[:80]}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds a value that is not finite")
    return names, data


def read(path):
    """A waveform: a header of names, then one row of numbers a time point."""
    names, data = table(path, least_lines=3)
    if names[0] != "time":
        raise MeasurementError(f"{path}: the first column is {names[0]!r}, not time (write it with wr_singlescale and wr_vecnames)")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return Waveform(data[:, 0], {name: data[:, index] for index, name in enumerate(names) if index})


def _bare(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def falling_edges(time, signal):
    return edges(time, signal, rising=False)


def logic_at(time, signal, when):
    middle = (float(np.min(signal)) + float(np.max(signal))) / 2
    return np.interp(when, time, signal) > middle


def edges(time, signal, rising):
    """Times at which a logic signal crosses its mid level, rising or falling."""
    low, high = float(np.min(signal)), float(np.max(signal))
    if high - low < 0.1:
        raise MeasurementError(f"the signal never switches (it spans {low:.3g} to {high:.3g} V)")
    middle = (low + high) / 2
    above = signal > middle
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return time[index] + (middle - signal[index]) / (signal[index + 1] - signal[index]) * (time[index + 1] - time[index])
