import math

import pytest

from ruddytherm import logic, model
from ruddytherm.waveform import MeasurementError


# FRONT END OF THE BENCH

def test_front_end_gives_the_typical_dvbe_and_density():
    characterisation = logic.front_end()
    typical = characterisation["temperatures_c"].index(27.0)
    dvbe = sum(characterisation["dvbe_v"][typical]) / model.STATES
    vbe = sum(characterisation["vbe_v"][typical]) / model.STATES
    assert dvbe == pytest.approx(1.018 * 0.025865 * math.log(5), rel=1e-3)
    assert 12 * dvbe / (vbe + 12 * dvbe) == pytest.approx(0.425, abs=0.005)


def test_front_end_states_differ_and_the_ends_are_reached():
    characterisation = logic.front_end()
    assert characterisation["temperatures_c"][0] == -40.0
    assert characterisation["temperatures_c"][-1] == 105.0
    for row in characterisation["dvbe_v"]:
        assert max(row) / min(row) > 1.03
    assert "end" in model.parameters(characterisation)


# FIGURES OF A TESTBENCH

def test_figure_reads_the_one_line():
    assert logic.figure("case all_ones\nfailures = 3\n", "failures", "bench") == 3
    assert logic.figure("failures = 0\nunknown_outputs = 12\n", "unknown_outputs", "bench") == 12


@pytest.mark.parametrize("output", ["", "failures = x\n", "failures = 1\nfailures = 0\n", "failures: 0\n"])
def test_figure_fails_on_a_missing_twice_printed_or_garbled_line(output):
    with pytest.raises(MeasurementError):
        logic.figure(output, "failures", "bench")


def test_real_figure_reads_a_time_and_fails_on_a_missing_value():
    assert logic.real_figure("wakeup_worst_us = 37.475\n", "wakeup_worst_us", "bench") == pytest.approx(37.475)
    assert logic.real_figure("wakeup_worst_phase_ns = 25\n", "wakeup_worst_phase_ns", "bench") == 25
    for output in ("", "wakeup_worst_us = -1.000\n", "wakeup_worst_us = nan\n"):
        with pytest.raises(MeasurementError):
            logic.real_figure(output, "wakeup_worst_us", "bench")


def test_a_bench_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module rt_logic_tb #(parameter int ORDER = 0); initial begin $display(\"x\") end\n")
    with pytest.raises(MeasurementError):
        model.compile_testbench([broken], "rt_logic_tb", "specified", tmp_path / "broken.vvp")


def test_a_bench_that_stops_fails(tmp_path):
    source = tmp_path / "stops.sv"
    source.write_text("`timescale 1ns / 1ps\nmodule rt_logic_tb #(parameter int ORDER = 0);\n"
                      "initial begin $display(\"failures = 0\"); $fatal(1, \"stopped\"); end\nendmodule\n")
    image = tmp_path / "stops.vvp"
    model.compile_testbench([source], "rt_logic_tb", "specified", image)
    with pytest.raises(MeasurementError):
        logic.run_bench(image, [], tmp_path / "stops.log")
