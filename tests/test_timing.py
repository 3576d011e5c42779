import numpy as np
import pytest

from ruddytherm import timing
from ruddytherm.waveform import MeasurementError, read

CYCLE = 10e-6
HIGH = 3.3
EDGE = 2e-9


def square(time, rises, falls):
    """A logic signal with short linear edges at the given times, low before the first rise."""
    level = np.zeros_like(time)
    for start in rises:
        level += np.clip((time - start) / EDGE + 0.5, 0, 1)
    for start in falls:
        level -= np.clip((time - start) / EDGE + 0.5, 0, 1)
    return HIGH * level


def grid(cycles, extra):
    coarse = np.linspace(0, cycles * CYCLE, cycles * 200 + 1)
    marks = np.concatenate([[t - EDGE, t, t + EDGE] for t in extra])
    return np.unique(np.concatenate([coarse, marks]).clip(0, cycles * CYCLE))


def wave_file(path, cycles, bs_rises, bs_falls, select_rises=(), select_falls=()):
    starts = np.arange(cycles) * CYCLE
    phi2_rise, phi2_fall = starts + 5e-6, starts + 9.99e-6
    phi2d_rise = starts + 5.01e-6
    marks = [*phi2_rise, *phi2_fall, *phi2d_rise, *bs_rises, *bs_falls, *select_rises, *select_falls]
    time = grid(cycles, marks)
    columns = {
        "phi2": square(time, phi2_rise, phi2_fall),
        "phi2d": square(time, phi2d_rise, starts + 10e-6 - 5e-9),
        "bs": square(time, bs_rises, bs_falls),
        "swap": square(time, select_rises, select_falls),
        "order": square(time, starts[1::2] + 3.75e-6, starts[2::2] + 3.75e-6),
    }
    columns |= {f"dir{index}": np.zeros_like(time) for index in range(6)}
    names = ["time", *(f"v({name})" for name in columns)]
    rows = np.column_stack([time, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return read(path)


def test_bs_lead_is_the_least_in_both_polarities(tmp_path):
    late = 4.9e-6 + 2 * CYCLE
    for rises, falls in (([3.75e-6, late], [CYCLE + 3.75e-6]), ([3.75e-6, 2 * CYCLE + 3.75e-6], [CYCLE + 3.75e-6, late + CYCLE])):
        wave = wave_file(tmp_path / "w.txt", 6, rises, falls)
        lead = timing.bs_lead(wave)
        expected = 5.01e-6 - 4.9e-6
        assert lead == pytest.approx(expected, abs=2e-9)


def test_select_margin_on_either_side_of_the_end_of_phi2(tmp_path):
    starts = np.arange(6) * CYCLE
    for rises, falls, expected in (([CYCLE + 9.49e-6], [3 * CYCLE + 3.75e-6], 0.5e-6),
                                   ([CYCLE + 3.75e-6], [3 * CYCLE + 10.29e-6], 0.3e-6)):
        wave = wave_file(tmp_path / "w.txt", 6, [3.75e-6], [CYCLE + 3.75e-6], rises, falls)
        assert timing.select_margin(wave) == pytest.approx(expected, abs=5e-9)


def test_nominal_timing(tmp_path):
    wave = wave_file(tmp_path / "w.txt", 6, [3.75e-6, 2 * CYCLE + 3.75e-6], [CYCLE + 3.75e-6])
    assert timing.bs_lead(wave) == pytest.approx(1.26e-6, abs=2e-9)
    assert timing.select_margin(wave) == pytest.approx(3.76e-6, abs=5e-9)


def test_missing_select_line_fails(tmp_path):
    wave = wave_file(tmp_path / "w.txt", 4, [3.75e-6], [CYCLE + 3.75e-6])
    del wave.columns["dir3"]
    with pytest.raises(MeasurementError, match="no column dir3"):
        timing.select_margin(wave)


def test_bs_that_never_changes_fails(tmp_path):
    wave = wave_file(tmp_path / "w.txt", 4, [], [])
    with pytest.raises(MeasurementError, match="never switches"):
        timing.bs_lead(wave)
