"""Temperature error of the model from -40 to 105 C after the one-point trim at 27 C, for each element-matching order."""

import copy
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model, readout
from .waveform import MeasurementError

ORDERS = ("specified", "permutation", "bitstream")
PRODUCT_ORDER = "bitstream"
TRIM_CONVERSIONS = 8
NOISE_CONVERSIONS = 40


def characterise(folder):
    """Runs the characterisation at the corner of the environment; its figure and note lines are passed on."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "characterisation.json"
    done = subprocess.run([sys.executable, "-m", "ruddytherm.characterise", "--out", str(path)], capture_output=True,
                          text=True)
    sys.stdout.write(done.stdout)
    if done.returncode != 0:
        raise MeasurementError(f"the characterisation failed: {done.stderr.strip()[-2000:]}")
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: no characterisation ({error})") from None


def noise_seed(sample):
    """Seeds of the model's noise: fixed for each mismatch sample, so every run is repeatable."""
    return 1000 + 10 * sample


def sweep(characterisation, order, seed, folder, coefficients):
    """Trim code and the temperature error at each temperature of the characterisation.

    Eight conversions at 27 C set the trim code, which then goes to the trim pins for one conversion at each
    temperature; every reading is T(count / W). The densities returned are untrimmed, (count - trim) / W."""
    temps = [float(value) for value in characterisation["temperatures_c"]]
    if readout.TRIM_TEMP_C not in temps:
        raise MeasurementError("the characterisation has no point at the trim temperature")
    trim_run = model.run(characterisation, [(readout.TRIM_TEMP_C, 0, TRIM_CONVERSIONS)], order, seed, folder / "trim")
    code, clipped = readout.trim_code([count for _, _, count in trim_run], coefficients)
    if clipped:
        print(f"note: the trim code of the {order} order is clipped to {code} by the pins' range")
    readings = model.run(characterisation, [(temp, code, 1) for temp in temps], order, seed + 1, folder / "sweep")
    read_temps = np.array([temp for temp, _, _ in readings])
    counts = np.array([count for _, _, count in readings], dtype=float)
    if not np.array_equal(read_temps, np.array(temps)):
        raise MeasurementError("the model's readings do not follow the temperatures of the sweep")
    errors = readout.temperature(counts / readout.W, coefficients) - read_temps
    trim_density = np.mean([model.density(count, 0) for _, _, count in trim_run])
    densities = (counts - code) / readout.W
    return code, trim_density, read_temps, errors, densities


def matched(characterisation):
    """The same characterisation with every element-matching state at the mean of the twelve: perfect matching."""
    ideal = copy.deepcopy(characterisation)
    for name in ("vbe_v", "dvbe_v"):
        ideal[name] = [[float(np.mean(row))] * len(row) for row in characterisation[name]]
    return ideal


def noiseless_sweep(characterisation, folder, order=PRODUCT_ORDER):
    """Untrimmed count of one conversion at each temperature, without noise, for fitting the readout curve."""
    quiet = copy.deepcopy(characterisation)
    quiet["noise"]["cycle_vrms"] = 0.0
    temps = [float(value) for value in quiet["temperatures_c"]]
    readings = model.run(quiet, [(temp, 0, 1) for temp in temps], order, noise_seed(0), folder)
    return [temp for temp, _, _ in readings], [count for _, _, count in readings]


def reading_noise(characterisation, folder, conversions=NOISE_CONVERSIONS, order=PRODUCT_ORDER):
    """Rms spread of the count over conversions at 27 C, from the model's seeded kT/C term, and what it is in
    degrees Celsius through the readout curve's slope there."""
    readings = model.run(characterisation, [(readout.TRIM_TEMP_C, 0, conversions)], order, noise_seed(0), folder)
    counts = np.array([count for _, _, count in readings], dtype=float)
    if len(counts) != conversions:
        raise MeasurementError(f"the model gave {len(counts)} of {conversions} conversions at the trim point")
    spread = float(np.std(counts, ddof=1))
    slope = np.polyval(np.polyder(readout.load()), float(np.mean(counts)) / readout.W) / readout.W
    return spread, spread * slope


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("error: SIGNOFF_DIR is not set, so there is no corner to characterise", file=sys.stderr)
        return 1
    sample = int(os.environ.get("SIGNOFF_SEED") or 0)
    try:
        characterisation = characterise(folder / "model")
        coefficients = readout.load()

        # PERFECT MATCHING
        # The same noise and the mean state show what element matching leaves after modulation.
        seed = noise_seed(sample)
        _, _, _, baseline, _ = sweep(matched(characterisation), PRODUCT_ORDER, seed, folder / "model" / "matched",
                                     coefficients)

        # EACH ORDER
        worst = {}
        for order in ORDERS:
            code, trim_density, temps, errors, densities = sweep(characterisation, order, seed,
                                                                 folder / "model" / order, coefficients)
            worst[order] = float(np.max(np.abs(errors)))
            print(f"temperature_error_{order}_c = {worst[order]:.4f}")
            print(f"element_matching_{order}_c = {float(np.max(np.abs(errors - baseline))):.4f}")
            if order == PRODUCT_ORDER:
                print(f"trim_code = {code}")
                print(f"trim_density = {trim_density:.6f}")
                print(f"worst_temp_c = {temps[int(np.argmax(np.abs(errors)))]:.1f}")
                rows = "\n".join(f"{temp:7.1f} {rho:.6f} {error:+.4f}"
                                 for temp, rho, error in zip(temps, densities, errors))
                (folder / "temperature_error.txt").write_text(f"temp_c density error_c ({order} order)\n{rows}\n")
        print(f"temperature_error_c = {worst[PRODUCT_ORDER]:.4f}")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
