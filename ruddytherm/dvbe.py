"""ΔVBE of the front end, read from an ngspice wrdata file, per element-matching state and over a rotation."""

import argparse
import math
import sys

import numpy as np

from .waveform import MeasurementError, falling_edges, logic_at, read

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ROTATION = 12
RATIO = 5


def ideal_dvbe(temp_c, emission=1.0, ratio=RATIO):
    """n (kT/q) ln(ratio), in volts."""
    return emission * BOLTZMANN * (temp_c + 273.15) / CHARGE * math.log(ratio)


def cycle_samples(wave, clock="phi1", guard=5e-9):
    """ΔVBE of each cycle, sampled just before each falling edge of the sampling phase.

    Returns (times, dvbe, swap). The node that carries five units is qb when swap is low and qa when it is high."""
    edges = falling_edges(wave.time, wave[clock])
    times = edges - guard
    times = times[times > wave.time[0]]
    if len(times) == 0:
        raise MeasurementError(f"{clock} has no falling edge inside the waveform")
    qa = np.interp(times, wave.time, wave["qa"])
    qb = np.interp(times, wave.time, wave["qb"])
    swap = logic_at(wave.time, wave["swap"], times)
    dvbe = np.where(swap, qa - qb, qb - qa)
    return times, dvbe, swap


def reference(wave, guard=100e-9):
    """n (kT/q) ln 5 of the reference transistor: its voltage at 5 units less that at 1 unit, at the end of each level."""
    marker = wave["refhi"]
    ref = wave["ref"]
    high = logic_at(wave.time, marker, wave.time)
    changes = np.nonzero(high[1:] != high[:-1])[0]
    if len(changes) < 2:
        raise MeasurementError("the reference current does not step between its two levels at least twice")
    ends = wave.time[changes] - guard
    levels = np.interp(ends, wave.time, ref)
    was_high = high[changes]
    upper, lower = levels[was_high], levels[~was_high]
    if len(upper) == 0 or len(lower) == 0:
        raise MeasurementError("the reference never completes both current levels")
    value = float(np.mean(upper) - np.mean(lower))
    if value <= 0:
        raise MeasurementError(f"the reference reads {value * 1e3:.3f} mV: its 5-unit level is not above its 1-unit level (ratio swapped)")
    return value


def rotation(wave):
    """The last full rotation: its mean ΔVBE in volts, and its errors against the reference in percent, averaged over the
    rotation and of the worst single state."""
    times, dvbe, swap = cycle_samples(wave)
    if len(dvbe) < ROTATION:
        raise MeasurementError(f"{len(dvbe)} cycles sampled, fewer than one rotation of {ROTATION}")
    last = dvbe[-ROTATION:]
    if np.count_nonzero(swap[-ROTATION:]) != ROTATION // 2:
        raise MeasurementError("the last rotation does not swap the transistors for exactly half of its states")
    _check_sign(last)
    ref = reference(wave)
    errors = (last / ref - 1) * 100
    worst = errors[int(np.argmax(np.abs(errors)))]
    return float(np.mean(last)), float(np.mean(last) / ref - 1) * 100, float(worst)


def wakeup(wave, release_signal="pin", tolerance=1e-3):
    """Time in microseconds from the power-down pin falling to the end of the first cycle from which every ΔVBE stays
    within the tolerance of the final value of its own element-matching state, told apart by dir0 to dir5 and swap."""
    releases = falling_edges(wave.time, wave[release_signal])
    if len(releases) == 0:
        raise MeasurementError(f"{release_signal} is never released")
    release = releases[-1]
    times, dvbe, swap = cycle_samples(wave)
    directions = np.array([logic_at(wave.time, wave[f"dir{index}"], times) for index in range(6)]).T
    after = times > release
    times, dvbe = times[after], dvbe[after]
    states = [tuple(row) + (bool(flag),) for row, flag in zip(directions[after], swap[after])]
    if len(dvbe) <= ROTATION:
        raise MeasurementError(f"{len(dvbe)} cycles after the release, no more than the one rotation that gives the final values")
    _check_sign(dvbe[-ROTATION:])
    if len(set(states[-ROTATION:])) != ROTATION:
        raise MeasurementError(f"the last {ROTATION} cycles hold {len(set(states[-ROTATION:]))} distinct states, not a rotation")
    last = {state: value for state, value in zip(states, dvbe)}
    final = np.array([last[state] for state in states])
    settled = np.abs(dvbe / final - 1) <= tolerance
    unsettled = np.nonzero(~settled)[0]
    first = 0 if len(unsettled) == 0 else int(unsettled[-1]) + 1
    if first >= len(dvbe) - ROTATION:
        raise MeasurementError("ΔVBE has not settled before the last rotation, so no final value can be trusted")
    return float(times[first] - release) * 1e6


def _check_sign(dvbe):
    if np.any(dvbe <= 0):
        raise MeasurementError(f"ΔVBE reads {np.min(dvbe) * 1e3:.3f} mV in some state: the five-unit node is not above the "
                               "unit node (ratio swapped, or swap read the wrong way)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ruddytherm.dvbe", description=__doc__)
    parser.add_argument("figure", choices=["rotation", "wakeup", "cycles"])
    parser.add_argument("waveform")
    args = parser.parse_args(argv)
    try:
        wave = read(args.waveform)
        if args.figure == "rotation":
            mean, average, worst = rotation(wave)
            print(f"dvbe_mv = {mean * 1e3:.6f}")
            print(f"rotation_error_pct = {average:.6f}")
            print(f"state_error_pct = {worst:.6f}")
            print(f"dvbe_ref_mv = {reference(wave) * 1e3:.6f}")
        elif args.figure == "wakeup":
            print(f"time_us = {wakeup(wave):.4f}")
        else:
            for time, value, swap in zip(*cycle_samples(wave)):
                print(f"{time * 1e6:12.4f} us  {value * 1e3:10.5f} mV  swap={int(swap)}")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
