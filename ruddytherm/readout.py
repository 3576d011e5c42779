"""Readout curve T(count / W) of the sensor, fitted once on the typical model, and the one-point trim code."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasurementError

W = 14520
CURVE = Path(__file__).parents[1] / "model" / "readout_curve.json"
TRIM_TEMP_C = 27.0
TRIM_LIMITS = (-256, 255)
DEGREE = 3


def load(path=CURVE):
    """Polynomial coefficients of T in degrees Celsius against the density, highest power first."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no readout curve (make readout-curve writes it)")
    try:
        coefficients = json.loads(path.read_text())["coefficients"]
    except (ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: not a readout curve ({error})") from None
    coefficients = np.asarray(coefficients, dtype=float)
    if coefficients.ndim != 1 or len(coefficients) < 2 or not np.all(np.isfinite(coefficients)):
        raise MeasurementError(f"{path}: the coefficients are not a finite polynomial")
    return coefficients


def temperature(density, coefficients):
    """T(density) in degrees Celsius."""
    return np.polyval(coefficients, density)


def density_at(temp_c, coefficients, low=0.05, high=0.95):
    """The density at which the curve reads temp_c, by bisection on the curve's rising range."""
    if not temperature(low, coefficients) < temp_c < temperature(high, coefficients):
        raise MeasurementError(f"the readout curve does not reach {temp_c} C between densities {low} and {high}")
    for _ in range(100):
        middle = (low + high) / 2
        if temperature(middle, coefficients) < temp_c:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def trim_code(counts, coefficients):
    """The code for the trim pins, and whether the pins' range clipped it: the curve's count at 27 C less the mean of
    the conversions there, rounded.

    The sequencer adds the code to the count, so a sensor that reads low at 27 C gets a positive code. A code past the
    pins' nine bits is clipped as a tester would have to, and the error that remains shows in every reading."""
    counts = np.asarray(counts, dtype=float)
    if counts.size == 0:
        raise MeasurementError("no conversion at the trim point")
    code = int(np.rint(W * density_at(TRIM_TEMP_C, coefficients) - np.mean(counts)))
    return int(np.clip(code, *TRIM_LIMITS)), not TRIM_LIMITS[0] <= code <= TRIM_LIMITS[1]


def fit(temps_c, counts, degree=DEGREE):
    """Least-squares polynomial T(count / W) over a temperature sweep, highest power first."""
    temps_c = np.asarray(temps_c, dtype=float)
    densities = np.asarray(counts, dtype=float) / W
    if len(temps_c) != len(densities) or len(temps_c) <= degree + 1:
        raise MeasurementError(f"{len(temps_c)} temperatures and {len(densities)} counts cannot fit a degree-{degree} curve")
    if np.any(np.diff(densities[np.argsort(temps_c)]) <= 0):
        raise MeasurementError("the density does not rise with temperature over the sweep")
    return np.polyfit(densities, temps_c, degree)


def main(argv=None):
    from . import temperature as sweep

    parser = argparse.ArgumentParser(prog="python3 -m ruddytherm.readout", description=__doc__)
    parser.add_argument("characterisation", help="characterisation file of the typical corner, nominal run")
    parser.add_argument("--out", default=str(CURVE))
    args = parser.parse_args(argv)
    try:
        characterisation = json.loads(Path(args.characterisation).read_text())
        if characterisation.get("corner") != "tt" or characterisation.get("seed") is not None:
            raise MeasurementError("the readout curve is fitted on the typical corner's nominal characterisation only")
        folder = Path(args.characterisation).parent / "readout"
        temps, counts = sweep.noiseless_sweep(characterisation, folder)
        coefficients = fit(temps, counts)
        residual = temperature(np.asarray(counts) / W, coefficients) - np.asarray(temps)
        record = {
            "generated_by": "make readout-curve (python3 -m ruddytherm.readout on the typical corner's characterisation)",
            "fitted_on": f"typical model without noise, {sweep.PRODUCT_ORDER} order, {len(temps)} temperatures",
            "coefficients": [float(value) for value in coefficients],
            "largest_residual_c": float(np.max(np.abs(residual))),
        }
        Path(args.out).write_text(json.dumps(record, indent=2) + "\n")
        print(f"readout curve written to {args.out}, largest residual {record['largest_residual_c']:.3f} C")
    except (MeasurementError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
