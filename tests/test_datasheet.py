import json
import math

import numpy as np
import pytest

from ruddytherm import datasheet, dvbe
from test_dvbe import CYCLE, DELAY, wake_columns, wake_grid, write
from test_temperature import characterisation as sensor

HEADER = "temp_c density error_c (bitstream order)"
OLD_HEADER = "temp_c error_c (bitstream order)"
TEMPS = [-40.0, 27.0, 105.0]
CELLS = "* The cells of bench model\n* rt_frontend, extracted by Magic\n.subckt rt_frontend vdda vss qa qb\n.ends\n"


def table(path, rows, header=HEADER):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    return path


def model_run(folder, errors, density=0.43):
    rows = [(temp, density + 0.001 * temp, error) for temp, error in zip(TEMPS, errors)]
    table(folder / "temperature_error.txt", rows)
    (folder / "cells.spice").write_text(CELLS)


def model_corner(folder, corner, samples):
    model_run(folder / corner, [0.1, -0.2, 0.3])
    for index in range(1, len(samples) + 1):
        model_run(folder / f"{corner}_sample_{index}", samples[index - 1])
    (folder / corner / "model").mkdir()
    characterisation = sensor()
    characterisation["noise"] = {"sampling_vrms": 98e-6, "cycle_vrms": 318e-6}
    (folder / corner / "model" / "characterisation.json").write_text(json.dumps(characterisation))


def settling_wave(path, cycles=60, release=5e-6, tau=12e-6, held=3):
    """ΔVBE 5% high at the release, settling with tau, in states k = cycle mod 12 that stand 0.2% apart, with the
    integrators held in reset until cycle held."""
    time = wake_grid(cycles, release, points=80)
    cycle = np.arange(cycles)
    values = 42e-3 * (1 + 0.002 * (cycle % 12)) * (1 + 0.05 * np.exp(-(cycle * CYCLE + CYCLE / 2 - release) / tau))
    path.parent.mkdir(parents=True, exist_ok=True)
    write(path, time, wake_columns(time, values, release, held=held))
    (path.parent / "cells.spice").write_text(CELLS)
    return values


# TEMPERATURE-ERROR TABLE

def test_reads_the_table_by_its_header(tmp_path):
    path = table(tmp_path / "t.txt", [(-40.0, 0.40, -0.25), (27.0, 0.43, 0.01), (105.0, 0.47, 0.3)])
    sweep = datasheet.read_sweep(path)
    assert list(sweep.temps) == TEMPS
    assert list(sweep.errors) == [-0.25, 0.01, 0.3]
    assert sweep.density_at(27.0) == 0.43


def test_table_without_density_fails(tmp_path):
    with pytest.raises(datasheet.MeasurementError, match="does not name"):
        datasheet.read_sweep(table(tmp_path / "t.txt", [(-40.0, -0.25), (27.0, 0.01)], OLD_HEADER))


@pytest.mark.parametrize("header, row, message", [
    (HEADER, "27.0 0.43 +0.0l", "not a number"),
    (HEADER, "27.0 0.43", "2 values where the header names 3"),
    ("temp_c rho error_c (bitstream order)", "27.0 0.43 0.01", "does not name"),
])
def test_broken_table_fails(tmp_path, header, row, message):
    path = tmp_path / "t.txt"
    path.write_text(f"{header}\n-40.0 0.40 -0.25\n{row}\n105.0 0.47 0.3\n")
    with pytest.raises(datasheet.MeasurementError, match=message):
        datasheet.read_sweep(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(datasheet.MeasurementError, match="no such file"):
        datasheet.read_sweep(tmp_path / "absent.txt")


@pytest.mark.parametrize("errors", [[0.2, -0.5, 0.4], [0.4, -0.5, 0.2]])
def test_worst_is_the_largest_magnitude(tmp_path, errors):
    sweep = datasheet.read_sweep(table(tmp_path / "t.txt", [(temp, 0.43, error) for temp, error in zip(TEMPS, errors)]))
    assert sweep.worst() == (0.5, 27.0)


# SAMPLES

@pytest.mark.parametrize("reverse", [False, True])
def test_sample_statistics_in_either_order(tmp_path, reverse):
    samples = [[0.1, 0.0, -0.05], [-0.3, 0.2, 0.1]]
    model_corner(tmp_path, "tt", samples[::-1] if reverse else samples)
    corner = datasheet.read_corner(tmp_path, "tt", 2)
    # largest |error| 0.1 and 0.3: mean 0.2, σ 0.1 √2
    assert corner.sample_bound() == pytest.approx(0.2 + 3 * 0.1 * math.sqrt(2))
    low, high = corner.envelope()
    spread = 3 * np.abs(np.subtract(*samples)) / math.sqrt(2)
    assert low == pytest.approx(np.mean(samples, axis=0) - spread)
    assert high == pytest.approx(np.mean(samples, axis=0) + spread)


@pytest.mark.parametrize("wanted, message", [(3, "lacking 3"), (1, "with 2 beyond")])
def test_sample_count_must_match(tmp_path, wanted, message):
    model_corner(tmp_path, "tt", [[0.1, 0.0, 0.1], [0.2, 0.0, 0.1]])
    with pytest.raises(datasheet.MeasurementError, match=message):
        datasheet.read_corner(tmp_path, "tt", wanted)


def test_sample_without_its_table_fails(tmp_path):
    model_corner(tmp_path, "tt", [[0.1, 0.0, 0.1], [0.2, 0.0, 0.1]])
    (tmp_path / "tt_sample_2" / "temperature_error.txt").unlink()
    with pytest.raises(datasheet.MeasurementError, match="tt_sample_2/temperature_error.txt: no such file"):
        datasheet.read_corner(tmp_path, "tt", 2)


# WAKE-UP

def test_wakeup_series_against_each_state_final_value(tmp_path):
    values = settling_wave(tmp_path / "frontend.txt")
    wakeup = datasheet.read_wakeup(tmp_path, "tt")
    assert wakeup.time_us == pytest.approx(dvbe.wakeup(dvbe.read(tmp_path / "frontend.txt")))
    # the first integrating cycle is cycle 3, whose state last occurs in cycle 51
    assert wakeup.times_us[0] == pytest.approx((4 * CYCLE + DELAY - 5e-6) * 1e6, abs=1e-3)
    assert wakeup.deviations[0] == pytest.approx((values[3] / values[51] - 1) * 100)
    assert np.all(wakeup.deviations[-12:] == 0)


def test_wakeup_without_release_fails(tmp_path):
    time = wake_grid(20, 5e-6)
    columns = wake_columns(time, np.full(20, 42e-3), 5e-6)
    columns["pin"] = np.zeros(time.shape)
    write(tmp_path / "frontend.txt", time, columns)
    with pytest.raises(datasheet.MeasurementError, match="frontend.txt: the signal never switches"):
        datasheet.read_wakeup(tmp_path, "tt")


# WHOLE RUN

def whole_run(runs, header=HEADER):
    for offset, corner in enumerate(datasheet.CORNERS):
        model_corner(runs / "spec" / "model", corner, [[0.1 * offset, 0.2, -0.1], [0.3, 0.0, 0.1 * offset],
                                                      [-0.2, 0.1, 0.0]])
        settling_wave(runs / "spec" / "wakeup" / corner / "frontend.txt", tau=(4 + 4 * offset) * 1e-6)
    if header != HEADER:
        path = runs / "spec" / "model" / "tt" / "temperature_error.txt"
        path.write_text(f"{header}\n" + "\n".join(f"{temp} 0.1" for temp in TEMPS) + "\n")


def test_writes_the_three_plots(tmp_path, capsys):
    runs, out = tmp_path / "runs", tmp_path / "doc"
    whole_run(runs)
    assert datasheet.main([str(runs), str(out), "--samples", "3"]) == 0
    for name in ("density_vs_temperature.png", "temperature_error.png", "wakeup_dvbe.png"):
        data = (out / name).read_bytes()
        assert data.startswith(b"\x89PNG\r\n\x1a\n") and len(data) < 100_000
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == 6 and all(str(runs) in line for line in printed)
    assert "0.300 °C at 105 °C nominal" in printed[0] and "3 samples" in printed[0]
    assert "count spread" in printed[0]


def test_run_without_density_column_writes_nothing(tmp_path, capsys):
    runs, out = tmp_path / "runs", tmp_path / "doc"
    whole_run(runs, OLD_HEADER)
    assert datasheet.main([str(runs), str(out), "--samples", "3"]) == 1
    assert "does not name" in capsys.readouterr().err
    assert not out.exists()


def test_limit_and_samples_come_from_the_specification():
    assert datasheet.spec_row() == (2.0, 30)
