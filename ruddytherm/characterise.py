"""Characterisation of the ruddytherm blocks at one corner for the real-number model of the modulator."""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import waveform
from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
DECKS = ["char_frontend.sp", "char_packets.sp", "char_ota.sp", "char_noise.sp"]  # char_ota.sp holds the comparator
# Decks whose first operating point starts, under mismatch, from the corner's circuit without mismatch. At
# slow_cold and fast_hot about one sample in four found no operating point in char_ota.sp from a plain start
# (gmin and source stepping and the transient start all failed), while the nominal circuit converges there.
NODESET_DECKS = ["char_ota.sp"]
# Options that a deck runs with a second time when its own find no operating point, placed after its own.
# Either setting fails at some corner or sample where the other passes (see the deck); the sweep's
# smoothness and bias checks judge the run that passes.
RETRY = {"char_frontend.sp": ".option sparse itl1=500 itl2=200 gminfactor=10"}

STATES = 12
SOURCES = 6
TEMPERATURES = sorted([float(t) for t in range(-40, 106, 5)] + [27.0])
VBE_STATED = (0.65, 0.96)          # npn13G2 model range, V
SOURCE_CURRENT = (0.4e-6, 2.5e-6)  # a conducting bias, A a source

DVBE_UNITS = 24                    # differential ΔVBE units of rt_sc1
VBE_UNITS = 2                      # differential VBE units
FEEDBACK_UNITS = 8                 # Cf1
HALF_UNITS = 13                    # sampling units of one half
PACKET_CYCLES = [("dvbe", 0), ("vbe", 1), ("vbe", 0), ("dvbe", 1)]  # cycles 1 to 4 of char_packets.sp
CYCLE = 10e-6
SAMPLE_GUARD = 10e-9               # read the nodes this long before a phase ends
UNIT_RAMP = (1.2e-6, 1.8e-6, 1e6)  # window and slope (V/s) of the unit capacitor's ramp
GAIN_DRAWN = (0.8, 1.2)            # packet gains of a network drawn as designed; outside, a note
GAIN_POSSIBLE = (0.25, 4.0)        # outside, the reading is not a packet of this network at all
SMOOTH = 3e-6                      # V, largest second difference of a node along the 1 C sweep (about 1 uV
                                   # from VBE's own curvature; a point that failed to converge was 16 uV off)
SAME_DIE = 0.2e-3                  # V, VBE of state 0 in the packet run against the DC sweep

# ngspice reports that void a run. A singular matrix or a failed gmin method on the way to an operating point
# that another method then finds is not among them.
FAILURES = re.compile(
    r"^\s*error|error:|aborted|timestep too small|source stepping failed|op failed|solution failed"
    r"|no such vector|not available or has zero length|can't evaluate|too many iterations|no convergence",
    re.IGNORECASE | re.MULTILINE)


# READING NGSPICE OUTPUT

def read_table(path, columns):
    """A wrdata file written with wr_singlescale and wr_vecnames, as a dict of the named columns.

    The first column is the scale whatever its name. v(node) is read as node; other names stay as written."""
    names, data = waveform.table(path)
    table = {"scale": data[:, 0]}
    for name in columns:
        if name not in names[1:]:
            raise MeasurementError(f"{path}: has no column {name}; it has {', '.join(names[1:]) or 'none'}")
        table[name] = data[:, names.index(name, 1)]
    return table


def printed(text, name):
    """The last value that ngspice printed as 'name = number'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise MeasurementError(f"ngspice printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasurementError(f"{name} reads {found[-1]!r}, not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} reads {value}")
    return value


def _edges_falling(time, signal):
    low, high = float(np.min(signal)), float(np.max(signal))
    if high - low < 0.1:
        raise MeasurementError(f"a phase never switches (it spans {low:.3g} to {high:.3g} V)")
    middle = (low + high) / 2
    above = signal > middle
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    return time[index] + (middle - signal[index]) / (signal[index + 1] - signal[index]) * (time[index + 1] - time[index])


# FRONT END

def frontend(table, corner_temp):
    """VBE and ΔVBE of every state on the temperature grid, vcm at the corner temperature, and notes."""
    temps, states = table["scale"], table["state"]
    vbe = np.empty((len(TEMPERATURES), STATES))
    dvbe = np.empty((len(TEMPERATURES), STATES))
    vcm = np.empty(len(TEMPERATURES))
    for row, temp in enumerate(TEMPERATURES):
        for state in range(STATES):
            hits = np.nonzero((np.abs(temps - temp) < 1e-6) & (np.abs(states - state) < 1e-6))[0]
            if len(hits) != 1:
                raise MeasurementError(f"the sweep holds {len(hits)} points for state {state} at {temp:g} C, not one")
            index = hits[0]
            per_source = table["i(vmfe)"][index] / SOURCES
            sink = table["i(vmota1)"][index]
            for what, current in (("front-end source", per_source), ("OTA 1 sink", sink)):
                if not SOURCE_CURRENT[0] <= current <= SOURCE_CURRENT[1]:
                    raise MeasurementError(f"state {state} at {temp:g} C: the {what} carries {current * 1e6:.3f} uA, "
                                           "so the bias is not at its operating point")
            qa, qb = table["qa"][index], table["qb"][index]
            five, unit = (qb, qa) if state < SOURCES else (qa, qb)
            vbe[row, state] = five
            dvbe[row, state] = five - unit
            if state == 0:
                vcm[row] = table["vcm"][index]
    for state in range(STATES):
        rows = np.nonzero(np.abs(states - state) < 1e-6)[0]
        rows = rows[np.argsort(temps[rows])]
        for node in ("qa", "qb"):
            bend = np.abs(np.diff(table[node][rows], 2))
            if len(bend) and np.max(bend) > SMOOTH:
                low, high = temps[rows][np.argmax(bend)], temps[rows][np.argmax(bend) + 2]
                raise MeasurementError(f"state {state}: {node} bends by {np.max(bend) * 1e6:.1f} uV between {low:g} and "
                                       f"{high:g} C in the 1 C sweep, so a point is off the circuit's solution")
    if np.any(dvbe <= 0):
        raise MeasurementError(f"ΔVBE reads {np.min(dvbe) * 1e3:.3f} mV in some state: the five-unit node is not above "
                               "the unit node (ratio swapped, or states read the wrong way)")
    return vbe, dvbe, float(np.interp(corner_temp, TEMPERATURES, vcm)), stated_range_notes(vbe)


def stated_range_notes(vbe):
    notes = []
    low = [temp for temp, row in zip(TEMPERATURES, vbe) if np.min(row) < VBE_STATED[0]]
    if low:
        notes.append(f"note: VBE is below {VBE_STATED[0]:.2f} V from {low[0]:g} C up ({np.min(vbe):.3f} V at "
                     f"{TEMPERATURES[-1]:g} C), outside the range that the kit's npn13G2 model states, so the hot end "
                     "is the model's extrapolation")
    high = [temp for temp, row in zip(TEMPERATURES, vbe) if np.max(row) > VBE_STATED[1]]
    if high:
        notes.append(f"note: VBE is above {VBE_STATED[1]:.2f} V up to {high[-1]:g} C, outside the range that the kit's "
                     "npn13G2 model states, so the cold end is the model's extrapolation")
    return notes


# CHARGE PACKETS

def unit_capacitance(table):
    start, stop, slope = UNIT_RAMP
    window = (table["scale"] >= start) & (table["scale"] <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("the waveform does not cover the unit capacitor's ramp")
    time = table["scale"][window]
    current = np.trapezoid(table["i(vcu)"][window], time) / (time[-1] - time[0])
    unit = -current / slope
    if not 10e-15 < unit < 200e-15:
        raise MeasurementError(f"the unit capacitor reads {unit * 1e15:.3f} fF")
    return unit


def sampled(table, when):
    """Each half samples one diode node at the end of phi1 and the other at the end of phi2, so the integrated
    ΔVBE is the mean of v5 - v1 at both instants and the integrated VBE the mean of v5 at both."""
    time = table["scale"]
    v5 = np.interp(when, time, table["xsc1.v5"])
    v1 = np.interp(when, time, table["xsc1.v1"])
    return float(np.mean(v5 - v1)), float(np.mean(v5))


def packets(table, ota1_gain):
    """Packet gains of rt_sc1, referred to the ΔVBE and VBE that it integrates.

    Each cycle's step in y1 is freed of the leak that the model applies on its own, y1 (13/8)/A1."""
    time = table["scale"]
    unit = unit_capacitance(table)
    feedback = FEEDBACK_UNITS * unit
    y1 = table["y1p"] - table["y1n"]
    ends1 = _edges_falling(time, table["phi1"])
    ends2 = _edges_falling(time, table["phi2"])

    def end1(cycle):
        hits = ends1[(ends1 > cycle * CYCLE) & (ends1 < (cycle + 1) * CYCLE)]
        if len(hits) != 1:
            raise MeasurementError(f"phi1 ends {len(hits)} times in cycle {cycle}, not once")
        return hits[0] - SAMPLE_GUARD

    def end2(cycle):
        hits = ends2[ends2 > end1(cycle)]
        if len(hits) == 0 or hits[0] > end1(cycle) + CYCLE:
            raise MeasurementError(f"phi2 does not end after phi1 in cycle {cycle}")
        return hits[0] - SAMPLE_GUARD

    last = len(PACKET_CYCLES) + 1
    if time[-1] < end1(last):
        raise MeasurementError(f"the waveform ends at {time[-1] * 1e6:.3f} us, before phi1 of cycle {last} ends")
    held = [float(np.interp(end1(cycle), time, y1)) for cycle in range(1, last + 1)]
    found = {}
    for cycle, (kind, order) in enumerate(PACKET_CYCLES, start=1):
        step = held[cycle] - held[cycle - 1] + held[cycle - 1] * (HALF_UNITS / FEEDBACK_UNITS) / ota1_gain
        dvbe, vbe = sampled(table, [end1(cycle), end2(cycle)])
        found[kind, order] = (feedback * step, dvbe, vbe)

    dvbe_packet = np.mean([found["dvbe", order][0] for order in (0, 1)])
    vbe_packet = np.mean([found["vbe", order][0] for order in (0, 1)])
    if dvbe_packet <= 0 or vbe_packet >= 0:
        raise MeasurementError(f"the ΔVBE packet reads {dvbe_packet * 1e15:.3f} fC and the VBE packet "
                               f"{vbe_packet * 1e15:.3f} fC: they must be positive and negative (a sign is swapped)")
    dvbe = float(np.mean([found["dvbe", order][1] for order in (0, 1)]))
    vbe = float(np.mean([found["vbe", order][2] for order in (0, 1)]))
    result = {
        "unit_cap_f": unit,
        "dvbe_gain": float(dvbe_packet / (DVBE_UNITS * unit * dvbe)),
        "vbe_gain": float(-vbe_packet / (VBE_UNITS * unit * vbe)),
        "dvbe_v": dvbe,
        "vbe_v": vbe,
    }
    for name in ("dvbe_gain", "vbe_gain"):
        if not GAIN_POSSIBLE[0] <= result[name] <= GAIN_POSSIBLE[1]:
            raise MeasurementError(f"{name} reads {result[name]:.5f}, outside {GAIN_POSSIBLE[0]} to {GAIN_POSSIBLE[1]}: "
                                   "not a packet of this network")
    # The chopper turns OTA 1's offset over with the order, so the orders differ by twice its share of a cycle.
    chop = np.mean([found[kind, 0][0] - found[kind, 1][0] for kind in ("dvbe", "vbe")])
    return result, float(chop / (2 * feedback * HALF_UNITS / FEEDBACK_UNITS))


def gain_notes(packet):
    """A note for each packet gain away from the drawn network's ratio. The model takes the gain as measured, so the
    temperature error then shows what it does."""
    return [f"note: {name} reads {packet[name]:.4f}, outside {GAIN_DRAWN[0]} to {GAIN_DRAWN[1]}: rt_sc1's units are not "
            "in their drawn ratio" for name in ("dvbe_gain", "vbe_gain")
            if not GAIN_DRAWN[0] <= packet[name] <= GAIN_DRAWN[1]]


def same_die(vbe, packet, corner_temp):
    """A mismatch sample must draw the same die in every deck: the VBE that the packet run integrates, state 0 at
    the corner temperature, must be the DC sweep's."""
    expected = float(np.interp(corner_temp, TEMPERATURES, vbe[:, 0]))
    if abs(packet["vbe_v"] - expected) > SAME_DIE:
        raise MeasurementError(f"the packet run integrates VBE = {packet['vbe_v']:.6f} V where the DC sweep gives "
                               f"{expected:.6f} V in state 0: the decks do not simulate the same die")


# OTAS, COMPARATOR, NOISE

def ota(text, name):
    """DC gain and offset of one OTA. The offset is the voltage in series with its + input: out = -A (in + offset).
    With each output tied back to the input of its name at DC, in = out at the operating point."""
    gain = printed(text, f"{name}_gain")
    phase = printed(text, f"{name}_phase_deg")
    held = printed(text, f"{name}_in_v")
    common = printed(text, f"{name}_cm_v") - printed(text, "vcm_v")
    if gain <= 1:
        raise MeasurementError(f"{name} reads a gain of {gain:.4g}")
    if abs(abs(phase) - 180) > 5:
        raise MeasurementError(f"{name} reads {phase:.2f} deg at the test frequency: not an open inverting loop")
    if abs(common) > 20e-3:
        raise MeasurementError(f"{name} holds its outputs {common * 1e3:.1f} mV from vcm: not its operating point")
    return {"dc_gain": gain, "offset_v": -held * (1 + gain) / gain}


def comparator(table):
    """Input-referred offset of the preamplifier: the voltage added to inp - inn before the decision, the negative of
    the differential input at which its outputs balance."""
    diff = table["scale"]
    balance = table["xcmp.xa"] - table["xcmp.xb"]
    crossings = np.nonzero(np.diff(np.sign(balance)) != 0)[0]
    if len(crossings) == 0:
        raise MeasurementError(f"the preamplifier outputs never balance from {diff[0] * 1e3:g} to {diff[-1] * 1e3:g} mV")
    index = crossings[0]
    if len(crossings) > 1 and not (len(crossings) == 2 and crossings[1] == index + 1 and balance[index + 1] == 0):
        raise MeasurementError(f"the preamplifier outputs balance {len(crossings)} times in the sweep")
    x0, x1, b0, b1 = diff[index], diff[index + 1], balance[index], balance[index + 1]
    return -float(x0 - b0 * (x1 - x0) / (b1 - b0))


def noise(text, spectrum):
    """rms noise across one half's sampling units at the end of phi1, and the noise the model adds to y1 each cycle:
    two halves and two sampling instants each, the one at the end of phi2 taken equal to the one at the end of phi1."""
    density = spectrum["onoise_spectrum"]
    if len(density) < 10 or np.any(density < 0):
        raise MeasurementError("the noise spectrum is short or holds a negative density")
    sampling = printed(text, "onoise_total")
    if sampling <= 0:
        raise MeasurementError(f"the integrated noise reads {sampling:.4g} V")
    return {"sampling_vrms": sampling, "cycle_vrms": 2 * (HALF_UNITS / FEEDBACK_UNITS) * sampling}


# RUNNING THE DECKS

def run_copy(deck, folder, header, netlist, extra=None, options=None, control=None, name=None):
    """The deck, as `name` in the folder, with the header and netlist (and any extra file) included after its title
    line, any further options placed just before its .control block, and that block replaced by `control` if given."""
    lines = Path(deck).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise MeasurementError(f"{deck}: the first line is not a title")
    for line in lines[1:]:
        if re.match(r"\s*\.(include|inc|lib)\b", line, re.IGNORECASE):
            raise MeasurementError(f"{deck}: holds its own {line.split()[0]} line")
    includes = [f".include {header}", f".include {netlist}"] + ([f".include {extra}"] if extra else [])
    body = lines[1:]
    if options or control:
        marks = [line.strip().lower() for line in body]
        if ".control" not in marks or ".endc" not in marks[marks.index(".control"):]:
            raise MeasurementError(f"{deck}: no .control block")
        start = marks.index(".control")
        end = marks.index(".endc", start)
        if control:
            body = body[:start] + [".control", *control, ".endc"] + body[end + 1:]
        if options:
            body = body[:start] + [options] + body[start:]
    copy = Path(folder) / (name or Path(deck).name)
    copy.write_text("\n".join([lines[0], *includes, *body]) + "\n")
    return copy


MISMATCH_LIB = re.compile(r"^(\s*\.lib\s+\S+\s+\S+)_mismatch\s*$", re.IGNORECASE | re.MULTILINE)
NODE_VALUE = re.compile(r"^\s*([A-Za-z0-9_.]+)\s*=\s*(\S+)\s*$", re.MULTILINE)


def nominal_header(header, folder):
    """The header with each mismatch section of the kit replaced by the same corner's section without
    mismatch, or None if it draws no mismatch."""
    text = Path(header).read_text()
    if not MISMATCH_LIB.search(text):
        return None
    nominal = Path(folder) / "nominal_header.spice"
    nominal.write_text(MISMATCH_LIB.sub(r"\1", text))
    return nominal


def nodeset(deck, folder, header, netlist):
    """.nodeset lines of every circuit node at the operating point of the deck's circuit under the given
    header. The deck's .control block is replaced by an operating point. Device-internal nodes, branch
    currents and the nodes of the deck's own voltage sources are left out: those sources set them, and
    KLU refuses a nodeset on a node that has no conductance of its own in the matrix."""
    control = ["set num_threads=1", "op", "print all > nominal_op.txt"]
    copy = run_copy(deck, folder, header, netlist, control=control, name=Path(deck).stem + "_nominal.sp")
    simulate(copy)
    values = NODE_VALUE.findall((Path(folder) / "nominal_op.txt").read_text())
    driven = {node.lower() for line in Path(deck).read_text().splitlines() if re.match(r"[vb]\S*\s", line, re.IGNORECASE)
              for node in line.split()[1:3]}
    lines = [f".nodeset v({node})={value}" for node, value in values if "#" not in node and node.lower() not in driven]
    if len(lines) < 50:
        raise MeasurementError(f"{copy.name}: only {len(lines)} node voltages at the operating point")
    out = Path(folder) / (Path(deck).stem + "_nodeset.spice")
    out.write_text("* operating point of the circuit without mismatch, as the start of the one with it\n"
                   + "\n".join(lines) + "\n")
    return out


def simulate(copy):
    """Run ngspice on one deck in its folder; its output, or an error if the run failed."""
    done = subprocess.run(["ngspice", "-b", copy.name], cwd=copy.parent, capture_output=True, text=True)
    text = done.stdout + done.stderr
    copy.with_suffix(".log").write_text(text)
    if done.returncode != 0:
        raise MeasurementError(f"{copy.name}: ngspice exited with {done.returncode}")
    check_log(copy.name, text)
    return text


def check_log(name, text):
    failure = FAILURES.search(text)
    if failure:
        start = text.rfind("\n", 0, failure.start()) + 1
        end = text.find("\n", failure.end())
        raise MeasurementError(f"{name}: {text[start:end if end >= 0 else None].strip()}")


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set: run inside a signoff command bench")
    seed = os.environ.get("SIGNOFF_SEED", "")
    try:
        return {name: os.environ[name] for name in names} | {
            "temp": float(os.environ["SIGNOFF_TEMP"]), "seed": int(seed) if seed else None}
    except ValueError:
        raise MeasurementError(f"SIGNOFF_TEMP {os.environ['SIGNOFF_TEMP']!r} or SIGNOFF_SEED {seed!r} is not a number") from None


def characterise(out):
    env = environment()
    folder = Path(env["SIGNOFF_DIR"]) / "char"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    logs = {}
    nominal = nominal_header(env["SIGNOFF_HEADER"], folder)
    retries = []
    for deck in DECKS:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = None
        if nominal and deck in NODESET_DECKS:
            start = nodeset(BENCHES / deck, folder, nominal, env["SIGNOFF_NETLIST"])
        copy = run_copy(BENCHES / deck, folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], start)
        try:
            logs[deck] = simulate(copy)
        except MeasurementError as error:
            if deck not in RETRY:
                raise
            retries.append(f"note: {deck} found no operating point with its own options ({error}); it ran again with "
                           f"'{RETRY[deck]}'")
            copy.rename(copy.with_suffix(".first.sp"))
            copy.with_suffix(".log").rename(copy.with_suffix(".first.log"))
            copy = run_copy(BENCHES / deck, folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], start, RETRY[deck])
            logs[deck] = simulate(copy)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        iterations = re.findall(r"Total iterations = (\d+)", logs[deck])
        print(f"{deck}: {iterations[-1] if iterations else '?'} Newton iterations, {seconds:.1f} s of CPU", file=sys.stderr)

    vbe, dvbe, vcm, notes = frontend(
        read_table(folder / "frontend.txt", ["state", "qa", "qb", "vcm", "i(vmfe)", "i(vmota1)"]), env["temp"])
    ota1 = ota(logs["char_ota.sp"], "ota1")
    ota2 = ota(logs["char_ota.sp"], "ota2")
    packet, chop_offset = packets(
        read_table(folder / "packets.txt", ["y1p", "y1n", "xsc1.v5", "xsc1.v1", "phi1", "phi2", "i(vcu)"]),
        ota1["dc_gain"])
    same_die(vbe, packet, env["temp"])
    notes += gain_notes(packet) + retries
    offset = comparator(read_table(folder / "comparator.txt", ["xcmp.xa", "xcmp.xb"]))
    sampling = noise(logs["char_noise.sp"], read_table(folder / "noise.txt", ["onoise_spectrum"]))

    result = {
        "corner": env["SIGNOFF_CORNER"],
        "seed": env["seed"],
        "temperatures_c": TEMPERATURES,
        "vbe_v": vbe.tolist(),
        "dvbe_v": dvbe.tolist(),
        "vcm_v": vcm,
        "packet": {"temp_c": env["temp"], **packet},
        "ota1": ota1,
        "ota2": ota2,
        "comparator": {"offset_v": offset},
        "noise": sampling,
    }
    Path(out).write_text(json.dumps(result, indent=1) + "\n")

    at_corner = [float(np.interp(env["temp"], TEMPERATURES, column)) for column in (vbe.mean(axis=1), dvbe.mean(axis=1))]
    figures = {
        "vbe_v": at_corner[0],
        "dvbe_mv": at_corner[1] * 1e3,
        "vcm_v": vcm,
        "packet_unit_cap_ff": packet["unit_cap_f"] * 1e15,
        "packet_dvbe_gain": packet["dvbe_gain"],
        "packet_vbe_gain": packet["vbe_gain"],
        "packet_chop_offset_uv": chop_offset * 1e6,
        "ota1_gain_db": 20 * math.log10(ota1["dc_gain"]),
        "ota2_gain_db": 20 * math.log10(ota2["dc_gain"]),
        "ota1_offset_uv": ota1["offset_v"] * 1e6,
        "ota2_offset_uv": ota2["offset_v"] * 1e6,
        "comparator_offset_uv": offset * 1e6,
        "sampling_noise_uv": sampling["sampling_vrms"] * 1e6,
        "cycle_noise_uv": sampling["cycle_vrms"] * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(note)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ruddytherm.characterise", description=__doc__)
    parser.add_argument("--out", required=True, help="characterisation file to write (JSON)")
    args = parser.parse_args(argv)
    try:
        characterise(args.out)
    except (MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
