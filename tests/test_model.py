import copy
import json
import subprocess
from pathlib import Path

import pytest

from ruddytherm import model
from ruddytherm.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"


def case(name):
    return json.loads((CASES / f"model_{name}.json").read_text())


def ideal_density(vbe, dvbe):
    return 12 * dvbe / (vbe + 12 * dvbe)


def test_density_removes_the_trim():
    assert model.density(6185 + 40, 40) == pytest.approx(6185 / 14520)
    assert model.density(6185 - 25, -25) == pytest.approx(6185 / 14520)


# KNOWN ANSWER

def test_ideal_loop_balances_dvbe_against_vbe_at_two_points(tmp_path):
    characterisation = case("ideal")
    temps = characterisation["temperatures_c"]
    readings = model.run(characterisation, [(temp, 0, 1) for temp in temps], "specified", 1, tmp_path)
    assert [temp for temp, _, _ in readings] == temps
    expected = [ideal_density(vbe[0], dvbe[0]) for vbe, dvbe in zip(characterisation["vbe_v"],
                                                                   characterisation["dvbe_v"])]
    assert abs(expected[1] - expected[0]) > 0.05
    for (_, trim, count), density in zip(readings, expected):
        assert trim == 0
        assert count / model.W == pytest.approx(density, abs=3 / model.W)


def test_exchanged_tables_miss_the_answer(tmp_path):
    characterisation = case("ideal")
    exchanged = copy.deepcopy(characterisation)
    exchanged["vbe_v"], exchanged["dvbe_v"] = characterisation["dvbe_v"], characterisation["vbe_v"]
    temp = characterisation["temperatures_c"][0]
    (_, _, count), = model.run(exchanged, [(temp, 0, 1)], "specified", 1, tmp_path)
    expected = ideal_density(characterisation["vbe_v"][0][0], characterisation["dvbe_v"][0][0])
    assert abs(count / model.W - expected) > 100 / model.W


def test_order_reaches_the_sequencer(tmp_path):
    characterisation = case("ideal")
    characterisation["dvbe_v"][0] = [0.042 * (1 + 0.02 * ((7 * k) % 12 - 5.5) / 5.5) for k in range(12)]
    counts = {order: model.run(characterisation, [(-40.0, 0, 1)], order, 1, tmp_path / order)[0][2]
              for order in model.ORDERS}
    assert counts["specified"] != counts["permutation"]


# NOISE

def test_noise_repeats_with_its_seed(tmp_path):
    characterisation = case("noisy")
    schedule = [(27.0, 0, 3)]
    first = model.run(characterisation, schedule, "specified", 11, tmp_path / "first")
    again = model.run(characterisation, schedule, "specified", 11, tmp_path / "again")
    other = model.run(characterisation, schedule, "specified", 12, tmp_path / "other")
    assert first == again
    assert [count for _, _, count in first] != [count for _, _, count in other]
    assert len({count for _, _, count in first}) > 1


def test_without_noise_the_seed_changes_nothing(tmp_path):
    characterisation = case("noisy")
    characterisation["noise"]["cycle_vrms"] = 0.0
    schedule = [(27.0, 0, 2)]
    first = model.run(characterisation, schedule, "specified", 11, tmp_path / "first")
    other = model.run(characterisation, schedule, "specified", 12, tmp_path / "other")
    assert first == other
    assert first[0][2] == first[1][2]


# TRIM

def test_trim_adds_to_the_count_through_the_pins(tmp_path):
    characterisation = case("ideal")
    temp = characterisation["temperatures_c"][1]
    readings = model.run(characterisation, [(temp, 0, 1), (temp, 37, 1), (temp, -20, 2)], "specified", 1, tmp_path)
    assert [trim for _, trim, _ in readings] == [0, 37, -20, -20]
    base = readings[0][2]
    assert [count for _, _, count in readings] == [base, base + 37, base - 20, base - 20]
    assert {model.density(count, trim) for _, trim, count in readings} == {base / model.W}


# INPUTS THAT MUST FAIL

@pytest.fixture
def compiled(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text(model.parameters(case("ideal")))
    schedule = tmp_path / "schedule.txt"
    schedule.write_text("0 0 1\n")
    return model.build("specified", tmp_path), params, schedule


def test_clean_parameter_file_runs(compiled):
    image, params, schedule = compiled
    assert len(model.counts(model.simulate(image, params, schedule, 1))) == 1


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("vcm 1.2", "vcm 1.2V"),
    lambda text: text.replace("ota2_gain", "ota_gain"),
    lambda text: text.replace("dvbe 1 ", "dvbe 0 "),
    lambda text: text.replace("0.62 0.62 0.62\n", "0.62 nan 0.62\n"),
    lambda text: text[:len(text) // 2],
    lambda text: text.replace("end\n", ""),
    lambda text: "",
])
def test_garbled_parameter_file_fails(compiled, garble):
    image, params, schedule = compiled
    text = params.read_text()
    assert garble(text) != text
    params.write_text(garble(text))
    with pytest.raises(MeasurementError, match="stopped"):
        model.simulate(image, params, schedule, 1)


def test_missing_parameter_file_fails(compiled, tmp_path):
    image, _, schedule = compiled
    with pytest.raises(MeasurementError, match="no parameter file"):
        model.simulate(image, tmp_path / "absent.txt", schedule, 1)


def test_garbled_schedule_fails(compiled):
    image, params, schedule = compiled
    for text in ("0 x 1\n", "0 0\n", "0 300 1\n", "5 0 1\n"):
        schedule.write_text(text)
        with pytest.raises(MeasurementError, match="stopped"):
            model.simulate(image, params, schedule, 1)


@pytest.mark.parametrize("damage", [
    lambda data: data.pop("ota2"),
    lambda data: data["vbe_v"][1].pop(),
    lambda data: data["dvbe_v"].pop(),
    lambda data: data["packet"].update(dvbe_gain="high"),
    lambda data: data["ota1"].update(dc_gain=float("inf")),
    lambda data: data.update(vcm_v=-1.2),
])
def test_incomplete_characterisation_fails(tmp_path, damage):
    characterisation = case("ideal")
    damage(characterisation)
    with pytest.raises(MeasurementError):
        model.run(characterisation, [(-40.0, 0, 1)], "specified", 1, tmp_path)


@pytest.mark.parametrize("schedule", [[(27.0, 0, 1)], [(-40.0, 256, 1)], [(-40.0, 0, 0)], [(-40.0, 0.5, 1)], []])
def test_schedule_outside_the_characterisation_fails(tmp_path, schedule):
    with pytest.raises(MeasurementError):
        model.run(case("ideal"), schedule, "specified", 1, tmp_path)


def test_unknown_order_fails(tmp_path):
    with pytest.raises(MeasurementError, match="unknown element-matching order"):
        model.run(case("ideal"), [(-40.0, 0, 1)], "random", 1, tmp_path)


def test_missing_or_extra_count_lines_fail(tmp_path, monkeypatch):
    characterisation = case("ideal")
    printed = "count 0 0 6078\ncount 0 0 6078\n"
    monkeypatch.setattr(model, "simulate", lambda *args, **kwargs: printed)
    for conversions in (1, 3):
        with pytest.raises(MeasurementError, match="printed 2 counts"):
            model.run(characterisation, [(-40.0, 0, conversions)], "specified", 1, tmp_path)
    printed = "count 1 0 6078\ncount 0 0 6078\n"
    with pytest.raises(MeasurementError, match="temperature index 1"):
        model.run(characterisation, [(-40.0, 0, 2)], "specified", 1, tmp_path)


def test_count_line_that_is_not_a_number_fails():
    assert model.counts("trace 1\ncount 0 -3 6078\n") == [(0, -3, 6078)]
    for line in ("count 0 0 x", "count 0 0", "count 0 0 40000"):
        with pytest.raises(MeasurementError):
            model.counts(line)


def test_compile_failure_is_reported(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module rt_model_tb; initial begin end\n")
    monkeypatch.setattr(model, "SOURCES", (broken,))
    with pytest.raises(MeasurementError, match="did not compile"):
        model.build("specified", tmp_path)


# STATE DECODE

def decode(tmp_path, fault):
    params = tmp_path / "params.txt"
    params.write_text(model.parameters(case("ideal")))
    image = tmp_path / f"decode_{fault}.vvp"
    subprocess.run(["iverilog", "-g2012", "-P", f"model_decode_tb.FAULT={fault}", "-s", "model_decode_tb", "-o",
                    str(image), str(model.SOURCES[1]), str(CASES / "model_decode_tb.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(image), f"+params={params}"], capture_output=True, text=True)


def test_every_state_decodes_from_dir_and_swap(tmp_path):
    done = decode(tmp_path, 0)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "decoded 12 states" in done.stdout


@pytest.mark.parametrize("fault, message", [(1, "is no element-matching state"), (2, "is no element-matching state"),
                                            (3, "moved from 2 during phi2")])
def test_a_pattern_that_is_no_state_stops_the_model(tmp_path, fault, message):
    done = decode(tmp_path, fault)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr
    assert "decoded 12 states" not in done.stdout


def test_model_elaborates_without_warnings(tmp_path):
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", model.TOP, "-o", str(tmp_path / "tb.vvp"),
                           *map(str, model.SOURCES)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    ours = [line for line in done.stderr.splitlines() if "model/" in line]
    assert not ours, "\n".join(ours)
