"""Real-number model of the modulator around the sequencer's RTL, run in Icarus over a schedule of conversions."""

import math
import numbers
import subprocess
from pathlib import Path

from .waveform import MeasurementError

W = 14520
STATES = 12
MAX_TEMPERATURES = 64
TRIM_LIMITS = (-256, 255)
ORDERS = {"specified": 0, "permutation": 1, "bitstream": 2}

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "rtl" / "rt_sequencer.sv", ROOT / "model" / "rt_modulator_model.sv", ROOT / "model" / "rt_model_tb.sv")
TOP = "rt_model_tb"


def density(count, trim):
    """Untrimmed ones-density of a count read with trim on the pins."""
    return (count - trim) / W


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name} is {number}, not finite")
    return number


def _table(characterisation, name, rows):
    table = characterisation[name]
    if not isinstance(table, list) or len(table) != rows:
        raise MeasurementError(f"the characterisation's {name} has no row for each of its {rows} temperatures")
    values = []
    for index, row in enumerate(table):
        if not isinstance(row, list) or len(row) != STATES:
            raise MeasurementError(f"the characterisation's {name} row {index} does not hold {STATES} states")
        values.append([_number(value, f"{name}[{index}]") for value in row])
    return values


def parameters(characterisation):
    """The model's parameter file, as text, from a characterisation."""
    try:
        temps = [_number(value, "temperatures_c") for value in characterisation["temperatures_c"]]
        if not 1 <= len(temps) <= MAX_TEMPERATURES:
            raise MeasurementError(f"the characterisation holds {len(temps)} temperatures, where 1 to "
                                   f"{MAX_TEMPERATURES} fit")
        vbe = _table(characterisation, "vbe_v", len(temps))
        dvbe = _table(characterisation, "dvbe_v", len(temps))
        fields = {
            "dvbe_gain": characterisation["packet"]["dvbe_gain"],
            "vbe_gain": characterisation["packet"]["vbe_gain"],
            "ota1_gain": characterisation["ota1"]["dc_gain"],
            "ota1_offset": characterisation["ota1"]["offset_v"],
            "ota2_gain": characterisation["ota2"]["dc_gain"],
            "ota2_offset": characterisation["ota2"]["offset_v"],
            "comparator_offset": characterisation["comparator"]["offset_v"],
            "vcm": characterisation["vcm_v"],
            "cycle_noise": characterisation["noise"]["cycle_vrms"],
        }
    except (KeyError, TypeError) as error:
        raise MeasurementError(f"the characterisation lacks {error}") from None
    fields = {name: _number(value, name) for name, value in fields.items()}
    if fields["ota1_gain"] <= 1 or fields["ota2_gain"] <= 1:
        raise MeasurementError("the characterisation gives an OTA a DC gain of 1 or less")
    if fields["vcm"] <= 0 or fields["cycle_noise"] < 0:
        raise MeasurementError("the characterisation's vcm is not positive or its noise is negative")

    lines = ["rt_modulator_model"]
    lines += [f"{name} {value!r}" for name, value in fields.items()]
    lines.append(f"temperatures {len(temps)}")
    for index in range(len(temps)):
        lines.append(f"vbe {index} " + " ".join(map(repr, vbe[index])))
        lines.append(f"dvbe {index} " + " ".join(map(repr, dvbe[index])))
    lines.append("end")
    return "\n".join(lines) + "\n"


def _rows(characterisation, schedule):
    """Schedule entries as (temp_c, temperature index, trim, conversions), each checked."""
    temps = [_number(value, "temperatures_c") for value in characterisation["temperatures_c"]]
    rows = []
    for entry in schedule:
        try:
            temp_c, trim, conversions = entry
        except (TypeError, ValueError):
            raise MeasurementError(f"schedule entry {entry!r} is not (temp_c, trim, conversions)") from None
        temp_c = _number(temp_c, "schedule temperature")
        matches = [index for index, temp in enumerate(temps) if abs(temp - temp_c) < 1e-6]
        if not matches:
            raise MeasurementError(f"the characterisation has no point at {temp_c} C")
        if not isinstance(trim, numbers.Integral) or not TRIM_LIMITS[0] <= trim <= TRIM_LIMITS[1]:
            raise MeasurementError(f"trim {trim!r} is not a code of the pins ({TRIM_LIMITS[0]} to {TRIM_LIMITS[1]})")
        if not isinstance(conversions, numbers.Integral) or conversions < 1:
            raise MeasurementError(f"{conversions!r} conversions at {temp_c} C; at least one is needed")
        rows.append((temp_c, matches[0], int(trim), int(conversions)))
    if not rows:
        raise MeasurementError("the schedule is empty")
    return rows


def build(order, folder):
    """Compiles the testbench for one element-matching order; returns the image."""
    if order not in ORDERS:
        raise MeasurementError(f"unknown element-matching order {order!r}; one of {', '.join(ORDERS)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{TOP}_{order}.vvp"
    compile_testbench(SOURCES, TOP, order, image)
    return image


def compile_testbench(sources, top, order, image, options=()):
    """Compiles a testbench whose ORDER parameter takes the element-matching order into an Icarus image."""
    command = ["iverilog", "-g2012", *options, "-P", f"{top}.ORDER={ORDERS[order]}", "-s", top, "-o", str(image),
               *map(str, sources)]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise MeasurementError(f"iverilog did not start ({error})") from None
    if done.returncode != 0 or not Path(image).is_file():
        raise MeasurementError(f"{top} did not compile: {(done.stdout + done.stderr).strip()[-2000:]}")


def simulate(image, params, schedule, seed, options=()):
    """Runs a compiled testbench on a parameter file and a schedule file; returns what it printed."""
    command = ["vvp", "-n", str(image), f"+params={params}", f"+schedule={schedule}", f"+seed={int(seed)}",
               *options]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise MeasurementError(f"vvp did not start ({error})") from None
    output = done.stdout + done.stderr
    if done.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise MeasurementError(f"the model stopped (exit {done.returncode}): {output.strip()[-2000:]}")
    return done.stdout


def counts(output):
    """The (temperature index, trim, count) of each 'count' line that the testbench printed."""
    found = []
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != "count":
            continue
        try:
            index, trim, count = (int(word) for word in words[1:])
        except ValueError:
            raise MeasurementError(f"a count line that is not three integers: {line.strip()!r}") from None
        if not 0 <= count < 2 ** 15:
            raise MeasurementError(f"count {count} does not fit the 15-bit output")
        found.append((index, trim, count))
    return found


def run(characterisation, schedule, order, seed, folder):
    """Conversions of the model over a schedule of (temp_c, trim, conversions); returns (temp_c, trim, count)
    for each conversion in turn."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        rows = _rows(characterisation, schedule)
    except (KeyError, TypeError) as error:
        raise MeasurementError(f"the characterisation lacks {error}") from None
    params = folder / "params.txt"
    params.write_text(parameters(characterisation))
    schedule_file = folder / "schedule.txt"
    schedule_file.write_text("".join(f"{index} {trim} {conversions}\n" for _, index, trim, conversions in rows))

    found = counts(simulate(build(order, folder), params, schedule_file, seed))
    expected = [(temp_c, index, trim) for temp_c, index, trim, conversions in rows for _ in range(conversions)]
    if len(found) != len(expected):
        raise MeasurementError(f"the model printed {len(found)} counts for {len(expected)} scheduled conversions")
    results = []
    for number, ((index, trim, count), (temp_c, wanted_index, wanted_trim)) in enumerate(zip(found, expected)):
        if (index, trim) != (wanted_index, wanted_trim):
            raise MeasurementError(f"conversion {number} ran at temperature index {index} and trim {trim}, "
                                   f"where the schedule gives {wanted_index} and {wanted_trim}")
        results.append((temp_c, trim, count))
    return results
