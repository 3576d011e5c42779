import json

import numpy as np
import pytest

from ruddytherm import agreement, readout, temperature
from ruddytherm.waveform import MeasurementError

# a curve near the sensor's, 0.33 at -40 C to 0.53 at 105 C
COEFFICIENTS = np.array([40.0, -60.0, 760.0, -290.0])


def write_curve(path, coefficients):
    path.write_text(json.dumps({"coefficients": [float(value) for value in coefficients]}))
    return path


# CURVE

def test_fit_recovers_a_known_curve():
    temps = np.arange(-40, 106, 5.0)
    densities = np.array([readout.density_at(temp, COEFFICIENTS) for temp in temps])
    fitted = readout.fit(temps, densities * readout.W)
    assert np.allclose(readout.temperature(densities, fitted), temps, atol=1e-6)


def test_density_at_inverts_the_curve():
    for temp in (-40.0, 27.0, 105.0):
        assert readout.temperature(readout.density_at(temp, COEFFICIENTS), COEFFICIENTS) == pytest.approx(temp, abs=1e-9)


def test_fit_fails_on_a_falling_density():
    temps = np.arange(-40, 106, 5.0)
    counts = np.linspace(7000, 5000, len(temps))
    with pytest.raises(MeasurementError, match="does not rise"):
        readout.fit(temps, counts)


def test_load_fails_on_missing_or_garbled_curve(tmp_path):
    with pytest.raises(MeasurementError, match="no readout curve"):
        readout.load(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"coefficients": [1.0, "x"]}')
    with pytest.raises((MeasurementError, ValueError)):
        readout.load(garbled)
    assert np.array_equal(readout.load(write_curve(tmp_path / "curve.json", COEFFICIENTS)), COEFFICIENTS)


# TRIM

def test_trim_code_is_the_curve_count_less_the_mean():
    target = readout.W * readout.density_at(27.0, COEFFICIENTS)
    # a sensor that reads 37.4 counts low at 27 C gets a code of +37, one 12.6 counts high a code of -13
    low = [target - 37.4 + offset for offset in (-2, -1, 0, 1, 2)]
    high = [target + 12.6 + offset for offset in (2, -2, 1, -1, 0)]
    assert readout.trim_code(low, COEFFICIENTS) == (37, False)
    assert readout.trim_code(high, COEFFICIENTS) == (-13, False)


def test_trim_code_is_clipped_to_the_pins():
    target = readout.W * readout.density_at(27.0, COEFFICIENTS)
    assert readout.trim_code([target - 900], COEFFICIENTS) == (255, True)
    assert readout.trim_code([target + 900], COEFFICIENTS) == (-256, True)
    with pytest.raises(MeasurementError, match="no conversion"):
        readout.trim_code([], COEFFICIENTS)


# PERFECT MATCHING

def test_matched_puts_every_state_at_the_mean():
    characterisation = {"vbe_v": [[0.70 + 0.001 * k for k in range(12)]], "dvbe_v": [[0.042 * (1 + 0.01 * (k - 5.5)) for k in range(12)]]}
    ideal = temperature.matched(characterisation)
    assert ideal["vbe_v"][0] == pytest.approx([0.7055] * 12)
    assert ideal["dvbe_v"][0] == pytest.approx([0.042] * 12)
    assert characterisation["vbe_v"][0][0] == 0.70


# TRANSISTOR COUNT

def test_transistor_count_read_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("some line\ncount = 6185\ndensity = 0.425964\n")
    assert agreement.transistor_count(log) == 6185


def test_transistor_count_fails_without_a_finished_conversion(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("error: valid never pulsed, so no conversion finished\n")
    with pytest.raises(MeasurementError, match="did not finish"):
        agreement.transistor_count(log)
    with pytest.raises(MeasurementError, match="no log"):
        agreement.transistor_count(tmp_path / "absent.log")


def test_transistor_count_fails_on_disagreeing_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("count = 6185\ndensity = 0.4360\n")
    with pytest.raises(MeasurementError, match="do not agree"):
        agreement.transistor_count(log)
    log.write_text("count = 61x5\ndensity = 0.4260\n")
    with pytest.raises(MeasurementError, match="not a number"):
        agreement.transistor_count(log)


def test_header_taken_from_the_conversion_deck(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt, 3.3 V, 27 C\n.lib /kit/cornerMOSlv.lib mos_tt\n.temp 27\n"
                                     ".param vdd=3.3\n.include cells.spice\nxdut a b rt_top\n.end\n")
    header = agreement.deck_header(tmp_path)
    assert header.read_text() == "* run at tt, 3.3 V, 27 C\n.lib /kit/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=3.3\n"


def test_header_fails_without_a_netlist_include_or_kit(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.lib /kit/a.lib mos_tt\nxdut a b rt_top\n.end\n")
    with pytest.raises(MeasurementError, match="no netlist include"):
        agreement.deck_header(tmp_path)
    (tmp_path / "run.sp").write_text("* run\n.temp 27\n.include cells.spice\n.end\n")
    with pytest.raises(MeasurementError, match="no kit library"):
        agreement.deck_header(tmp_path)
    with pytest.raises(MeasurementError, match="no deck"):
        agreement.deck_header(tmp_path / "absent")
