import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ruddytherm import dvbe

CASES = Path(__file__).parent / "cases"
CYCLE = 10e-6
HIGH = 3.3


@pytest.fixture(scope="module")
def ideal_pair(tmp_path_factory):
    """The ideal n = 1 pair of tests/cases, simulated by ngspice at 27 C."""
    folder = tmp_path_factory.mktemp("ideal_pair")
    assert shutil.which("ngspice"), "ngspice is needed to simulate the ideal diode pair"
    subprocess.run(["ngspice", "-b", str(CASES / "ideal_pair.sp")], cwd=folder, check=True, capture_output=True, timeout=120)
    return folder / "ideal_pair.txt"


def write(path, time, columns):
    names = ["time", *(f"v({name})" for name in columns)]
    rows = np.column_stack([time, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def phases(cycles, points=40, edge=2e-9):
    """Time points and a phi1 clock, high in the first half of each cycle, with edges of a few nanoseconds."""
    coarse = np.linspace(0, cycles * CYCLE, cycles * points + 1)
    edges = np.arange(2 * cycles + 1) * CYCLE / 2
    time = np.unique(np.concatenate([coarse, edges + edge, edges - edge])).clip(0, cycles * CYCLE)
    time = np.unique(time)
    phase = time % CYCLE
    phi1 = HIGH * np.clip(np.minimum(phase, CYCLE / 2 - phase) / edge + 0.5, 0, 1)
    phi1[phase < edge] = HIGH
    return time, phi1


def states(time):
    """Cycle index and element-matching state k = cycle mod 12 at each time point."""
    cycle = np.floor(time / CYCLE).astype(int)
    return cycle, cycle % 12


def pair(time, values, unit=0.66):
    """qa, qb and swap for ΔVBE values given per cycle, with the five-unit node on qb for states 0 to 5."""
    cycle, state = states(time)
    swap = state >= 6
    low, high = np.full(time.shape, unit), unit + values[np.minimum(cycle, len(values) - 1)]
    return np.where(swap, high, low), np.where(swap, low, high), np.where(swap, HIGH, 0.0)


# IDEAL PAIR

def test_reads_ideal_pair_at_27c(ideal_pair):
    mean, average, worst = dvbe.rotation(dvbe.read(ideal_pair))
    assert dvbe.ideal_dvbe(27) == pytest.approx(41.6e-3, rel=1e-3)
    assert mean == pytest.approx(41.6e-3, rel=0.01)
    assert abs(average) < 1e-3 and abs(worst) < 1e-3


def test_command_prints_figures(ideal_pair):
    done = subprocess.run(["python3", "-m", "ruddytherm.dvbe", "rotation", str(ideal_pair)], capture_output=True, text=True,
                          cwd=Path(__file__).parents[1])
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["dvbe_mv"]) == pytest.approx(41.6, rel=0.01)
    assert abs(float(figures["rotation_error_pct"])) < 1e-3


def test_swapped_ratio_fails(ideal_pair, tmp_path):
    text = ideal_pair.read_text().split("\n", 1)
    swapped = tmp_path / "swapped.txt"
    swapped.write_text(text[0].replace("v(qa)", "v(qx)").replace("v(qb)", "v(qa)").replace("v(qx)", "v(qb)") + "\n" + text[1])
    with pytest.raises(dvbe.MeasurementError, match="swapped"):
        dvbe.rotation(dvbe.read(swapped))


def test_swapped_reference_fails(ideal_pair, tmp_path):
    wave = dvbe.read(ideal_pair)
    wave.columns["refhi"] = 1 - wave.columns["refhi"]
    with pytest.raises(dvbe.MeasurementError, match="swapped"):
        dvbe.reference(wave)


# BROKEN INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(dvbe.MeasurementError, match="no such"):
        dvbe.read(tmp_path / "absent.txt")


def test_missing_column_fails(ideal_pair, tmp_path):
    lines = ideal_pair.read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(" ".join(line.split()[:-2]) for line in lines) + "\n")
    with pytest.raises(dvbe.MeasurementError, match="no column ref"):
        dvbe.rotation(dvbe.read(cut))


def test_garbled_value_fails(ideal_pair, tmp_path):
    lines = ideal_pair.read_text().splitlines()
    lines[50] = lines[50].replace("e-01", "e-0l", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines))
    with pytest.raises(dvbe.MeasurementError, match="not a number"):
        dvbe.read(garbled)


def test_truncated_row_fails(ideal_pair, tmp_path):
    text = ideal_pair.read_text()
    truncated = tmp_path / "truncated.txt"
    truncated.write_text(text[: len(text) // 2].rsplit(" ", 3)[0])
    with pytest.raises(dvbe.MeasurementError, match="values where the header names"):
        dvbe.read(truncated)


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(dvbe.MeasurementError, match="too few"):
        dvbe.read(empty)


def test_command_fails_on_missing_file(tmp_path):
    done = subprocess.run(["python3", "-m", "ruddytherm.dvbe", "rotation", str(tmp_path / "absent.txt")], capture_output=True,
                          text=True, cwd=Path(__file__).parents[1])
    assert done.returncode == 1 and "error:" in done.stderr and not done.stdout


# SAMPLING

def test_samples_at_the_end_of_phi1(tmp_path):
    time, phi1 = phases(24)
    qa, qb, swap = pair(time, np.full(24, 40e-3))
    # a 2 mV step on the five-unit node while phi1 is low must not reach the samples
    disturbed = np.where(phi1 > 0, 0.0, 2e-3)
    qb = qb + np.where(swap > 0, 0.0, disturbed)
    qa = qa + np.where(swap > 0, disturbed, 0.0)
    wave = dvbe.read(write(tmp_path / "w.txt", time, {"qa": qa, "qb": qb, "swap": swap, "phi1": phi1}))
    _, values, _ = dvbe.cycle_samples(wave)
    assert np.allclose(values, 40e-3, atol=1e-6)


def test_worst_state_is_picked_in_both_orders(tmp_path):
    errors = np.zeros(12)
    errors[3], errors[8] = 0.3e-2, -0.5e-2
    for order in (errors, errors[::-1]):
        values = 40e-3 * (1 + np.concatenate([order, order]))
        time, phi1 = phases(24)
        qa, qb, swap = pair(time, values)
        ref_time = time
        refhi = np.where((ref_time % (4 * CYCLE)) >= 2 * CYCLE, 1.0, 0.0)
        ref = 0.6 + 40e-3 * refhi
        wave = dvbe.read(write(tmp_path / "w.txt", time, {"qa": qa, "qb": qb, "swap": swap, "phi1": phi1, "ref": ref, "refhi": refhi}))
        mean, average, worst = dvbe.rotation(wave)
        assert worst == pytest.approx(-0.5, abs=1e-6)
        assert average == pytest.approx((0.3 - 0.5) / 12, abs=1e-6)


# WAKE-UP

def test_wakeup_time_of_a_known_settling(tmp_path):
    cycles, release, tau = 60, 5e-6, 12e-6
    time, phi1 = phases(cycles, points=80)
    cycle, state = states(time)
    sample_times = np.arange(cycles) * CYCLE + CYCLE / 2
    values = 42e-3 * (1 + 0.05 * np.exp(-(sample_times - release) / tau))
    qa, qb, swap = pair(time, values)
    unit = state % 6
    directions = {f"dir{index}": np.where((unit == index) ^ (state >= 6), HIGH, 0.0) for index in range(6)}
    pin = np.where(time < release, 1.2, 0.0)
    wave = dvbe.read(write(tmp_path / "w.txt", time, {"qa": qa, "qb": qb, "swap": swap, "phi1": phi1, "pin": pin, **directions}))
    expected_cycle = math.ceil(release / CYCLE + tau * math.log(0.05 / 1e-3) / CYCLE - 0.5)
    # each later sample is compared with the last one of its state, which still holds a trace of the settling
    measured = dvbe.wakeup(wave)
    assert measured == pytest.approx((expected_cycle * CYCLE + CYCLE / 2 - release) * 1e6, abs=CYCLE * 1e6 + 1e-3)
    assert 40 < measured < 60


def rotating(cycles, release):
    time, phi1 = phases(cycles)
    cycle, state = states(time)
    qa, qb, swap = pair(time, np.full(cycles, 42e-3))
    unit = state % 6
    directions = {f"dir{index}": np.where((unit == index) ^ (state >= 6), HIGH, 0.0) for index in range(6)}
    pin = np.where(time < release, 1.2, 0.0)
    return {"qa": qa, "qb": qb, "swap": swap, "phi1": phi1, "pin": pin, **directions}, time


def test_wakeup_with_one_rotation_after_settling(tmp_path):
    columns, time = rotating(15, 5e-6)
    wave = dvbe.read(write(tmp_path / "w.txt", time, columns))
    assert dvbe.wakeup(wave) == pytest.approx(10.0, abs=0.01)


def test_wakeup_needs_more_than_one_rotation(tmp_path):
    columns, time = rotating(12, 1e-6)
    wave = dvbe.read(write(tmp_path / "w.txt", time, columns))
    with pytest.raises(dvbe.MeasurementError, match="no more than the one rotation"):
        dvbe.wakeup(wave)


def test_wakeup_needs_direction_lines(tmp_path):
    time, phi1 = phases(30)
    qa, qb, swap = pair(time, np.full(30, 42e-3))
    pin = np.where(time < 5e-6, 1.2, 0.0)
    wave = dvbe.read(write(tmp_path / "w.txt", time, {"qa": qa, "qb": qb, "swap": swap, "phi1": phi1, "pin": pin}))
    with pytest.raises(dvbe.MeasurementError, match="no column dir0"):
        dvbe.wakeup(wave)
