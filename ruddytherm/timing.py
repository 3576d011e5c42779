"""Timing of the select lines against the phases, from an ngspice wrdata file of the whole circuit."""

import argparse
import sys

import numpy as np

from .waveform import MeasurementError, edges, read

SELECTS = ("bs", "swap", "order", "dir0", "dir1", "dir2", "dir3", "dir4", "dir5")


def windows(wave, opening, closing):
    """Each window in which a line must hold still: from an edge of one phase to the first edge of another after it.
    opening and closing are (column, rising) pairs."""
    opens = edges(wave.time, wave[opening[0]], rising=opening[1])
    closes = edges(wave.time, wave[closing[0]], rising=closing[1])
    following = np.searchsorted(closes, opens)
    inside = following < len(closes)
    if not np.any(inside):
        raise MeasurementError(f"no {opening[0]} edge is followed by a {closing[0]} edge inside the waveform")
    return opens[inside], closes[following[inside]]


def changes(wave, names):
    """Times of every edge of the named lines that switch in the run."""
    found = []
    for name in names:
        signal = wave[name]
        if np.max(signal) - np.min(signal) >= 0.1:
            found += [edges(wave.time, signal, rising) for rising in (True, False)]
    return np.sort(np.concatenate(found)) if found else np.array([])


def least_lead(moves, opens, closes):
    """Least time from a change to the opening of the next window. A change inside a window, which races the
    sampling that the window protects, counts as minus its time since the window opened."""
    leads = []
    for time in moves:
        last = np.searchsorted(opens, time, side="right") - 1
        if last >= 0 and time <= closes[last]:
            leads.append(-(time - opens[last]))
        elif last + 1 < len(opens):
            leads.append(opens[last + 1] - time)
    if not leads:
        raise MeasurementError("no change is followed by a window inside the waveform")
    return float(min(leads))


def bs_lead(wave):
    """Least lead of a bs edge over the rising edge of phi2d, in seconds. bs must hold from then until phi2d falls."""
    moves = changes(wave, ["bs"])
    if len(moves) == 0:
        raise MeasurementError("bs never changes, so its lead over phi2d is not measured")
    return least_lead(moves, *windows(wave, ("phi2d", True), ("phi2d", False)))


def select_lead(wave):
    """Least lead of a change of any select line over the falling edge of phi1d, in seconds. Each half of
    integrator 1 samples one diode node as phi1d falls and the other as phi2d falls, so the selects must hold from
    the first instant to the second."""
    for name in SELECTS:
        wave[name]
    moves = changes(wave, SELECTS)
    if len(moves) == 0:
        raise MeasurementError("no select line changes, so their lead over the end of phi1d is not measured")
    return least_lead(moves, *windows(wave, ("phi1d", False), ("phi2d", False)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ruddytherm.timing", description=__doc__)
    parser.add_argument("waveform")
    args = parser.parse_args(argv)
    try:
        wave = read(args.waveform)
        print(f"bs_lead_ns = {bs_lead(wave) * 1e9:.3f}")
        print(f"select_lead_us = {select_lead(wave) * 1e6:.4f}")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
