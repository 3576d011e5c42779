"""ΔVBE of the front end, read from an ngspice wrdata file, per element-matching state and over a rotation."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from .waveform import MeasurementError, falling_edges, logic_at, read

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ROTATION = 12
RATIO = 5
SOURCES = 6
WAKEUP_TOLERANCE = 1e-3          # of each state's final ΔVBE
SELECTS = (*(f"dir{index}" for index in range(SOURCES)), "swap", "bs")


def ideal_dvbe(temp_c, emission=1.0, ratio=RATIO):
    """n (kT/q) ln(ratio), in volts."""
    return emission * BOLTZMANN * (temp_c + 273.15) / CHARGE * math.log(ratio)


@dataclass
class Cycles:
    time: np.ndarray   # end of phi1
    end: np.ndarray    # end of the phi2 that follows
    dvbe: np.ndarray
    swap: np.ndarray


def select_levels(wave, names, when):
    """Logic levels of select lines at the given times. The threshold is the middle of the range that every select
    line in the waveform spans together, so that a line that never switches in the run still reads right."""
    present = [name for name in SELECTS if name in wave.columns]
    low = min(float(np.min(wave[name])) for name in present)
    high = max(float(np.max(wave[name])) for name in present)
    if high - low < 0.1:
        raise MeasurementError(f"the select lines never switch (they span {low:.3g} to {high:.3g} V)")
    middle = (low + high) / 2
    return np.array([np.interp(when, wave.time, wave[name]) > middle for name in names])


def cycle_samples(wave, guard=5e-9):
    """ΔVBE of each cycle as rt_sc1 integrates it: the mean of v5 − v1 just before phi1 ends and just before the phi2
    that follows it ends, because each half of the integrator samples one diode node at each of those instants.

    The node that carries five units is qb when swap is low and qa when it is high. A cycle whose phi2 has not ended
    inside the waveform is left out."""
    ends_phi1 = falling_edges(wave.time, wave["phi1"])
    ends_phi2 = falling_edges(wave.time, wave["phi2"])
    ends_phi1 = ends_phi1[ends_phi1 - guard > wave.time[0]]
    following = np.searchsorted(ends_phi2, ends_phi1)
    complete = following < len(ends_phi2)
    ends_phi1, following = ends_phi1[complete], following[complete]
    if len(ends_phi1) == 0:
        raise MeasurementError("no cycle has both phi1 and the phi2 after it end inside the waveform")
    ends_phi2 = ends_phi2[following]
    if np.any(ends_phi2[:-1] > ends_phi1[1:]):
        raise MeasurementError("phi2 does not end once between two ends of phi1")
    first, second = ends_phi1 - guard, ends_phi2 - guard
    swap = select_levels(wave, ["swap"], first)[0]
    if np.any(swap != select_levels(wave, ["swap"], second)[0]):
        raise MeasurementError("swap changes between the end of phi1 and the end of phi2 of one cycle")
    dvbe = np.zeros(len(first))
    for instant in (first, second):
        qa = np.interp(instant, wave.time, wave["qa"])
        qb = np.interp(instant, wave.time, wave["qb"])
        dvbe += np.where(swap, qa - qb, qb - qa) / 2
    return Cycles(first, second, dvbe, swap)


def states(wave, cycles):
    """Element-matching state k of each cycle, told apart by dir0 to dir5 and swap: the source on the unit side is
    the one dir line that differs from the rest, and k is that source plus six when swap is high."""
    names = [f"dir{index}" for index in range(SOURCES)] + ["swap"]
    decoded = []
    for instant in (cycles.time, cycles.end):
        *lines, swap = select_levels(wave, names, instant)
        odd = np.array(lines).T ^ swap[:, None]
        single = np.count_nonzero(odd, axis=1) == 1
        if not np.all(single):
            bad = instant[np.nonzero(~single)[0][0]]
            raise MeasurementError(f"dir0 to dir5 at {bad * 1e6:.3f} us put no single source on the unit side")
        decoded.append(np.argmax(odd, axis=1) + SOURCES * swap)
    if np.any(decoded[0] != decoded[1]):
        raise MeasurementError("the element-matching state changes between the end of phi1 and the end of phi2 of one cycle")
    return decoded[0]


def dvbe_cycles(wave, cycles):
    """The cycles that integrate ΔVBE: those with bs low where the waveform has bs, otherwise every cycle."""
    if "bs" not in wave.columns:
        return np.ones(len(cycles.time), dtype=bool)
    return ~select_levels(wave, ["bs"], cycles.time)[0]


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


def last_rotation(sequence):
    """Index of the first of the last twelve consecutive entries that hold twelve distinct states, or None."""
    for start in range(len(sequence) - ROTATION, -1, -1):
        if len(set(sequence[start:start + ROTATION])) == ROTATION:
            return start
    return None


def rotation(wave):
    """The last full rotation of ΔVBE cycles: its mean ΔVBE in volts, and its errors against the reference in percent,
    averaged over the rotation and of the worst single state."""
    cycles = cycle_samples(wave)
    counted = dvbe_cycles(wave, cycles)
    sequence = states(wave, cycles)[counted]
    dvbe = cycles.dvbe[counted]
    start = last_rotation(list(sequence))
    if start is None:
        raise MeasurementError(f"no {ROTATION} consecutive ΔVBE cycles of the {len(dvbe)} sampled hold all {ROTATION} states")
    last = dvbe[start:start + ROTATION]
    _check_sign(last)
    ref = reference(wave)
    errors = (last / ref - 1) * 100
    worst = errors[int(np.argmax(np.abs(errors)))]
    return float(np.mean(last)), float(np.mean(last) / ref - 1) * 100, float(worst)


def wakeup(wave, release_signal="pin", tolerance=WAKEUP_TOLERANCE):
    """Time in microseconds from the power-down pin falling to the end of phi2 of the first integrating ΔVBE cycle
    from which every ΔVBE stays within the tolerance of the final value of its own element-matching state, which is
    the value at that state's last occurrence."""
    return wakeup_series(wave, release_signal, tolerance)[2]


def integrating(wave, cycles):
    """The cycles in which the integrators run: int_reset low at both sampling instants."""
    signal = wave["int_reset"]
    if float(np.ptp(signal)) < 0.1:
        raise MeasurementError(f"int_reset never switches (it stays near {float(np.mean(signal)):.3g} V)")
    return ~logic_at(wave.time, signal, cycles.time) & ~logic_at(wave.time, signal, cycles.end)


def phi2_ends(wave, cycles):
    """The fall of phi2d that closes each cycle's phi2: the first after its phi1 ends, and before the next one does.
    A cycle whose phi2d has not fallen inside the waveform gets NaN."""
    falls = falling_edges(wave.time, wave["phi2d"])
    index = np.searchsorted(falls, cycles.time)
    ends = np.where(index < len(falls), falls[np.minimum(index, len(falls) - 1)], np.nan)
    if np.any(ends[:-1] > cycles.time[1:]):
        raise MeasurementError("phi2d does not fall between two ends of phi1")
    return ends


def wakeup_series(wave, release_signal="pin", tolerance=WAKEUP_TOLERANCE):
    """The wake-up of every integrating ΔVBE cycle after the release: the end of its phi2 (phi2d falling) in
    microseconds from the release, its deviation from its own state's final value in percent, and the wake-up time
    in microseconds. Held cycles (int_reset high) and VBE cycles (bs high) are left out."""
    missing = [name for name in ("int_reset", "bs", "phi2d") if name not in wave.columns]
    if missing:
        raise MeasurementError(f"the wake-up needs the columns int_reset, bs and phi2d; the waveform has no "
                               f"{', '.join(missing)}")
    releases = falling_edges(wave.time, wave[release_signal])
    if len(releases) == 0:
        raise MeasurementError(f"{release_signal} is never released")
    release = releases[-1]
    cycles = cycle_samples(wave)
    ends = phi2_ends(wave, cycles)
    running = (cycles.time > release) & np.isfinite(ends) & integrating(wave, cycles)
    if not np.any(running):
        raise MeasurementError("no cycle after the release integrates (int_reset never falls)")
    counted = running & ~select_levels(wave, ["bs"], cycles.time)[0]
    kept = Cycles(cycles.time[counted], cycles.end[counted], cycles.dvbe[counted], cycles.swap[counted])
    sequence = states(wave, kept)
    ends, dvbe = ends[counted], kept.dvbe
    if len(dvbe) <= ROTATION:
        raise MeasurementError(f"{len(dvbe)} integrating ΔVBE cycles after the release, no more than the one rotation "
                               "that gives the final values")
    if len(set(sequence)) != ROTATION:
        raise MeasurementError(f"the integrating ΔVBE cycles hold {len(set(sequence))} distinct states, not all {ROTATION}")
    last = {state: index for index, state in enumerate(sequence)}
    _check_sign(dvbe[list(last.values())])
    final = dvbe[[last[state] for state in sequence]]
    deviation = dvbe / final - 1
    unsettled = np.nonzero(np.abs(deviation) > tolerance)[0]
    first = 0 if len(unsettled) == 0 else int(unsettled[-1]) + 1
    if first >= min(last.values()):
        raise MeasurementError("ΔVBE has not settled before the last occurrence of every state, so no final value can "
                               "be trusted (run too short)")
    return (ends - release) * 1e6, deviation * 100, float(ends[first] - release) * 1e6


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
            cycles = cycle_samples(wave)
            for time, value, state, counted in zip(cycles.time, cycles.dvbe, states(wave, cycles), dvbe_cycles(wave, cycles)):
                print(f"{time * 1e6:12.4f} us  {value * 1e3:10.5f} mV  state={state:2d}  dvbe_cycle={int(counted)}")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
