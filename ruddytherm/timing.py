"""Timing of the select lines against the phases, from an ngspice wrdata file of the whole circuit."""

import argparse
import sys

import numpy as np

from .waveform import MeasurementError, edges, read

SELECTS = ("bs", "swap", "order", "dir0", "dir1", "dir2", "dir3", "dir4", "dir5")


def bs_lead(wave):
    """Least time from a bs edge to the next rising edge of phi2d, in seconds."""
    starts = edges(wave.time, wave["phi2d"], rising=True)
    changes = np.sort(np.concatenate([edges(wave.time, wave["bs"], rising) for rising in (True, False)]))
    if len(changes) == 0:
        raise MeasurementError("bs never changes, so its lead over phi2d is not measured")
    following = np.searchsorted(starts, changes)
    inside = following < len(starts)
    if not np.any(inside):
        raise MeasurementError("no phi2d edge follows any bs edge")
    return float(np.min(starts[following[inside]] - changes[inside]))


def select_margin(wave):
    """Least distance from any change of a select line to the end of phi2 (its falling edge), in seconds."""
    ends = edges(wave.time, wave["phi2"], rising=False)
    if len(ends) == 0:
        raise MeasurementError("phi2 never ends inside the waveform")
    changes = []
    for name in SELECTS:
        signal = wave[name]
        if np.max(signal) - np.min(signal) >= 0.1:
            changes += [edges(wave.time, signal, rising) for rising in (True, False)]
    changes = np.sort(np.concatenate(changes)) if changes else np.array([])
    if len(changes) == 0:
        raise MeasurementError("no select line changes, so their distance from the end of phi2 is not measured")
    place = np.clip(np.searchsorted(ends, changes), 1, len(ends) - 1) if len(ends) > 1 else np.zeros(len(changes), int)
    nearest = np.minimum(np.abs(changes - ends[place]), np.abs(changes - ends[np.maximum(place - 1, 0)]))
    return float(np.min(nearest))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ruddytherm.timing", description=__doc__)
    parser.add_argument("waveform")
    args = parser.parse_args(argv)
    try:
        wave = read(args.waveform)
        print(f"bs_lead_ns = {bs_lead(wave) * 1e9:.3f}")
        print(f"select_margin_us = {select_margin(wave) * 1e6:.4f}")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
