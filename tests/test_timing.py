import numpy as np
import pytest

from ruddytherm import timing
from ruddytherm.waveform import MeasurementError, read

CYCLE = 10e-6
HIGH = 3.3
EDGE = 2e-9
SELECT_EDGE = 2.5e-6       # the rising clock edge that starts slot 1
PHI1D_FALL = 5.005e-6
PHI2D_RISE = 5.01e-6
PHI2D_FALL = 10e-6 - 5e-9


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
    phi1d_rise, phi1d_fall = starts + 20e-9, starts + PHI1D_FALL
    phi2d_rise, phi2d_fall = starts + PHI2D_RISE, starts + PHI2D_FALL
    order_rises, order_falls = starts[1::2] + SELECT_EDGE, starts[2::2] + SELECT_EDGE
    marks = [*phi1d_rise, *phi1d_fall, *phi2d_rise, *phi2d_fall, *bs_rises, *bs_falls, *select_rises, *select_falls,
             *order_rises, *order_falls]
    time = grid(cycles, marks)
    columns = {
        "phi1d": square(time, phi1d_rise, phi1d_fall),
        "phi2d": square(time, phi2d_rise, phi2d_fall),
        "bs": square(time, bs_rises, bs_falls),
        "swap": square(time, select_rises, select_falls),
        "order": square(time, order_rises, order_falls),
    }
    columns |= {f"dir{index}": np.zeros_like(time) for index in range(6)}
    names = ["time", *(f"v({name})" for name in columns)]
    rows = np.column_stack([time, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return read(path)


def test_nominal_timing(tmp_path):
    wave = wave_file(tmp_path / "w.txt", 6, [SELECT_EDGE, 2 * CYCLE + SELECT_EDGE], [CYCLE + SELECT_EDGE])
    assert timing.bs_lead(wave) == pytest.approx(PHI2D_RISE - SELECT_EDGE, abs=2e-9)
    assert timing.select_lead(wave) == pytest.approx(PHI1D_FALL - SELECT_EDGE, abs=2e-9)


def test_bs_lead_is_the_least_in_both_polarities(tmp_path):
    late = 2 * CYCLE + 4.9e-6
    for rises, falls in (([SELECT_EDGE, late], [CYCLE + SELECT_EDGE]),
                         ([SELECT_EDGE, 2 * CYCLE + SELECT_EDGE], [CYCLE + SELECT_EDGE, late + CYCLE])):
        wave = wave_file(tmp_path / "w.txt", 6, rises, falls)
        assert timing.bs_lead(wave) == pytest.approx(PHI2D_RISE - 4.9e-6, abs=2e-9)


def test_bs_moving_inside_phi2d_is_negative(tmp_path):
    inside = CYCLE + 7e-6
    for rises, falls in (([SELECT_EDGE, inside], [CYCLE + SELECT_EDGE - 1e-6]),
                         ([SELECT_EDGE], [inside])):
        wave = wave_file(tmp_path / "w.txt", 6, rises, falls)
        assert timing.bs_lead(wave) == pytest.approx(-(7e-6 - PHI2D_RISE), abs=2e-9)


def test_select_lead_is_the_least_in_both_polarities(tmp_path):
    bits = ([SELECT_EDGE], [CYCLE + SELECT_EDGE])
    for rises, falls in (([CYCLE * 2 + 4.5e-6], [3 * CYCLE + 4e-6]), ([CYCLE * 2 + 4e-6], [3 * CYCLE + 4.5e-6])):
        wave = wave_file(tmp_path / "w.txt", 6, *bits, rises, falls)
        assert timing.select_lead(wave) == pytest.approx(PHI1D_FALL - 4.5e-6, abs=2e-9)


def test_select_moving_between_the_two_samples_is_negative(tmp_path):
    # a swap edge in phi2 races the second sample of the cycle, one just after phi2d ends races nothing
    bits = ([SELECT_EDGE], [CYCLE + SELECT_EDGE])
    for rises, falls in (([2 * CYCLE + 6e-6], [3 * CYCLE + 0.3e-6]), ([2 * CYCLE + 0.3e-6], [3 * CYCLE + 6e-6])):
        wave = wave_file(tmp_path / "w.txt", 6, *bits, rises, falls)
        assert timing.select_lead(wave) == pytest.approx(-(6e-6 - PHI1D_FALL), abs=2e-9)


def test_missing_select_line_fails(tmp_path):
    wave = wave_file(tmp_path / "w.txt", 4, [SELECT_EDGE], [CYCLE + SELECT_EDGE])
    del wave.columns["dir3"]
    with pytest.raises(MeasurementError, match="no column dir3"):
        timing.select_lead(wave)


def test_missing_phase_fails(tmp_path):
    wave = wave_file(tmp_path / "w.txt", 4, [SELECT_EDGE], [CYCLE + SELECT_EDGE])
    del wave.columns["phi1d"]
    with pytest.raises(MeasurementError, match="no column phi1d"):
        timing.select_lead(wave)


def test_bs_that_never_changes_fails(tmp_path):
    wave = wave_file(tmp_path / "w.txt", 4, [], [])
    with pytest.raises(MeasurementError, match="never changes"):
        timing.bs_lead(wave)


def test_command_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(bs)\n0 0\n1e-6 oops\n2e-6 0\n")
    assert timing.main([str(path)]) == 1
