"""Agreement of the model with the transistors on one 240-cycle conversion from reset at the corner."""

import argparse
import os
import re
import sys
from pathlib import Path

from . import model
from .temperature import PRODUCT_ORDER, characterise, noise_seed
from .waveform import MeasurementError

FIGURE = re.compile(r"^\s*(count|density)\s*=\s*(\S+)\s*$")


def transistor_count(log):
    """The count that the conversion deck printed, with its density checked against it."""
    log = Path(log)
    if not log.is_file():
        raise MeasurementError(f"{log}: no log of the conversion")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{log}: {line.strip()!r} is not a number") from None
    if "count" not in figures or "density" not in figures:
        raise MeasurementError(f"{log}: the conversion printed no count and density, so it did not finish")
    count = figures["count"]
    if count != int(count) or abs(count / model.W - figures["density"]) > 1e-6:
        raise MeasurementError(f"{log}: count {count} and density {figures['density']} do not agree")
    return int(count)


def deck_header(folder):
    """The header of the conversion's own deck, written where the characterisation can include it.

    A deck bench's post script is not given a header file: the deck carries its kit lines, options,
    temperature and supplies above its netlist include, and those lines are the corner that the
    characterisation must see."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasurementError(f"{deck}: no deck of the conversion")
    lines = deck.read_text(errors="replace").splitlines()
    for number, line in enumerate(lines):
        if re.match(r"\s*\.include\s+\S*cells\.spice\s*$", line, re.IGNORECASE):
            break
    else:
        raise MeasurementError(f"{deck}: no netlist include, so its header can't be told from its circuit")
    if not any(re.match(r"\s*\.lib\s", line, re.IGNORECASE) for line in lines[:number]):
        raise MeasurementError(f"{deck}: no kit library above the netlist include")
    header = folder / "model" / "header.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text("\n".join(lines[:number]) + "\n")
    return header


def corner_files(folder):
    """SIGNOFF_HEADER and SIGNOFF_NETLIST for the characterisation, from the environment where they name files."""
    header = os.environ.get("SIGNOFF_HEADER")
    if not header or not Path(header).is_file():
        os.environ["SIGNOFF_HEADER"] = str(deck_header(folder))
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        cells = folder / "cells.spice"
        if not cells.is_file():
            raise MeasurementError(f"{cells}: no netlist of the conversion")
        os.environ["SIGNOFF_NETLIST"] = str(cells)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ruddytherm.agreement", description=__doc__)
    parser.add_argument("log", help="the conversion deck's output, with its count and density")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        print("error: SIGNOFF_DIR and SIGNOFF_TEMP must give the corner", file=sys.stderr)
        return 1
    try:
        count = transistor_count(args.log)
        corner_files(folder)
        characterisation = characterise(folder / "model")
        sample = int(os.environ.get("SIGNOFF_SEED") or 0)
        (_, _, model_count), = model.run(characterisation, [(temp_c, 0, 1)], PRODUCT_ORDER, noise_seed(sample),
                                         folder / "model" / "conversion")
        transistors = model.density(count, 0)
        modelled = model.density(model_count, 0)
        print(f"model_count = {model_count}")
        print(f"model_density = {modelled:.6f}")
        print(f"model_error = {abs(transistors - modelled):.6f}")
    except (MeasurementError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
