"""Plots and figures of the datasheet, read from the folders of one signoff run of the model and wakeup benches."""

import argparse
import io
import json
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from matplotlib.patches import Patch
from PIL import Image

from . import dvbe, readout, temperature
from .waveform import MeasurementError, read

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
COLUMNS = ("temp_c", "density", "error_c")
CONFIG = Path(__file__).parents[1] / "signoff" / "ruddytherm.toml"
LIMIT_ROW = "temperature_error_mismatch"
FIGURE_SIZE = (6.4, 4.0)
DPI = 100


# READERS

@dataclass
class Sweep:
    path: Path
    temps: np.ndarray
    errors: np.ndarray
    densities: np.ndarray

    def density_at(self, temp):
        matches = np.nonzero(self.temps == temp)[0]
        if len(matches) != 1:
            raise MeasurementError(f"{self.path}: holds {len(matches)} rows at {temp:g} C, not one")
        return float(self.densities[matches[0]])

    def worst(self):
        """Largest |error| and its temperature."""
        index = int(np.argmax(np.abs(self.errors)))
        return float(abs(self.errors[index])), float(self.temps[index])


def read_sweep(path):
    """A temperature-error table of the model bench, by the column names of its header."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasurementError(f"{path}: is empty")
    names = tuple(lines[0].split("(")[0].split())
    if names != COLUMNS:
        raise MeasurementError(f"{path}: the header {lines[0].strip()!r} does not name {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(words)} values where the header names {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: a value that is not a number: {line.strip()[:80]}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: holds {len(rows)} rows, too few for a sweep")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: the temperatures do not rise from row to row")
    columns = dict(zip(names, data.T))
    return Sweep(path, columns["temp_c"], columns["error_c"], columns["density"])


def front_end(folder):
    """How the front end was simulated in a run folder: extracted or schematic, from the cells the bench ran."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not re.search(r"(?im)^\.subckt rt_frontend\b", text):
        raise MeasurementError(f"{path}: holds no rt_frontend")
    return "extracted" if re.search(r"(?m)^\* rt_frontend, extracted by ", text) else "schematic"


def read_characterisation(folder):
    """The characterisation of a nominal model run, with its noise estimate in volts rms at sampling and over one
    cycle."""
    path = Path(folder) / "model" / "characterisation.json"
    try:
        characterisation = json.loads(path.read_text())
        noise = characterisation["noise"]
        return path, characterisation, float(noise["sampling_vrms"]), float(noise["cycle_vrms"])
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: no noise estimate ({error!r})") from None


def spec_row(config=CONFIG, name=LIMIT_ROW):
    """Limit and sample count of a row of the specification."""
    try:
        rows = tomllib.loads(Path(config).read_text())["spec"]
        row = next(row for row in rows if row.get("name") == name)
        return float(row["max"]), int(row["samples"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, StopIteration) as error:
        raise MeasurementError(f"{config}: no row {name} with max and samples ({error!r})") from None


# MODEL BENCH

@dataclass
class Corner:
    name: str
    folder: Path
    nominal: Sweep
    samples: list
    noise: tuple
    front_end: str

    def sample_bound(self):
        """Mean + 3σ of the largest |error| of each sample, σ of the samples as the specification takes it."""
        worsts = [sample.worst()[0] for sample in self.samples]
        return statistics.fmean(worsts) + 3 * statistics.stdev(worsts)

    def envelope(self):
        """Mean − 3σ and mean + 3σ of the samples' errors at each temperature."""
        errors = np.array([sample.errors for sample in self.samples])
        mean, sigma = errors.mean(axis=0), errors.std(axis=0, ddof=1)
        return mean - 3 * sigma, mean + 3 * sigma

    def sample_span(self):
        return f"{self.samples[0].path.parent} to {self.samples[-1].path.parent.name}"


def read_corner(model_folder, corner, samples):
    """Nominal run and mismatch samples 1 to samples of one corner, every one on the nominal run's temperatures."""
    model_folder = Path(model_folder)
    folder = model_folder / corner
    nominal = read_sweep(folder / "temperature_error.txt")
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    found = {int(match.group(1)) for path in model_folder.iterdir() if (match := pattern.fullmatch(path.name))}
    wanted = set(range(1, samples + 1))
    if found != wanted:
        missing, extra = sorted(wanted - found), sorted(found - wanted)
        raise MeasurementError(f"{model_folder}: the samples of {corner} are {len(found)} folders, not 1 to {samples}"
                               + (f", lacking {', '.join(map(str, missing[:10]))}" if missing else "")
                               + (f", with {', '.join(map(str, extra[:10]))} beyond" if extra else ""))
    runs = [read_sweep(model_folder / f"{corner}_sample_{index}" / "temperature_error.txt") for index in sorted(wanted)]
    for run in runs:
        if not np.array_equal(run.temps, nominal.temps):
            raise MeasurementError(f"{run.path}: its temperatures differ from those of {nominal.path}")
    sources = {front_end(path) for path in [folder, *(run.path.parent for run in runs)]}
    if len(sources) != 1:
        raise MeasurementError(f"{model_folder}: the runs of {corner} mix an extracted and a schematic front end")
    return Corner(corner, folder, nominal, runs, read_characterisation(folder), sources.pop())


# WAKE-UP BENCH

@dataclass
class Wakeup:
    name: str
    path: Path
    time_us: float          # the bench's figure
    times_us: np.ndarray    # end of phi2 of each integrating ΔVBE cycle, from the release
    deviations: np.ndarray  # against the state's final value, in percent
    front_end: str


def read_wakeup(folder, corner):
    """ΔVBE of every integrating ΔVBE cycle after the pd release against the final value of its own element-matching
    state, as the wakeup bench judges it."""
    folder = Path(folder)
    path = folder / "frontend.txt"
    wave = read(path)
    try:
        times, deviations, settled = dvbe.wakeup_series(wave)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return Wakeup(corner, path, settled, times, deviations, front_end(folder))


# PLOTS

def figure():
    fig = Figure(figsize=FIGURE_SIZE, dpi=DPI)
    FigureCanvasAgg(fig)
    axes = fig.subplots()
    axes.grid(True, color="0.88", linewidth=0.6)
    return fig, axes


def finish(fig, note, path):
    fig.text(0.01, 0.012, note, fontsize=6.5, color="0.35", ha="left", va="bottom", linespacing=1.3)
    fig.tight_layout(rect=(0, 0.06, 1, 1))

    # A palette of 256 colours keeps a plot of many antialiased lines to a third of its RGBA size.
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    Image.open(buffer).convert("RGB").quantize(256).save(path, optimize=True)


def model_note(run, corners):
    sources = {corner.front_end for corner in corners}
    return (f"Run {run}, model bench at {', '.join(corner.name for corner in corners)}.\nReal-number model with "
            f"parameters from the schematic blocks and the {' and '.join(sorted(sources))} front end.")


def plot_density(corners, run, path):
    fig, axes = figure()
    for corner in corners:
        axes.plot(corner.nominal.temps, corner.nominal.densities, marker=".", color=COLOURS.get(corner.name),
                  label=f"{corner.name}, nominal")
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("untrimmed sinc2 ones-density ρ")
    axes.legend(loc="best", fontsize=8)
    finish(fig, model_note(run, corners), path)


def plot_error(corners, limit, run, path):
    fig, axes = figure()
    for corner in corners:
        colour = COLOURS.get(corner.name)
        temps = corner.nominal.temps
        errors = np.array([sample.errors for sample in corner.samples])
        axes.fill_between(temps, errors.min(axis=0), errors.max(axis=0), color=colour, alpha=0.15, linewidth=0)
        for bound in corner.envelope():
            axes.plot(temps, bound, color=colour, linewidth=1.0, linestyle="--")
        axes.plot(temps, corner.nominal.errors, color=colour, linewidth=1.8)
    for sign in (-1, 1):
        axes.axhline(sign * limit, color="black", linewidth=1.0, linestyle="-.")
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("temperature error after trim at 27 °C (°C)")

    # legend
    counts = sorted({len(corner.samples) for corner in corners})
    handles = [Line2D([], [], color=COLOURS.get(corner.name), linewidth=1.8, label=corner.name) for corner in corners]
    handles += [Line2D([], [], color="0.3", linewidth=1.8, label="nominal"),
                Patch(color="0.3", alpha=0.15, linewidth=0,
                      label=f"range of {' or '.join(map(str, counts))} mismatch samples"),
                Line2D([], [], color="0.3", linewidth=1.0, linestyle="--", label="samples' mean ± 3σ"),
                Line2D([], [], color="black", linewidth=1.0, linestyle="-.", label=f"±{limit:.1f} °C limit")]
    axes.legend(handles=handles, loc="lower left", fontsize=7.5, ncol=2)
    finish(fig, model_note(run, corners), path)


def plot_wakeup(wakeups, run, path):
    fig, axes = figure()
    band = dvbe.WAKEUP_TOLERANCE * 100
    axes.axhspan(-band, band, color="0.85", label=f"±{band:g} % band")
    for wakeup in wakeups:
        axes.plot(wakeup.times_us, wakeup.deviations, marker=".", linewidth=1.0, color=COLOURS.get(wakeup.name),
                  label=f"{wakeup.name}, within the band from {wakeup.time_us:.1f} µs")
    # A symmetric log axis keeps the band readable when the first cycles start far off.
    if max(float(np.max(np.abs(wakeup.deviations))) for wakeup in wakeups) > 20 * band:
        axes.set_yscale("symlog", linthresh=band)
    axes.set_xlim(left=0)
    axes.set_xlabel("time from pd release (µs)")
    axes.set_ylabel("ΔVBE against its state's final value (%)")
    axes.legend(loc="best", fontsize=8)
    sources = {wakeup.front_end for wakeup in wakeups}
    note = (f"Run {run}, wakeup bench at {', '.join(wakeup.name for wakeup in wakeups)}.\nWhole circuit on transistors "
            f"(schematic, {' and '.join(sorted(sources))} front end), the sequencer's RTL co-simulated.")
    finish(fig, note, path)


# FIGURES

def figures(corners, wakeups, noise_folder):
    printed = []
    for corner in corners:
        worst, worst_temp = corner.nominal.worst()
        density = corner.nominal.density_at(readout.TRIM_TEMP_C)
        noise_path, characterisation, sampling, cycle = corner.noise
        spread, spread_c = temperature.reading_noise(characterisation, noise_folder / corner.name)
        printed.append(
            f"{corner.name}: largest |error| {worst:.3f} °C at {worst_temp:g} °C nominal ({corner.folder}), "
            f"{corner.sample_bound():.3f} °C mean + 3σ of {len(corner.samples)} samples ({corner.sample_span()}), "
            f"ρ {density:.6f} at {readout.TRIM_TEMP_C:g} °C ({corner.folder}), "
            f"noise estimate {sampling * 1e6:.1f} µV rms at sampling and {cycle * 1e6:.1f} µV rms a cycle "
            f"({noise_path}), so a count spread of {spread:.2f} rms or {spread_c:.3f} °C rms over "
            f"{temperature.NOISE_CONVERSIONS} conversions at {readout.TRIM_TEMP_C:g} °C, "
            f"model with the {corner.front_end} front end")
    for wakeup in wakeups:
        printed.append(f"{wakeup.name}: ΔVBE within {dvbe.WAKEUP_TOLERANCE * 100:g} % of its state's final value "
                       f"from the integrating cycle whose phi2 ends {wakeup.time_us:.2f} µs after the pd release "
                       f"({wakeup.path}), "
                       f"whole circuit on transistors with the {wakeup.front_end} front end")
    return printed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ruddytherm.datasheet", description=__doc__)
    parser.add_argument("runs", help="the --out folder of one signoff sim run of model and wakeup")
    parser.add_argument("outdir")
    parser.add_argument("--samples", type=int, help=f"mismatch samples a corner, by default those of {LIMIT_ROW}")
    args = parser.parse_args(argv)
    runs, outdir = Path(args.runs), Path(args.outdir)
    try:
        limit, samples = spec_row()
        samples = samples if args.samples is None else args.samples
        if samples < 2:
            raise MeasurementError(f"{samples} samples give no σ")
        corners = [read_corner(runs / "spec" / "model", corner, samples) for corner in CORNERS]
        wakeups = [read_wakeup(runs / "spec" / "wakeup" / corner, corner) for corner in CORNERS]
        printed = figures(corners, wakeups, runs / "noise")

        outdir.mkdir(parents=True, exist_ok=True)
        plot_density(corners, runs, outdir / "density_vs_temperature.png")
        plot_error(corners, limit, runs, outdir / "temperature_error.png")
        plot_wakeup(wakeups, runs, outdir / "wakeup_dvbe.png")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(printed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
