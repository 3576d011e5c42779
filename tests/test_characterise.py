import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ruddytherm import characterise
from ruddytherm.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
UNIT = 50e-15


def write(path, names, columns):
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


# FRONT END

def unit_node(temp, state):
    return 0.70 - 1.2e-3 * (temp - 27) + 0.2e-3 * state


def difference(temp, state):
    return 42.6e-3 * (temp + 273.15) / 300.15 + 0.05e-3 * state


def frontend_table(tmp_path, swap_columns=False, drop=None, current=6e-6, offset=0.0, jump=None):
    """The sweep as char_frontend.sp writes it: 105 C down to -40 C in 1 C steps, for each state."""
    rows = []
    for state in range(12):
        for temp in range(105, -41, -1):
            if drop == (state, temp):
                continue
            unit = unit_node(temp, state) + offset
            if jump and jump[0] == state and temp == jump[1]:
                unit += jump[2]
            five = unit + difference(temp, state)
            qa, qb = (unit, five) if state < 6 else (five, unit)
            if swap_columns:
                qa, qb = qb, qa
            rows.append([temp, state, qa, qb, 1.17 + 1e-4 * temp, current, 1e-6])
    data = np.array(rows)
    path = write(tmp_path / "frontend.txt", ["temp-sweep", "v(state)", "v(qa)", "v(qb)", "v(vcm)", "i(vmfe)", "i(vmota1)"],
                 data.T)
    return characterise.read_table(path, ["state", "qa", "qb", "vcm", "i(vmfe)", "i(vmota1)"])


def test_frontend_reads_the_five_unit_node_in_both_halves_of_the_rotation(tmp_path):
    vbe, dvbe, vcm, notes = characterise.frontend(frontend_table(tmp_path), 27)
    row = characterise.TEMPERATURES.index(27.0)
    assert len(characterise.TEMPERATURES) == 31
    for state in (0, 3, 6, 9, 11):
        assert vbe[row, state] == pytest.approx(unit_node(27, state) + difference(27, state), abs=1e-9)
        assert dvbe[row, state] == pytest.approx(difference(27, state), rel=1e-7)
    assert vbe[0, 0] == pytest.approx(unit_node(-40, 0) + difference(-40, 0), abs=1e-9)
    assert vcm == pytest.approx(1.17 + 27e-4)
    assert notes == []


def test_frontend_swapped_nodes_fail(tmp_path):
    with pytest.raises(MeasurementError, match="swapped"):
        characterise.frontend(frontend_table(tmp_path, swap_columns=True), 27)


def test_frontend_missing_point_fails(tmp_path):
    with pytest.raises(MeasurementError, match="state 7 at 27 C"):
        characterise.frontend(frontend_table(tmp_path, drop=(7, 27)), 27)


def test_frontend_without_bias_current_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not at its operating point"):
        characterise.frontend(frontend_table(tmp_path, current=1e-9), 27)


def test_frontend_point_off_its_curve_fails(tmp_path):
    with pytest.raises(MeasurementError, match="state 3: qa bends by 500.0 uV between 103 and 105 C"):
        characterise.frontend(frontend_table(tmp_path, jump=(3, 105, 0.5e-3)), 27)
    characterise.frontend(frontend_table(tmp_path, jump=(3, 105, 1e-6)), 27)


def test_frontend_notes_the_hot_end(tmp_path):
    vbe, _, _, notes = characterise.frontend(frontend_table(tmp_path, offset=-0.18), 27)
    first = next(temp for temp, row in zip(characterise.TEMPERATURES, vbe) if row.min() < 0.65)
    assert len(notes) == 1 and notes[0].startswith("note:")
    assert f"from {first:g} C up" in notes[0] and "extrapolation" in notes[0]


# CHARGE PACKETS

def packet_waveform(tmp_path, dvbe_gain=1.0, vbe_gain=1.0, ota1_gain=1e12, offset=0.0, sign=1, drop=None):
    """Phases, diode nodes and y1 as char_packets.sp writes them: reset in cycle 0, then ΔVBE in order 0, VBE in
    order 1, VBE in order 0 and ΔVBE in order 1. v1 sits 40 mV below v5 at the end of phi1 and 44 mV at the end of
    phi2."""
    time = np.arange(0, 55.1e-6, 5e-9)
    phase = time % 10e-6
    cycle = np.floor(time / 10e-6).astype(int)
    phi1 = np.where((phase > 40e-9) & (phase < 5.002e-6), 3.3, 0.0)
    phi2 = np.where((phase > 5.04e-6) | (phase < 2e-9), 3.3, 0.0)
    phi2[time < 5e-6] = 0.0
    v5 = np.full(time.shape, 0.69)
    v1 = np.where((phase > 5.02e-6) | (phase < 20e-9), 0.69 - 0.044, 0.69 - 0.040)
    steps = {1: 24 * dvbe_gain * 0.042, 2: -2 * vbe_gain * 0.69, 3: -2 * vbe_gain * 0.69, 4: 24 * dvbe_gain * 0.042}
    chop = {1: 1, 2: -1, 3: 1, 4: -1}
    held, y1 = 0.0, np.zeros(time.shape)
    for number in range(1, 5):
        held = held * (1 - (13 / 8) / ota1_gain) + sign * steps[number] / 8 + chop[number] * (13 / 8) * offset
        y1[time > number * 10e-6 + 6e-6] = held
    icu = np.where((time > 1e-6) & (time < 2e-6), -UNIT * 1e6, 0.0)
    names = ["time", "v(y1p)", "v(y1n)", "v(xsc1.v5)", "v(xsc1.v1)", "v(phi1)", "v(phi2)", "i(vcu)"]
    columns = [time, 1.2 + y1 / 2, 1.2 - y1 / 2, v5, v1, phi1, phi2, icu]
    if drop:
        index = names.index(drop)
        del names[index], columns[index]
    path = write(tmp_path / "packets.txt", names, columns)
    return path


COLUMNS = ["y1p", "y1n", "xsc1.v5", "xsc1.v1", "phi1", "phi2", "i(vcu)"]


def test_packet_gains_of_an_exact_network(tmp_path):
    table = characterise.read_table(packet_waveform(tmp_path), COLUMNS)
    result, chop = characterise.packets(table, 1e12)
    assert result["unit_cap_f"] == pytest.approx(UNIT, rel=1e-6)
    assert result["dvbe_gain"] == pytest.approx(1.0, abs=1e-6)
    assert result["vbe_gain"] == pytest.approx(1.0, abs=1e-6)
    assert result["vbe_v"] == pytest.approx(0.69, abs=1e-9)
    assert abs(chop) < 1e-9


def test_packet_dvbe_is_the_mean_of_both_sampling_instants(tmp_path):
    table = characterise.read_table(packet_waveform(tmp_path), COLUMNS)
    result, _ = characterise.packets(table, 1e12)
    assert result["dvbe_v"] == pytest.approx(0.042, abs=1e-9)


def test_packet_gains_apart(tmp_path):
    table = characterise.read_table(packet_waveform(tmp_path, dvbe_gain=0.995, vbe_gain=1.003), COLUMNS)
    result, _ = characterise.packets(table, 1e12)
    assert result["dvbe_gain"] == pytest.approx(0.995, abs=1e-6)
    assert result["vbe_gain"] == pytest.approx(1.003, abs=1e-6)


def test_packet_leak_and_chopped_offset_are_taken_out(tmp_path):
    table = characterise.read_table(packet_waveform(tmp_path, ota1_gain=300, offset=2e-3), COLUMNS)
    result, chop = characterise.packets(table, 300)
    assert result["dvbe_gain"] == pytest.approx(1.0, abs=1e-6)
    assert result["vbe_gain"] == pytest.approx(1.0, abs=1e-6)
    assert chop == pytest.approx(2e-3, rel=1e-6)


def test_packet_swapped_sign_fails(tmp_path):
    table = characterise.read_table(packet_waveform(tmp_path, sign=-1), COLUMNS)
    with pytest.raises(MeasurementError, match="sign is swapped"):
        characterise.packets(table, 1e12)


def test_packet_missing_column_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no column xsc1.v1"):
        characterise.read_table(packet_waveform(tmp_path, drop="v(xsc1.v1)"), COLUMNS)


def test_packet_short_waveform_fails(tmp_path):
    path = packet_waveform(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:9000]) + "\n")
    with pytest.raises(MeasurementError, match="phi1"):
        characterise.packets(characterise.read_table(path, COLUMNS), 1e12)


# OTAS, COMPARATOR, NOISE

def test_ota_offset_is_referred_to_the_plus_input():
    text = (CASES / "char_ota.log").read_text()
    first = characterise.ota(text, "ota1")
    second = characterise.ota(text, "ota2")
    assert first["dc_gain"] == 1000
    assert first["offset_v"] == pytest.approx(-1.001e-3, rel=1e-9)
    assert second["offset_v"] == pytest.approx(2e-4 * 4001 / 4000, rel=1e-9)


def test_ota_closed_loop_fails():
    text = (CASES / "char_ota.log").read_text().replace("ota1_phase_deg = 1.7990000000e+02", "ota1_phase_deg = 9.0e+01")
    with pytest.raises(MeasurementError, match="not an open inverting loop"):
        characterise.ota(text, "ota1")


def test_ota_garbled_or_missing_value_fails():
    text = (CASES / "char_ota.log").read_text()
    with pytest.raises(MeasurementError, match="not a number"):
        characterise.ota(text.replace("ota1_gain = 1.0000000000e+03", "ota1_gain = 1.0O0e+03"), "ota1")
    with pytest.raises(MeasurementError, match="printed no ota2_cm_v"):
        characterise.ota(text.replace("ota2_cm_v", "ota2_cmv"), "ota2")


def test_comparator_offset_on_a_grid_point():
    table = characterise.read_table(CASES / "char_comparator.txt", ["xcmp.xa", "xcmp.xb"])
    assert characterise.comparator(table) == pytest.approx(-2e-3, abs=1e-12)


def test_comparator_offset_between_points(tmp_path):
    diff = np.linspace(-30e-3, 30e-3, 241)
    path = write(tmp_path / "comparator.txt", ["v-sweep", "v(xcmp.xa)", "v(xcmp.xb)"],
                 [diff, 0.56 - 3 * (diff + 1.3e-3), 0.56 + 3 * (diff + 1.3e-3)])
    table = characterise.read_table(path, ["xcmp.xa", "xcmp.xb"])
    assert characterise.comparator(table) == pytest.approx(1.3e-3, abs=1e-9)


def test_comparator_without_balance_fails(tmp_path):
    diff = np.linspace(-30e-3, 30e-3, 241)
    path = write(tmp_path / "comparator.txt", ["v-sweep", "v(xcmp.xa)", "v(xcmp.xb)"],
                 [diff, 0.56 - 3 * (diff - 40e-3), 0.56 + 3 * (diff - 40e-3)])
    with pytest.raises(MeasurementError, match="never balance"):
        characterise.comparator(characterise.read_table(path, ["xcmp.xa", "xcmp.xb"]))


def test_noise_per_cycle():
    spectrum = characterise.read_table(CASES / "char_noise.txt", ["onoise_spectrum"])
    result = characterise.noise((CASES / "char_noise.log").read_text(), spectrum)
    assert result["sampling_vrms"] == 1e-4
    assert result["cycle_vrms"] == pytest.approx(3.25e-4, rel=1e-12)


def test_noise_with_negative_density_fails(tmp_path):
    text = (CASES / "char_noise.txt").read_text().replace(" 3.0000000000e-09", "-3.0000000000e-09")
    spectrum = characterise.read_table(write_text(tmp_path / "noise.txt", text), ["onoise_spectrum"])
    with pytest.raises(MeasurementError, match="negative"):
        characterise.noise((CASES / "char_noise.log").read_text(), spectrum)


def write_text(path, text):
    path.write_text(text)
    return path


# FILES AND RUNS

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        characterise.read_table(tmp_path / "frontend.txt", ["qa"])


def test_garbled_number_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        characterise.read_table(CASES / "char_garbled.txt", ["xcmp.xa", "xcmp.xb"])


def test_failed_runs_are_caught_and_recovered_steps_are_not():
    for text in ["Error: no such vector v(qa)", "Warning: source stepping failed",
                 "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06", "tran simulation(s) aborted"]:
        with pytest.raises(MeasurementError):
            characterise.check_log("deck.sp", "Circuit: * deck\n" + text + "\n")
    characterise.check_log("deck.sp", "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                                      "Warning: singular matrix:  check node n.x1#NOI\nNote: true gmin stepping completed\n")


def test_run_copy_places_the_includes_after_the_title(tmp_path):
    deck = write_text(tmp_path / "char_x.sp", "* title\nr1 a 0 1k\n.end\n")
    folder = tmp_path / "run"
    folder.mkdir()
    lines = characterise.run_copy(deck, folder, "/h/header.spice", "/h/cells.spice").read_text().splitlines()
    assert lines[:4] == ["* title", ".include /h/header.spice", ".include /h/cells.spice", "r1 a 0 1k"]
    with pytest.raises(MeasurementError, match="own .include"):
        characterise.run_copy(write_text(tmp_path / "char_y.sp", "* title\n.include x.spice\n"), folder, "h", "n")


def test_decks_have_titles_and_no_includes(tmp_path):
    for deck in characterise.DECKS:
        characterise.run_copy(ROOT / "benches" / deck, tmp_path, "header.spice", "cells.spice")


def test_command_outside_signoff_fails(tmp_path):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "ruddytherm.characterise", "--out", str(tmp_path / "char.json")],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stderr.startswith("error:") and "SIGNOFF_HEADER" in done.stderr
    assert not (tmp_path / "char.json").exists()


def test_decks_must_draw_the_same_die():
    vbe = np.full((len(characterise.TEMPERATURES), 12), 0.70)
    characterise.same_die(vbe, {"vbe_v": 0.70005}, 27)
    with pytest.raises(MeasurementError, match="same die"):
        characterise.same_die(vbe, {"vbe_v": 0.7025}, 27)


def test_nominal_header_drops_the_mismatch_sections(tmp_path):
    header = write_text(tmp_path / "header.spice", "* ss sample 3\n.lib /kit/cornerMOSlv.lib mos_ss_mismatch\n"
                                                   ".lib /kit/cornerHBT.lib hbt_wcs_mismatch\n.lib /kit/cornerDIO.lib dio_ss\n"
                                                   ".option seed=3\n.temp -40\n")
    nominal = characterise.nominal_header(header, tmp_path)
    assert nominal.read_text() == ("* ss sample 3\n.lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerHBT.lib hbt_wcs\n"
                                   ".lib /kit/cornerDIO.lib dio_ss\n.option seed=3\n.temp -40\n")
    plain = write_text(tmp_path / "plain.spice", "* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n")
    assert characterise.nominal_header(plain, tmp_path) is None


def test_nodeset_holds_the_circuit_nodes_and_not_the_sources(tmp_path):
    deck = write_text(tmp_path / "char_x.sp", "* divider\nvin a 0 2\nr1 a b 1k\nr2 b 0 1k\nxd b c half\n"
                                              ".subckt half p q\nr3 p q 1k\nr4 q 0 1k\n.ends\n"
                                              ".control\ndc vin 0 1 1\n.endc\n.end\n")
    header = write_text(tmp_path / "header.spice", "* header\n")
    netlist = write_text(tmp_path / "cells.spice", "* cells\n")
    with pytest.raises(MeasurementError, match="only 2 node voltages"):
        characterise.nodeset(deck, tmp_path, header, netlist)
    lines = (tmp_path / "nominal_op.txt").read_text()
    assert "a = " in lines and "b = " in lines



def test_packet_gain_away_from_the_drawn_ratio_is_noted():
    assert characterise.gain_notes({"dvbe_gain": 0.998, "vbe_gain": 1.004}) == []
    notes = characterise.gain_notes({"dvbe_gain": 0.998, "vbe_gain": 1.49})
    assert len(notes) == 1 and notes[0].startswith("note: vbe_gain reads 1.4900")


def test_run_copy_places_further_options_before_the_control_block(tmp_path):
    deck = write_text(tmp_path / "char_x.sp", "* title\nr1 a 0 1k\n.option klu itl2=200\n.control\nop\n.endc\n.end\n")
    folder = tmp_path / "run"
    folder.mkdir()
    lines = characterise.run_copy(deck, folder, "h.spice", "n.spice", options=".option itl2=20").read_text().splitlines()
    assert lines[3:7] == ["r1 a 0 1k", ".option klu itl2=200", ".option itl2=20", ".control"]
    with pytest.raises(MeasurementError, match="no .control block"):
        characterise.run_copy(write_text(tmp_path / "char_y.sp", "* title\nr1 a 0 1k\n"), folder, "h", "n", options="x")


def test_run_copy_replaces_the_control_block(tmp_path):
    deck = write_text(tmp_path / "char_x.sp", "* title\nr1 a 0 1k\n.control\ndc v1 0 1 1\n.endc\n.end\n")
    folder = tmp_path / "run"
    folder.mkdir()
    copy = characterise.run_copy(deck, folder, "h.spice", "n.spice", control=["op"], name="char_x_nominal.sp")
    assert copy.name == "char_x_nominal.sp"
    assert copy.read_text().splitlines()[3:] == ["r1 a 0 1k", ".control", "op", ".endc", ".end"]
