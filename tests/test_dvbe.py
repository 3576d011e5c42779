import importlib.util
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
    """Time points and the phi1 and phi2 clocks, phi1 high in the first half of each cycle and phi2 in the second, with
    edges of a few nanoseconds."""
    coarse = np.linspace(0, cycles * CYCLE, cycles * points + 1)
    edges = np.arange(2 * cycles + 1) * CYCLE / 2
    time = np.unique(np.concatenate([coarse, edges + edge, edges - edge])).clip(0, cycles * CYCLE)
    time = np.unique(time)
    # in whole picoseconds, so that the last point falls at the start of a cycle
    phase = np.mod(np.round(time * 1e12), round(CYCLE * 1e12)) * 1e-12
    phi1 = HIGH * np.clip(np.minimum(phase, CYCLE / 2 - phase) / edge + 0.5, 0, 1)
    phi1[phase < edge] = HIGH
    return time, phi1, HIGH - phi1


def states(time):
    """Cycle index and element-matching state k = cycle mod 12 at each time point."""
    cycle = np.floor(time / CYCLE).astype(int)
    return cycle, cycle % 12


def pair(time, values, sequence=None, unit=0.66):
    """qa, qb, swap and dir0 to dir5 for ΔVBE values given per cycle, in the states of sequence (k = cycle mod 12
    unless given), with the five-unit node on qb for states 0 to 5."""
    cycle = np.minimum(np.floor(time / CYCLE).astype(int), len(values) - 1)
    state = cycle % 12 if sequence is None else np.asarray(sequence)[cycle]
    swap = state >= 6
    low, high = np.full(time.shape, unit), unit + np.asarray(values)[cycle]
    columns = {"qa": np.where(swap, high, low), "qb": np.where(swap, low, high), "swap": np.where(swap, HIGH, 0.0)}
    return columns | {f"dir{index}": np.where((state % 6 == index) ^ swap, HIGH, 0.0) for index in range(6)}


def per_cycle(time, values):
    return np.asarray(values)[np.minimum(np.floor(time / CYCLE).astype(int), len(values) - 1)]


def reference_columns(time):
    refhi = np.where((time % (4 * CYCLE)) >= 2 * CYCLE, 1.0, 0.0)
    return {"ref": 0.6 + 40e-3 * refhi, "refhi": refhi}


def counters(bits, settle=11):
    """States of the bitstream-controlled order after a settling cycle in ΔVBE state 11: each bit takes the next state
    of its own counter."""
    count = [0, 0]
    sequence = [settle]
    for bit in bits:
        sequence.append(count[bit])
        count[bit] = (count[bit] + 1) % 12
    return sequence


# the first rotations of the sequencer's permutation table, and a sigma-delta bitstream of density 0.43
PERMUTED = [0x6, 0xb, 0x1, 0x8, 0x5, 0x4, 0x3, 0x7, 0x0, 0x2, 0xa, 0x9]
PERMUTED_NEXT = [0x4, 0x6, 0x7, 0x2, 0xb, 0x8, 0x0, 0xa, 0x3, 0x1, 0x5, 0x9]
BITSTREAM = [int(bit) for bit in "011000101010010101001"]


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

def test_reads_the_mean_at_the_ends_of_phi1_and_phi2(tmp_path):
    time, phi1, phi2 = phases(24)
    values = 40e-3 + 0.1e-3 * np.arange(24)
    columns = pair(time, values)
    # 2 mV more on the five-unit node while phi2 is high reaches the phi2 sample only; a 5 mV pulse in the middle of
    # phi1 reaches neither
    phase = time % CYCLE
    extra = np.where(phi2 > HIGH / 2, 2e-3, 0.0) + np.where((phase > 1e-6) & (phase < 3e-6), 5e-3, 0.0)
    swapped = columns["swap"] > 0
    columns["qb"] = columns["qb"] + np.where(swapped, 0.0, extra)
    columns["qa"] = columns["qa"] + np.where(swapped, extra, 0.0)
    wave = dvbe.read(write(tmp_path / "w.txt", time, {**columns, "phi1": phi1, "phi2": phi2}))
    cycles = dvbe.cycle_samples(wave)
    assert len(cycles.dvbe) == 24
    assert np.allclose(cycles.dvbe, values + 1e-3, atol=1e-6)
    assert np.allclose(cycles.end - cycles.time, CYCLE / 2, atol=5e-9)


def test_missing_phi2_fails(tmp_path):
    time, phi1, phi2 = phases(14)
    wave = dvbe.read(write(tmp_path / "w.txt", time, {**pair(time, np.full(14, 40e-3)), "phi1": phi1, **reference_columns(time)}))
    with pytest.raises(dvbe.MeasurementError, match="no column phi2"):
        dvbe.rotation(wave)


def test_worst_state_is_picked_in_both_orders(tmp_path):
    errors = np.zeros(12)
    errors[3], errors[8] = 0.3e-2, -0.5e-2
    for order in (errors, errors[::-1]):
        values = 40e-3 * (1 + np.concatenate([order, order]))
        time, phi1, phi2 = phases(24)
        columns = {**pair(time, values), "phi1": phi1, "phi2": phi2, **reference_columns(time)}
        mean, average, worst = dvbe.rotation(dvbe.read(write(tmp_path / "w.txt", time, columns)))
        assert worst == pytest.approx(-0.5, abs=1e-6)
        assert average == pytest.approx((0.3 - 0.5) / 12, abs=1e-6)


# ELEMENT-MATCHING ORDERS

def test_rotation_in_a_permutation_order_is_the_last_complete_one(tmp_path):
    # a settling cycle, one permuted rotation and five cycles of the next, none of whose windows of twelve is complete
    sequence = [5] + PERMUTED + PERMUTED_NEXT[:5]
    assert all(len(set(sequence[start:start + 12])) < 12 for start in range(2, len(sequence) - 11))
    errors = np.zeros(12)
    errors[3], errors[8] = 0.3e-2, -0.5e-2
    for order in (errors, errors[::-1]):
        values = [45e-3] + [40e-3 * (1 + order[state]) for state in PERMUTED] + [45e-3] * 5
        time, phi1, phi2 = phases(len(sequence))
        columns = {**pair(time, values, sequence), "phi1": phi1, "phi2": phi2, **reference_columns(time)}
        mean, average, worst = dvbe.rotation(dvbe.read(write(tmp_path / "w.txt", time, columns)))
        assert mean == pytest.approx(40e-3 * (1 + (0.3e-2 - 0.5e-2) / 12), rel=1e-6)
        assert worst == pytest.approx(-0.5, abs=1e-6)
        assert average == pytest.approx((0.3 - 0.5) / 12, abs=1e-6)


def test_rotation_in_the_bitstream_order_counts_only_dvbe_cycles(tmp_path):
    bits = [0] + BITSTREAM
    sequence = counters(BITSTREAM)
    errors = np.zeros(12)
    errors[2], errors[9] = -0.4e-2, 0.6e-2
    for order in (errors, errors[::-1]):
        values = [47e-3 if bit else 40e-3 * (1 + order[state]) for state, bit in zip(sequence, bits)]
        time, phi1, phi2 = phases(len(bits))
        columns = {**pair(time, values, sequence), "phi1": phi1, "phi2": phi2, **reference_columns(time)}
        columns["bs"] = HIGH * per_cycle(time, bits)
        mean, average, worst = dvbe.rotation(dvbe.read(write(tmp_path / "w.txt", time, columns)))
        assert worst == pytest.approx(0.6, abs=1e-6)
        assert average == pytest.approx((0.6 - 0.4) / 12, abs=1e-6)


def test_rotation_without_twelve_distinct_dvbe_cycles_fails(tmp_path):
    # the settling cycle and ten more ΔVBE cycles
    bits = [0] + BITSTREAM[:-3]
    sequence = counters(BITSTREAM[:-3])
    assert bits.count(0) == 11
    time, phi1, phi2 = phases(len(bits))
    columns = {**pair(time, np.full(len(bits), 40e-3), sequence), "phi1": phi1, "phi2": phi2, **reference_columns(time)}
    columns["bs"] = HIGH * per_cycle(time, bits)
    with pytest.raises(dvbe.MeasurementError, match="hold all 12 states"):
        dvbe.rotation(dvbe.read(write(tmp_path / "w.txt", time, columns)))


def test_two_sources_on_the_unit_side_fail(tmp_path):
    time, phi1, phi2 = phases(14)
    columns = {**pair(time, np.full(14, 40e-3)), "phi1": phi1, "phi2": phi2, **reference_columns(time)}
    columns["dir4"] = np.where(time > 60e-6, HIGH, columns["dir4"])
    with pytest.raises(dvbe.MeasurementError, match="no single source"):
        dvbe.rotation(dvbe.read(write(tmp_path / "w.txt", time, columns)))


# WAKE-UP
# The waveforms carry the columns that benches/wakeup.sp writes: the phases, phi2d, the pd pin, int_reset and bs
# beside the diode nodes and select lines.

DELAY = 40e-9                      # phi2d falls this long after phi2


def wake_grid(cycles, release, points=40, edge=2e-9):
    """Time points of a wake-up: a coarse grid, and points either side of every clock edge and of the release. The
    run ends 1 us into the cycle after the last, so that the last phi2d falls inside it."""
    end = cycles * CYCLE + 1e-6
    coarse = np.linspace(0, cycles * CYCLE, cycles * points + 1)
    edges = np.concatenate([np.arange(2 * cycles + 1) * CYCLE / 2, np.arange(cycles + 1) * CYCLE + DELAY, [release]])
    time = np.unique(np.concatenate([coarse, edges + edge / 2, edges - edge / 2, [end]]))
    return time[(time >= 0) & (time <= end)]


def clocks(time, edge=2e-9):
    """phi1 high in the first half of each cycle, phi2 in the second, and phi2d, phi2 delayed by DELAY."""
    def phi1_at(when):
        phase = np.mod(np.round(when * 1e12), round(CYCLE * 1e12)) * 1e-12
        level = HIGH * np.clip(np.minimum(phase, CYCLE / 2 - phase) / edge + 0.5, 0, 1)
        level[phase < edge] = HIGH
        return level

    phi1 = phi1_at(time)
    return phi1, HIGH - phi1, HIGH - phi1_at(time - DELAY)


def wake_columns(time, values, release, sequence=None, held=None, bits=None):
    """Diode nodes, selects, phases, pin, int_reset and bs (per cycle, low when bits is not given) of a wake-up.
    int_reset is high until the release and until cycle held begins, by default the first cycle whose phi1 ends
    after the release."""
    phi1, phi2, phi2d = clocks(time)
    columns = {**pair(time, values, sequence), "phi1": phi1, "phi2": phi2, "phi2d": phi2d}
    columns["pin"] = np.where(time < release, 1.2, 0.0)
    if held is None:
        held = math.ceil((release - CYCLE / 2) / CYCLE + 1e-9)
    columns["int_reset"] = np.where(time < max(held * CYCLE, release), HIGH, 0.0)
    columns["bs"] = HIGH * per_cycle(time, bits if bits is not None else [0] * len(values))
    return columns


def wake_wave(path, values, release, sequence=None, held=None, bits=None):
    time = wake_grid(len(values), release)
    return dvbe.read(write(path, time, wake_columns(time, values, release, sequence, held, bits)))


def phi2_end(cycle, release):
    """End of phi2 of a cycle, from the release, in microseconds."""
    return ((cycle + 1) * CYCLE + DELAY - release) * 1e6


def test_wakeup_time_of_a_known_settling(tmp_path):
    cycles, release, tau = 60, 5e-6, 12e-6
    sample_times = np.arange(cycles) * CYCLE + CYCLE / 2
    values = 42e-3 * (1 + 0.05 * np.exp(-(sample_times - release) / tau))
    expected_cycle = math.ceil(release / CYCLE + tau * math.log(0.05 / 1e-3) / CYCLE - 0.5)
    # each later sample is compared with the last one of its state, which still holds a trace of the settling
    measured = dvbe.wakeup(wake_wave(tmp_path / "w.txt", values, release))
    assert measured == pytest.approx(phi2_end(expected_cycle, release), abs=CYCLE * 1e6 + 1e-3)
    assert 45 < measured < 65


def test_wakeup_skips_held_cycles_and_reads_the_end_of_phi2(tmp_path):
    # two held cycles after the release already at their final ΔVBE, then a first integrating cycle 0.5% high
    release, held = 3e-6, 2
    values = np.full(40, 42e-3)
    values[held] *= 1.005
    times, deviations, measured = dvbe.wakeup_series(wake_wave(tmp_path / "w.txt", values, release, held=held))
    assert measured == pytest.approx(phi2_end(held + 1, release), abs=1e-3)
    assert times[0] == pytest.approx(phi2_end(held, release), abs=1e-3)
    assert len(times) == len(values) - held and deviations[0] == pytest.approx(0.5)

    # with the first integrating cycle settled as well, it is the answer, not a held cycle before it
    values[held] = 42e-3
    assert dvbe.wakeup(wake_wave(tmp_path / "w.txt", values, release, held=held)) == pytest.approx(
        phi2_end(held, release), abs=1e-3)


def test_wakeup_with_one_rotation_after_settling(tmp_path):
    wave = wake_wave(tmp_path / "w.txt", np.full(15, 42e-3), 5e-6)
    assert dvbe.wakeup(wave) == pytest.approx(phi2_end(1, 5e-6), abs=1e-3)


def test_wakeup_needs_more_than_one_rotation(tmp_path):
    with pytest.raises(dvbe.MeasurementError, match="no more than the one rotation"):
        dvbe.wakeup(wake_wave(tmp_path / "w.txt", np.full(12, 42e-3), 1e-6))
    # held cycles do not make up the count
    with pytest.raises(dvbe.MeasurementError, match="no more than the one rotation"):
        dvbe.wakeup(wake_wave(tmp_path / "w.txt", np.full(16, 42e-3), 1e-6, held=4))


def test_wakeup_without_an_integrating_cycle_fails(tmp_path):
    with pytest.raises(dvbe.MeasurementError, match="int_reset never"):
        dvbe.wakeup(wake_wave(tmp_path / "w.txt", np.full(30, 42e-3), 5e-6, held=30))
    # int_reset falls before the release and rises again
    time = wake_grid(30, 25e-6)
    columns = wake_columns(time, np.full(30, 42e-3), 25e-6)
    columns["int_reset"] = np.where(time > 20e-6, HIGH, 0.0)
    with pytest.raises(dvbe.MeasurementError, match="no cycle after the release integrates"):
        dvbe.wakeup(dvbe.read(write(tmp_path / "w.txt", time, columns)))


@pytest.mark.parametrize("name", ["int_reset", "bs", "phi2d"])
def test_wakeup_needs_its_columns(tmp_path, name):
    time = wake_grid(30, 5e-6)
    columns = wake_columns(time, np.full(30, 42e-3), 5e-6)
    del columns[name]
    with pytest.raises(dvbe.MeasurementError, match=f"has no {name}"):
        dvbe.wakeup(dvbe.read(write(tmp_path / "w.txt", time, columns)))


def test_wakeup_needs_direction_lines(tmp_path):
    time = wake_grid(30, 5e-6)
    columns = wake_columns(time, np.full(30, 42e-3), 5e-6)
    for index in range(6):
        del columns[f"dir{index}"]
    with pytest.raises(dvbe.MeasurementError, match="no column dir0"):
        dvbe.wakeup(dvbe.read(write(tmp_path / "w.txt", time, columns)))


def test_wakeup_in_a_permutation_order_ending_mid_rotation(tmp_path):
    # the last twelve cycles are not a rotation, but every state occurs again after the settled cycle
    sequence = [5] + PERMUTED + PERMUTED_NEXT + PERMUTED_NEXT[:5]
    release, tau = 5e-6, 4e-6
    sample_times = np.arange(len(sequence)) * CYCLE + CYCLE / 2
    values = 42e-3 * (1 + 0.05 * np.exp(-(sample_times - release) / tau))
    # 0.05 exp(-t / 4 us) falls to 0.1% by 15.6 us, so the cycle whose phi1 ends at 25 us is the first settled one
    assert dvbe.wakeup(wake_wave(tmp_path / "w.txt", values, release, sequence)) == pytest.approx(phi2_end(2, release),
                                                                                                 abs=1e-3)


def test_wakeup_fails_when_a_state_does_not_occur_after_the_settled_cycle(tmp_path):
    sequence = [5] + PERMUTED + PERMUTED_NEXT[:5]
    values = np.full(len(sequence), 42e-3)
    # state 11 of the first rotation, which occurs again at the end, leaves state 1 (cycle 3) with no later occurrence,
    # although a whole rotation of cycles still follows
    values[2] *= 1.01
    with pytest.raises(dvbe.MeasurementError, match="last occurrence of every state"):
        dvbe.wakeup(wake_wave(tmp_path / "w.txt", values, 1e-6, sequence))


def test_wakeup_in_the_bitstream_order_judges_dvbe_cycles_only(tmp_path):
    bits = [0] + BITSTREAM + BITSTREAM
    sequence = counters(BITSTREAM + BITSTREAM)
    rng = np.random.default_rng(3)
    # ΔVBE cycles 1% off up to cycle 9, VBE cycles scattered by 1% throughout
    values = [42e-3 * (1 + 0.01 * rng.standard_normal()) if bit else 42e-3 * (1.01 if cycle <= 9 else 1.0)
              for cycle, bit in enumerate(bits)]
    # cycle 10 is the first ΔVBE cycle after cycle 9
    assert dvbe.wakeup(wake_wave(tmp_path / "w.txt", values, 5e-6, sequence, bits=bits)) == pytest.approx(
        phi2_end(10, 5e-6), abs=1e-3)


# ROTATION BENCH DRIVE

def drive_module():
    path = Path(__file__).parents[1] / "benches" / "frontend_drive.py"
    spec = importlib.util.spec_from_file_location("frontend_drive", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pwl_levels(line, when):
    """Value of a PWL source line of the deck at the given times, with {vdd} at 3.3 V."""
    words = line[line.index("pwl(") + 4:line.rindex(")")].replace("{vdd}", "3.3").split()
    times = [float(word.rstrip("u")) * 1e-6 for word in words[0::2]]
    return np.interp(when, times, [float(word) for word in words[1::2]])


def test_deck_holds_the_drive_of_its_own_command():
    drive = drive_module()
    lines = drive.DECK.read_text().splitlines()
    begin = next(index for index, line in enumerate(lines) if line.startswith(drive.BEGIN))
    end = lines.index(drive.END)
    arguments = lines[begin].split()
    order = int(arguments[arguments.index("--order") + 1])
    bits = [int(bit) for bit in arguments[arguments.index("--bitstream") + 1]]
    command = lines[begin][len(drive.BEGIN) + 1:]
    assert lines[begin:end + 1] == drive.drive(order, bits, command)


def test_drive_edges_follow_the_level_shifters():
    drive = drive_module()
    # dir0 falls 3.1 ns after the edge in 1 ns, bs rises 0.8 + 0.8 ns after it in 0.7 ns
    assert drive.pwl(0, [True, False]) == "0.000000u {vdd} 12.503100u {vdd} 12.504100u 0"
    assert drive.pwl(8, [False, True]) == "0.000000u 0 12.501600u 0 12.502300u {vdd}"


def test_drive_of_the_bitstream_order_reads_back_as_its_states(tmp_path):
    drive = drive_module()
    bits = [0, 1, 1, 0, 0, 0, 1, 0]
    text = drive.drive(2, bits, "test")
    time, phi1, phi2 = phases(len(bits) + 1, points=400)
    names = [*(f"dir{index}" for index in range(6)), "swap", "bs"]
    columns = {name: pwl_levels(next(line for line in text if line.startswith(f"vg{name} ")), time) for name in names}
    columns |= {"qa": np.full(time.shape, 0.7), "qb": np.full(time.shape, 0.74), "phi1": phi1, "phi2": phi2}
    wave = dvbe.read(write(tmp_path / "w.txt", time, columns))
    cycles = dvbe.cycle_samples(wave)
    # after the settling cycle in state 11, ΔVBE cycles take 0, 1, 2, 3 and VBE cycles 0, 1, 2
    assert list(dvbe.states(wave, cycles)) == [11, 0, 0, 1, 1, 2, 3, 2, 4]
    assert list(dvbe.dvbe_cycles(wave, cycles)) == [True] + [not bit for bit in bits]
    assert ".csparam drive_bs=1" in text and ".csparam drive_end=90.500000u" in text


def test_permutation_table_gives_every_state_a_twelfth_of_the_weight():
    drive = drive_module()
    table = drive.permutations()
    assert len({tuple(row) for row in table}) == 10
    assert len({tuple(state >= 6 for state in row) for row in table}) == 10
    assert table[0] == PERMUTED and table[1] == PERMUTED_NEXT
    weight = np.minimum(np.arange(240) + 1, 240 - np.arange(240))
    for order in (0, 1):
        sequence = [state for state, _, _ in drive.schedule(order, [0] * 240)[1:]]
        assert list(np.bincount(sequence, weight, 12)) == [1210] * 12
    # the bitstream order shares each bs level's weight among the states to within the largest weight, 120
    bits = [int(bit) for bit in (BITSTREAM * 12)[:240]]
    sequence = np.array([state for state, _, _ in drive.schedule(2, bits)[1:]])
    for level in (0, 1):
        shares = np.bincount(sequence, weight * (np.array(bits) == level), 12)
        assert np.ptp(shares) <= 120 and np.ptp(shares) > 0


def test_drive_rejects_broken_input(tmp_path):
    drive = drive_module()
    deck = tmp_path / "deck.sp"
    deck.write_text("* no markers\n.end\n")
    assert drive.main(["--order", "0", "--bitstream", "0101", "--deck", str(deck)]) == 1
    assert deck.read_text() == "* no markers\n.end\n"
    deck.write_text(f"{drive.BEGIN} x\n{drive.END}\n")
    assert drive.main(["--order", "2", "--bitstream", "01201", "--deck", str(deck)]) == 1
    with pytest.raises(SystemExit):
        drive.main(["--order", "3", "--bitstream", "0101", "--deck", str(deck)])
    rtl = tmp_path / "rt_sequencer.sv"
    rtl.write_text("module rt_sequencer; endmodule\n")
    with pytest.raises(drive.DriveError, match="permutation table"):
        drive.permutations(rtl)
    assert drive.main(["--order", "1", "--bitstream", "0101", "--deck", str(deck)]) == 0
    assert "vgdir0 gdir0 0 pwl(" in deck.read_text()
