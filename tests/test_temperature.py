import copy

import numpy as np
import pytest

from ruddytherm import model, readout, temperature
from ruddytherm.dvbe import ideal_dvbe


def characterisation(vbe_shift=0.0):
    """A sensor near the kit's: VBE falling 1.9 mV/K from 0.70 V at 27 C, ΔVBE = 1.018 (kT/q) ln 5, ideal blocks."""
    temps = [float(temp) for temp in sorted(set(range(-40, 106, 5)) | {27})]
    vbe = [[0.70 - 1.9e-3 * (temp - 27) + vbe_shift] * 12 for temp in temps]
    dvbe = [[ideal_dvbe(temp, emission=1.018)] * 12 for temp in temps]
    return {
        "corner": "tt", "seed": None, "temperatures_c": temps, "vbe_v": vbe, "dvbe_v": dvbe, "vcm_v": 1.17,
        "packet": {"temp_c": 27.0, "unit_cap_f": 50e-15, "dvbe_gain": 1.0, "vbe_gain": 1.0, "dvbe_v": 0.0424, "vbe_v": 0.7},
        "ota1": {"dc_gain": 1e5, "offset_v": 0.0}, "ota2": {"dc_gain": 1e5, "offset_v": 0.0},
        "comparator": {"offset_v": 0.0}, "noise": {"sampling_vrms": 0.0, "cycle_vrms": 0.0},
    }


@pytest.fixture(scope="module")
def curve(tmp_path_factory):
    folder = tmp_path_factory.mktemp("curve")
    temps, counts = temperature.noiseless_sweep(characterisation(), folder)
    return readout.fit(temps, counts)


def test_curve_reads_the_typical_sweep(curve, tmp_path):
    code, _, temps, errors, _ = temperature.sweep(characterisation(), "specified", 5, tmp_path, curve)
    assert abs(code) <= 2
    assert np.max(np.abs(errors)) < 0.3


def test_trim_at_a_shifted_corner_lands_on_the_curve(curve, tmp_path):
    # VBE 15 mV high reads about 3.8 C low at 27 C, some 75 counts
    shifted = characterisation(vbe_shift=15e-3)
    target = readout.W * readout.density_at(readout.TRIM_TEMP_C, curve)
    (_, _, untrimmed), = model.run(shifted, [(27.0, 0, 1)], "specified", 1, tmp_path / "untrimmed")
    assert target - untrimmed > 60
    code, clipped = readout.trim_code([untrimmed] * 8, curve)
    assert not clipped and code > 60
    (_, _, trimmed), = model.run(shifted, [(27.0, code, 1)], "specified", 1, tmp_path / "trimmed")
    assert abs(trimmed - target) <= 1


def test_sweep_trims_through_the_pins(curve, tmp_path):
    shifted = characterisation(vbe_shift=15e-3)
    code, _, temps, errors, _ = temperature.sweep(shifted, "specified", 5, tmp_path, curve)
    assert code > 60
    # a code of the wrong sign would double the 3.8 C error at 27 C instead of removing it
    assert abs(errors[list(temps).index(27.0)]) < 0.1


def test_matched_sweep_needs_the_trim_point(curve, tmp_path):
    missing = copy.deepcopy(characterisation())
    index = missing["temperatures_c"].index(27.0)
    for name in ("temperatures_c", "vbe_v", "dvbe_v"):
        del missing[name][index]
    with pytest.raises(model.MeasurementError, match="trim temperature"):
        temperature.sweep(missing, "specified", 5, tmp_path, curve)


# NOISE OF A READING

def test_reading_noise_is_zero_without_noise_and_grows_with_it(tmp_path):
    quiet, _ = temperature.reading_noise(characterisation(), tmp_path / "quiet", conversions=6)
    assert quiet == 0.0
    noisy = characterisation()
    noisy["noise"]["cycle_vrms"] = 0.3e-3
    louder = copy.deepcopy(noisy)
    louder["noise"]["cycle_vrms"] = 3e-3
    spread, spread_c = temperature.reading_noise(noisy, tmp_path / "noisy", conversions=20)
    larger, _ = temperature.reading_noise(louder, tmp_path / "louder", conversions=20)
    assert 0 < spread < larger
    assert spread_c == pytest.approx(spread * 0.053, rel=0.15)
